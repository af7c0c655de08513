Oliwid core loop current
* ---------------------------------------------------------------------------
* core_loop.sp   Loop current of the core alone at code 16
* ---------------------------------------------------------------------------

.param vdd=1.8
.include ../cells/oliwid_core.spice

* ---------------------------------------------------------------------------
* Supply, enable and taps
* ---------------------------------------------------------------------------
vsupply vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k

* Code 16: the ammeter shorts the segment of bit 4 and carries the whole
* current of the M2 branch. Every other switch is open, so t1 to t3 float.
vloop t5 t4 0

xdut vdd 0 en vbp vbpc t1 t2 t3 t4 t5 oliwid_core

* ---------------------------------------------------------------------------
* Next stage: the mirror's PMOS gates on vbp and vbpc
* ---------------------------------------------------------------------------
xload5 x5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=3 ad=58.0 as=58.0 pd=400.6 ps=400.6
xload5c ref vbpc x5 vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
vref ref 0 0.9
xload6 vbnc_m vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=3 ad=14.5 as=14.5 pd=100.6 ps=100.6
vbnc_m vbnc_m 0 0.9
cvbp vbp 0 15f
cvbpc vbpc 0 15f

.control
set num_threads=1
op
let loop_ua = 1e6 * i(vloop)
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
