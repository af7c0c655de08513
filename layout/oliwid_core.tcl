# ---------------------------------------------------------------------------
# oliwid_core.tcl   Layout of the Oliwid core from kit devices
# ---------------------------------------------------------------------------
# Devices, rows, channels and spines are drawn by the helpers of
# oliwid_lib.tcl. The metal4 spines on the right join the tracks of one net
# across rows and reach the resistor.

# ---------------------------------------------------------------------------
# Resistor string
# ---------------------------------------------------------------------------
# It is built first, so that its script's globals cannot change the ones below.

source [file join [file dirname [info script]] oliwid_core_res.tcl]

# Port squares in the string's own coordinates, read from its labels
load oliwid_core_res
foreach name {rtop t5 t4 t3 t2 t1 vss} {
    findlabel $name
    set res_port($name) [lmap value [box values] {magic::i2u $value}]
}

source [file join [file dirname [info script]] oliwid_lib.tcl]

box 0 0 0 0
load oliwid_core
box 0 0 0 0

# ---------------------------------------------------------------------------
# 1:8 pair
# ---------------------------------------------------------------------------
# M1 sits at the centre of a 3x3 array of equal units and the eight M2 units
# round it, so gradients cancel in the 1:8 ratio. A ring of dummies held at
# vss gives every unit the same neighbours.

set pair_nets {vss x2 rtop vbn x1}
set pair_channels {}
set y 0.0
for {set r 0} {$r < 5} {incr r} {
    set items {}
    for {set c 0} {$c < 5} {incr c} {
        if {$r == 0 || $r == 4 || $c == 0 || $c == 4} {
            lappend items [list pd$r$c nfet 2.55 12 1 vss]
        } elseif {$r == 2 && $c == 2} {
            lappend items [list m1 nfet 2.55 12 1 {x1 vss vbn}]
        } else {
            lappend items [list m2_$r$c nfet 2.55 12 1 {x2 rtop vbn}]
        }
    }
    # every channel has all five tracks, so the array pitch stays even
    set pair_row [row pair$r p 0.0 $y 1.0 $items $pair_nets]
    lappend pair_channels pair$r
    set y [lindex $pair_row 3]
}
set rings [list [ring [lreplace $pair_row 1 1 0.0] p vss $pair_channels]]
set y [expr {[lindex $rings end 3] + 1.0 + $margin}]

# ---------------------------------------------------------------------------
# NMOS row: cascodes, bias, start-up and power-down
# ---------------------------------------------------------------------------
# The cascodes and the vbnc mirror sit side by side as pairs. xsn copies M1
# outside the array, so its drain never loads the matched units.

set nmos_row [row nmos p 0.0 $y 2.0 {
    {sn    nfet 5.1  12   1 {kick vss vbn}}
    {m1c   nfet 8    1    1 {vbn x1 vbnc}}
    {m2cas nfet 8    1    1 {vbp x2 vbnc}}
    {mnd   nfet 0.42 12   1 {vbnc vss vbnc}}
    {mb2   nfet 0.42 12   1 {vbpc vss vbnc}}
    {inj   nfet 0.42 12   1 {vbp vss kick}}
    {koff  nfet 0.42 0.15 1 {kick vss enb}}
    {pdn   nfet 0.42 0.15 1 {vbn vss enb}}
    {pdnc  nfet 0.42 0.15 1 {vbnc vss enb}}
    {en1n  nfet 0.42 0.15 1 {enb vss en}}
    {en2n  nfet 0.42 0.15 1 {enbuf vss enb}}
}]
lappend rings [ring $nmos_row p vss nmos]

# n-well rows start clear of the p-tap ring
set y [expr {[lindex $rings end 3] + 3.0 + $margin}]
set well_y0 [expr {$y - $margin - 0.6}]

# ---------------------------------------------------------------------------
# PMOS row: cascodes, biases, start-up, power-down and supply gates
# ---------------------------------------------------------------------------
# The 20 um cascodes are folded into two fingers of 10 um, which keeps the
# row low and their diffusion within the latch-up distance of its taps.

