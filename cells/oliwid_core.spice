* ---------------------------------------------------------------------------
* oliwid_core.spice   Self-biased Widlar loop with start-up
* ---------------------------------------------------------------------------

.include oliwid_core_res.spice

.subckt oliwid_core vdd vss en vbp vbpc t1 t2 t3 t4 t5

* ---------------------------------------------------------------------------
* Enable buffer
* ---------------------------------------------------------------------------
* minimum inverters; en is static
xen1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xen1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen2n enbuf enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xen2p enbuf enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---------------------------------------------------------------------------
* 1:8 pair, bodies at vss
* ---------------------------------------------------------------------------
* M1 near IC 7: below it VR falls behind UT in these models, above it p grows; 61 um2
xm1 x1 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.1 l=12 ad=1.48 as=1.48 pd=10.8 ps=10.8
* M2: eight copies of the M1 unit
xm2a x2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=5.1 l=12 ad=1.48 as=1.48 pd=10.8 ps=10.8
xm2b x2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=5.1 l=12 ad=1.48 as=1.48 pd=10.8 ps=10.8
xm2c x2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=5.1 l=12 ad=1.48 as=1.48 pd=10.8 ps=10.8
xm2d x2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=5.1 l=12 ad=1.48 as=1.48 pd=10.8 ps=10.8
xm2e x2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=5.1 l=12 ad=1.48 as=1.48 pd=10.8 ps=10.8
xm2f x2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=5.1 l=12 ad=1.48 as=1.48 pd=10.8 ps=10.8
xm2g x2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=5.1 l=12 ad=1.48 as=1.48 pd=10.8 ps=10.8
xm2h x2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=5.1 l=12 ad=1.48 as=1.48 pd=10.8 ps=10.8

* NMOS cascodes, one gate: hold both pair drains near 0.25 V against vdd
xm1c vbn vbnc x1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xm2cas vbp vbnc x2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* ---------------------------------------------------------------------------
* 1:1 PMOS mirror with low-voltage cascodes
* ---------------------------------------------------------------------------
* M3, M4: weak inversion, so Vsg stays near 1.2 V at ss and -40 C; 600 um2 for 0.7 % sigma
xm3 x3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=3 ad=58.0 as=58.0 pd=400.6 ps=400.6
xm4 x4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=3 ad=58.0 as=58.0 pd=400.6 ps=400.6
* cascodes at W/L 40, so their low Vsg leaves vbpc above 0.4 V at ss and -40 C
xm3c vbn vbpc x3 vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm4c vbp vbpc x4 vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6

* ---------------------------------------------------------------------------
* Widlar resistor, trimmed at t1 to t5
* ---------------------------------------------------------------------------
xres rtop t5 t4 t3 t2 t1 vss oliwid_core_res

* ---------------------------------------------------------------------------
* Cascode biases, fed from vbp alone so that neither waits for the other
* ---------------------------------------------------------------------------
* quarter-current copy into a long NMOS diode
xmb1 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=3 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmnd vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42
* its mirror pulls the PMOS self-cascode that sets vbpc; the 24:1 ratio
* leaves M3 and M4 about 4 UT of Vsd at every corner
xmb2 vbpc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpx vbpc vbpc pc1 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmpy pc1 vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* a copy of M1 holds kick low while the loop runs
xsn kick vbn vss vss sky130_fd_pr__nfet_01v8 w=5.1 l=12 ad=1.48 as=1.48 pd=10.8 ps=10.8
* weak pull-up, well below the loop current at every corner
xwk1 wk enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwk2 kick enb wk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* injector: pulls vbp down, which wakes both cascode biases too; long, so
* the sinks overshoot about three times their final current at most when en rises
xinj vbp kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
* minimum switches: they only hold nodes at a rail while en is low
xkoff kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpdp vbp enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpdpc vbpc enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpdn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpdnc vbnc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends oliwid_core
