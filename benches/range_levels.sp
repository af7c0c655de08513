Oliwid range switch levels
* ---------------------------------------------------------------------------
* range_levels.sp   Levels of vlr with low_range high, then low
* ---------------------------------------------------------------------------

.param vdd=1.8
.include ../cells/oliwid_range.spice

* ---------------------------------------------------------------------------
* Supply, bias and pin
* ---------------------------------------------------------------------------
* vbnc at its tt value, read at 199 us of the idd bench (0.9785 V)
vsupply vdd 0 {vdd}
vbnc    vbnc 0 0.9785
vlow    plow 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
rlow    plow low_range 1k

xdut vdd 0 low_range vbnc vlr oliwid_range

* ---------------------------------------------------------------------------
* Load: the nine reference cascode gates on vlr
* ---------------------------------------------------------------------------
xcg1 0 vlr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcg2 0 vlr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcg3 0 vlr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcg4 0 vlr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcg5 0 vlr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcg6 0 vlr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcg7 0 vlr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcg8 0 vlr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcg9 0 vlr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save vlr vbnc
tran 1n 10u
meas tran vlr_on find v(vlr) at=4.9u
meas tran vbnc_on find v(vbnc) at=4.9u
meas tran vlr_off find v(vlr) at=9.9u
let error_mv = 1e3 * abs(vlr_on - vbnc_on)
let off_mv = 1e3 * vlr_off
echo "error_mv = $&error_mv"
echo "off_mv = $&off_mv"
.endc
.end
