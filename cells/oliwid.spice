* ---------------------------------------------------------------------------
* oliwid.spice   Oliwid top level: blocks and estimated wire loads
* ---------------------------------------------------------------------------

.include oliwid_core.spice
.include oliwid_trim.spice
.include oliwid_mirror.spice
.include oliwid_test.spice

.subckt oliwid vdd vss en trim0 trim1 trim2 trim3 trim4 tmode iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 test

xcore vdd vss en vbp vbpc t1 t2 t3 t4 t5 oliwid_core
xtrim vdd vss trim0 trim1 trim2 trim3 trim4 t1 t2 t3 t4 t5 oliwid_trim
xmirror vdd vss vbp vbpc vbnc vtc iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 test oliwid_mirror
xtest vdd vss en tmode vbnc vtc oliwid_test

* ---------------------------------------------------------------------------
* Estimated wire loads between blocks
* ---------------------------------------------------------------------------
* The core's extraction holds its own wiring only, so these stay.
* bias nets run about 150 um between core and mirror at 0.1 fF/um
cwvbp vbp vss 15f
cwvbpc vbpc vss 15f
cwvbnc vbnc vss 10f
cwvtc vtc vss 5f
* segment taps run 30 um to the switches
cwt1 t1 vss 3f
cwt2 t2 vss 3f
cwt3 t3 vss 3f
cwt4 t4 vss 3f
cwt5 t5 vss 3f

.ends oliwid
