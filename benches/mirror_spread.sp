Oliwid mirror sink spread
* ---------------------------------------------------------------------------
* mirror_spread.sp   Sinks and TEST against the reference, both ranges
* ---------------------------------------------------------------------------

.param vdd=1.8
.include ../cells/oliwid_mirror.spice

* ---------------------------------------------------------------------------
* Supply and ideal PMOS biases
* ---------------------------------------------------------------------------
* vbp and vbpc sit below vdd by their levels in the whole circuit at tt,
* read at 198 us in the idd bench (vbp 0.863 V, vbpc 0.673 V at 1.8 V, with
* 1.99 uA in each sink). An op of the whole circuit falls to the state with
* the loop off, so the end of that transient stands for it.
vsupply vdd  0    {vdd}
vsgp    vdd  vbp  0.9371
vsgpc   vdd  vbpc 1.1275
ven     en   0    {vdd}

* ---------------------------------------------------------------------------
* High range: vlr at 0, TEST on, code 16
* ---------------------------------------------------------------------------
* vbnc comes from the mirror itself and vtc follows it, as oliwid_test
* drives it with TEST on. At code 16 the groups of k0 to k3 are on at dn
* and the group of k4 is off.
xhigh vdd 0 en vbp vbpc vbnch vtch 0 0 dnh k0h k1h k2h k3h k4h
+ h0 h1 h2 h3 h4 h5 h6 h7 ht oliwid_mirror
etch  vtch 0 vbnch 0 1
rk0h  dnh  k0h 1k
rk1h  dnh  k1h 1k
rk2h  dnh  k2h 1k
rk3h  dnh  k3h 1k
rk4h  k4h  0   1k

* ---------------------------------------------------------------------------
* Low range: vlr tied to vbnc, otherwise the same
* ---------------------------------------------------------------------------
xlow vdd 0 en vbp vbpc vbncl vtcl 0 vbncl dnl k0l k1l k2l k3l k4l
+ l0 l1 l2 l3 l4 l5 l6 l7 lt oliwid_mirror
etcl  vtcl 0 vbncl 0 1
rk0l  dnl  k0l 1k
rk1l  dnl  k1l 1k
rk2l  dnl  k2l 1k
rk3l  dnl  k3l 1k
rk4l  k4l  0   1k

* ---------------------------------------------------------------------------
* Outputs held at 0.9 V
* ---------------------------------------------------------------------------
vh0 h0 0 0.9
vh1 h1 0 0.9
vh2 h2 0 0.9
vh3 h3 0 0.9
vh4 h4 0 0.9
vh5 h5 0 0.9
vh6 h6 0 0.9
vh7 h7 0 0.9
vht ht 0 0.9
vl0 l0 0 0.9
vl1 l1 0 0.9
vl2 l2 0 0.9
vl3 l3 0 0.9
vl4 l4 0 0.9
vl5 l5 0 0.9
vl6 l6 0 0.9
vl7 l7 0 0.9
vlt lt 0 0.9

.control
set num_threads=1
op

* A failed operating point leaves the mirror off, so the currents are
* checked before the figures are taken.
let high_mean = -(i(vh0) + i(vh1) + i(vh2) + i(vh3) + i(vh4) + i(vh5) + i(vh6) + i(vh7) + i(vht)) / 9
let low_mean = -(i(vl0) + i(vl1) + i(vl2) + i(vl3) + i(vl4) + i(vl5) + i(vl6) + i(vl7) + i(vlt)) / 9
if high_mean < 1e-6 or high_mean > 4e-6 or low_mean < 1e-7 or low_mean > 4e-7
  echo "Error: the outputs carry $&high_mean and $&low_mean A, the mirror is off or broken"
  quit 1
end

let spread = 0
foreach pin h0 h1 h2 h3 h4 h5 h6 h7 ht
  let deviation = abs(-i(v$pin) / high_mean - 1)
  if deviation > spread
    let spread = deviation
  end
end
foreach pin l0 l1 l2 l3 l4 l5 l6 l7 lt
  let deviation = abs(-i(v$pin) / low_mean - 1)
  if deviation > spread
    let spread = deviation
  end
end

let spread_pct = 100 * spread
let low_ratio_pct = 100 * (high_mean / low_mean / 10 - 1)
let high_ua = 1e6 * high_mean
let low_ua = 1e6 * low_mean
echo "high_ua = $&high_ua"
echo "low_ua = $&low_ua"
echo "spread_pct = $&spread_pct"
echo "low_ratio_pct = $&low_ratio_pct"
.endc
.end
