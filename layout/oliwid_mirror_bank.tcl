# ---------------------------------------------------------------------------
# oliwid_mirror_bank.tcl   Reference bank and its diode, one centroid
# ---------------------------------------------------------------------------

namespace eval oliwid_mirror_bank {
    variable script [file normalize [info script]]

    # Row of units, centre outwards: A diode, 0 to 4 the groups of k0 to k4,
    # D dummy. Each half holds 17 diode units and 8, 4, 2 and 1 units of
    # k4 to k1, spread by their share, and k0 takes the centre, so the
    # diode and every group have the row's centre as their centroid.
    variable half    A4A3A4A2A4A3A4AA1A4A3A4A2A4A3A4A
    variable pattern DD[string reverse $half]0${half}DD

    # Tap strips split the row into runs of slots, symmetric about the
    # centre, so that no diffusion is more than 11 um from a tap.
    variable runs {9 10 10 11 10 10 9}

    variable pitch   2.0     ;# slot pitch
    variable strip   1.0     ;# extra width of a slot boundary with a tap strip
    variable edge    1.5     ;# devices to the bounding box
    variable gate_l  10.0
    variable gate_gap 0.3    ;# room for a contact between gates of a dummy
    variable track   0.8
    variable tracks  {vss k4 k3 k2 k1 k0 nref dn}
    variable ports   {dn nref k0 k1 k2 k3 k4 vss}
}

# Shared helpers, unless the caller has them already
if {[info procs ::label_port] eq ""} {
    source [file join [file dirname $oliwid_mirror_bank::script] oliwid_lib.tcl]
}

# ---------------------------------------------------------------------------
# Unit
# ---------------------------------------------------------------------------
# Four gates over one diffusion, joined by a poly spine on the left; the
# drain and the gate contact sit at the top, the source at the bottom.
# A dummy has a contact on every node and all of them on vss.

proc oliwid_mirror_bank::unit {x y kind} {
    variable gate_l
    variable gate_gap
    variable edge
    set top [expr {4 * $gate_l + 3 * $gate_gap + 0.6}]

    # diffusion, gates and spine
    rect ndiffusion [expr {$x + 0.45}] $y [expr {$x + 1.45}] [expr {$y + $top}]
    for {set gate 0} {$gate < 4} {incr gate} {
        set y0 [expr {$y + 0.3 + $gate * ($gate_l + $gate_gap)}]
        rect poly $x $y0 [expr {$x + 1.58}] [expr {$y0 + $gate_l}]
    }
    rect poly $x [expr {$y + 0.3}] [expr {$x + 0.33}] [expr {$y + $top + 0.3}]
    rect polycont [expr {$x + 0.08}] [expr {$y + $top + 0.05}] [expr {$x + 0.25}] [expr {$y + $top + 0.22}]
    rect li $x [expr {$y + $top - 0.03}] [expr {$x + 0.33}] [expr {$y + $top + 0.3}]

    # source to the tap line below
    rect ndiffc [expr {$x + 0.6}] [expr {$y + 0.06}] [expr {$x + 1.3}] [expr {$y + 0.23}]
    rect li [expr {$x + 0.52}] [expr {$y - $edge + 0.5}] [expr {$x + 1.38}] [expr {$y + 0.23}]

    # drain
    set yd [expr {$y + $top - 0.23}]
    rect ndiffc [expr {$x + 0.6}] $yd [expr {$x + 1.3}] [expr {$yd + 0.17}]
    rect li [expr {$x + 0.52}] [expr {$yd - 0.08}] [expr {$x + 1.38}] [expr {$yd + 0.25}]

    if {$kind eq "D"} {
        for {set gap 0} {$gap < 3} {incr gap} {
            set yc [expr {$y + 0.3 + $gate_l + 0.065 + $gap * ($gate_l + $gate_gap)}]
            rect ndiffc [expr {$x + 0.6}] $yc [expr {$x + 1.3}] [expr {$yc + 0.17}]
        }
        rect li [expr {$x + 0.52}] $y [expr {$x + 1.38}] [expr {$yd + 0.25}]
        rect li $x [expr {$y + $top - 0.03}] [expr {$x + 1.38}] [expr {$y + $top + 0.3}]
        return {}
    }

    # metal1 stubs, as {net x y}
    set drain_y [expr {$yd + 0.085}]
    rect mcon [expr {$x + 0.865}] [expr {$drain_y - 0.085}] [expr {$x + 1.035}] [expr {$drain_y + 0.085}]
    if {$kind eq "A"} {
        rect li $x [expr {$y + $top - 0.03}] [expr {$x + 1.38}] [expr {$y + $top + 0.3}]
        return [list [list dn [expr {$x + 0.95}] $drain_y]]
    }
    set gate_y [expr {$y + $top + 0.135}]
    rect mcon [expr {$x + 0.08}] [expr {$gate_y - 0.085}] [expr {$x + 0.25}] [expr {$gate_y + 0.085}]
    list [list nref [expr {$x + 0.95}] $drain_y] [list k$kind [expr {$x + 0.165}] $gate_y]
}

# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

proc oliwid_mirror_bank::draw {} {
    variable pattern
    variable runs
    variable pitch
    variable strip
    variable edge
    variable track
    variable tracks
    variable ports

    set old_window [cellname list window]
    load oliwid_mirror_bank -silent
    box values -1000um -1000um 5000um 5000um
    erase
    erase labels

    # Slots and tap strips
    set x $edge
    set y $edge
    set stubs {}
    set strips {}
    set slot 0
    foreach run $runs {
        for {set index 0} {$index < $run} {incr index} {
            lappend stubs {*}[unit $x $y [string index $pattern $slot]]
            set last $x
            set x [expr {$x + $pitch}]
            incr slot
        }
        lappend strips [expr {$last + 2.2}]
        set x [expr {$x + $strip}]
    }
    set strips [lrange $strips 0 end-1]
    set width [expr {$last + 1.58 + $edge}]
    set device_top [expr {$y + 4 * $oliwid_mirror_bank::gate_l + 3 * $oliwid_mirror_bank::gate_gap + 0.9}]

    # Substrate taps
    # The bottom line and the side strips sit 0.25 um in from the bounding
    # box, so the implant around them stays inside it; metal1 on vss runs out
    # to the box edge to keep the cell's corner at the origin.
    tap_line p 0.5 0.5 [expr {$width - 0.5}] 0.5
    foreach xs [list 0.5 {*}$strips [expr {$width - 0.5}]] {
        tap_line p $xs 0.5 $xs [expr {$device_top - 0.3}]
    }
    rect metal1 0 0 $width 0.65

    # Metal2 tracks above the row
    set base [expr {$device_top + 1.0}]
    foreach net $tracks {
        set track_y($net) [expr {$base + [lsearch -exact $tracks $net] * $track}]
        rect metal2 0.35 [expr {$track_y($net) - 0.2}] [expr {$width - 0.35}] [expr {$track_y($net) + 0.2}]
    }
    foreach stub $stubs {
        lassign $stub net xs ys
        rect metal1 [expr {$xs - 0.15}] [expr {$ys - 0.145}] [expr {$xs + 0.15}] $track_y($net)
        via 1 $xs $track_y($net)
    }
    foreach xs [list 0.5 [expr {$width - 0.5}]] {
        rect metal1 [expr {$xs - 0.15}] 0.5 [expr {$xs + 0.15}] $track_y(vss)
        via 1 $xs $track_y(vss)
    }

    # Ports on the top edge, in the subcircuit's order
    set top [expr {$track_y([lindex $tracks end]) + 1.2}]
    set port_x [expr {$width / 2 - 0.75 * ([llength $ports] - 1)}]
    foreach net $ports {
        rect metal3 [expr {$port_x - 0.15}] $track_y($net) [expr {$port_x + 0.15}] $top
        via 2 $port_x $track_y($net)
        label_port $net metal3 [expr {$port_x - 0.3}] [expr {$top - 0.6}] [expr {$port_x + 0.3}] $top
        set port_x [expr {$port_x + 1.5}]
    }

    select clear
    box values 0 0 0 0
    save oliwid_mirror_bank
    if {$old_window ni {"(UNNAMED)" oliwid_mirror_bank}} {
        load $old_window
    }
}

oliwid_mirror_bank::draw
