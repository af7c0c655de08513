# ---------------------------------------------------------------------------
# oliwid_mirror_guard.tcl   Column guard and detector bias of the mirror
# ---------------------------------------------------------------------------
# Devices are placed in rows by the helpers of oliwid_lib.tcl. Metal2 risers
# right of the rows join the tracks of one net, since the mirror runs its
# own metal4 over the parts, and a staircase of metal3 takes each port to
# the top edge.

namespace eval oliwid_mirror_guard {
    variable lib [file join [file dirname [file normalize [info script]]] oliwid_lib.tcl]
    variable saved
    variable riser
}

# ---------------------------------------------------------------------------
# Caller state
# ---------------------------------------------------------------------------
# The helpers keep their state in globals, which are put back as they were.

proc oliwid_mirror_guard::enter {} {
    variable lib
    variable saved
    array unset saved
    foreach name {track spacing margin gds_dir} {
        if {[info exists ::$name]} {set saved($name) [set ::$name]}
    }
    foreach name {channels hooks spine} {
        if {[array exists ::$name]} {set saved($name) [array get ::$name]}
        array unset ::$name
    }
    set saved(window) [cellname list window]
    set saved(units) [units]
    set saved(snap) [snap]
    if {[info procs ::row] eq ""} {uplevel #0 [list source $lib]}
    snap internal

    # The helpers jog the end contacts of gates under 0.5 um only. At 0.5 um
    # (the detector and the steering switch) the gate stub would sit 0.135 um
    # from the contact stubs, under the metal2 spacing, so the jog covers
    # 0.5 um too while the parts are drawn.
    rename ::jog ::oliwid_mirror_guard::lib_jog
    proc ::jog {l} {expr {$l <= 0.5 ? 0.4 : 0.0}}
}

# Runs script in the caller with some of the shared helpers replaced, each
# given as name, arguments and body; the replaced one stays callable as
# ::oliwid_mirror_guard::lib_NAME.
proc oliwid_mirror_guard::with_procs {overrides script} {
    foreach {name arguments body} $overrides {
        rename ::$name ::oliwid_mirror_guard::lib_$name
        proc ::$name $arguments $body
    }
    try {
        uplevel 1 $script
    } finally {
        foreach {name arguments body} $overrides {
            rename ::$name {}
            rename ::oliwid_mirror_guard::lib_$name ::$name
        }
    }
}

proc oliwid_mirror_guard::leave {} {
    variable saved
    rename ::jog {}
    rename ::oliwid_mirror_guard::lib_jog ::jog
    foreach name {track spacing margin gds_dir} {
        if {[info exists saved($name)]} {set ::$name $saved($name)} else {unset -nocomplain ::$name}
    }
    foreach name {channels hooks spine} {
        array unset ::$name
        if {[info exists saved($name)]} {array set ::$name $saved($name)}
    }
    select clear
    box values 0 0 0 0
    units {*}$saved(units)
    snap $saved(snap)
    if {$saved(window) ni {"(UNNAMED)" oliwid_mirror_guard oliwid_mirror_guard_bias}} {
        load $saved(window)
    }
}

# Fresh cell, cleared of any copy already in memory. Devices are deleted
# by name, because an area selection misses the uses of a cell that is
# already in memory.
proc oliwid_mirror_guard::start {cell uses} {
    load $cell -silent
    foreach use $uses {
        select clear
        if {![catch {select cell $use}]} {delete}
    }
    select top cell
    box grow c 100000
    select area
    delete
    select clear
    box values 0 0 0 0
}

# ---------------------------------------------------------------------------
# Risers and ports
# ---------------------------------------------------------------------------

# Each port rises on metal2 at its own x, right of the rows, to a metal3
# line of its own, which runs left to the port's square on the top edge.
# Ports lie left of or over their risers and lower lines belong to ports
# further left, so no two metal3 shapes cross. Internal nets rise too, left
# of the ports' risers, and stop at their highest track. A net in gaps
# leaves an empty slot before its riser.
proc oliwid_mirror_guard::finish {ports internal x0 y0 {gaps {}}} {
    variable riser
    array unset riser
    set index 0
    foreach net [concat $internal $ports] {
        if {$net in $gaps} {incr index}
        set riser($net) [list [expr {$x0 + $index * 0.6}]]
        incr index
    }

    # Tracks
    foreach key [array names ::hooks] {
        lassign [split $key ,] channel net
        set y [track_y $channel $net]
        set xs $::hooks($key)
        if {[info exists riser($net)]} {
            set x [lindex $riser($net) 0]
            lappend xs $x
            via 2 $x $y
            lappend riser($net) $y
        }
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.165}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.165}]
    }

    # Staircase to the top edge
    set index 0
    foreach net $ports {
        set xp [expr {0.6 + 1.8 * $index}]
        set x [lindex $riser($net) 0]
        if {$xp > $x + 0.001} {error "port $net lies right of its riser"}
        set y [expr {$y0 + 0.8 * $index}]
        via 2 $x $y
        lappend riser($net) $y
        rect metal3 [expr {$xp - 0.15}] [expr {$y - 0.165}] [expr {$x + 0.25}] [expr {$y + 0.165}]
        lappend tops $net $xp $y
        incr index
    }
    set top [expr {$y0 + 0.8 * ([llength $ports] - 1) + 1.2}]
    foreach {net xp y} $tops {
        rect metal3 [expr {$xp - 0.15}] $y [expr {$xp + 0.15}] $top
        label_port $net metal3 [expr {$xp - 0.3}] [expr {$top - 0.6}] [expr {$xp + 0.3}] $top
    }

    foreach net [array names riser] {
        set x [lindex $riser($net) 0]
        set ys [lrange $riser($net) 1 end]
        if {[llength $ys] < 2 && $net ni $ports} {error "$net has one track only"}
        rect metal2 [expr {$x - 0.13}] [expr {[tcl::mathfunc::min {*}$ys] - 0.14}] [expr {$x + 0.13}] [expr {[tcl::mathfunc::max {*}$ys] + 0.14}]
    }
    return $top
}

