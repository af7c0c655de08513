* ---------------------------------------------------------------------------
* range_switch.sp   Range changes with the supply up, start in the low range
* ---------------------------------------------------------------------------

.param vdd=1.8
.include ../cells/oliwid.spice
.include column_load.sp

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* flat waveforms, so that run 2 can turn them into ramps
vsup vdd 0 pwl(0 {vdd} 1 {vdd})
vpix pix 0 pwl(0 1.4 1 1.4)

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
* Code 0 gives the least loop current, so the slowest settling. low_range
* rises at 20 us and falls at 120 us.
ven   enfeed  0 pwl(0 {vdd} 1 {vdd})
vlow  lowfeed 0 pwl(0 0 20u 0 20.02u {vdd} 120u {vdd} 120.02u 0)
vzero zero    0 0
ren   enfeed  en        1k
rlow  lowfeed low_range 1k
rtmode zero   tmode     1k
rtrim0 zero   trim0     1k
rtrim1 zero   trim1     1k
rtrim2 zero   trim2     1k
rtrim3 zero   trim3     1k
rtrim4 zero   trim4     1k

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

* gear, as in startup.sp: the trapezoidal rule rings on the ammeter currents
.option method=gear

.control
set num_threads=1
option klu
save time v(vdd) v(low_range) v(xdut.vbnc) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------------------
* Run 1: both range changes from the operating point
* ---------------------------------------------------------------------------
tran 20n 220u 0 100n
wrdata range_switch.txt v(low_range) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
let ptat = 2.0e-6 * (@ren[temp] + 273.15) / 298.15

* Each change is judged on its own window, against the value that the sink
* holds at the end of that window.
let to_low = 0
let to_high = 0
let high_ratio = 1e3
let low_ratio = 1e3
foreach k 0 1 2 3 4 5 6 7
  let sink = i(vm$k)
  let start = sink[0]
  meas tran low_end find i(vm$k) at=119.9u
  let final = sink[length(sink) - 1]
  if start lt 0.1 * ptat or final lt 0.1 * ptat
    echo Error: sink $k draws $&start and $&final A in the 2.0 uA range with the loop off or broken
    quit 1
  end
  if low_end lt 0.01 * ptat or low_end gt 0.3 * ptat
    echo Error: sink $k draws $&low_end A in the low range
    quit 1
  end
  let window = (time gt 20e-6) and (time lt 119.9e-6)
  let out = window * (abs(sink - low_end) gt 0.05 * low_end)
  let after = vecmax(out * time) - 20e-6
  if after gt to_low
    let to_low = after
  end
  let window = time gt 120e-6
  let out = window * (abs(sink - final) gt 0.05 * final)
  let after = vecmax(out * time) - 120e-6
  if after gt to_high
    let to_high = after
  end
  if low_end / start lt low_ratio
    let low_ratio = low_end / start
  end
  if final / start lt high_ratio
    let high_ratio = final / start
  end
end
* the range switch charges the added cascode gates from vbnc
let vbnc = v(xdut.vbnc)
let dip = vbnc[0] - vecmin(vbnc)
set dip = $&dip
set to_low = $&to_low
set to_high = $&to_high
set low_ratio = $&low_ratio
set high_ratio = $&high_ratio

* ---------------------------------------------------------------------------
* Run 2: supply ramp in the low range, from every node at zero
* ---------------------------------------------------------------------------
let supply = v(vdd)[0]
set supply = $&supply
alter @vsup[pwl] = [ 0 0 10e-6 $supply ]
alter @vpix[pwl] = [ 0 0 10e-6 1.4 ]
alter @ven[pwl] = [ 0 0 10e-6 $supply ]
alter @vlow[pwl] = [ 0 0 10e-6 $supply ]
tran 20n 200u 0 100n uic
wrdata range_start.txt v(low_range) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
let ptat = 2.0e-7 * (@ren[temp] + 273.15) / 298.15
let start_settle = 0
let start_low = 1e3
foreach k 0 1 2 3 4 5 6 7
  let sink = i(vm$k)
  let final = sink[length(sink) - 1]
  let out = abs(sink - final) gt 0.05 * abs(final)
  let after = vecmax(out * time)
  * a sink that never woke up has never settled
  if final lt 0.1 * ptat
    let after = 200e-6
  end
  if after gt start_settle
    let start_settle = after
  end
  if final / ptat lt start_low
    let start_low = final / ptat
  end
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let settle_us = 1e6 * max($to_low, $to_high)
let to_low_us = 1e6 * $to_low
let to_high_us = 1e6 * $to_high
* low-range current over the 2.0 uA one before the change, and back after it
let low_ratio = $low_ratio
let return_ratio = $high_ratio
let low_start_us = 1e6 * start_settle
let low_final_pct = 100 * start_low
let vbnc_dip_mv = 1e3 * $dip
print settle_us to_low_us to_high_us low_ratio return_ratio vbnc_dip_mv low_start_us low_final_pct
.endc

.end
