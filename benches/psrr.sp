Oliwid supply rejection
* ---------------------------------------------------------------------------
* psrr.sp   Supply rejection of one sink over the band, both ranges
* ---------------------------------------------------------------------------

.include ../cells/oliwid.spice

.param vdd=1.8

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
vvdd vdd 0 {vdd} ac 1
xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 tmode low_range
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 test oliwid

* ---------------------------------------------------------------------------
* Input pins, code 16, test off
* ---------------------------------------------------------------------------
ven    pen    0 {vdd}
vtmode ptmode 0 0
vlow   plow   0 0
vtrim0 ptrim0 0 0
vtrim1 ptrim1 0 0
vtrim2 ptrim2 0 0
vtrim3 ptrim3 0 0
vtrim4 ptrim4 0 {vdd}
ren    pen    en    1k
rtmode ptmode tmode 1k
rlow   plow   low_range 1k
rtrim0 ptrim0 trim0 1k
rtrim1 ptrim1 trim1 1k
rtrim2 ptrim2 trim2 1k
rtrim3 ptrim3 trim3 1k
rtrim4 ptrim4 trim4 1k

* ---------------------------------------------------------------------------
* Sinks and TEST at 0.9 V
* ---------------------------------------------------------------------------
* ammeters read the current into each pin
vcolumn column 0 0.9
vsink0  column iout0 0
vsink1  column iout1 0
vsink2  column iout2 0
vsink3  column iout3 0
vsink4  column iout4 0
vsink5  column iout5 0
vsink6  column iout6 0
vsink7  column iout7 0
vtest   ptest  0 0.9
rtest   ptest  test 1k

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------------------
* Both ranges in one session
* ---------------------------------------------------------------------------
* Results cross between plots through this vector in the const plot, and
* each entry is cleared before its run, so a failed run leaves a value that
* the checks refuse.
let result = vector(2)
let supply = @vvdd[dc]
foreach range 0 1
  if $range = 0
    set prefix = ""
    let level   = 0
    let lowest  = 1.0e-6
    let highest = 4.0e-6
  else
    set prefix = "low_"
    let level   = supply
    let lowest  = 0.1e-6
    let highest = 0.4e-6
  end
  alter vlow dc = $&level

  * -------------------------------------------------------------------------
  * Operating point
  * -------------------------------------------------------------------------
  setplot const
  let result[0] = 0
  op
  let result[0] = i(vsink0)
  setplot const
  let sink = result[0]
  if sink < lowest or sink > highest
    echo Error: sink 0 draws $&sink A with low_range at $&level V
    quit 1
  end

  * -------------------------------------------------------------------------
  * 1 V of supply ripple
  * -------------------------------------------------------------------------
  let result[1] = -1
  ac dec 20 1 10meg
  let result[1] = length(frequency)
  set ac_plot = $curplot
  setplot const
  if result[1] < 141
    echo Error: the ac run failed with low_range at $&level V
    quit 1
  end
  setplot $ac_plot

  * (dI/I)/dV in %/V at grid points 40, 80 and 120
  let f         = real(frequency)
  let ripple    = mag(v(vdd))
  let rejection = 100 * mag(i(vsink0)) / sink
  foreach point 40 80 120
    let at = f[$point]
    if abs(log10(at) - $point / 20) > 1e-4
      echo Error: point $point of the grid lies at $&at Hz
      quit 1
    end
    if abs(ripple[$point] - 1) > 1e-6
      echo Error: the supply carries no 1 V ripple at $&at Hz
      quit 1
    end
    let value = rejection[$point]
    if $point = 40
      set name = "100hz"
    end
    if $point = 80
      set name = "10khz"
    end
    if $point = 120
      set name = "1mhz"
    end
    echo {$prefix}psrr_{$name}_pct_v = $&value
  end

  * largest value over the band from 100 Hz (point 40) to 10 MHz (point 140)
  let band = rejection[40,140]
  let peak = vecmax(band)
  let at = 0
  let point = 40
  while point le 140
    if rejection[point] ge peak
      let at = f[point]
    end
    let point = point + 1
  end
  echo {$prefix}psrr_band_pct_v = $&peak
  echo {$prefix}psrr_peak_hz = $&at

  * the curve, for the datasheet
  let hz = f
  wrdata psrr_range{$range}.txt hz rejection
end
.endc

.end
