Oliwid sink current noise
* ---------------------------------------------------------------------------
* noise.sp   Sink current noise, one sink and the common part
* ---------------------------------------------------------------------------

.include ../cells/oliwid.spice

.param vdd=1.8

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
* ngspice aborts .noise when its input source has no AC value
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

* ---------------------------------------------------------------------------
* Current sense
* ---------------------------------------------------------------------------
* 1 V per A: v(one) is sink 0, v(pair) sinks 0 and 1 together
hone  one  0   vsink0 1
hpair pair one vsink1 1

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Both ranges in one session
* ---------------------------------------------------------------------------
* Results cross between plots through this vector in the const plot, and
* each entry is cleared before its run, so a failed run leaves a value that
* the checks refuse.
let result = vector(4)
let supply = @vvdd[dc]
foreach range 0 1
  if $range = 0
    set prefix = ""
    set listing = "high"
    let level   = 0
    let lowest  = 1.0e-6
    let highest = 4.0e-6
  else
    set prefix = "low_"
    set listing = "low"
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
  let result[1] = 0
  op
  let result[0] = i(vsink0)
  let result[1] = i(vsink1)
  setplot const
  let sink  = result[0]
  let other = result[1]
  if sink < lowest or sink > highest or other < lowest or other > highest
    echo Error: sinks 0 and 1 draw $&sink and $&other A with low_range at $&level V
    quit 1
  end
  * The common part below is (S_pair - 2 S_one) / 2, which holds for two
  * equal sinks only.
  if abs(other / sink - 1) > 0.01
    echo Error: sinks 0 and 1 draw $&sink and $&other A, too far apart to split off the common noise
    quit 1
  end

  * -------------------------------------------------------------------------
  * Noise of sink 0, then of sinks 0 and 1 together
  * -------------------------------------------------------------------------
  * Each listing of integrated contributions, device by device, goes to a
  * file in the run folder.
  let result[2] = -1
  noise v(one) vvdd dec 20 1 1meg 1
  let result[2] = onoise_total
  print all > noise_one_{$listing}.txt
  setplot previous
  set one_plot = $curplot
  setplot const
  if result[2] <= 0
    echo Error: the noise run of sink 0 failed with low_range at $&level V
    quit 1
  end

  let result[3] = -1
  noise v(pair) vvdd dec 20 1 1meg 1
  let result[3] = onoise_total
  print all > noise_pair_{$listing}.txt
  setplot previous
  set pair_plot = $curplot
  setplot const
  if result[3] <= 0
    echo Error: the noise run of sinks 0 and 1 failed with low_range at $&level V
    quit 1
  end
  let one_total = result[2]

  * -------------------------------------------------------------------------
  * Power densities and rms
  * -------------------------------------------------------------------------
  setplot $pair_plot
  let f        = frequency
  let n        = length(f)
  let one_grid = {$one_plot}.frequency
  if length(one_grid) <> n
    echo Error: the two noise runs have different frequency grids
    quit 1
  end
  let one    = {$one_plot}.onoise_spectrum ^ 2
  let pair   = onoise_spectrum ^ 2
  let common = (pair - 2 * one) / 2

  * trapezoids, checked against the rms of ngspice's own integration
  let width        = f[1,n-1] - f[0,n-2]
  let one_power    = mean(width * (one[1,n-1] + one[0,n-2]) / 2) * (n - 1)
  let common_power = mean(width * (common[1,n-1] + common[0,n-2]) / 2) * (n - 1)
  let deviation    = sqrt(one_power) / one_total - 1
  if abs(deviation) > 0.01
    echo Error: the rms of sink 0, $&one_total A, and its trapezoid sum differ by $&deviation
    quit 1
  end
  if common_power <= 0
    echo Error: no common noise between sinks 0 and 1, power $&common_power A^2
    quit 1
  end
  let sink_ua        = 1e6 * sink
  let rms_pct        = 100 * one_total / sink
  let common_rms_pct = 100 * sqrt(common_power) / sink
  echo {$prefix}sink_ua = $&sink_ua
  echo {$prefix}rms_pct = $&rms_pct
  echo {$prefix}common_rms_pct = $&common_rms_pct

  * densities in A/sqrt(Hz) at grid points 20, 60 and 100
  foreach point 20 60 100
    let at = f[$point]
    if abs(log10(at) - $point / 20) > 1e-4
      echo Error: point $point of the grid lies at $&at Hz
      quit 1
    end
    if common[$point] < 0
      echo Error: the common power density is below zero at $&at Hz
      quit 1
    end
    let density        = sqrt(one[$point])
    let common_density = sqrt(common[$point])
    if $point = 20
      set name = "10hz"
    end
    if $point = 60
      set name = "1khz"
    end
    if $point = 100
      set name = "100khz"
    end
    echo {$prefix}density_{$name} = $&density
    echo {$prefix}common_density_{$name} = $&common_density
  end
end
.endc

.end
