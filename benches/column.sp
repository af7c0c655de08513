Oliwid columns held at vss
* ---------------------------------------------------------------------------
* column.sp   One column, then seven, held at vss, both ranges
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
* code 31, test off
vhigh  high    0 {vdd}
vzero  zero    0 0
vlow   lowfeed 0 0
ren    high    en        1k
rtmode zero    tmode     1k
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
xload0 col0 vdd pix 0 column_load
xload1 col1 vdd pix 0 column_load
xload2 col2 vdd pix 0 column_load
xload3 col3 vdd pix 0 column_load
xload4 col4 vdd pix 0 column_load
xload5 col5 vdd pix 0 column_load
xload6 col6 vdd pix 0 column_load
xload7 col7 vdd pix 0 column_load
vtest  ftest 0 0.9
rtest  ftest test 1k

* ---------------------------------------------------------------------------
* Column clamps
* ---------------------------------------------------------------------------
* Switches as a column reset would pull the line, 20 ns edges. Column 3
* is held from 10 to 15 us, columns 1 to 7 from 40 to 45 us.
vone    gone    0 pwl(0 0 10u 0 10.02u {vdd} 15u {vdd} 15.02u 0)
vseven  gseven  0 pwl(0 0 40u 0 40.02u {vdd} 45u {vdd} 45.02u 0)
xhold3  col3 gone   0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhold1  col1 gseven 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhold2  col2 gseven 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhold3b col3 gseven 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhold4  col4 gseven 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhold5  col5 gseven 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhold6  col6 gseven 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhold7  col7 gseven 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* gear, as in startup.sp: the trapezoidal rule rings on the ammeter currents
.option method=gear

.control
set num_threads=1
option klu
save time v(col3) v(col1) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------------------
* Both ranges
* ---------------------------------------------------------------------------
* vectors stay with their own run, so results cross over as variables
set one_0 = -1
set one_1 = -1
set seven_0 = -1
set seven_1 = -1
set settled_one_0 = -1
set settled_one_1 = -1
set settled_seven_0 = -1
set settled_seven_1 = -1
let supply = @vhigh[dc]
foreach range 0 1
  let level = $range * supply
  alter vlow dc = $&level
  tran 10n 65u 0 20n
  * the device temperature is known only once the run has set up the circuit
  let ptat = 2.0e-6 * (1 - 0.9 * $range) * (@ren[temp] + 273.15) / 298.15
  wrdata column_range{$range}.txt v(col3) i(vm0) i(vm3) i(vm7)

  * the clamps must pull their columns to vss
  meas tran held_one find v(col3) at=14.9u
  meas tran held_seven find v(col1) at=44.9u
  if held_one gt 0.05 or held_seven gt 0.05
    echo Error: the held columns stand at $&held_one and $&held_seven V
    quit 1
  end

  * the other sinks, from each hold until 20 us after its release
  let one = 0
  let settled_one = 0
  foreach k 0 1 2 4 5 6 7
    let sink = i(vm$k)
    meas tran before find i(vm$k) at=9.9u
    if before lt 0.3 * ptat or before gt 3 * ptat
      echo Error: sink $k draws $&before A, range $range, with the loop off or broken
      quit 1
    end
    let error = abs(sink / before - 1)
    let window = (time gt 10e-6) * (time lt 35e-6)
    let worst = vecmax(window * error)
    if worst gt one
      let one = worst
    end
    * settled part: the edges end at 10.02 and 15.02 us, each window opens 200 ns later
    let window = (time gt 10.22e-6) * (time lt 15e-6) + (time gt 15.22e-6) * (time lt 35e-6)
    let worst = vecmax(window * error)
    if worst gt settled_one
      let settled_one = worst
    end
  end
  set one_{$range} = $&one
  set settled_one_{$range} = $&settled_one
  let sink = i(vm0)
  meas tran before find i(vm0) at=39.9u
  let error = abs(sink / before - 1)
  let window = (time gt 40e-6) * (time lt 65e-6)
  let seven = vecmax(window * error)
  set seven_{$range} = $&seven
  let window = (time gt 40.22e-6) * (time lt 45e-6) + (time gt 45.22e-6) * (time lt 65e-6)
  let seven = vecmax(window * error)
  set settled_seven_{$range} = $&seven
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let one_pct = 100 * $one_0
let seven_pct = 100 * $seven_0
let low_one_pct = 100 * $one_1
let low_seven_pct = 100 * $seven_1
let disturb_pct = max(max(one_pct, seven_pct), max(low_one_pct, low_seven_pct))
print disturb_pct one_pct seven_pct low_one_pct low_seven_pct

* the same from 200 ns after each edge of the holds, the tail without the spikes
let settled_one_pct = 100 * $settled_one_0
let settled_seven_pct = 100 * $settled_seven_0
let low_settled_one_pct = 100 * $settled_one_1
let low_settled_seven_pct = 100 * $settled_seven_1
let settled_pct = max(max(settled_one_pct, settled_seven_pct), max(low_settled_one_pct, low_settled_seven_pct))
print settled_pct settled_one_pct settled_seven_pct low_settled_one_pct low_settled_seven_pct
.endc

.end
