Oliwid trim switch on-resistance
* ---------------------------------------------------------------------------
* trim_ron.sp   On-resistance of the five segment switches
* ---------------------------------------------------------------------------

.param vdd=1.8
.include ../cells/oliwid_trim.spice

* ---------------------------------------------------------------------------
* Supply, trim pins high, bank diode held
* ---------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vtrim trim vdd 0
vdn dn 0 0.5

xdut vdd 0 trim trim trim trim trim t1 t2 t3 t4 t5 dn k0 k1 k2 k3 k4 oliwid_trim

* ---------------------------------------------------------------------------
* Loop current at code 31
* ---------------------------------------------------------------------------
* Every switch is on and carries the loop current in series, as it does at
* code 31, so each switch's source sits within 0.4 mV of vss.
iloop 0 t5 2u

.control
set num_threads=1
* The drops are 12 to 190 uV, so the node tolerance is set far below them.
option vntol=1e-12 abstol=1e-15 reltol=1e-6
op
let ron_ohm_0 = v(t1) / 2u
let ron_ohm_1 = (v(t2) - v(t1)) / 2u
let ron_ohm_2 = (v(t3) - v(t2)) / 2u
let ron_ohm_3 = (v(t4) - v(t3)) / 2u
let ron_ohm_4 = (v(t5) - v(t4)) / 2u
if ron_ohm_0 <= 0
  echo "Error: the switches are off"
end

* Calculator's switch values, python/oliwid_calc/design.toml, without the tap wires
let error_0 = abs(ron_ohm_0 / 5.9 - 1)
let error_1 = abs(ron_ohm_1 / 11.8 - 1)
let error_2 = abs(ron_ohm_2 / 23.5 - 1)
let error_3 = abs(ron_ohm_3 / 47.1 - 1)
let error_4 = abs(ron_ohm_4 / 94.1 - 1)
let worst = error_0
if error_1 > worst
  let worst = error_1
end
if error_2 > worst
  let worst = error_2
end
if error_3 > worst
  let worst = error_3
end
if error_4 > worst
  let worst = error_4
end
let ron_error_pct = 100 * worst
echo "ron_ohm_0 = $&ron_ohm_0"
echo "ron_ohm_1 = $&ron_ohm_1"
echo "ron_ohm_2 = $&ron_ohm_2"
echo "ron_ohm_3 = $&ron_ohm_3"
echo "ron_ohm_4 = $&ron_ohm_4"
echo "ron_error_pct = $&ron_error_pct"
.endc
.end
