# ---------------------------------------------------------------------------
# oliwid_mirror.tcl   Layout of the Oliwid sink mirror from kit devices
# ---------------------------------------------------------------------------
# The sink array sits over its eight column guards, and each sink reaches
# its own guard on metal4 drops that run straight down. The outputs go on
# from their guards' ports to the bottom edge over nets of their own column.
# The filter sits above the array, and the trim bank and the PMOS copies
# right of a band of metal4 spines that carries every shared net. Outputs
# leave on the bottom edge, and the inputs on the top edge, which is to face
# the core.

# ---------------------------------------------------------------------------
# Parts
# ---------------------------------------------------------------------------
# They are drawn first, so that their scripts cannot change the state below.

set here [file dirname [info script]]
source [file join $here oliwid_mirror_bank.tcl]
source [file join $here oliwid_mirror_guard.tcl]

# Size and port squares of each part, in its own coordinates
foreach cell {oliwid_mirror_bank oliwid_mirror_guard oliwid_mirror_guard_bias} {
    load $cell
    select top cell
    if {[catch {property FIXED_BBOX} fixed] || $fixed eq ""} {
        set fixed [box values]
    }
    set part_size($cell) [lmap value [lrange $fixed 2 3] {magic::i2u $value}]
}
foreach {cell names} {
    oliwid_mirror_bank       {dn nref k0 k1 k2 k3 k4 vss}
    oliwid_mirror_guard      {vdd vss vbp vbnc ngate vsense iout ys vcg sgate enb}
    oliwid_mirror_guard_bias {vdd vss vbp vsense enb}
} {
    load $cell
    select top cell
    foreach name $names {
        findlabel $name
        lassign [lmap value [box values] {magic::i2u $value}] x0 y0 x1 y1
        set part_port($cell,$name) [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
    }
}

source [file join $here oliwid_lib.tcl]

box 0 0 0 0
load oliwid_mirror
box 0 0 0 0

# ---------------------------------------------------------------------------
# Local helpers
# ---------------------------------------------------------------------------

# Part with its origin at x y
proc part {cell use x y} {
    box position [um $x] [um $y]
    box size 0 0
    getcell $cell
    identify $use
    select clear
}

# A part's metal3 port climbs on metal2 to the track of its net
proc port_hook {channel net x y} {
    set top [track_y $channel $net]
    via 2 $x $y
    rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $top
    via 2 $x $top
    lappend ::hooks($channel,$net) $x
}

# A private pin climbs to its own level in the channel, turns on metal3 to
# the x of its drop and goes down on metal4. Drops are drawn at the end.
proc private {channel level net x y xd} {
    set top [track_y $channel $level]
    via 1 $x $y
    rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $top
    via 2 $x $top
    set x0 [expr {min($x, $xd) - 0.25}]
    set x1 [expr {max($x, $xd) + 0.25}]
    if {$x1 - $x0 < 0.8} {
        set x0 [expr {($x0 + $x1) / 2 - 0.4}]
        set x1 [expr {$x0 + 0.8}]
    }
    rect metal3 $x0 [expr {$top - 0.165}] $x1 [expr {$top + 0.165}]
    via 3 $xd $top
    lappend ::drops($net) $xd $top
}

# A pin right under its drop takes it on stacked vias
proc drop_head {net x y} {
    via 1 $x $y
    via 2 $x $y
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via 3 $x $y
    lappend ::drops($net) $x $y
}

# A device with every node on vss, tied to the tap line above it
proc tie {name type w l x y line} {
    place $name $type $x $y w $w l $l nf 1
    set gate_y [expr {$y + $w / 2.0 + [gate_offset $type]}]
    set half [expr {($l + 0.29) / 2 + 0.115}]
    rect metal1 [expr {$x - $half}] [expr {$y + $w / 2.0 - 0.3}] [expr {$x + $half}] [expr {$gate_y + 0.115}]
    strap $x $gate_y $line
}

# Metal2 from a pin up to the tap line of its row
proc strap {x y line} {
    via 1 $x $y
    rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $line
    via 1 $x $line
}

# A part's port is the foot of its drop
proc drop_foot {net x y} {
    via 3 $x $y
    lappend ::drops($net) $x $y
}

# Resistor units of 0.35 um in one block, turned to lie along x and chained
# at alternate ends. The nets name the chain's nodes from the left end of
# the top unit, and "-" leaves a node unhooked. Hooks at one end of a stack
# of blocks take successive slots along the heads, so that their risers
# never meet.
proc chain {channel name nx l x y nets} {
    box position [um $x] [um $y]
    box size 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l nx $nx guard 0
    select cell $name
    clockwise 90
    lassign [box values] x0 y0 x1 y1
    move w [expr {($x1 - $x0) / 2}]i
    move s [expr {($y1 - $y0) / 2}]i
    select clear

    set half [expr {$l / 2}]
    for {set node 0} {$node <= $nx} {incr node} {
        set unit [expr {min($node, $nx - 1)}]
        set yu [expr {$y + (($nx - 1) / 2.0 - $unit) * 0.83}]
        if {$node == 0} {
            set side -1
        } elseif {$node == $nx} {
            set side [expr {$unit % 2 ? -1 : 1}]
        } else {
            set side [expr {($node - 1) % 2 ? -1 : 1}]
            set yu [expr {$yu + 0.415}]
            set xs [expr {$x + $side * ($half + 0.1)}]
            set xe [expr {$x + $side * ($half + 2.0)}]
            rect metal1 [expr {min($xs, $xe)}] [expr {$yu - 0.54}] [expr {max($xs, $xe)}] [expr {$yu + 0.54}]
        }
        set net [lindex $nets $node]
        if {$net eq "-"} continue
        set slot [incr ::res_slot($side)]
        hook $channel $net [expr {$x + $side * ($half + 0.25 + 0.5 * ($slot - 1))}] $yu
    }
}

# Row of mixed items, as the helpers' row draws one of devices:
# {name nfet|pfet w l nf pins}, or {name res {blocks}} for a stack of
# resistor blocks, each {name nx l nets}
proc strip {channel tap x y gap items nets} {
    set height 0
    foreach item $items {
        lassign $item name type
        if {$type eq "res"} {
            set stack -1.2
            foreach block [lindex $item 2] {
                lassign $block name nx l pins
                set stack [expr {$stack + ($nx - 1) * 0.83 + 0.35 + 1.2}]
                foreach net $pins {if {$net ni $nets && $net ne "-"} {lappend nets $net}}
            }
            set height [expr {max($height, $stack / 2 + 0.2)}]
        } else {
            lassign $item name type w l nf pins
            set height [expr {max($height, $w / 2.0 + [gate_offset $type] + 0.2)}]
            foreach net $pins {if {$net ni $nets} {lappend nets $net}}
        }
    }
    set cy [expr {$y + $height}]
    set line [expr {$cy + $height + 0.6}]
    set base [expr {$line + 0.9}]
    set ::channels($channel) [list $base $nets]

    set x0 $x
    foreach item $items {
        lassign $item name type
        if {$type eq "res"} {
            array set ::res_slot {-1 0 1 0}
            set blocks [lindex $item 2]
            set half [expr {[lindex $blocks 0 2] / 2 + 2.08 + 0.2}]
            set stack -1.2
            foreach block $blocks {
                set stack [expr {$stack + ([lindex $block 1] - 1) * 0.83 + 0.35 + 1.2}]
            }
            set yb [expr {$cy + $stack / 2}]
            foreach block $blocks {
                lassign $block name nx l pins
                set size [expr {($nx - 1) * 0.83 + 0.35}]
                chain $channel $name $nx $l [expr {$x + $half}] [expr {$yb - $size / 2}] $pins
                set yb [expr {$yb - $size - 1.2}]
            }
        } else {
            lassign $item name type w l nf pins
            set half [half_width $l $nf]
            mos $channel $name $type $w $l $nf [expr {$x + $half}] $cy $pins
        }
        set x [expr {$x + 2 * $half + $gap}]
    }
    set x1 [expr {$x - $gap}]
    tap_line $tap [expr {$x0 - $::margin}] $line [expr {$x1 + $::margin}] $line
    list $x0 $y $x1 [expr {$base + ([llength $nets] - 1) * $::track + 0.4}]
}

# ---------------------------------------------------------------------------
# Sink array
# ---------------------------------------------------------------------------
# The reference, the nine low-range units, the eight sinks and TEST are one
# unit (nfet 6.4/18.5 under a 4/1 cascode), in two rows of ten between end
# dummies. Rotating the array half a turn about its centre takes each row
# onto the other: R and the L units onto ref units, sink k onto sink 7-k,
# and T onto the inner dummy X. Both the reference group and the mean of
# the sinks have the array centre as their centroid.
#   row 1   D L s0 L s1 R s2 L s3 T L D
#   row 0   D L X s4 L s5 L s6 L s7 L D
# The sinks take columns 2 to 9, each over its own guard. Columns 2 and 9
# have a second cascode slot for xctd beside xct, filled with dummies
# elsewhere.

set unit_pattern {
    {D L s0 L s1 R s2 L s3 T L D}
    {D L X s4 L s5 L s6 L s7 L D}
}
set sink_w   6.4
set sink_l   18.5
set casc_w   4
set casc_l   1
set slot_gap 0.3

set sink_half [half_width $sink_l 1]
set casc_half [half_width $casc_l 1]
set column_x {}
set x 0.0
for {set column 0} {$column < 12} {incr column} {
    lappend column_x $x
    set width [expr {2 * $sink_half}]
    if {$column > 0 && $column < 11} {set width [expr {$width + $slot_gap + 2 * $casc_half}]}
    if {$column in {2 9}} {set width [expr {$width + $slot_gap + 2 * $casc_half}]}
    lappend column_w $width
    set x [expr {$x + $width + $slot_gap}]
}
set array_x1 [expr {$x - $slot_gap}]

# Guards, centred under their sinks' columns, and the detector bias under
# columns 0 and 1
lassign $part_size(oliwid_mirror_guard) guard_w guard_h
lassign $part_size(oliwid_mirror_guard_bias) bias_w bias_h
set parts_top $guard_h
for {set column 2} {$column < 10} {incr column} {
    set sink [string range [lsearch -inline -regexp [lmap row $unit_pattern {lindex $row $column}] {^s}] 1 end]
    set gx [expr {[lindex $column_x $column] + ([lindex $column_w $column] - $guard_w) / 2}]
    part oliwid_mirror_guard guard$sink $gx 0.0
    set guard_x($sink) $gx
}
set bias_x [expr {([lindex $column_x 2] - $bias_w) / 2}]
part oliwid_mirror_guard_bias guardbias $bias_x 0.0

# Channel over the parts
# vbp and vdd take the two lowest levels, under vss, which covers them where
# they pass the guards (see the plate below), and ngate and vbnc lie beside
# vss, away from vsense, which steps when a detector trips. The channel
# starts one level up, so that the guards' port squares stay clear of vbp.
set parts_nets {vbp vdd vss ngate vbnc enb vsense}
set ::channels(parts) [list [expr {$parts_top + 1.7}] $parts_nets]
foreach sink {0 1 2 3 4 5 6 7} {
    foreach net $parts_nets {
        lassign $part_port(oliwid_mirror_guard,$net) px py
        port_hook parts $net [expr {$guard_x($sink) + $px}] $py
    }
}
foreach net {vdd vss vbp vsense enb} {
    lassign $part_port(oliwid_mirror_guard_bias,$net) px py
    port_hook parts $net [expr {$bias_x + $px}] $py
}
set parts_channel_top [expr {[track_y parts [lindex $parts_nets end]] + 0.4}]

# Bypass gates in the free corners under the array, over the detector bias
# and over the trim bank, with their pins on the tracks over the parts
set cap_half [half_width 10 2]
set cap_x [expr {[lindex $column_x 2] - 1.7 - $cap_half}]
set cap_y [expr {$bias_h + 2.0 + 5.5}]
set cap_pitch [expr {2 * 5.5 + 1.7}]
set corner_caps {}
foreach name {cb1 cb2 cb3} {
    lappend corner_caps $name 2 $cap_x $cap_y
    set cap_y [expr {$cap_y + $cap_pitch}]
}
set bank_nets {vss nref dn k0 k1 k2 k3 k4}
set bank_top [expr {[lindex $part_size(oliwid_mirror_bank) 1] + 0.9 + [llength $bank_nets] * $track - 0.4}]
lappend corner_caps cb4 3 [expr {[lindex $column_x 10] + [lindex $column_w 10] / 2 + 12.0}] [expr {$bank_top + 1.5 + 5.5}]
foreach {name nf x y} $corner_caps {
    mos parts $name nfet 10 10 $nf $x $y {vss vss vbnc}
    set half [half_width 10 $nf]
    set line [expr {$y + 5.5 + 0.6}]
    tap_line p [expr {$x - $half}] $line [expr {$x + $half}] $line
    hook parts vss [expr {$x + $half - 0.3}] $line
}

# Array rows
# Sources and dummies go to the tap line of their row, which the ring ties
# to vss, and each sink gate and TEST lie under their drops. The private
# levels take the bottom of each channel and the outputs the lowest, so
# that no riser of a sink crosses a shared track and an output crosses
# shared tracks only on its way down through the lower row.
set array_nets(0) {p_iout p_ys p_vcg nref vlr}
set array_nets(1) {p_iout p_ys p_vcg p_test vbnc nref vlr}

# T's nets run from column 9 to the spines, clear of the sinks' private
# levels in columns 2 to 8, so they share those levels under names of their
# own. vdd takes the lowest, beside vtc, which the test block holds at vss
# while TEST is off, and ngate lies between vtd and vbnc.
set test_nets {vdd vtc vtd ngate vbnc nref vlr}
set y [expr {$parts_channel_top + 1.0 + 2 * $margin}]
set array_y0 $y
set unit_height [expr {$sink_w / 2.0 + [gate_offset nfet] + 0.2}]
foreach row {0 1} {
    set channel array$row
    set cy [expr {$y + $unit_height}]
    set line [expr {$cy + $unit_height + 0.6}]
    set ::channels($channel) [list [expr {$line + 0.9}] $array_nets($row)]
    set ::channels(test$row) [list [expr {$line + 0.9}] $test_nets]
    set gate_y [expr {$cy + $sink_w / 2.0 + [gate_offset nfet]}]
    set casc_gate_y [expr {$cy + $casc_w / 2.0 + [gate_offset nfet]}]
    set pitch_sink [expr {$sink_l + 0.29}]
    set pitch_casc [expr {$casc_l + 0.29}]

    for {set column 0} {$column < 12} {incr column} {
        set kind [lindex $unit_pattern [expr {1 - $row}] $column]
        set px [lindex $column_x $column]
        set xs [expr {$px + $sink_half}]
        set xc [expr {$px + 2 * $sink_half + $slot_gap + $casc_half}]
        set xd [expr {$xc + 2 * $casc_half + $slot_gap}]
        set name u${row}_$column

        # dummies
        if {$kind in {D X}} {
            tie ${name}s nfet $sink_w $sink_l $xs $cy $line
        }
        if {$kind eq "X"} {
            tie ${name}c nfet $casc_w $casc_l $xc $cy $line
        }
        if {$kind in {D X}} {
            if {$column in {2 9}} {tie ${name}d nfet $casc_w $casc_l $xd $cy $line}
            continue
        }

        # unit and its cascode, joined by a metal1 strap
        place ${name}s nfet $xs $cy w $sink_w l $sink_l nf 1
        place ${name}c nfet $xc $cy w $casc_w l $casc_l nf 1
        set sink_s [expr {$xs - $pitch_sink / 2}]
        set sink_d [expr {$xs + $pitch_sink / 2}]
        set casc_s [expr {$xc - $pitch_casc / 2}]
        set casc_d [expr {$xc + $pitch_casc / 2}]
        rect metal1 [expr {$sink_d - 0.15}] [expr {$cy - 1.15}] [expr {$casc_s + 0.15}] [expr {$cy - 0.85}]
        strap $sink_s $cy $line

        switch -glob $kind {
            L - R {
                hook $channel nref $xs $gate_y
                hook $channel [expr {$kind eq "L" ? "vlr" : "vbnc"}] $xc $casc_gate_y
                hook $channel nref $casc_d $cy
            }
            T {
                hook test$row ngate $xs $gate_y
                hook test$row vtc $xc $casc_gate_y

                # TEST turns on metal4 to the gap between the last guard
                # and the trim bank, beside the corridor of sink 7
                set test_x [expr {$guard_x(7) + $guard_w + 2.8}]
                drop_head test $casc_d $cy
                rect metal4 [expr {$casc_d - 0.2}] [expr {$cy - 0.2}] [expr {$test_x + 0.2}] [expr {$cy + 0.2}]
                set ::drops(test) [list $test_x $cy]

                # xctd beside xct, its source joined to yst on metal2 below
                # the stubs
                place ${name}d nfet $xd $cy w $casc_w l $casc_l nf 1
                hook test$row vdd [expr {$xd - $pitch_casc / 2}] $cy
                hook test$row vtd $xd $casc_gate_y
                set yj [expr {$cy - 1.5}]
                via 1 $casc_s $yj
                via 1 [expr {$xd + $pitch_casc / 2}] $yj
                rect metal2 [expr {$casc_s - 0.13}] [expr {$yj - 0.13}] [expr {$xd + $pitch_casc / 2 + 0.13}] [expr {$yj + 0.13}]
            }
            s* {
                set sink [string range $kind 1 end]
                foreach net {iout ys vcg sgate} {
                    set drop_x($net) [expr {$guard_x($sink) + [lindex $part_port(oliwid_mirror_guard,$net) 0]}]
                }
                drop_head sgate$sink $drop_x(sgate) $gate_y
                private $channel p_ys ys$sink $sink_d $cy $drop_x(ys)
                private $channel p_vcg vcg$sink $xc $casc_gate_y $drop_x(vcg)
                private $channel p_iout iout$sink $casc_d $cy $drop_x(iout)
                if {$column in {2 9}} {tie ${name}d nfet $casc_w $casc_l $xd $cy $line}
            }
        }
    }
    tap_line p [expr {-$margin}] $line [expr {$array_x1 + $margin}] $line
    set y [expr {[track_y $channel [lindex $array_nets($row) end]] + 0.4}]
}
set rings [list [ring [list 0.0 $array_y0 $array_x1 $y] p vss {}]]

# The ring's lower right corner drops to vss over the parts
lassign [lindex $rings 0] x0 y0 x1
set vss_y [track_y parts vss]
via 1 $x1 $y0
rect metal2 [expr {$x1 - 0.13}] $vss_y [expr {$x1 + 0.13}] $y0
via 2 $x1 $vss_y
lappend ::hooks(parts,vss) $x1

# Guard ports at the foot of each sink's drops
foreach sink {0 1 2 3 4 5 6 7} {
    foreach net {iout ys vcg sgate} {
        lassign $part_port(oliwid_mirror_guard,$net) px py
        drop_foot $net$sink [expr {$guard_x($sink) + $px}] $py
    }
}

# ---------------------------------------------------------------------------
# Filter, bias resistors and bypass
# ---------------------------------------------------------------------------
# The two filter sections are one block of ten units with nmid0 at the turn
# in the middle, and the cascode bias resistor a second block under it. The
# sixteen bypass gates on vbnc are split over three rows where room is left.

set y [expr {[lindex $rings end 3] + 1.0 + $margin}]
set filter_row [strip filter p 0.0 $y 1.0 {
    {cf0  nfet 20 20 3 {vss vss nmid0}}
    {cf1  nfet 20 20 5 {vss vss ngate}}
    {r    res  {{rf 10 20 {nref - - - - nmid0 - - - - ngate}} {ri 10 20 {vbncr - - - - - - - - - vbnc}}}}
    {cb0  nfet 10 10 7 {vss vss vbnc}}
} {vss nmid0 ngate nref vbncr vbnc}]
lappend rings [ring $filter_row p vss filter]

# ---------------------------------------------------------------------------
# Spines
# ---------------------------------------------------------------------------
# Every net that reaches the band right of the array takes a spine there,
# and x5 and x7 take spines of their own over the PMOS copies. Nets with
# tracks on the left only come first and those on the right only last, so
# that a track from one side never runs over a spine that a track from the
# other side joins at the same level. The check after the tracks holds the
# nets on both sides to that. ngate and vbnc have quiet neighbours.

set spines {vtd vtc vlr ngate vss vbnc vbncr nref enb vbp vdd vbpc en dn k0 k1 k2 k3 k4}
set spine_x0 [expr {$array_x1 + $margin + 2.0}]
foreach net $spines {
    set spine_x($net) [expr {$spine_x0 + [lsearch -exact $spines $net] * $spacing}]
}
set right_x0 [expr {$spine_x0 + [llength $spines] * $spacing + 1.0 + $margin}]

# ---------------------------------------------------------------------------
# Trim bank
# ---------------------------------------------------------------------------

lassign $part_size(oliwid_mirror_bank) bank_w bank_h
set bank_x [expr {[lindex $column_x 9] + [lindex $column_w 9] + 1.0}]
part oliwid_mirror_bank bank $bank_x 0.0
set ::channels(bank) [list [expr {$bank_h + 0.9}] $bank_nets]
foreach net $bank_nets {
    lassign $part_port(oliwid_mirror_bank,$net) px py
    port_hook bank $net [expr {$bank_x + $px}] $py
}
set y [expr {$bank_top + 1.0 + $margin}]

# ---------------------------------------------------------------------------
# Rejection gate, cascode bias diode, power-down and enable
# ---------------------------------------------------------------------------
# xcx sits right under the middle of the M5 units, where the spine of x5
# comes down, and x5 takes the lowest track of every channel, so that it
# stays short.

set items {
    {nd   nfet 0.42 14   1 {vbncr vss vbncr}}
    {pdc  nfet 0.42 0.15 1 {vbnc vss enb}}
    {pdr  nfet 0.42 0.15 1 {nref vss enb}}
    {en1n nfet 0.42 0.15 1 {enb vss en}}
    {cx   nfet 5.5  4.3  2 {vss vss x5}}
}
set local_row [row local p $right_x0 $y 1.0 $items {x5 vss vbncr}]
lappend rings [ring $local_row p vss local]
set y [expr {[lindex $rings end 3] + 3.0 + $margin}]

# ---------------------------------------------------------------------------
# PMOS copies
# ---------------------------------------------------------------------------
# Units of two 25 um fingers share a drain: M5 (A) eight, M7 (B) and M6 (C)
# two each, in two rows as D A B A C A A D over D A A C A B A D. Rotating
# one row half a turn gives the other, so all three share one centroid,
# and the dummies (D) at vdd give the end units neighbours. The cascodes
# and the enable inverter's PMOS close the rows.

set well_y0 [expr {$y - $margin - 0.6}]
set pmos_rings {}
foreach {index pattern extra} {
    0 {D A B A C A A D} {{m5c pfet 10 1 4 {x5 nref vbpc}}}
    1 {D A A C A B A D} {{m7c pfet 10 1 1 {x7 dn vbpc}} {en1p pfet 0.84 0.15 1 {enb vdd en}}}
} {
    set items {}
    set unit 0
    foreach letter $pattern {
        set drain [dict get {D {} A x5 B x7 C vbncr} $letter]
        lappend items [list copy${index}_$unit pfet 25 3 2 [expr {$drain eq {} ? "vdd" : [list vdd $drain vbp]}]]
        incr unit
    }
    set items [concat $items $extra]
    set pmos_row [row copy$index n $right_x0 $y 1.0 $items {x5}]
    lappend pmos_rings [ring $pmos_row n vdd copy$index]
    set y [expr {[lindex $pmos_rings end 3] + 1.0 + $margin}]
}
set well_x1 [expr {[tcl::mathfunc::max {*}[lmap ring $pmos_rings {lindex $ring 2}]] + 0.6}]
rect nwell [expr {$right_x0 - $margin - 0.6}] $well_y0 $well_x1 [expr {[lindex $pmos_rings end 3] + 0.6}]
lappend rings {*}$pmos_rings

# local spines between the middle units of the rows
set middle [expr {$right_x0 + 4 * (2 * [half_width 3 2] + 1.0) - 0.5}]
foreach net {x5 x7} offset {0.0 -8.27} {
    set spine_x($net) [expr {$middle + $offset}]
}

# ---------------------------------------------------------------------------
# Tracks, spines, drops and ports
# ---------------------------------------------------------------------------

set top [tcl::mathfunc::max {*}[lmap ring $rings {lindex $ring 3}]]
set top [expr {$top + 1.0}]

foreach key [array names ::hooks] {
    lassign [split $key ,] channel net
    set xs $::hooks($key)
    set y [track_y $channel $net]
    if {[info exists spine_x($net)]} {
        set x $spine_x($net)
        lappend xs $x
        via 3 $x $y
        lappend spine_ys($net) $y
    }
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    rect metal3 $x0 [expr {$y - 0.165}] $x1 [expr {$y + 0.165}]
    lappend tracks [list $net $y $x0 $x1]
}

# Two tracks of different nets must not meet
foreach a $tracks {
    foreach b $tracks {
        lassign $a net_a y_a x0_a x1_a
        lassign $b net_b y_b x0_b x1_b
        if {$net_a ne $net_b && abs($y_a - $y_b) < 0.63 && $x0_a < $x1_b + 0.3 && $x0_b < $x1_a + 0.3} {
            error "tracks of $net_a and $net_b meet at y = $y_a"
        }
    }
}

# Every spine reaches the top edge, where the inputs have their ports
set inputs {vdd vss en vbp vbpc vbnc vtc vtd vlr dn k0 k1 k2 k3 k4}
foreach net [concat $spines {x5 x7}] {
    set x $spine_x($net)
    set ys $spine_ys($net)
    set y1 [expr {$net in $inputs ? $top : [tcl::mathfunc::max {*}$ys] + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.2}] $y1
    if {$net in $inputs} {
        label_port $net metal4 [expr {$x - 0.2}] [expr {$top - 1.0}] [expr {$x + 0.2}] $top
    }
}

# Drops run from the guards up to their levels
foreach net [lsort -dictionary [array names ::drops]] {
    set xs {}
    set ys {}
    foreach {x y} $::drops($net) {
        lappend xs $x
        lappend ys $y
    }
    set x [lindex $xs 0]
    rect metal4 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# ---------------------------------------------------------------------------
# Output corridors
# ---------------------------------------------------------------------------
# An output that ran down over its guard took the supply from the detector's
# pull-up and the tracks under it, so each output leaves its guard's port on
# metal4 between the staircase lines of cgate and vbnc, turns right and goes
# down to the bottom edge between the guard's vcg and cgate risers, over
# nets of its own column only. A vss wire on metal4 covers the gap and the
# next guard's vdd wiring and rises to the vss track. TEST goes down the gap
# before the trim bank.
set corridor_y [expr {$guard_h - 1.6}]
set vss_y [track_y parts vss]
foreach sink {0 1 2 3 4 5 6 7} {
    set x [expr {$guard_x($sink) + [lindex $part_port(oliwid_mirror_guard,iout) 0]}]
    set xc [expr {$guard_x($sink) + $guard_w - 1.5}]
    rect metal4 [expr {$x - 0.2}] [expr {$corridor_y - 0.2}] [expr {$x + 0.2}] [lindex $part_port(oliwid_mirror_guard,iout) 1]
    rect metal4 [expr {$x - 0.2}] [expr {$corridor_y - 0.2}] [expr {$xc + 0.2}] [expr {$corridor_y + 0.2}]
    rect metal4 [expr {$xc - 0.2}] 0.0 [expr {$xc + 0.2}] [expr {$corridor_y + 0.2}]
    label_port iout$sink metal4 [expr {$xc - 0.2}] 0.0 [expr {$xc + 0.2}] 1.0
    set x1 [expr {$xc + 1.8}]
    foreach other {0 1 2 3 4 5 6 7} {
        set gx $guard_x($other)
        if {$gx > $guard_x($sink) && $gx < $x1 + 2.0} {set x1 [expr {max($x1, $gx + 1.6)}]}
    }
    lappend shields [expr {$xc + 0.6}] $x1
}
rect metal4 [expr {$test_x - 0.2}] 0.0 [expr {$test_x + 0.2}] [lindex $::drops(test) 1]
label_port test metal4 [expr {$test_x - 0.2}] 0.0 [expr {$test_x + 0.2}] 1.0
lappend shields [expr {$test_x + 0.6}] [expr {$test_x + 1.4}]
foreach {x0 x1} $shields {
    rect metal4 $x0 0.0 $x1 [expr {$vss_y + 0.2}]
    via 3 [expr {($x0 + $x1) / 2}] $vss_y
}

# Over the guards vbp and vdd pass on metal1 under a vss plate that joins
# the vss track, from each guard's vbp port to the next guard's vdd port, so
# that no drop or port hook of a column crosses them and metal3 of theirs
# ends far from every drop
set crossings {}
foreach sink {0 1 2 3 4 5 6 7} {
    lappend crossings [list [expr {$guard_x($sink) + 5.0}] [expr {$guard_x($sink) + $guard_w + 0.7}]]
}
lappend crossings [list [expr {$test_x - 1.5}] [expr {$test_x + 1.5}]]
set merged {}
foreach range [lsort -real -index 0 $crossings] {
    lassign $range x0 x1
    if {[llength $merged] && $x0 < [lindex $merged end 1] + 1.0} {
        lset merged end 1 [expr {max([lindex $merged end 1], $x1)}]
    } else {
        lappend merged $range
    }
}
set y0 [track_y parts vbp]
foreach range $merged {
    lassign $range x0 x1
    foreach net {vbp vdd} {
        set y [track_y parts $net]
        box values [um $x0] [um [expr {$y - 0.2}]] [um $x1] [um [expr {$y + 0.2}]]
        erase metal3
        foreach x [list [expr {$x0 - 0.3}] [expr {$x1 + 0.3}]] {
            via 2 $x $y
            via 1 $x $y
        }
        rect metal1 [expr {$x0 - 0.45}] [expr {$y - 0.14}] [expr {$x1 + 0.45}] [expr {$y + 0.14}]
    }
    rect metal3 [expr {$x0 + 0.3}] [expr {$y0 - 0.165}] [expr {$x1 - 0.3}] [expr {$vss_y + 0.165}]
}

write_gds oliwid_mirror
