* ---------------------------------------------------------------------------
* oliwid_mirror.spice   Reference copy, trim bank and nine cascoded sinks
* ---------------------------------------------------------------------------

.include oliwid_mirror_bank.spice
.include oliwid_mirror_low.spice
.include oliwid_mirror_guard.spice

.subckt oliwid_mirror vdd vss en vbp vbpc vbnc vtc vtd vlr dn k0 k1 k2 k3 k4 iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 test

* ---------------------------------------------------------------------------
* PMOS copy of both loop branches into the reference diode
* ---------------------------------------------------------------------------
* twice M4's fingers with the same cascode, so it copies both branches at the
* same Vsd and bin
xm5_0 x5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm5_1 x5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm5_2 x5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm5_3 x5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm5_4 x5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm5_5 x5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm5_6 x5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm5_7 x5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm5_8 x5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm5_9 x5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm5_10 x5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm5_11 x5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm5_12 x5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm5_13 x5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm5_14 x5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm5_15 x5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm5c_0 nref vbpc x5 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5c_1 nref vbpc x5 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5c_2 nref vbpc x5 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5c_3 nref vbpc x5 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* reference: one sink unit with its cascode, diode taken from the cascode drain
xref yref nref vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=18.5 ad=1.856 as=1.856 pd=13.38 ps=13.38
xrefc nref vbnc yref vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* low range: nine more sink units on the diode, their cascodes switched on by
* vlr, so the sinks carry a tenth of the reference current
xlowref nref vlr vss oliwid_mirror_lowref

* ---------------------------------------------------------------------------
* Trim bank
* ---------------------------------------------------------------------------
* Quarter of M5's current into the bank's diode of 34 units, so each unit
* carries I/136. The groups that oliwid_trim turns on take 31 - code units
* from the reference, which evens out the steps of the resistor trim.
xm7_0 x7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm7_1 x7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm7_2 x7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm7_3 x7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
* one cascode finger for four, as M5 has
xm7c dn vbpc x7 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbank dn nref k0 k1 k2 k3 k4 vss oliwid_mirror_bank

* ---------------------------------------------------------------------------
* NMOS cascode bias
* ---------------------------------------------------------------------------
* quarter of M5's current into a long diode: the sinks keep 0.23 to 0.31 V,
* 60 mV or more above their Vdsat, and their cascodes 0.1 V at a 0.4 V pin
xm6_0 vbncr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm6_1 vbncr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm6_2 vbncr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm6_3 vbncr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xnd vbncr vbncr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Sinks: 118 um2 at gm/I of 7 to 11, for the trim cover at 300 samples; cascodes near weak inversion
* ---------------------------------------------------------------------------
xs0 ys0 sgate0 vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=18.5 ad=1.856 as=1.856 pd=13.38 ps=13.38
xc0 iout0 vcg0 ys0 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1 ys1 sgate1 vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=18.5 ad=1.856 as=1.856 pd=13.38 ps=13.38
xc1 iout1 vcg1 ys1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2 ys2 sgate2 vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=18.5 ad=1.856 as=1.856 pd=13.38 ps=13.38
xc2 iout2 vcg2 ys2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3 ys3 sgate3 vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=18.5 ad=1.856 as=1.856 pd=13.38 ps=13.38
xc3 iout3 vcg3 ys3 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4 ys4 sgate4 vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=18.5 ad=1.856 as=1.856 pd=13.38 ps=13.38
xc4 iout4 vcg4 ys4 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs5 ys5 sgate5 vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=18.5 ad=1.856 as=1.856 pd=13.38 ps=13.38
xc5 iout5 vcg5 ys5 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs6 ys6 sgate6 vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=18.5 ad=1.856 as=1.856 pd=13.38 ps=13.38
xc6 iout6 vcg6 ys6 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs7 ys7 sgate7 vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=18.5 ad=1.856 as=1.856 pd=13.38 ps=13.38
xc7 iout7 vcg7 ys7 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Test copy, steered between TEST and vdd by two cascodes that oliwid_test
* drives in opposition, so the device never leaves saturation and tmode
* moves no charge onto ngate. Its current flows from vdd while TEST is off.
xst yst ngate vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=18.5 ad=1.856 as=1.856 pd=13.38 ps=13.38
xct test vtc yst vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctd vdd vtd yst vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* Column guards
* ---------------------------------------------------------------------------
* A pin held at vss turns its cascode on backwards and pulls the sink into
* triode, whose gate charge then moves every other sink through ngate. While
* the pin is below about 0.1 V, each guard takes its sink's cascode gate to
* vss and hands the sink to a second cascode from vdd. The guard also feeds
* the sink's gate from ngate and the cascode gates from vbnc through
* resistors of its own.
xguardbias vdd vss vbp vsense enb oliwid_mirror_guard_bias
xguard0 vdd vss vbp vbnc ngate vsense iout0 ys0 vcg0 sgate0 cgate0 enb oliwid_mirror_guard
xguard1 vdd vss vbp vbnc ngate vsense iout1 ys1 vcg1 sgate1 cgate1 enb oliwid_mirror_guard
xguard2 vdd vss vbp vbnc ngate vsense iout2 ys2 vcg2 sgate2 cgate2 enb oliwid_mirror_guard
xguard3 vdd vss vbp vbnc ngate vsense iout3 ys3 vcg3 sgate3 cgate3 enb oliwid_mirror_guard
xguard4 vdd vss vbp vbnc ngate vsense iout4 ys4 vcg4 sgate4 cgate4 enb oliwid_mirror_guard
xguard5 vdd vss vbp vbnc ngate vsense iout5 ys5 vcg5 sgate5 cgate5 enb oliwid_mirror_guard
xguard6 vdd vss vbp vbnc ngate vsense iout6 ys6 vcg6 sgate6 cgate6 enb oliwid_mirror_guard
xguard7 vdd vss vbp vbnc ngate vsense iout7 ys7 vcg7 sgate7 cgate7 enb oliwid_mirror_guard

