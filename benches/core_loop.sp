Oliwid core loop current
* ---------------------------------------------------------------------------
* core_loop.sp   Loop current of the core alone at code 16
* ---------------------------------------------------------------------------

.param vdd=1.8
.include ../cells/oliwid_core.spice
.include ../cells/oliwid_trim.spice

* ---------------------------------------------------------------------------
* Supply, enable and trim pins at code 16
* ---------------------------------------------------------------------------
vsupply vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vlow low 0 0
rtrim0 low trim0 1k
rtrim1 low trim1 1k
rtrim2 low trim2 1k
rtrim3 low trim3 1k
rtrim4 en_src trim4 1k

xdut vdd 0 en vbp vbpc t1 t2 t3 t4 t5 oliwid_core
xtrim vdd 0 trim0 trim1 trim2 trim3 trim4 s1 s2 s3 s4 s5 dn k0 k1 k2 k3 k4 oliwid_trim

* ---------------------------------------------------------------------------
* Tap wires, as in the top level
* ---------------------------------------------------------------------------
* At code 16 the switch of bit 4 carries the loop current less the share
* of its segment, which the figure adds back from the voltage across it.
vloop t5 w5 0
rwt5 w5 s5 1.9
rwt4 t4 s4 1.9
rwt3 t3 s3 1.9
rwt2 t2 s2 1.9
rwt1 t1 s1 1.9
cwt1 t1 0 3f
cwt2 t2 0 3f
cwt3 t3 0 3f
cwt4 t4 0 3f
cwt5 t5 0 3f

* ---------------------------------------------------------------------------
* Next stage: the mirror's PMOS gates on vbp and vbpc, and the bank's diode
* ---------------------------------------------------------------------------
xload5 x5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=3 ad=58.0 as=58.0 pd=400.6 ps=400.6
xload5c ref vbpc x5 vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
vref ref 0 0.9
xload6 vbnc_m vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=3 ad=14.5 as=14.5 pd=100.6 ps=100.6
vbnc_m vbnc_m 0 0.9
* the bank's diode takes no current here, so dn and the bank gates rest at 0 V
xload7 dn dn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
cvbp vbp 0 15f
cvbpc vbpc 0 15f

.control
set num_threads=1
op
* M5 has twice M4's fingers, so the sinks follow both branches together
let segment4 = 16 * 609.6
let loop_ua = 2e6 * (i(vloop) + (v(t5) - v(t4)) / segment4)
if loop_ua < 0.1
  echo "Error: the loop is off"
end
let vr_mv = 1e3 * v(xdut.rtop)
let vbp_v = v(vbp)
let vbpc_v = v(vbpc)
echo "loop_ua = $&loop_ua"
echo "vr_mv = $&vr_mv"
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
.endc
.end
