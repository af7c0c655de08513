Oliwid power-down
* ---------------------------------------------------------------------------
* disable.sp   en falling with the part running, both ranges
* ---------------------------------------------------------------------------

.param vdd=1.8
.include ../cells/oliwid.spice
.include column_load.sp

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* The pixel followers draw from a column supply of their own, which keeps
* the sink currents out of i(vsup).
vsup    vdd    0 {vdd}
vcolumn column 0 {vdd}
vpix    pix    0 1.4

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
* Code 31 and tmode high, so TEST runs before the edge. en falls at 20 us.
ven    enfeed  0 pwl(0 {vdd} 20u {vdd} 20.02u 0)
vhigh  high    0 {vdd}
vlow   lowfeed 0 0
ren    enfeed  en        1k
rtmode high    tmode     1k
rlow   lowfeed low_range 1k
rtrim0 high    trim0     1k
rtrim1 high    trim1     1k
rtrim2 high    trim2     1k
rtrim3 high    trim3     1k
rtrim4 high    trim4     1k

* ---------------------------------------------------------------------------
* Device, column loads and TEST at 0.9 V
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
vm8 ptest test 0
xload0 col0 column pix 0 column_load
xload1 col1 column pix 0 column_load
xload2 col2 column pix 0 column_load
xload3 col3 column pix 0 column_load
xload4 col4 column pix 0 column_load
xload5 col5 column pix 0 column_load
xload6 col6 column pix 0 column_load
xload7 col7 column pix 0 column_load
vtest  ftest 0 0.9
rtest  ftest ptest 1k

* gear, as in startup.sp: the trapezoidal rule rings on the ammeter currents
.option method=gear

.control
set num_threads=1
option klu
save time i(vsup) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vm8)
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------------------
* Both ranges, en falling at 20 us
* ---------------------------------------------------------------------------
* vectors stay with their own run, so results cross over as variables
set off_0 = -1
set off_1 = -1
set idd_0 = -1
set idd_1 = -1
let supply = @vhigh[dc]
foreach range 0 1
  let level = $range * supply
  alter vlow dc = $&level
  tran 10n 60u 0 20n
  * the device temperature is known only once the run has set up the circuit
  let ptat = 2.0e-6 * (1 - 0.9 * $range) * (@ren[temp] + 273.15) / 298.15
  wrdata disable_range{$range}.txt i(vsup) i(vm0) i(vm7) i(vm8)

  * time after the edge when each output last stood above 1 % of its value before it
  let off = 0
  foreach k 0 1 2 3 4 5 6 7 8
    let output = i(vm$k)
    meas tran before find i(vm$k) at=19.9u
    if before lt 0.3 * ptat or before gt 3 * ptat
      echo Error: output $k draws $&before A before en falls, range $range, with the loop off or broken
      quit 1
    end
    let out = (time gt 20e-6) * (abs(output) gt 0.01 * before)
    let after = vecmax(out * time) - 20e-6
    if after gt off
      let off = after
    end
  end
  set off_{$range} = $&off

  * supply current from the last 5 us, every input static
  meas tran idd_avg avg i(vsup) from=55u to=60u
  let idd = -idd_avg
  set idd_{$range} = $&idd
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let high_off_us = 1e6 * $off_0
let low_off_us = 1e6 * $off_1
let off_us = max(high_off_us, low_off_us)
let off_supply_ua = 1e6 * max($idd_0, $idd_1)
print off_us high_off_us low_off_us off_supply_ua
.endc

.end
