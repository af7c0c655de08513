Oliwid core design point
* ---------------------------------------------------------------------------
* core_point.sp   Design point of the core from operating points
* ---------------------------------------------------------------------------

.param vdd=1.8
.param code=18
.include ../cells/oliwid.spice

* ---------------------------------------------------------------------------
* Pins, trimmed part held at 0.9 V
* ---------------------------------------------------------------------------
vsupply vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vtm tm_src 0 0
rtm tm_src tmode 1k
vlow low_src 0 0
rlow low_src low_range 1k
vb0 b0_src 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
rb0 b0_src trim0 1k
rb1 b1_src trim1 1k
rb2 b2_src trim2 1k
rb3 b3_src trim3 1k
rb4 b4_src trim4 1k
vtest test 0 0.9
vo0 iout0 0 0.9
vo1 iout1 0 0.9
vo2 iout2 0 0.9
vo3 iout3 0 0.9
vo4 iout4 0 0.9
vo5 iout5 0 0.9
vo6 iout6 0 0.9
vo7 iout7 0 0.9
* circuit temperature in C, for UT
btemp tsense 0 v=temper
rtemp tsense 0 1meg

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 tmode low_range iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 test oliwid

.control
set num_threads=1

* pair at the landing code
op
let vr = v(xdut.xcore.rtop)
let id1 = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id]
if id1 < 0.5e-6
  echo "Error: the loop is off"
end
let tk = v(tsense)
let gms = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[gmbs] + @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[gds]
let ut = 8.617333e-5 * (tk + 273.15)
let g = gms * ut / id1
let m1_ic = ((2 / g - 1)^2 - 1) / 4
let kappa = vr / (ut * ln(8))
echo "pair_ua = $&id1"
echo "vr_mv = $&vr"
echo "m1_ic = $&m1_ic"
echo "kappa = $&kappa"

* headroom of every PMOS: Vsd - |Vdsat|
* one finger of each device that has several
foreach device xcore.xm3_0 xcore.xm4_0 xcore.xm3c_0 xcore.xm4c_0 xcore.xmb1_0 xcore.xmpx xcore.xmpy xmirror.xm5_0 xmirror.xm5c_0 xmirror.xm6_0
  let vsd = abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
  let spare = vsd - vdsat
  echo "pmos $device vsd $&vsd vdsat $&vdsat spare $&spare"
end
foreach device xcore.xm1 xcore.xm2a xcore.xm1c xcore.xm2cas
  let vds = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  let spare = vds - vdsat
  echo "nmos $device vds $&vds vdsat $&vdsat spare $&spare"
end
echo "vbp = $&v(xdut.vbp)"
echo "vbpc = $&v(xdut.vbpc)"
echo "core_vbnc = $&v(xdut.xcore.vbnc)"
echo "mirror_vbnc = $&v(xdut.vbnc)"

* VR and the pair current over temperature
foreach t -40 -15 0 25 50 85
  set temp=$t
  op
  let vr = v(xdut.xcore.rtop)
  let id1 = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id]
  echo "vr_t $t $&vr $&id1"
end

* loop law from the two ends of the code range
alterparam code=31
reset
op
echo "end 31 $&v(xdut.xcore.rtop) $&@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id]"
alterparam code=0
reset
op
echo "end 0 $&v(xdut.xcore.rtop) $&@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id]"
.endc
.end
