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
* M1 near IC 8.6: below about 7 VR falls behind UT in these models, above it p grows.
* 2.55 um wide, since each branch carries half of the current that M5 copies.
xm1 x1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.55 l=12 ad=0.74 as=0.74 pd=5.68 ps=5.68
* M2: eight copies of the M1 unit
xm2a x2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=2.55 l=12 ad=0.74 as=0.74 pd=5.68 ps=5.68
xm2b x2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=2.55 l=12 ad=0.74 as=0.74 pd=5.68 ps=5.68
xm2c x2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=2.55 l=12 ad=0.74 as=0.74 pd=5.68 ps=5.68
xm2d x2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=2.55 l=12 ad=0.74 as=0.74 pd=5.68 ps=5.68
xm2e x2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=2.55 l=12 ad=0.74 as=0.74 pd=5.68 ps=5.68
xm2f x2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=2.55 l=12 ad=0.74 as=0.74 pd=5.68 ps=5.68
xm2g x2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=2.55 l=12 ad=0.74 as=0.74 pd=5.68 ps=5.68
xm2h x2 vbn rtop vss sky130_fd_pr__nfet_01v8 w=2.55 l=12 ad=0.74 as=0.74 pd=5.68 ps=5.68

* NMOS cascodes, one gate: hold both pair drains near 0.25 V against vdd
xm1c vbn vbnc x1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xm2cas vbp vbnc x2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* ---------------------------------------------------------------------------
* 1:1 PMOS mirror with low-voltage cascodes
* ---------------------------------------------------------------------------
* M3, M4: weak inversion, so Vsg stays near 1.2 V at ss and -40 C. Eight 25 um
* fingers each, half of M5: every loop branch then carries half of the sink
* current, which keeps the supply current within 12 uA at 85 C. As drawn, the
* model bin follows the finger width, and a single wide device sits 3 % away
* from a drawn copy.
xm3_0 x3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm3_1 x3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm3_2 x3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm3_3 x3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm3_4 x3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm3_5 x3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm3_6 x3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm3_7 x3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm4_0 x4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm4_1 x4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm4_2 x4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm4_3 x4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm4_4 x4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm4_5 x4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm4_6 x4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm4_7 x4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
* cascodes at W/L 20, so their low Vsg leaves vbpc above 0.4 V at ss and -40 C;
* M5's cascode has twice the fingers at twice the current, so M4 and M5 keep
* the same Vsd over temperature. 10 um fingers keep the diffusion within the
* latch-up distance of a tap.
xm3c_0 vbn vbpc x3 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3c_1 vbn vbpc x3 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4c_0 vbp vbpc x4 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4c_1 vbp vbpc x4 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---------------------------------------------------------------------------
* Widlar resistor, trimmed at t1 to t5
* ---------------------------------------------------------------------------
xres rtop t5 t4 t3 t2 t1 vss oliwid_core_res

* ---------------------------------------------------------------------------
* Supply feed-forward
* ---------------------------------------------------------------------------
* vbp has about 0.1 pF to quiet nets, whose charge M4 supplies when vdd
* moves, so vbp lags vdd and every copy on it passes a current that grows
* with frequency. At half the sink current M4 has half the transconductance
* and the lag doubles. A gate of about 0.1 pF from vdd onto M2's drain
* delivers about half of that charge through the cascode, which brings the
* lag back to that of a full-current loop, for which the ripple cancellation
* on M5's drain is sized.
xck vdd x2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
* about 1 pF holds vbpc to vdd above 1 MHz, so the copies' drains and their
* junctions to vdd stay still; more slows vbpc at start-up
xcbpc_0 vdd vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcbpc_1 vdd vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---------------------------------------------------------------------------
* Cascode biases, fed from vbp alone so that neither waits for the other
* ---------------------------------------------------------------------------
* half a branch current into a long NMOS diode, four of M4's fingers
xmb1_0 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmb1_1 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmb1_2 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmb1_3 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmnd vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42
* its mirror pulls the PMOS self-cascode that sets vbpc; the 24:1 ratio
* leaves M3 and M4 about 4 UT of Vsd at every corner
xmb2 vbpc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpx vbpc vbpc pc1 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmpy pc1 vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* twice M1 holds kick low while the loop runs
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
