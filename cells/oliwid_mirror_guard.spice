* ---------------------------------------------------------------------------
* oliwid_mirror_guard.spice   Column guards against a pin held at vss
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Detector gate bias, shared by the eight guards
* ---------------------------------------------------------------------------
.subckt oliwid_mirror_guard_bias vdd vss vbp vsense enb

* about 110 nA at tt, the only static current of the guards
xgp vsense vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* long diode: a detector has 57 times its W/L, so with its pin at vss it
* sinks far more than its pull-up and trips within about 10 ns
xgd vsense vsense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42
* about 1.7 pF, so seven detectors turning on at once barely move vsense
xgc vss vsense vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Held at vss while en is low. Left to the diode, vsense decays slowly, and
* each detector, whose drain is then at vss, passes the pin's current.
xpdv vsense enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends oliwid_mirror_guard_bias

* ---------------------------------------------------------------------------
* One column
* ---------------------------------------------------------------------------
.subckt oliwid_mirror_guard vdd vss vbp vbnc ngate vsense iout ys vcg sgate cgate enb

* Detector: common gate from the pin. At ff_hot it passes about 0.3 nA with
* the pin at 0.4 V and nothing measurable at 0.9 V. Kept small, because its
* gate to source overlap couples every step of vsense into the pin.
xdet free vsense iout vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-up of about 60 nA at tt, drawn only while the pin is held
xpull free vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Held at vss while en is low, when vbp leaves the pull-up off and free
* would float. The guard then reads held, which takes the cascode gate to
* vss, because the pass device cannot pull it below its own threshold.
xpden free enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* held = not free
xh1n held free vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xh1p held free vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Cascode gate: cgate while free, vss while held. The pass device is a
* PMOS alone, in an n-well of its own tied to cgate. A gate or well on vdd
* couples the supply into the cascode gate (1.4 %/V at 1 MHz in the low
* range at ss_cold), and a shared quiet well carries every switching step
* to the other columns.
xtgp vcg held cgate cgate sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff vcg held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Second cascode, the same as the sink's, with its gate fixed at cgate and
* its drain switched to vdd. While held it keeps the sink's drain at its
* normal voltage, so the sink's gate charge returns.
xsteer vdd held steer vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcas steer cgate ys vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* Gate isolation
* ---------------------------------------------------------------------------
* Until the detector trips (10 to 20 ns) the pin pulls the sink into triode
* and turns its cascode on backwards. The charge that both gates then take,
* and the cascode gate's charge at release, come from their own capacitance,
* and these resistors keep it off ngate and vbnc until it is returned. No DC
* current flows in them.
* about 280 kOhm against the sink's own gate of about 1 pF; more delays the
* sinks after start-up, less lets more of the charge reach ngate
xrs ngate sgate vss sky130_fd_pr__res_high_po w=0.35 l=300
* About 180 kOhm against 0.14 pF of its own and the two cascode gates.
* With 0.55 pF each, M6 had to charge 4.4 pF more through vbnc at start-up,
* and start-up at ss_cold rose to 54.4 us.
xrc vbnc cgate vss sky130_fd_pr__res_high_po w=0.35 l=190
xcc vss cgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends oliwid_mirror_guard
