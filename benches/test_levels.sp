Oliwid test switch levels
* ---------------------------------------------------------------------------
* test_levels.sp   Levels of vtc and vtd with tmode high, then low
* ---------------------------------------------------------------------------

.param vdd=1.8
.include ../cells/oliwid_test.spice

* ---------------------------------------------------------------------------
* Supply, bias and pins
* ---------------------------------------------------------------------------
* vbp at its tt value, read at 199 us of the idd bench (0.8629 V), and held
* 0.9371 V below vdd at every corner. The core's loop bench gives vdd - vbp
* of 0.937 to 0.939 V at 25 C on all three corners. At 85 C the source-gate
* voltage is too large and vbt rises to about 1.84 V at ff_hot, which moves
* only the level that the switches pass.
vsupply vdd 0 {vdd}
vbp     vdd vbp 0.9371
ven     pen 0 {vdd}
ren     pen en 1k
vtmode  ptmode 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
rtmode  ptmode tmode 1k

xdut vdd 0 en tmode vbp vtc vtd oliwid_test

* ---------------------------------------------------------------------------
* Load: the gates of the TEST cascodes xct and xctd
* ---------------------------------------------------------------------------
xct  0 vtc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctd 0 vtd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save vtc vtd xdut.vbt
tran 2n 40u
meas tran vtc_high find v(vtc) at=19.9u
meas tran vtd_high find v(vtd) at=19.9u
meas tran vbt_high find v(xdut.vbt) at=19.9u
meas tran vtc_low find v(vtc) at=39.9u
meas tran vtd_low find v(vtd) at=39.9u
meas tran vbt_low find v(xdut.vbt) at=39.9u
if vbt_high < 0.2 or vbt_low < 0.2
  echo "Error: vbt is at $&vbt_high and $&vbt_low V, so the TEST bias is off"
  quit 1
end
let vtc_on_mv = 1e3 * abs(vtc_high - vbt_high)
let vtd_on_mv = 1e3 * abs(vtd_low - vbt_low)
let vtc_off_mv = 1e3 * vtc_low
let vtd_off_mv = 1e3 * vtd_high
let off_mv = max(abs(vtc_off_mv), abs(vtd_off_mv))
echo "vtc_on_mv = $&vtc_on_mv"
echo "vtd_on_mv = $&vtd_on_mv"
echo "vtc_off_mv = $&vtc_off_mv"
echo "vtd_off_mv = $&vtd_off_mv"
echo "off_mv = $&off_mv"
.endc
.end