* ---------------------------------------------------------------------------
* Gate line filter and cascode bypass
* ---------------------------------------------------------------------------
* Two RC sections between the reference diode and the sinks' gates keep
* supply ripple and the reference's noise above about 10 kHz off the columns.
* One section alone cannot meet the 1 MHz rejection and settle within 50 us
* at ss_cold, because the reference current must charge the capacitance.
* Each section has about 105 kOhm at tt, and 7.5 and 12.5 pF at 0.6 V. No DC current
* flows through the resistors, so the sinks keep their ratio. vbnc ripple
* reaches the sinks' drains through their cascodes, so vbnc gets about 12 pF,
* which also holds it when the range switch charges vlr.
xfilter nref ngate vbnc vss oliwid_mirror_filter

* ---------------------------------------------------------------------------
* Supply rejection
* ---------------------------------------------------------------------------
* vbp lags vdd by the charge that the core's own wiring and junctions draw to
* vss, so M5 passes a current into nref that grows with frequency like that
* of a capacitor from vdd. A gate of about 370 fF on x5 draws the same
* current to vss ahead of the cascode. M5 is twice M4, so the match tracks the
* corners. The gate is sized on the drawn mirror, whose M5 pairs share their
* drains and so put half the schematic's drain junction to vdd on x5. Keep
* x5 short, because every wire on it adds to that gate.
* The cascode bias is taken from the diode (vbncr) through about 210 kOhm to
* the bypassed line, so ripple that M6's drain junction and the reference
* cascode put on vbnc stays off the sinks' drains up to 10 MHz. No DC current
* flows in the resistors.
xrejection x5 vbncr vbnc vss oliwid_mirror_rejection

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
* The filter and the bypass hold ngate and vbnc up for tens of microseconds
* once vbp is pulled to vdd, so en low pulls vbnc down, which cuts every
* cascode within tens of nanoseconds, and nref, so that the gate line
* drains through the filter. Minimum inverters; en is static.
xen1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xen1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* minimum switches: their leakage at ff_hot moves the sinks by about 1e-5
xpdc vbnc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpdr nref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends oliwid_mirror