# Abutment box with 1.5 um round the devices and wells; the ports touch its
# top edge. Magic takes an instance's size from its paint, so the box is
# also painted on the comment layer, which writes nothing to GDS.
proc oliwid_mirror_guard::bound {width top} {
    box values 0 0 [um $width] [um $top]
    paint comment
    property FIXED_BBOX [box values]
}

# ---------------------------------------------------------------------------
# Resistors
# ---------------------------------------------------------------------------
# Each resistor is a chain of 0.35 um units in one column block, joined by
# metal1 at alternate ends. An even count leaves both ends at the top, where
# they rise to the channel above. Unit pitch is the generator's, 0.83 um.

proc oliwid_mirror_guard::chain {name count l x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l nx $count guard 0
    select clear
    set height [expr {$l + 4.16}]
    for {set unit 0} {$unit < $count - 1} {incr unit} {
        set left [expr {$x + 0.175 + 0.83 * $unit - 0.125}]
        set right [expr {$left + 0.83 + 0.25}]
        if {$unit % 2 == 0} {
            rect metal1 $left [expr {$y + 0.03}] $right [expr {$y + 2.135}]
        } else {
            rect metal1 $left [expr {$y + $height - 2.135}] $right [expr {$y + $height - 0.03}]
        }
    }
    list [expr {$x + 0.175}] [expr {$x + 0.175 + 0.83 * ($count - 1)}] [expr {$y + $height - 1.0}]
}

# ---------------------------------------------------------------------------
# One column
# ---------------------------------------------------------------------------

