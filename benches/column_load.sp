* ---------------------------------------------------------------------------
* column_load.sp   Column line and pixel source follower on one sink
* ---------------------------------------------------------------------------

* The sink pulls the column line down through the line's own resistance;
* the pixel source follower, gate at vpix, holds the line up.
.subckt column_load sink vdd vpix vss
xsf vdd vpix line vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
cline1 line vss 1p
rline line sink 5k
cline2 sink vss 1p
.ends column_load
