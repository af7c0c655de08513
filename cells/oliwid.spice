* ---------------------------------------------------------------------------
* oliwid.spice   Oliwid top level: blocks and estimated wire loads
* ---------------------------------------------------------------------------

.include oliwid_core.spice
.include oliwid_trim.spice
.include oliwid_mirror.spice
.include oliwid_test.spice
.include oliwid_range.spice

.subckt oliwid vdd vss en trim0 trim1 trim2 trim3 trim4 tmode low_range iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 test

xcore vdd vss en vbp vbpc t1 t2 t3 t4 t5 oliwid_core
xtrim vdd vss trim0 trim1 trim2 trim3 trim4 s1 s2 s3 s4 s5 dn k0 k1 k2 k3 k4 oliwid_trim
xmirror vdd vss en vbp vbpc vbnc vtc vtd vlr dn k0 k1 k2 k3 k4 iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 test oliwid_mirror
xtest vdd vss en tmode vbp vtc vtd oliwid_test
xrange vdd vss low_range vbnc vlr oliwid_range

* ---------------------------------------------------------------------------
* Estimated wire loads between blocks
* ---------------------------------------------------------------------------
* The core's extraction holds its own wiring only, so these stay.
* bias nets run about 150 um between core and mirror at 0.1 fF/um
cwvbp vbp vss 15f
cwvbpc vbpc vss 15f
cwvbnc vbnc vss 10f
cwvtc vtc vss 5f
cwvtd vtd vss 5f
cwvlr vlr vss 5f
* bank gate lines run about 100 um from the trim block to the mirror
cwdn dn vss 10f
cwk0 k0 vss 10f
cwk1 k1 vss 10f
cwk2 k2 vss 10f
cwk3 k3 vss 10f
cwk4 k4 vss 10f

* Segment taps run 30 um to the switches and carry the loop current through
* them: 2 um of metal2, 15 squares at 0.125 ohm/sq, about 1.9 ohm each.
rwt1 t1 s1 1.9
rwt2 t2 s2 1.9
rwt3 t3 s3 1.9
rwt4 t4 s4 1.9
rwt5 t5 s5 1.9
cwt1 t1 vss 3f
cwt2 t2 vss 3f
cwt3 t3 vss 3f
cwt4 t4 vss 3f
cwt5 t5 vss 3f

.ends oliwid
