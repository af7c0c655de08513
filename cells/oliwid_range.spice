* ---------------------------------------------------------------------------
* oliwid_range.spice   Range select: cascode gates of the low-range reference
* ---------------------------------------------------------------------------

.subckt oliwid_range vdd vss low_range vbnc vlr

* ---------------------------------------------------------------------------
* Pin buffer
* ---------------------------------------------------------------------------
* minimum inverters; low_range is static
xl1n lrb low_range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xl1p lrb low_range vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl2n lr lrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xl2p lr lrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---------------------------------------------------------------------------
* Cascode gate switch
* ---------------------------------------------------------------------------
* as the TEST switch: vbnc sits mid-rail, so both halves are used
xtn vlr lr vbnc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp vlr lrb vbnc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* high range: the nine extra reference cascodes held off at vss
xoff vlr lrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends oliwid_range