proc oliwid_mirror_guard::draw_guard {} {
    start oliwid_mirror_guard {rs rc steer cas cc det pden h1n off pull h1p tgp}

    # Isolation resistors, tops aligned
    set y [expr {2.0 + 1.25}]
    lassign [chain rs 12 25 2.0 2.0] ngate_x sgate_x head_y
    lassign [chain rc 8 23.75 [expr {2.0 + 12 * 0.83}] $y] vbnc_x cgate_x
    set base [expr {$head_y + 2.0}]
    set ::channels(res) [list $base {ngate sgate vbnc cgate}]
    foreach {net x} [list ngate $ngate_x sgate $sgate_x vbnc $vbnc_x cgate $cgate_x] {
        hook res $net $x $head_y
    }
    set y [expr {$base + 3 * $::track + 1.4}]

    # Second cascode, its steering switch and the cascode gate capacitor.
    # steer floats while the switch is off, and through the cascode in
    # triode any charge on it reaches the sink's drain, so it is joined to
    # the cascode's drain on metal1 and takes no track.
    variable strap
    set strap {}
    with_procs {
        hook {channel net x y} {
            if {$net eq "steer"} {
                lappend ::oliwid_mirror_guard::strap $x $y
            } else {
                ::oliwid_mirror_guard::lib_hook $channel $net $x $y
            }
        }
    } {
        set bounds [row low p 2.0 $y 0.8 {
            {steer nfet 0.42 0.5  1 {vdd steer held}}
            {cas   nfet 4    1    1 {steer ys cgate}}
            {cc    nfet 4    4    1 {vss vss cgate}}
        } {ys cgate vss held vdd}]
    }
    lassign $strap x0 strap_y x1
    rect metal1 [expr {$x0 - 0.13}] [expr {$strap_y - 0.13}] [expr {$x1 + 0.13}] [expr {$strap_y + 0.13}]
    set ::channels(low) [list [lindex $::channels(low) 0] {ys cgate vss held vdd}]
    lset bounds 3 [expr {[lindex $bounds 3] - $::track}]
    hook low vss 1.3 [expr {[lindex $::channels(low) 0] - 0.9}]

    # The switch's vdd leaves on the left edge for the pull-up's channel, so
    # the vdd riser stops above the detector's channel
    set vdd_low [track_y low vdd]
    set vdd_x [lindex $::hooks(low,vdd) 0]
    unset ::hooks(low,vdd)
    rect metal3 [expr {0.7 - 0.25}] [expr {$vdd_low - 0.165}] [expr {$vdd_x + 0.25}] [expr {$vdd_low + 0.165}]
    set y [expr {[lindex $bounds 3] + 0.8}]

    # Detector, power-down, inverter and cascode gate pull-down. The pin
    # takes the lowest level, under vcg and vss, from a hook right of every
    # hook of free, and free leaves on the left edge, so no track of free or
    # vdd meets iout. free follows vdd, so the detector has one contact on
    # each side and its pin stub runs 0.7 um further right before it rises,
    # which keeps the drain's metal small and away from the pin's. held
    # swings 1.8 V when the column is held or released, so its track keeps
    # clear of vcg here and of cgate in the row below.
    with_procs {
        place {name args} {
            if {$name eq "det"} {lappend args diffcov 20 viasrc 20 viadrn 20}
            ::oliwid_mirror_guard::lib_place $name {*}$args
        }
        hook {channel net x y} {
            if {$net eq "iout"} {
                rect metal1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.83}] [expr {$y + 0.13}]
                set x [expr {$x + 0.7}]
            }
            ::oliwid_mirror_guard::lib_hook $channel $net $x $y
        }
    } {
        set bounds [row high p 2.0 $y 0.8 {
            {h1n  nfet 0.42 0.15 1 {held vss free}}
            {pden nfet 0.42 0.15 1 {free vss enb}}
            {det  nfet 1    0.5  1 {free iout vsense}}
            {off  nfet 0.42 0.15 1 {vcg vss held}}
        } {iout vcg vss vsense enb held free}]
    }
    hook high vss 1.3 [expr {[lindex $::channels(high) 0] - 0.9}]
    set free_high [track_y high free]
    lappend ::hooks(high,free) 1.3
    set y [expr {[lindex $bounds 3] + 1.4}]

    # Pull-up and inverter, in a well on vdd
    set bounds [row pull n 3.2 $y 0.8 {
        {pull pfet 1    1    1 {free vdd vbp}}
        {h1p  pfet 0.84 0.15 1 {held vdd free}}
    } {vdd}]
    hook pull vdd 2.5 [expr {[lindex $::channels(pull) 0] - 0.9}]
    rect nwell 1.55 [expr {$y - 0.4}] [expr {[lindex $bounds 2] + $::margin + 0.45}] [expr {[lindex $::channels(pull) 0] - 0.45}]
    set y [expr {[lindex $bounds 3] + 1.8}]

    # Left links of vdd and free
    set vdd_pull [track_y pull vdd]
    set free_pull [track_y pull free]
    lappend ::hooks(pull,vdd) 0.7
    lappend ::hooks(pull,free) 1.3
    foreach {x y_low y_high} [list 0.7 $vdd_low $vdd_pull 1.3 $free_high $free_pull] {
        via 2 $x $y_low
        via 2 $x $y_high
        rect metal2 [expr {$x - 0.13}] $y_low [expr {$x + 0.13}] $y_high
    }

    # Pass device, in a well of its own on cgate
    set bounds [row pass n 3.2 $y 0.8 {
        {tgp pfet 2 0.15 1 {vcg cgate held}}
    } {cgate}]
    hook pass cgate 2.5 [expr {[lindex $::channels(pass) 0] - 0.9}]
    rect nwell 1.55 [expr {$y - 0.4}] [expr {[lindex $bounds 2] + $::margin + 0.45}] [expr {[lindex $::channels(pass) 0] - 0.45}]
    set y [expr {[lindex $bounds 3] + 1.0}]

    # Riser order: vsense between vss and enb, the sink gate between ngate
    # and ys, vbnc last beside cgate. Risers of vcg and cgate beside the sink
    # gate (about 4 fF each) moved ngate whenever a column was held or
    # released. The res channel's nets keep clear of the cgate hook near
    # x = 17.9.
    set top [finish {vdd vbp vss vsense enb ngate sgate ys iout vcg cgate vbnc} {held} 13.2 $y]
    bound 21.0 $top
}

