# ---------------------------------------------------------------------------
# oliwid_core_res.tcl   Stand-in Widlar resistor, one resistor per tap step
# ---------------------------------------------------------------------------
# Each step between neighbouring taps is one res_high_po as long as the sum
# of its units in cells/oliwid_core_res.spice, so LVS, which merges series
# units, matches, while R is far below the schematic's with only two heads.

set ports   {rtop t5 t4 t3 t2 t1 vss}
set steps   {1p41 64.5  5p73 48  5p73 24  5p73 12  5p73 6  5p73 3}
set xres    8.0
set gap     2.4

proc res_box {x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
}

# Fresh cell
# An old save is removed first, since load would read it and the units would
# be placed twice.
file delete -force oliwid_core_res.mag
box 0 0 0 0
load oliwid_core_res
box 0 0 0 0

# Units, top to bottom; the kit draws a body of l - 0.16 and 2.16 um heads
set y [expr {3.0 + $gap / 2}]
set taps [list $y]
for {set index [expr {[llength $steps] - 2}]} {$index >= 0} {incr index -2} {
    lassign [lrange $steps $index end] width length
    set y [expr {$y + $gap / 2 + 2.16 + ($length - 0.16) / 2}]
    lappend centres $y $width $length
    set y [expr {$y + ($length - 0.16) / 2 + 2.16 + $gap / 2}]
    lappend taps $y
}
set taps [lreverse $taps]
set unit 0
foreach {y width length} $centres {
    box position [format %.3fum $xres] [format %.3fum $y]
    box size 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_$width rs$unit l $length guard 0
    lassign [box values] x0 y0 x1 y1
    select cell rs$unit
    move w [expr {($x1 - $x0) / 2}]i
    move s [expr {($y1 - $y0) / 2}]i
    select clear
    incr unit
}

# Taps
# Each tap joins the heads on either side of it in metal1 and runs on metal2
# across the ring to its port square.
foreach name $ports y $taps {
    set y0 [expr {$name eq "vss" ? $y : $y - $gap / 2 - 0.3}]
    set y1 [expr {$name eq "rtop" ? $y : $y + $gap / 2 + 0.3}]
    res_box [expr {$xres - 0.6}] [expr {$y0 - 0.13}] [expr {$xres + 0.6}] [expr {$y1 + 0.13}]
    paint metal1
    res_box [expr {$xres - 0.13}] [expr {$y - 0.13}] [expr {$xres + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
    res_box 0.5 [expr {$y - 0.15}] $xres [expr {$y + 0.15}]
    paint metal2
    res_box 0 [expr {$y - 0.5}] 1 [expr {$y + 0.5}]
    paint metal2
    label $name c metal2
    port make
}

# Tap ring
lassign [list 3.0 0.25 13.0 [expr {[lindex $taps 0] + 3.0}]] rx0 ry0 rx1 ry1
foreach {x0 y0 x1 y1 along} [list \
        $rx0 $ry0 $rx1 $ry0 x  $rx0 $ry1 $rx1 $ry1 x \
        $rx0 $ry0 $rx0 $ry1 y  $rx1 $ry0 $rx1 $ry1 y] {
    foreach {layer half end} {psd 0.25 0.25 li 0.085 0.085 psc 0.085 -0.3 mcon 0.085 -0.3 metal1 0.15 0.15} {
        if {$along eq "x"} {
            res_box [expr {$x0 - $end}] [expr {$y0 - $half}] [expr {$x1 + $end}] [expr {$y1 + $half}]
        } else {
            res_box [expr {$x0 - $half}] [expr {$y0 - $end}] [expr {$x1 + $half}] [expr {$y1 + $end}]
        }
        paint $layer
    }
}

# vss ties the ring where its tap line crosses the left side
set y [lindex $taps end]
res_box [expr {$rx0 - 0.13}] [expr {$y - 0.13}] [expr {$rx0 + 0.13}] [expr {$y + 0.13}]
sky130::via1_draw

save oliwid_core_res
