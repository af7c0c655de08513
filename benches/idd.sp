Oliwid supply current
* ---------------------------------------------------------------------------
* idd.sp   Supply current after start-up, test off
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
* Input pins, code 16, test off
* ---------------------------------------------------------------------------
* High pins ramp with the supply but from separate sources, which keeps
* their current out of i(vdd).
ven    pen    0 pwl(0 0 10u {vdd})
vtmode ptmode 0 0
* low range from 200 us, after the first reading
vlow   plow   0 pwl(0 0 200u 0 200.02u {vdd})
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
save i(vdd) iout0 xload0.line iout7 xload7.line
tran 20n 400u 0 200n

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

let supply = -1e6 * i(vdd)
meas tran supply_ua avg supply from=180u to=200u
meas tran low_supply_ua avg supply from=380u to=400u
.endc

.end
