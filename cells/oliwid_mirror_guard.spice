* ---------------------------------------------------------------------------
* oliwid_mirror_guard.spice   Column guards against a pin held at vss
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Detector gate bias, shared by the eight guards
* ---------------------------------------------------------------------------
.subckt oliwid_mirror_guard_bias vdd vss vbp vsense

* about 50 nA from the loop, the only static current of the guards
xgp vsense vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* long diode, so a detector 38 times its W/L trips below 0.1 V at its source
xgd vsense vsense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* holds vsense while seven detectors turn on at once
xgc vss vsense vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends oliwid_mirror_guard_bias

* ---------------------------------------------------------------------------
* One column
* ---------------------------------------------------------------------------
.subckt oliwid_mirror_guard vdd vss vbp vbnc vsense iout ys vcg

* detector: common gate from the pin, off from 0.4 V up
xdet free vsense iout vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-up of about 150 nA, drawn only while the pin is held
xpull free vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* held = not free
xh1n held free vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xh1p held free vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xh2n heldb held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xh2p heldb held vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* cascode gate: vbnc while free, vss while held
xgn vcg heldb vbnc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp vcg held vbnc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgoff vcg held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* second cascode, gate fixed at vbnc and switched at its drain, so the sink
* keeps its drain voltage and vbnc gives no charge while the pin is held
xsteer vdd held steer vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcas steer vbnc ys vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends oliwid_mirror_guard
