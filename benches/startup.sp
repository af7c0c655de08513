* ---------------------------------------------------------------------------
* startup.sp   Start-up from a supply ramp and from enable
* ---------------------------------------------------------------------------

.param vdd=1.8
.include ../cells/oliwid.spice
.include column_load.sp

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vsup vdd 0 pwl(0 0 10u {vdd})
* vpix ramps with the supply to 1.4 V, so it never stands above vdd
vpix pix 0 pwl(0 0 10u 1.4)

* ---------------------------------------------------------------------------
* Inputs: en high, tmode low, trim code from bit0 to bit4
* ---------------------------------------------------------------------------
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=1
* en repeats the supply ramp from its own source, which run 2 drives apart
ven enfeed 0 pwl(0 0 10u {vdd})
vlow low 0 0
ren enfeed en 1k
* each trim pin follows the supply when its bit is set
etrim0 ptrim0 0 vdd 0 {bit0}
etrim1 ptrim1 0 vdd 0 {bit1}
etrim2 ptrim2 0 vdd 0 {bit2}
etrim3 ptrim3 0 vdd 0 {bit3}
etrim4 ptrim4 0 vdd 0 {bit4}
rtrim0 ptrim0 trim0 1k
rtrim1 ptrim1 trim1 1k
rtrim2 ptrim2 trim2 1k
rtrim3 ptrim3 trim3 1k
rtrim4 ptrim4 trim4 1k
rtmode low tmode 1k
rlow low low_range 1k

* ---------------------------------------------------------------------------
* Device and column loads
* ---------------------------------------------------------------------------
xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 tmode low_range
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 test oliwid

* ammeters read the current into each pin
vm0 col0 iout0 0
vm1 col1 iout1 0
vm2 col2 iout2 0
vm3 col3 iout3 0
vm4 col4 iout4 0
vm5 col5 iout5 0
vm6 col6 iout6 0
vm7 col7 iout7 0
xload0 col0 vdd pix 0 column_load
xload1 col1 vdd pix 0 column_load
xload2 col2 vdd pix 0 column_load
xload3 col3 vdd pix 0 column_load
xload4 col4 vdd pix 0 column_load
xload5 col5 vdd pix 0 column_load
xload6 col6 vdd pix 0 column_load
xload7 col7 vdd pix 0 column_load
* TEST unread and off
rtest test 0 1meg

* Gear integration is used because the trapezoidal rule leaves an undamped
* ripple of about 0.09 uA on the ammeter currents after the en edge. It is
* set in the netlist, since a reset drops options given in the control block.
.option method=gear