# ---------------------------------------------------------------------------
# Detector bias
# ---------------------------------------------------------------------------

proc oliwid_mirror_guard::draw_bias {} {
    start oliwid_mirror_guard_bias {gc gd pdv gp}

    set bounds [row cap p 2.0 2.0 0.8 {
        {gc nfet 10 20 1 {vss vss vsense}}
    } {vss}]
    hook cap vss 1.3 [expr {[lindex $::channels(cap) 0] - 0.9}]
    set right [lindex $bounds 2]
    set y [expr {[lindex $bounds 3] + 0.8}]

    set bounds [row diode p 2.0 $y 0.8 {
        {gd  nfet 0.42 12   1 {vsense vss vsense}}
        {pdv nfet 0.42 0.15 1 {vsense vss enb}}
    } {vss}]
    hook diode vss 1.3 [expr {[lindex $::channels(diode) 0] - 0.9}]
    set y [expr {[lindex $bounds 3] + 1.4}]

    # vsense leaves the source's right contact on the lowest level, under a
    # vss track and away from vbp and vdd, and its riser stands one slot
    # clear of vbp's
    set bounds [row source n 3.2 $y 0.8 {
        {gp pfet 5 1.5 1 {vdd vsense vbp}}
    } {vsense vss vbp vdd}]
    hook source vdd 2.5 [expr {[lindex $::channels(source) 0] - 0.9}]
    lappend ::hooks(source,vss) 4.0
    rect nwell 1.55 [expr {$y - 0.4}] [expr {[lindex $bounds 2] + $::margin + 0.45}] [expr {[lindex $::channels(source) 0] - 0.45}]
    set y [expr {[lindex $bounds 3] + 1.0}]

    set x0 [expr {$right + 1.2}]
    set top [finish {vdd vss vbp vsense enb} {} $x0 $y {vsense}]
    bound [expr {$x0 + 0.6 * 5 + 0.6}] $top
}

oliwid_mirror_guard::enter
try {
    oliwid_mirror_guard::draw_guard
    array unset ::channels
    array unset ::hooks
    oliwid_mirror_guard::draw_bias
} finally {
    oliwid_mirror_guard::leave
}
