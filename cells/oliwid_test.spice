* ---------------------------------------------------------------------------
* oliwid_test.spice   Test-mode gate, bias and steering of the TEST copy
* ---------------------------------------------------------------------------

.subckt oliwid_test vdd vss en tmode vbp vtc vtd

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
* Delayed copy
* ---------------------------------------------------------------------------
* Two starved inverters, each on about 0.6 pF of gate, delay ton by several
* hundred nanoseconds, longer than the ramps of the switch gates below. The
* starved nfet is 0.42/14, because 0.42/20 lost the operating point.
xdl1n tdb ton vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdl1p tdb ton vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdl1c vss tdb vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdl2n tond tdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdl2p tond tdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdl2c vss tond vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---------------------------------------------------------------------------
* Make before break
* ---------------------------------------------------------------------------
* TEST side active while ton or its delayed copy is high, vdd side while
* either is low, so both cascodes conduct during the delay
xtc1n tactbf ton vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtc2n tactbf tond vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtc1p tactbf ton tc1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtc2p tc1 tond vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtcin tactf tactbf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtcip tactf tactbf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdc1n dactf ton dc1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdc2n dc1 tond vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdc1p dactf ton vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdc2p dactf tond vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdcin dactbf dactf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdcip dactbf dactf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---------------------------------------------------------------------------
* Switch gate ramps
* ---------------------------------------------------------------------------
* Fast switch gates stepped the TEST device's drain by up to 75 mV within a
* nanosecond, and its gate capacitance carried the step onto ngate and into
* every pin as a spike of up to 11 % in the low range. Starved inverters on
* about 0.6 pF ramp each switch gate over some 100 ns instead.
xrtn tact tactbf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrtp tact tactbf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrtc vss tact vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrtbn tactb tactf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrtbp tactb tactf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrtbc vss tactb vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrdn dact dactbf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrdp dact dactbf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrdc vss dact vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrdbn dactb dactf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrdbp dactb dactf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrdbc vss dactb vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---------------------------------------------------------------------------
* Pull-down gates
* ---------------------------------------------------------------------------
* Each pull-down lets go as soon as its line is asked for, and holds again
* only once both ramps of its switch have passed mid-rail, so that neither
* half of the switch still conducts. Driven from one ramp alone, the
* pull-down and the switch conducted together for some 100 ns and drained
* up to 0.5 V from vbt at ff_hot. The pull-down gate then rises slowly
* and falls fast, because a line snapped to vss stepped the TEST device's
* drain by 50 mV within a nanosecond.
xtbin tacti tactb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtbip tacti tactb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpc1n pcn tactf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc2n pcn tact vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc3n pcn tacti vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc1p pcn tactf pcm1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpc2p pcm1 tact pcm2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpc3p pcm2 tacti vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xdbin dacti dactb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdbip dacti dactb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpd1n pdn dactf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd2n pdn dact vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd3n pdn dacti vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd1p pdn dactf pdm1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpd2p pdm1 dact pdm2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpd3p pdm2 dacti vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpcin pcb pcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcip pcb pcn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpcrn pdc pcb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcrp pdc pcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcrc vss pdc vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpdin pdb pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpdip pdb pdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpdrn pdd pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpdrp pdd pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpdrc vss pdd vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---------------------------------------------------------------------------
* Cascode bias of the TEST copy
* ---------------------------------------------------------------------------
* Each exchange charges a cascode gate line. Taken from vbnc, that charge
* dipped the bias of every sink cascode and kicked each sink for about a
* nanosecond, so the TEST cascodes have a bias of their own: one finger on
* vbp (a sixteenth of M5) into a diode a quarter of the mirror's, at the same
* current density.
xmb vbt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
* four of the mirror's 0.42/14 diode in series with one gate act as one 0.42/56
xnb0 vbt vbt nb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb1 nb0 vbt nb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb2 nb1 vbt nb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb3 nb2 vbt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.122 as=0.122 pd=1.42 ps=1.42
* about 1.2 pF, so an exchange dips vbt by some 30 mV
xcb0 vss vbt vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcb1 vss vbt vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* held at vss while en is low
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpdb vbt enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Cascode gate switches
* ---------------------------------------------------------------------------
* vbt sits mid-rail, where neither half conducts well at ss and -40 C, so both are used
xtn vtc tact vbt vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp vtc tactb vbt vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff vtc pdc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn vtd dact vbt vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp vtd dactb vbt vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdoff vtd pdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends oliwid_test