set pmos_row [row pmos n 0.0 $y 2.0 {
    {m3c   pfet 10   1    2 {x3 vbn vbpc}}
    {m4c   pfet 10   1    2 {x4 vbp vbpc}}
    {mpx   pfet 10   1    1 {vbpc pc1 vbpc}}
    {mpy   pfet 0.42 1    1 {pc1 vdd vbpc}}
    {wk1   pfet 0.42 20   1 {wk vdd enb}}
    {wk2   pfet 0.42 20   1 {kick wk enb}}
    {pdp   pfet 0.42 0.15 1 {vbp vdd enbuf}}
    {pdpc  pfet 0.42 0.15 1 {vbpc vdd enbuf}}
    {en1p  pfet 0.84 0.15 1 {enb vdd en}}
    {en2p  pfet 0.84 0.15 1 {enbuf vdd enb}}
    {ck    pfet 3    4    1 {vdd vdd x2}}
    {cbpc  pfet 10   6    2 {vdd vdd vbpc}}
}]
lappend rings [ring $pmos_row n vdd pmos]
set y [expr {[lindex $rings end 3] + 1.0 + $margin}]

# ---------------------------------------------------------------------------
# PMOS mirror
# ---------------------------------------------------------------------------
# Units of two 25 um fingers share a drain: M3 (A) and M4 (B) four each, and
# xmb1 (C) two, in two rows as D A B C B A D over D B A C A B D.
# M3 and M4 swap places between the rows, so both share one centroid with
# xmb1, and the dummies (D) at vdd give the end units neighbours.

foreach {index pattern} {0 {D A B C B A D} 1 {D B A C A B D}} {
    set mirror {}
    set unit 0
    foreach letter $pattern {
        set drain [dict get {D {} A x3 B x4 C vbnc} $letter]
        lappend mirror [list mir${index}_$unit pfet 25 3 2 [expr {$drain eq {} ? "vdd" : [list vdd $drain vbp]}]]
        incr unit
    }
    set mirror_row [row mirror$index n 0.0 $y 1.0 $mirror]
    lappend rings [ring $mirror_row n vdd mirror$index]
    set y [expr {[lindex $rings end 3] + 1.0 + $margin}]
}

# One n-well holds every PMOS row and its ring
set well_x1 [expr {[tcl::mathfunc::max {*}[lmap ring [lrange $rings 2 end] {lindex $ring 2}]] + 0.6}]
rect nwell [expr {-$margin - 0.6}] $well_y0 $well_x1 [expr {[lindex $rings end 3] + 0.6}]

# ---------------------------------------------------------------------------
# Spines, resistor and ports
# ---------------------------------------------------------------------------
# The resistor sits right of the spines with its ports facing them, and rtop
# and vss, the only nets it shares, take the two spines nearest it.

set spines {en enbuf enb kick vbpc vbnc x4 x3 vdd vbp x2 x1 vbn vss rtop}
set right [tcl::mathfunc::max {*}[lmap ring $rings {lindex $ring 2}]]
set spine_x0 [expr {$right + 2.0}]
set res_x [expr {$spine_x0 + [llength $spines] * $spacing + 2.0}]
set res_y [expr {[lindex $rings 0 1] - 0.25}]

box position [um $res_x] [um $res_y]
box size 0 0
getcell oliwid_core_res
select clear

set res_ends {}
foreach name {rtop t5 t4 t3 t2 t1 vss} {
    lassign $res_port($name) x0 y0 x1 y1
    set res_pin($name) [list [expr {$res_x + $x0}] [expr {$res_y + $y0}] [expr {$res_x + $x1}] [expr {$res_y + $y1}]]
}
foreach name {rtop vss} {
    lassign $res_pin($name) x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2}]
    set x [expr {$spine_x0 + [lsearch -exact $spines $name] * $spacing}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x0 + 0.5}] [expr {$y + 0.15}]
    via 2 $x $y
    via 3 $x $y
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.21}] [expr {$x + 0.3}] [expr {$y + 0.21}]
    lappend res_ends $name $y
}
finish $spines $spine_x0 $res_ends

# Ports, in the schematic's order
foreach name {vdd vss en vbp vbpc} {
    lassign $spine($name) x y
    label_port $name metal4 [expr {$x - 0.2}] [expr {$y - 1.0}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
foreach name {t1 t2 t3 t4 t5} {
    label_port $name metal2 {*}$res_pin($name)
}

write_gds oliwid_core
