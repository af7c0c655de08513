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
vlow   plow   0 0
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
save i(vdd) iout0 xload0.line iout7 xload7.line
tran 20n 200u 0 200n

* A dead loop draws almost nothing and would pass the limit. The sinks are
* therefore checked before the figure is taken.
let last = length(time) - 1
let sink0 = (v(xload0.line)[last] - v(iout0)[last]) / 5k
let sink7 = (v(xload7.line)[last] - v(iout7)[last]) / 5k
if sink0 < 1.0e-6 or sink0 > 4.0e-6 or sink7 < 1.0e-6 or sink7 > 4.0e-6
  echo Error: sinks 0 and 7 draw $&sink0 and $&sink7 A at the end with the loop off or broken
  quit 1
end

let supply = -1e6 * i(vdd)
meas tran supply_ua avg supply from=180u to=200u
.endc

.end
