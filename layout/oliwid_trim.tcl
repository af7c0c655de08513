# ---------------------------------------------------------------------------
# oliwid_trim.tcl   Layout of the Oliwid segment switches and bank gates
# ---------------------------------------------------------------------------
# The bit buffers and bank gate switches sit in two rows of the shared
# helpers. The segment switches lie in a row above them, with the taps t5 to
# t1 on its top edge, which faces the core's string.

source [file join [file dirname [info script]] oliwid_lib.tcl]

box 0 0 0 0
load oliwid_trim
box 0 0 0 0

# ---------------------------------------------------------------------------
# PMOS row: bit buffers and the PMOS of the bank gates
# ---------------------------------------------------------------------------

set items {}
for {set bit 0} {$bit < 5} {incr bit} {
    lappend items [list b${bit}p pfet 0.84 0.15 1 [list b$bit vdd trim$bit]]
    lappend items [list g${bit}p pfet 0.84 0.15 1 [list g$bit vdd b$bit]]
    lappend items [list kp$bit  pfet 0.42 0.15 1 [list k$bit dn g$bit]]
}
set pmos_row [row pmos n 0.0 0.0 1.0 $items]
set rings [list [ring $pmos_row n vdd pmos]]
rect nwell [expr {-$margin - 0.6}] [expr {[lindex $rings 0 1] - 0.6}] \
    [expr {[lindex $rings 0 2] + 0.6}] [expr {[lindex $rings 0 3] + 0.6}]
set bottom [expr {[lindex $rings 0 1] - 0.6}]

# ---------------------------------------------------------------------------
# NMOS row: bit buffers, bank gates and pull-downs
# ---------------------------------------------------------------------------

set items {}
for {set bit 0} {$bit < 5} {incr bit} {
    lappend items [list b${bit}n nfet 0.42 0.15 1 [list b$bit vss trim$bit]]
    lappend items [list g${bit}n nfet 0.42 0.15 1 [list g$bit vss b$bit]]
    lappend items [list kn$bit  nfet 0.42 0.15 1 [list k$bit dn b$bit]]
    lappend items [list kd$bit  nfet 0.42 0.15 1 [list k$bit vss g$bit]]
}
set y [expr {[lindex $rings end 3] + 3.0 + $margin}]
set nmos_row [row nmos p 0.0 $y 1.0 $items]
lappend rings [ring $nmos_row p vss nmos]

# ---------------------------------------------------------------------------
# Segment switches
# ---------------------------------------------------------------------------
# Every switch is made of 4 um fingers, so the five share one finger and
# scale by their finger count. Odd contacts are drains, even ones sources.
# Metal1 and metal2 run over every contact strip, and two metal3 bars lie
# over the switch: the upper half's bar takes the drains, the lower half's
# the sources, each through via2 in its own half. The drain bar runs on to
# the top edge as a tap, and the source bar turns up in the gap to its right
# into the drain bar of the next switch, which is the same tap. The bars are
# over 3 um wide, so they keep 0.4 um from other metal3. The gates are joined
# by metal1 around the fingers and drop to a channel of their own below the
# row.

set finger 4.0
set pitch  0.48
set gap    3.0

set base [expr {[lindex $rings end 3] + 1.0 + $margin + 0.4}]
set channels(switch) [list $base {g4 g3 g2 g1 g0 vss}]
set y [expr {$base + 5 * $track + 1.4 + $finger / 2 + 0.39}]
set top [expr {$y + $finger / 2 + 2.0}]
set source_y0 [expr {$y - $finger / 2 - 1.0}]

