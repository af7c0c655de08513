* ---------------------------------------------------------------------------
* loop.sp   Return ratio of the self-biased Widlar loop
* ---------------------------------------------------------------------------

.param vdd=1.8
.param code=16
.include ../cells/oliwid.spice

* ---------------------------------------------------------------------------
* Supply and inputs
* ---------------------------------------------------------------------------
vsup vdd 0 {vdd}
ven enfeed 0 {vdd}
vlow low 0 0
* trim pins from the code, trim4 the MSB
vtrim0 feed0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vtrim1 feed1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 feed2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim3 feed3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vtrim4 feed4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
ren enfeed en 1k
rtrim0 feed0 trim0 1k
rtrim1 feed1 trim1 1k
rtrim2 feed2 trim2 1k
rtrim3 feed3 trim3 1k
rtrim4 feed4 trim4 1k
rtmode low tmode 1k
rlow low low_range 1k

* ---------------------------------------------------------------------------
* Device, sinks held at 0.9 V
* ---------------------------------------------------------------------------
xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 tmode low_range
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 test oliwid
vpin pin 0 0.9
vm0 pin iout0 0
vm1 pin iout1 0
vm2 pin iout2 0
vm3 pin iout3 0
vm4 pin iout4 0
vm5 pin iout5 0
vm6 pin iout6 0
vm7 pin iout7 0
rtest pin test 1k

* ---------------------------------------------------------------------------
* AC injection at both loop nodes
* ---------------------------------------------------------------------------
* vbn is not a pin, but ngspice joins a bench element to it by its flattened name
iinjp 0 xdut.vbp dc 0 ac 1
iinjn 0 xdut.xcore.vbn dc 0 ac 0

.control
set num_threads=1
option klu
set worst = -1e3
set valid = 1

foreach trim 16 31
  alterparam code = $trim
  reset

  * ---------------------------------------------------------------------------
  * Operating point and loop current
  * ---------------------------------------------------------------------------
  op
  let ptat = 2.0e-6 * (@ren[temp] + 273.15) / 298.15
  let sink = i(vm0)
  foreach k 1 2 3 4 5 6 7
    if i(vm$k) lt sink
      let sink = i(vm$k)
    end
  end
  if sink lt 0.5 * ptat
    echo "Error: code $trim: loop current $&sink A after op"
    set valid = 0
  end
  set sink = $&sink

  * ---------------------------------------------------------------------------
  * Injection at vbp, then at vbn
  * ---------------------------------------------------------------------------
  ac dec 20 10 1g
  let vp1 = v(xdut.vbp)
  let vn1 = v(xdut.xcore.vbn)
  set first = $curplot
  alter iinjp acmag = 0
  alter iinjn acmag = 1
  ac dec 20 10 1g
  let vp2 = v(xdut.vbp)
  let vn2 = v(xdut.xcore.vbn)

  * T = Y12 Y21 / (Y11 Y22), Y the inverse of Z = [vp1 vp2; vn1 vn2]
  let ratio = ({$first}.vn1 * vp2) / ({$first}.vp1 * vn2)
  let gain  = db(ratio)
  let peak  = vecmax(gain)
  let low   = gain[0]
  let angle = 180 / pi * ph(ratio[0])
  echo "code $trim: lowest sink $sink A, T at 10 Hz $&low dB at $&angle deg, peak $&peak dB"

  * Each ac solves its own operating point, which must be the running loop
  * checked above. In the zero-current state the pair has no gm and T falls
  * far below -20 dB; the running loop gives -5 to -7 dB. The device names
  * of a hand estimate exist on the schematic only, not on a drawn core.
  if low lt -20
    echo "Error: code $trim: T at 10 Hz is $&low dB, so the ac operating point has no loop current"
    set valid = 0
  end
  if peak gt $worst
    set worst = $&peak
  end
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let gain_db = $worst
if $valid
  print gain_db
end

.endc
.end
