Oliwid test mode toggled
* ---------------------------------------------------------------------------
* tmode.sp   tmode toggled with the part running, both ranges
* ---------------------------------------------------------------------------

.param vdd=1.8
.include ../cells/oliwid.spice
.include column_load.sp

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vsup vdd 0 {vdd}
vpix pix 0 1.4

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
* Code 31. tmode rises at 20 us and falls at 120 us.
vtmode tmfeed  0 pwl(0 0 20u 0 20.02u {vdd} 120u {vdd} 120.02u 0)
vhigh  high    0 {vdd}
vlow   lowfeed 0 0
ren    high    en        1k
rtmode tmfeed  tmode     1k
rlow   lowfeed low_range 1k
rtrim0 high    trim0     1k
rtrim1 high    trim1     1k
rtrim2 high    trim2     1k
rtrim3 high    trim3     1k
rtrim4 high    trim4     1k

* ---------------------------------------------------------------------------
* Device, column loads and TEST held by the tester at 0.9 V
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
xload0 col0 vdd pix 0 column_load
xload1 col1 vdd pix 0 column_load
xload2 col2 vdd pix 0 column_load
xload3 col3 vdd pix 0 column_load
xload4 col4 vdd pix 0 column_load
xload5 col5 vdd pix 0 column_load
xload6 col6 vdd pix 0 column_load
xload7 col7 vdd pix 0 column_load
vtest  ftest 0 0.9
rtest  ftest ptest 1k

* Gear, as in startup.sp. A tighter relative tolerance than the default
* keeps the integration error well below the 0.1 % that TEST settles to.
.option method=gear reltol=1e-4

.control
set num_threads=1
option klu
save time i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vm8)
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------------------
* Both ranges
* ---------------------------------------------------------------------------
* vectors stay with their own run, so results cross over as variables
set move_0 = -1
set move_1 = -1
set settle_0 = -1
set settle_1 = -1
let supply = @vhigh[dc]
foreach range 0 1
  let level = $range * supply
  alter vlow dc = $&level
  tran 20n 220u 0 50n
  * the device temperature is known only once the run has set up the circuit
  let ptat = 2.0e-6 * (1 - 0.9 * $range) * (@ren[temp] + 273.15) / 298.15
  wrdata tmode_range{$range}.txt i(vm0) i(vm7) i(vm8)

  * each sink against its value before each edge
  let move = 0
  foreach k 0 1 2 3 4 5 6 7
    let sink = i(vm$k)
    meas tran before_rise find i(vm$k) at=19.9u
    meas tran before_fall find i(vm$k) at=119.9u
    if before_rise lt 0.3 * ptat or before_rise gt 3 * ptat
      echo Error: sink $k draws $&before_rise A before tmode rises, range $range, with the loop off or broken
      quit 1
    end
    let rise = (time gt 20e-6) * (time lt 120e-6) * abs(sink / before_rise - 1)
    let fall = (time gt 120e-6) * abs(sink / before_fall - 1)
    let worst = max(vecmax(rise), vecmax(fall))
    if worst gt move
      let move = worst
    end
  end
  set move_{$range} = $&move

  * TEST against its value at the end of test mode
  let test = i(vm8)
  meas tran reading find i(vm8) at=119.9u
  if reading lt 0.3 * ptat or reading gt 3 * ptat
    echo Error: TEST draws $&reading A in test mode, range $range
    quit 1
  end
  let out = (time gt 20e-6) * (time lt 119.9e-6) * (abs(test - reading) gt 1e-3 * reading)
  let after = vecmax(out * time) - 20e-6
  set settle_{$range} = $&after
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let high_disturb_pct = 100 * $move_0
let low_disturb_pct = 100 * $move_1
let disturb_pct = max(high_disturb_pct, low_disturb_pct)
let high_settle_us = 1e6 * $settle_0
let low_settle_us = 1e6 * $settle_1
let settle_us = max(high_settle_us, low_settle_us)
print disturb_pct high_disturb_pct low_disturb_pct settle_us high_settle_us low_settle_us
.endc

.end
