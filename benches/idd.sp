Oliwid supply current
* ---------------------------------------------------------------------------
* idd.sp   Supply current after start-up, both ranges, test off and on
* ---------------------------------------------------------------------------

.include ../cells/oliwid.spice
.include column_load.sp

.param vdd=1.8

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
vdd vdd 0 pwl(0 0 10u {vdd})
xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 tmode low_range
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 test oliwid

* ---------------------------------------------------------------------------
* Input pins, code 16
* ---------------------------------------------------------------------------
* High pins ramp with the supply but from separate sources, which keeps
* their current out of i(vdd).
ven    pen    0 pwl(0 0 10u {vdd})
* low range from 200 us to 600 us, tmode high from 400 us: each state is
* read over the last 20 us before the next change
vtmode ptmode 0 pwl(0 0 400u 0 400.02u {vdd})
vlow   plow   0 pwl(0 0 200u 0 200.02u {vdd} 600u {vdd} 600.02u 0)
vtrim0 ptrim0 0 0
vtrim1 ptrim1 0 0
vtrim2 ptrim2 0 0
vtrim3 ptrim3 0 0
vtrim4 ptrim4 0 pwl(0 0 10u {vdd})
ren    pen    en    1k
rtmode ptmode tmode 1k
rlow   plow   low_range 1k
rtrim0 ptrim0 trim0 1k
rtrim1 ptrim1 trim1 1k
rtrim2 ptrim2 trim2 1k
rtrim3 ptrim3 trim3 1k
rtrim4 ptrim4 trim4 1k

* ---------------------------------------------------------------------------
* Column loads and TEST
* ---------------------------------------------------------------------------
* The pixel followers draw from a separate column supply, which keeps the
* sink currents out of i(vdd).
vcolumn column 0 pwl(0 0 10u {vdd})
vpix    vpix   0 1.4
xload0 iout0 column vpix 0 column_load
xload1 iout1 column vpix 0 column_load
xload2 iout2 column vpix 0 column_load
xload3 iout3 column vpix 0 column_load
xload4 iout4 column vpix 0 column_load
xload5 iout5 column vpix 0 column_load
xload6 iout6 column vpix 0 column_load
xload7 iout7 column vpix 0 column_load
vtest   ptest  0    0.9
rtest   ptest  test 1k

.control
set num_threads=1
option klu
save i(vdd) iout0 xload0.line iout7 xload7.line i(vtest)
tran 20n 800u 0 200n

* A dead loop draws almost nothing and would pass the limit. The sinks are
* therefore checked before each figure is taken.
let sink0 = (v(xload0.line) - v(iout0)) / 5k
let sink7 = (v(xload7.line) - v(iout7)) / 5k
meas tran high0 find sink0 at=199u
meas tran high7 find sink7 at=199u
meas tran low0 find sink0 at=399u
meas tran low7 find sink7 at=399u
if high0 < 1.0e-6 or high0 > 4.0e-6 or high7 < 1.0e-6 or high7 > 4.0e-6
  echo Error: sinks 0 and 7 draw $&high0 and $&high7 A in the 2.0 uA range with the loop off or broken
  quit 1
end
if low0 < 1.0e-7 or low0 > 4.0e-7 or low7 < 1.0e-7 or low7 > 4.0e-7
  echo Error: sinks 0 and 7 draw $&low0 and $&low7 A in the low range with the loop off or broken
  quit 1
end

meas tran test_high find sink0 at=799u
meas tran test_low find sink0 at=599u
if abs(test_high / high0 - 1) > 0.05 or abs(test_low / low0 - 1) > 0.05
  echo Error: the sinks moved by more than 5 % with tmode high
  quit 1
end

* With tmode high the TEST copy flows from the TEST pin, so it leaves i(vdd)
* and a TEST that draws nothing would pass the limit.
let test = -1e6 * i(vtest)
meas tran test_ua avg test from=780u to=800u
meas tran low_test_ua avg test from=580u to=600u
if test_ua < 1.0 or test_ua > 4.0 or low_test_ua < 0.1 or low_test_ua > 0.4
  echo Error: TEST draws $&test_ua and $&low_test_ua uA with tmode high
  quit 1
end

let supply = -1e6 * i(vdd)
meas tran supply_ua avg supply from=180u to=200u
meas tran low_supply_ua avg supply from=380u to=400u
meas tran low_test_supply_ua avg supply from=580u to=600u
meas tran test_supply_ua avg supply from=780u to=800u
.endc

.end