.control
set num_threads=1
option klu
save time v(vdd) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
save v(xdut.vbp) v(xdut.vbpc) v(xdut.vbnc) v(xdut.xcore.vbnc) v(xdut.xcore.vbn)
* vectors stay with their own run, so results cross over as variables
set span = 200e-6
set edge = 1e-6
set edge_end = 1.02e-6
set settle_worst = 0
set low_worst = 1e3
set enable_worst = 0
set peak_worst = 0
set valid = 1
set first = 1
* the ramp waveforms go to files in the run folder, one for each code
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------------------
* Codes 0, 16 and 31: the ends of the trim range and the read code
* ---------------------------------------------------------------------------
* One session keeps the mismatch draw for all three codes.
foreach code 0 16 31
  let rest = $code
  foreach bit 0 1 2 3 4
    let level = rest - 2 * floor(rest / 2)
    alterparam bit$bit = $&level
    let rest = floor(rest / 2)
  end
  reset

  * -------------------------------------------------------------------------
  * Run 1: supply ramp from every node at zero
  * -------------------------------------------------------------------------
  * the sources may still hold run 2's levels from the code before
  if $first = 0
    alter @vsup[pwl] = [ 0 0 10e-6 $vdd_final ]
    alter @vpix[pwl] = [ 0 0 10e-6 1.4 ]
    alter @ven[pwl]  = [ 0 0 10e-6 $vdd_final ]
  end
  set first = 0
  tran 20n 200u 0 100n uic
  wrdata ramp_code{$code}.txt v(vdd) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)

  let ptat = 2.0e-6 * (@ren[temp] + 273.15) / 298.15

  * settling: last sample outside 5 % of the final value
  let ramp_settle = 0
  let ramp_low    = 1e3
  foreach k 0 1 2 3 4 5 6 7
    let sink  = i(vm$k)
    let final = sink[length(sink) - 1]
    let out   = abs(sink - final) gt 0.05 * abs(final)
    let after = vecmax(out * time)
    * a sink that never woke up has never settled
    if final lt 0.1 * ptat
      let after = $span
    end
    if after gt ramp_settle
      let ramp_settle = after
    end
    if final / ptat lt ramp_low
      let ramp_low = final / ptat
    end
  end
  let vdd_final = v(vdd)[length(v(vdd)) - 1]
  echo "code $code ramp: settled after $&ramp_settle s, lowest sink $&ramp_low of 2.0 uA x T / 298.15 K"
  set vdd_final = $&vdd_final
  if ramp_settle gt $settle_worst
    set settle_worst = $&ramp_settle
  end
  if ramp_low lt $low_worst
    set low_worst = $&ramp_low
  end

  * -------------------------------------------------------------------------
  * Run 2: en edge from the collapsed state
  * -------------------------------------------------------------------------
  * The operating point with en low stands for an unbounded hold, so every
  * bias node starts from its own off level.
  alter @vsup[pwl] = [ 0 $vdd_final 1 $vdd_final ]
  alter @vpix[pwl] = [ 0 1.4 1 1.4 ]
  alter @ven[pwl]  = [ 0 0 $edge 0 $edge_end $vdd_final 1 $vdd_final ]
  tran 20n 201u 0 100n

  let ptat = 2.0e-6 * (@ren[temp] + 273.15) / 298.15

  * off state before the edge
  let vbp   = v(xdut.vbp)[0]
  let vbpc  = v(xdut.vbpc)[0]
  let vbnc  = v(xdut.vbnc)[0]
  let cvbnc = v(xdut.xcore.vbnc)[0]
  let cvbn  = v(xdut.xcore.vbn)[0]
  echo "code $code off levels: vbp $&vbp V, vbpc $&vbpc V, vbnc $&vbnc V, core vbnc $&cvbnc V, core vbn $&cvbn V"
  let leak = 0
  foreach k 0 1 2 3 4 5 6 7
    let sink = i(vm$k)
    if abs(sink[0]) gt leak
      let leak = abs(sink[0])
    end
  end
  if leak gt 0.01 * ptat
    echo "Error: the loop runs with en low at code $code"
    set valid = 0
  end

  let en_settle = 0
  let en_low    = 1e3
  let en_peak   = 0
  foreach k 0 1 2 3 4 5 6 7
    let sink  = i(vm$k)
    let final = sink[length(sink) - 1]
    if vecmax(sink) / final gt en_peak
      let en_peak = vecmax(sink) / final
    end
    let out   = abs(sink - final) gt 0.05 * abs(final)
    let after = vecmax(out * time) - $edge
    if final lt 0.1 * ptat
      let after = $span
    end
    if after gt en_settle
      let en_settle = after
    end
    if final / ptat lt en_low
      let en_low = final / ptat
    end
  end
  echo "code $code enable: settled after $&en_settle s, lowest sink $&en_low of 2.0 uA x T / 298.15 K, peak $&en_peak"
  if en_settle gt $settle_worst
    set settle_worst = $&en_settle
  end
  if en_low lt $low_worst
    set low_worst = $&en_low
  end
  if en_settle gt $enable_worst
    set enable_worst = $&en_settle
  end
  if en_peak gt $peak_worst
    set peak_worst = $&en_peak
  end
end

* ---------------------------------------------------------------------------
* Figures: the worst of both starts at every code
* ---------------------------------------------------------------------------
let settle_us = 1e6 * $settle_worst
let final_pct = 100 * $low_worst
let enable_us = 1e6 * $enable_worst
* largest sink current after the en edge, as a multiple of its final value
let enable_peak = $peak_worst
if $valid
  print settle_us final_pct enable_us enable_peak
end

.endc
.end
