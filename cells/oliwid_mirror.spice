* ---------------------------------------------------------------------------
* oliwid_mirror.spice   Reference copy and nine cascoded column sinks
* ---------------------------------------------------------------------------

.subckt oliwid_mirror vdd vss vbp vbpc vbnc vtc iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 test

* ---------------------------------------------------------------------------
* PMOS copy of the loop current into the reference diode
* ---------------------------------------------------------------------------
* same size and cascode as M4, so it copies the loop at the same Vsd
xm5 x5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=3 ad=58.0 as=58.0 pd=400.6 ps=400.6
xm5c nref vbpc x5 vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6

* reference: one sink unit with its cascode, diode taken from the cascode drain
xref yref nref vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=13 ad=1.31 as=1.31 pd=9.58 ps=9.58
xrefc nref vbnc yref vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* NMOS cascode bias
* ---------------------------------------------------------------------------
* quarter-current copy into a long diode: the sinks keep 0.23 to 0.31 V,
* 60 mV or more above their Vdsat, and their cascodes 0.1 V at a 0.4 V pin
xm6 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=3 ad=14.5 as=14.5 pd=100.6 ps=100.6
xnd vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Sinks: 58 um2 at gm/I of 7 to 11, 0.45 % sigma or less; cascodes near weak inversion
* ---------------------------------------------------------------------------
xs0 ys0 nref vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=13 ad=1.31 as=1.31 pd=9.58 ps=9.58
xc0 iout0 vbnc ys0 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1 ys1 nref vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=13 ad=1.31 as=1.31 pd=9.58 ps=9.58
xc1 iout1 vbnc ys1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2 ys2 nref vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=13 ad=1.31 as=1.31 pd=9.58 ps=9.58
xc2 iout2 vbnc ys2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3 ys3 nref vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=13 ad=1.31 as=1.31 pd=9.58 ps=9.58
xc3 iout3 vbnc ys3 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4 ys4 nref vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=13 ad=1.31 as=1.31 pd=9.58 ps=9.58
xc4 iout4 vbnc ys4 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs5 ys5 nref vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=13 ad=1.31 as=1.31 pd=9.58 ps=9.58
xc5 iout5 vbnc ys5 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs6 ys6 nref vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=13 ad=1.31 as=1.31 pd=9.58 ps=9.58
xc6 iout6 vbnc ys6 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs7 ys7 nref vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=13 ad=1.31 as=1.31 pd=9.58 ps=9.58
xc7 iout7 vbnc ys7 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* test copy, switched at its cascode gate so nothing sits in series with it
xst yst nref vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=13 ad=1.31 as=1.31 pd=9.58 ps=9.58
xct test vtc yst vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends oliwid_mirror
