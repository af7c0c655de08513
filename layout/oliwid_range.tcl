# ---------------------------------------------------------------------------
# oliwid_range.tcl   Layout of the range select from kit devices
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] oliwid_lib.tcl]

box 0 0 0 0
load oliwid_range
box 0 0 0 0

# ---------------------------------------------------------------------------
# NMOS row: pin buffer, switch and pull-down
# ---------------------------------------------------------------------------

set nmos_row [row nmos p 0.0 0.0 1.0 {
    {l1n nfet 0.42 0.15 1 {lrb vss low_range}}
    {l2n nfet 0.42 0.15 1 {lr vss lrb}}
    {tn  nfet 1    0.15 1 {vlr vbnc lr}}
    {off nfet 0.42 0.15 1 {vlr vss lrb}}
}]
set rings [list [ring $nmos_row p vss nmos]]

# n-well row starts clear of the p-tap ring
set y [expr {[lindex $rings end 3] + 3.0 + $margin}]
set well_y0 [expr {$y - $margin - 0.6}]

# ---------------------------------------------------------------------------
# PMOS row: pin buffer and switch
# ---------------------------------------------------------------------------

set pmos_row [row pmos n 0.0 $y 1.0 {
    {l1p pfet 0.84 0.15 1 {lrb vdd low_range}}
    {l2p pfet 0.84 0.15 1 {lr vdd lrb}}
    {tp  pfet 2    0.15 1 {vlr vbnc lrb}}
}]
lappend rings [ring $pmos_row n vdd pmos]
set ring [lindex $rings end]
rect nwell [expr {[lindex $ring 0] - 0.6}] $well_y0 [expr {[lindex $ring 2] + 0.6}] [expr {[lindex $ring 3] + 0.6}]

# ---------------------------------------------------------------------------
# Spines and ports
# ---------------------------------------------------------------------------
# Every port rises on its spine to the top edge, which faces the mirror's
# cascode lines, so vbnc and vlr take the spines nearest the switch.

set spines {vdd vss low_range lrb lr vbnc vlr}
set right [tcl::mathfunc::max {*}[lmap ring $rings {lindex $ring 2}]]
finish $spines [expr {$right + 2.0}] {}

set top [expr {[lindex $rings end 3] + 2.0}]
foreach name {vdd vss low_range vbnc vlr} {
    lassign $spine($name) x y
    rect metal4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $top
    label_port $name metal4 [expr {$x - 0.3}] [expr {$top - 0.6}] [expr {$x + 0.3}] $top
}

write_gds oliwid_range
