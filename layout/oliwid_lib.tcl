# ---------------------------------------------------------------------------
# oliwid_lib.tcl   Drawing helpers shared by the block scripts of Oliwid
# ---------------------------------------------------------------------------
# Every device is a kit generator cell. A pin rises on metal2 to the metal3
# track of its net in the channel above its row, and metal4 spines join the
# tracks of one net across rows. A block script sources this file after
# loading its cell.

set track    0.8      ;# metal3 track pitch
set spacing  1.0      ;# metal4 spine pitch
set margin   1.2      ;# row contents to the centre line of its tap ring

# GDS goes to build/gds of the project, whatever folder magic runs in
set gds_dir [file normalize [file join [file dirname [info script]] .. build gds]]

proc write_gds {cell} {
    select top cell
    puts [format "%s: %.2f um x %.2f um" $cell [magic::i2u [box width]] [magic::i2u [box height]]]
    gds write [file join $::gds_dir $cell.gds]
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

proc um {value} {format %.3fum $value}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::via${level}_draw
}

proc label_port {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# ---------------------------------------------------------------------------
# Channels and hooks
# ---------------------------------------------------------------------------

proc track_y {channel net} {
    lassign $::channels($channel) y nets
    set index [lsearch -exact $nets $net]
    if {$index < 0} {error "no track for $net in channel $channel"}
    expr {$y + $index * $::track}
}

proc hook {channel net x y} {
    set top [track_y $channel $net]
    via 1 $x $y
    if {$top > $y} {rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $top}
    via 2 $x $top
    lappend ::hooks($channel,$net) $x
}

# ---------------------------------------------------------------------------
# Devices and rows
# ---------------------------------------------------------------------------

# Gate contact centre beyond the diffusion edge, as the kit draws it
proc gate_offset {type} {expr {$type eq "pfet" ? 0.32 : 0.275}}
proc jog {l} {expr {$l < 0.5 ? 0.4 : 0.0}}

# Half width, pads included
proc half_width {l nf} {expr {$nf * ($l + 0.29) / 2 + 0.345 + [jog $l]}}

# The generator puts the bounding box corner at the box, so the cell is
# moved back by half its size to centre it.
proc place {name type x y args} {
    box position [um $x] [um $y]
    box size 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name {*}$args guard 0
    lassign [box values] x0 y0 x1 y1
    select cell $name
    move w [expr {($x1 - $x0) / 2}]i
    move s [expr {($y1 - $y0) / 2}]i
    select clear
}

# nets: even contacts, odd contacts, gates; one net alone ties a dummy
proc mos {channel name type w l nf x y nets} {
    place $name $type $x $y w $w l $l nf $nf
    set pitch [expr {$l + 0.29}]
    set gate_y [expr {$y + $w / 2.0 + [gate_offset $type]}]
    if {[llength $nets] == 1} {
        set half [expr {$nf * $pitch / 2 + 0.115}]
        rect metal1 [expr {$x - $half}] [expr {$y + $w / 2.0 - 0.3}] [expr {$x + $half}] [expr {$gate_y + 0.115}]
        hook $channel $nets $x $gate_y
        return
    }
    lassign $nets even odd gate

    # Short gates leave no room for three stubs, so the end contacts jog out.
    # Their unused lower gate contacts get metal up to the minimum area.
    set jog [jog $l]
    for {set contact 0} {$contact <= $nf} {incr contact} {
        set xc [expr {$x + ($contact - $nf / 2.0) * $pitch}]
        set xp [expr {$contact == 0 ? $xc - $jog : $contact == $nf ? $xc + $jog : $xc}]
        if {$xp != $xc} {
            rect metal1 [expr {min($xc, $xp) - 0.115}] [expr {$y - 0.13}] [expr {max($xc, $xp) + 0.115}] [expr {$y + 0.13}]
        }
        hook $channel [expr {$contact % 2 ? $odd : $even}] $xp $y
    }
    for {set finger 0} {$finger < $nf} {incr finger} {
        set xg [expr {$x + ($finger + 0.5 - $nf / 2.0) * $pitch}]
        hook $channel $gate $xg $gate_y
        if {$jog > 0} {
            set yb [expr {2 * $y - $gate_y}]
            rect metal1 [expr {$xg - 0.18}] [expr {$yb - 0.13}] [expr {$xg + 0.18}] [expr {$yb + 0.13}]
        }
    }
}

# Tap line through two points on one axis
proc tap_line {tap x0 y0 x1 y1} {
    foreach {layer half end} [list ${tap}sd 0.25 0.25 li 0.085 0.085 ${tap}sc 0.085 -0.3 mcon 0.085 -0.3 metal1 0.15 0.15] {
        if {$y0 == $y1} {
            rect $layer [expr {$x0 - $end}] [expr {$y0 - $half}] [expr {$x1 + $end}] [expr {$y1 + $half}]
        } else {
            rect $layer [expr {$x0 - $half}] [expr {$y0 - $end}] [expr {$x1 + $half}] [expr {$y1 + $end}]
        }
    }
}

# items: {name type w l nf nets}; returns the row's bounds with its channel.
# A tap line between the devices and the channel keeps every diffusion within
# the 15 um latch-up distance of a tap, and the stubs cross it on metal2.
proc row {channel tap x y gap items {nets {}}} {
    set height 0
    foreach item $items {
        lassign $item name type w l nf pins
        set height [expr {max($height, $w / 2.0 + [gate_offset $type] + 0.2)}]
        foreach net $pins {if {$net ni $nets} {lappend nets $net}}
    }
    set cy [expr {$y + $height}]
    set line [expr {$cy + $height + 0.6}]
    set base [expr {$line + 0.9}]
    set ::channels($channel) [list $base $nets]

    set x0 $x
    foreach item $items {
        lassign $item name type w l nf pins
        set half [half_width $l $nf]
        set x [expr {$x + $half}]
        mos $channel $name $type $w $l $nf $x $cy $pins
        set x [expr {$x + $half + $gap}]
    }
    set x1 [expr {$x - $gap}]
    tap_line $tap [expr {$x0 - $::margin}] $line [expr {$x1 + $::margin}] $line
    list $x0 $y $x1 [expr {$base + ([llength $nets] - 1) * $::track + 0.4}]
}

# ---------------------------------------------------------------------------
# Tap rings
# ---------------------------------------------------------------------------

# Draws a tap ring around bounds, ties it to net in each channel inside it,
# and returns the ring's centre line.
proc ring {bounds tap net channels} {
    lassign $bounds x0 y0 x1 y1
    set x0 [expr {$x0 - $::margin}]
    set y0 [expr {$y0 - $::margin}]
    set x1 [expr {$x1 + $::margin}]
    set y1 [expr {$y1 + $::margin}]
    foreach {sx0 sy0 sx1 sy1} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        tap_line $tap $sx0 $sy0 $sx1 $sy1
    }
    foreach channel $channels {
        if {$net in [lindex $::channels($channel) 1]} {hook $channel $net $x1 [track_y $channel $net]}
    }
    list $x0 $y0 $x1 $y1
}

# ---------------------------------------------------------------------------
# Tracks and spines
# ---------------------------------------------------------------------------

# Each net's tracks run from its leftmost pin to its spine. A net with pins
# in two channels and no spine is an error rather than an open.
proc finish {spines x0 extra} {
    array set ends $extra
    foreach key [lsort [array names ::hooks]] {
        lassign [split $key ,] channel net
        lappend rows($net) $channel
    }
    foreach net [array names rows] {
        if {[llength $rows($net)] > 1 && $net ni $spines} {error "$net spans channels but has no spine"}
    }
    foreach key [array names ::hooks] {
        lassign [split $key ,] channel net
        set xs $::hooks($key)
        set y [track_y $channel $net]
        set index [lsearch -exact $spines $net]
        if {$index >= 0} {
            set xs_spine [expr {$x0 + $index * $::spacing}]
            lappend xs $xs_spine
            via 3 $xs_spine $y
            lappend ends($net) $y
        }
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.165}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.165}]
    }
    foreach net $spines {
        set x [expr {$x0 + [lsearch -exact $spines $net] * $::spacing}]
        set ys $ends($net)
        rect metal4 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        set ::spine($net) [list $x [tcl::mathfunc::max {*}$ys]]
    }
}