set x 0.0
set riser {}
foreach {bit nf} {4 2 3 4 2 8 1 16 0 32} {
    set half [expr {$nf * $pitch / 2 + 0.145}]
    set x [expr {$x + $half + 0.615}]
    place sw$bit nfet $x $y w $finger l 0.15 nf $nf
    set left  [expr {$x - $half}]
    set right [expr {$x + $half}]

    # contact strips
    # The generator's metal1 is widened to take via1 along the strip.
    set low  [expr {$y - $finger / 2}]
    set high [expr {$y + $finger / 2}]
    for {set contact 0} {$contact <= $nf} {incr contact} {
        set xc [expr {$x + ($contact - $nf / 2.0) * $pitch}]
        rect metal1 [expr {$xc - 0.13}] $low [expr {$xc + 0.13}] $high
        rect via1 [expr {$xc - 0.13}] [expr {$low + 0.1}] [expr {$xc + 0.13}] [expr {$high - 0.1}]
        rect metal2 [expr {$xc - 0.14}] [expr {$low + 0.05}] [expr {$xc + 0.14}] [expr {$high - 0.05}]
        if {$contact % 2} {
            rect via2 [expr {$xc - 0.14}] [expr {$y + 0.3}] [expr {$xc + 0.14}] [expr {$high - 0.1}]
        } else {
            rect via2 [expr {$xc - 0.14}] [expr {$low + 0.1}] [expr {$xc + 0.14}] [expr {$y - 0.3}]
        }
    }

    # gates: a metal1 bar over the pads above and below, joined on the left
    set outer [expr {$finger / 2 + 0.39}]
    set inner [expr {$finger / 2 + 0.16}]
    set side  [expr {$left - 0.465}]
    rect metal1 [expr {$side - 0.15}] [expr {$y + $inner}] [expr {$right - 0.48}] [expr {$y + $outer}]
    rect metal1 [expr {$side - 0.15}] [expr {$y - $outer}] [expr {$right - 0.48}] [expr {$y - $inner}]
    rect metal1 [expr {$side - 0.15}] [expr {$y - $outer}] [expr {$side + 0.15}] [expr {$y + $outer}]
    set gate_y [expr {$y - $outer + 0.18}]
    via 1 $side $gate_y
    set gate_track [track_y switch g$bit]
    rect metal2 [expr {$side - 0.13}] $gate_track [expr {$side + 0.13}] $gate_y
    via 2 $side $gate_track
    lappend hooks(switch,g$bit) $side

    # bars: the riser from the switch on the left joins this drain bar
    if {$riser eq {}} {
        set drain_x0 [expr {$left - 0.1}]
    } else {
        set drain_x0 $riser
        rect metal3 $riser $source_y0 [expr {$left - 0.5}] $top
    }
    rect metal3 $drain_x0 [expr {$y + 0.2}] [expr {$right - 0.35}] $top
    rect metal3 [expr {$left - 0.1}] $source_y0 [expr {$right + 0.3}] [expr {$y - 0.2}]
    set tap_x($bit) [list $drain_x0 [expr {$right - 0.35}]]
    set riser [expr {$right + 0.05}]
    set x [expr {$right + $gap}]
}
set riser_x1 [expr {$right + 5.0}]
rect metal3 $riser $source_y0 $riser_x1 $top

set switch_row [list 0.0 [expr {$base - 0.4}] [expr {$riser_x1 - 1.2}] [expr {$y + $finger / 2 + 0.39}]]
lappend rings [ring $switch_row p vss switch]

# The source bar of bit 0 is vss, tied to the ring beneath its riser
set ring_x [lindex $rings end 2]
set tie_y [expr {$source_y0 + 0.3}]
via 1 $ring_x $tie_y
via 2 $ring_x $tie_y

# ---------------------------------------------------------------------------
# Spines and ports
# ---------------------------------------------------------------------------
# Pins and bank lines leave on metal4 at the bottom edge, the taps and vss
# on metal3 at the top edge, t5 on the left.

set pins {trim0 trim1 trim2 trim3 trim4 dn k0 k1 k2 k3 k4 vdd}
set spines [concat $pins {b0 b1 b2 b3 b4 g0 g1 g2 g3 g4 vss}]
set right [tcl::mathfunc::max {*}[lmap ring $rings {lindex $ring 2}] $riser_x1]
set spine_x0 [expr {$right + 2.0}]
set ends {}
foreach name $pins {lappend ends $name [expr {$bottom + 0.6}]}
finish $spines $spine_x0 $ends

foreach name $pins {
    lassign $spine($name) x
    label_port $name metal4 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$bottom + 0.8}]
}
foreach bit {4 3 2 1 0} {
    lassign $tap_x($bit) x0 x1
    label_port t[expr {$bit + 1}] metal3 $x0 [expr {$top - 0.6}] $x1 $top
}
label_port vss metal3 $riser [expr {$top - 0.6}] $riser_x1 $top

write_gds oliwid_trim
