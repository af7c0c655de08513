* ---------------------------------------------------------------------------
* oliwid_test.spice   Test-mode gate and cascode switch of the TEST copy
* ---------------------------------------------------------------------------

.subckt oliwid_test vdd vss en tmode vbnc vtc

* ---------------------------------------------------------------------------
* Test on = tmode and en
* ---------------------------------------------------------------------------
* minimum NAND and inverter; tmode and en are static
xna1 tonb tmode na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna2 na en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpa1 tonb tmode vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpa2 tonb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin ton tonb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip ton tonb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---------------------------------------------------------------------------
* Cascode gate switch
* ---------------------------------------------------------------------------
* vbnc sits mid-rail, where neither half conducts well at ss and -40 C, so both are used
xtn vtc ton vbnc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp vtc tonb vbnc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* off: cascode gate held at vss
xoff vtc tonb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends oliwid_test
