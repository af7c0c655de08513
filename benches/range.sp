Oliwid trim range
* ---------------------------------------------------------------------------
* range.sp   Sink currents over all 32 trim codes
* ---------------------------------------------------------------------------

.include ../cells/oliwid.spice
.include column_load.sp

.param vdd=1.8
* low=1 runs the sweep in the 200 nA range, outside CI (make mismatch-low)
.param low=0

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
vvdd vdd 0 {vdd}
xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 tmode low_range
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 test oliwid

* ---------------------------------------------------------------------------
* Input pins
* ---------------------------------------------------------------------------
ven    pen    0 {vdd}
vtmode ptmode 0 0
vlow   plow   0 {low*vdd}
vtrim0 ptrim0 0 0
vtrim1 ptrim1 0 0
vtrim2 ptrim2 0 0
vtrim3 ptrim3 0 0
vtrim4 ptrim4 0 0
ren    pen    en    1k
rtmode ptmode tmode 1k
rlow   plow   low_range 1k
rtrim0 ptrim0 trim0 1k
rtrim1 ptrim1 trim1 1k
rtrim2 ptrim2 trim2 1k
rtrim3 ptrim3 trim3 1k
rtrim4 ptrim4 trim4 1k

* ---------------------------------------------------------------------------
* Column loads and TEST at 0.9 V
* ---------------------------------------------------------------------------
* ammeters read the current into each pin
vpix   vpix  0 1.4
vsink0 col0 iout0 0
vsink1 col1 iout1 0
vsink2 col2 iout2 0
vsink3 col3 iout3 0
vsink4 col4 iout4 0
vsink5 col5 iout5 0
vsink6 col6 iout6 0
vsink7 col7 iout7 0
xload0 col0 vdd vpix 0 column_load
xload1 col1 vdd vpix 0 column_load
xload2 col2 vdd vpix 0 column_load
xload3 col3 vdd vpix 0 column_load
xload4 col4 vdd vpix 0 column_load
xload5 col5 vdd vpix 0 column_load
xload6 col6 vdd vpix 0 column_load
xload7 col7 vdd vpix 0 column_load
vtest  ptest 0 0.9
rtest  ptest test 1k

.control
set num_threads=1
option klu
* The direct Newton never converges on the mirror's reference side, so the
* operating point skips it and starts with gmin stepping, each step held to
* 15 iterations. A failed operating point falls back to a transient run,
* which by default stops after 10 us, before the loop has settled, and gave
* false steps of up to 7.6 %. The fallback runs for 2 ms here instead.
optran 0 1 1 1u 2m 0
option itl2=15
save i(vsink0) i(vsink1) i(vsink2) i(vsink3) i(vsink4) i(vsink5) i(vsink6) i(vsink7)

* ---------------------------------------------------------------------------
* Code sweep
* ---------------------------------------------------------------------------
* All 32 codes run in one session to keep the mismatch draw fixed. The pin
* sources are altered in place, which needs no reset of the circuit.
let supply = @vvdd[dc]
let scale = 1 - 0.9 * (@vlow[dc] gt 0.5 * supply)
let target = 2.0e-6 * scale
let sink = vector(256)
let code = 0
while code < 32
  let rest = code
  foreach bit 0 1 2 3 4
    let level = supply * (rest - 2 * floor(rest / 2))
    alter vtrim$bit dc = $&level
    let rest = floor(rest / 2)
  end
  op

  * loop check
  foreach k 0 1 2 3 4 5 6 7
    let current = i(vsink$k)
    if current < 0.5e-6 * scale or current > 6.0e-6 * scale
      echo Error: sink $k draws $&current A at code $&code with the loop off or broken
      quit 1
    end
    let sink[8 * code + $k] = current
  end
  let code = code + 1
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
setplot const
let step = 0
let cover = 1
foreach k 0 1 2 3 4 5 6 7
  let code = 0
  while code < 31
    let change = abs(sink[8 * (code + 1) + $k] / sink[8 * code + $k] - 1)
    if change > step
      let step = change
    end
    let code = code + 1
  end
  let above = sink[8 * 31 + $k] / target - 1
  let below = 1 - sink[$k] / target
  let margin = min(above, below)
  if margin < cover
    let cover = margin
  end
end

* every sink at every code, index 8 x code + sink, to a file in the run folder
print sink > range_codes.txt

let cover_pct = 100 * cover
let lsb_pct = 100 * step
let i_code0_ua = 1e6 * sink[0]
let i_code31_ua = 1e6 * sink[8 * 31]
echo cover_pct = $&cover_pct
echo lsb_pct = $&lsb_pct
echo i_code0_ua = $&i_code0_ua
echo i_code31_ua = $&i_code31_ua
.endc

.end
