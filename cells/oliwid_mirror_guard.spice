* ---------------------------------------------------------------------------
* oliwid_mirror_guard.spice   Column guards against a pin held at vss
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Detector gate bias, shared by the eight guards
* ---------------------------------------------------------------------------
.subckt oliwid_mirror_guard_bias vdd vss vbp vsense

* about 110 nA at tt, the only static current of the guards
xgp vsense vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* long diode: each detector has 95 times its W/L, so it sinks about 20 times
* its pull-up with the pin at vss and trips below 0.1 V
xgd vsense vsense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* about 1.7 pF, so seven detectors turning on at once dip vsense by about 10 mV
xgc vss vsense vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends oliwid_mirror_guard_bias

* ---------------------------------------------------------------------------
* One column
* ---------------------------------------------------------------------------
.subckt oliwid_mirror_guard vdd vss vbp vbnc vsense iout ys cdrain

* detector: common gate from the pin, with 0.4 V at its source it stays off
* by more than 0.3 V, and its leakage leaves through the pin
xdet free vsense iout vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* pull-up of about 130 nA at tt, drawn only while the pin is held; long and
* narrow, so the free node stays light and follows the pin within 20 ns
xpull free vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* held and its complement
xh1n held free vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xh1p held free vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xh2n heldb held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xh2p heldb held vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* pin switch in series with the cascode; 2/0.15 drops under 2 mV at 2 uA
* and a 0.4 V pin, and above about 0.8 V it saturates as a third cascode
xpass iout heldb cdrain vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Second cascode, the same as the sink's, with its gate fixed at vbnc and
* its drain switched to vdd. While held it keeps the sink's drain at its
* normal voltage, so the sink's gate charge returns to ngate. Neither
* cascode gate moves, so vbnc gives and takes only the difference between
* their channels in triode and in saturation.
xsteer vdd held steer vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcas steer vbnc ys vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends oliwid_mirror_guard
