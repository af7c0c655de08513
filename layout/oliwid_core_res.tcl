# ---------------------------------------------------------------------------
# oliwid_core_res.tcl   Widlar resistor string of the Oliwid core
# ---------------------------------------------------------------------------

namespace eval oliwid_core_res {
    variable script [file normalize [info script]]
    variable geo
    variable cuts
    variable lanes
    variable spans
    variable tracks
}

# ---------------------------------------------------------------------------
# Drawing helpers, in internal units of 5 nm
# ---------------------------------------------------------------------------

proc oliwid_core_res::iu {microns} {
    expr {round($microns * 200)}
}

# Paint a rectangle, or with side -1 its image turned about the array centre
proc oliwid_core_res::rect {layer x1 y1 x2 y2 {side 1}} {
    variable geo
    if {$side < 0} {
        lassign [list [expr {2*$geo(xc) - $x1}] [expr {2*$geo(yc) - $y1}] [expr {2*$geo(xc) - $x2}] [expr {2*$geo(yc) - $y2}]] x1 y1 x2 y2
    }
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Cuts are painted last, so that no later wire overwrites them; a tall
# cut area gives a column of cuts.
proc oliwid_core_res::via {cut lower upper x y {side 1} {tall 30}} {
    variable cuts
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x - 50}] [expr {$y - $tall - 20}] [expr {$x + 50}] [expr {$y + $tall + 20}] $side
    }
    lappend cuts [list $cut [expr {$x - 30}] [expr {$y - $tall}] [expr {$x + 30}] [expr {$y + $tall}] $side]
}

proc oliwid_core_res::vline {layer x y1 y2 {side 1} {half 40}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 $side
}

proc oliwid_core_res::hline {layer x1 x2 y {side 1} {half 40}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] $side
}

proc oliwid_core_res::bound {a b} {
    list [expr {min([lindex $a 0], [lindex $b 0])}] [expr {min([lindex $a 1], [lindex $b 1])}] \
         [expr {max([lindex $a 2], [lindex $b 2])}] [expr {max([lindex $a 3], [lindex $b 3])}]
}

# ---------------------------------------------------------------------------
# Unit slots
# ---------------------------------------------------------------------------

# Units of a block are chained along a column snake: even columns run away
# from the array centre, odd columns back towards it.
proc oliwid_core_res::snake {block s} {
    variable geo
    set rows $geo($block,rows)
    set col [expr {$s / $rows}]
    set pos [expr {$s % $rows}]
    if {$col % 2 == 0} {
        return [list $col $pos inner outer]
    }
    return [list $col [expr {$rows - 1 - $pos}] outer inner]
}

proc oliwid_core_res::slot {block col row} {
    variable geo
    list [expr {$geo($block,x) + $col * $geo($block,pitch)}] [expr {$geo($block,y) + $row * $geo(py)}]
}

# Metal1 of one contact head; the inner head faces the array centre
proc oliwid_core_res::head {block col row end} {
    variable geo
    lassign [slot $block $col $row] x y
    lassign $geo($block,metal) near far
    set right [expr {$x + $geo($block,w) - 10}]
    if {$end eq "inner"} {
        return [list [expr {$x + 10}] [expr {$y + $near}] $right [expr {$y + $far}]]
    }
    return [list [expr {$x + 10}] [expr {$y + $geo(h) - $far}] $right [expr {$y + $geo(h) - $near}]]
}

proc oliwid_core_res::unit {block col row} {
    variable geo
    lassign [slot $block $col $row] x y
    set near [lindex $geo($block,metal) 0]
    list [expr {$x + 10}] [expr {$y + $near}] [expr {$x + $geo($block,w) - 10}] [expr {$y + $geo(h) - $near}]
}

# Metal1 straps join each unit's exit head to the next unit's entry head
proc oliwid_core_res::chain {block first count side} {
    for {set s $first} {$s < $first + $count - 1} {incr s} {
        lassign [snake $block $s] col row entry exit
        lassign [snake $block [expr {$s + 1}]] ncol nrow nentry
        rect metal1 {*}[bound [head $block $col $row $exit] [head $block $ncol $nrow $nentry]] $side
    }
}

# ---------------------------------------------------------------------------
# Terminals and tracks
# ---------------------------------------------------------------------------

# A segment terminal climbs to metal2 on its head, runs along its column to
# the inner edge of the block, and drops on metal3 to its net's track over
# Rbase. Lanes sit in the left half of a column, so the turned lower block
# uses the right half and the two never meet.
proc oliwid_core_res::drop {net s which side} {
    variable geo
    variable lanes
    variable spans
    variable tracks
    lassign [snake segment $s] col row entry exit
    set end [expr {$which eq "entry" ? $entry : $exit}]
    set key $col,$row,$end
    if {![info exists lanes($key)]} {
        set lanes($key) [llength [array names lanes $col,*]]
        if {$lanes($key) > 2} { error "oliwid_core_res: more than three terminals in column $col" }
    }
    lassign [head segment $col $row $end] x1 y1 x2 y2
    set x [expr {$x1 + 90 + 180 * $lanes($key)}]
    set yhead [expr {$end eq "inner" ? $y1 + 290 : ($y1 + $y2) / 2}]
    set yedge [expr {$geo(segment,y) + 80}]
    via via1 metal1 metal2 $x $yhead $side 90
    vline metal2 $x $yhead $yedge $side 60
    via via2 metal2 metal3 $x $yedge $side 70
    if {$side < 0} {
        set x [expr {2*$geo(xc) - $x}]
        set yedge [expr {2*$geo(yc) - $yedge}]
    }
    vline metal3 $x $yedge $tracks($net)
    via via2 metal2 metal3 $x $tracks($net)
    lappend spans($net) $x
}

# Rbase ends reach the lowest and highest track by a metal2 stub alone
proc oliwid_core_res::stub {net s which} {
    variable spans
    variable tracks
    lassign [snake base $s] col row entry exit
    set end [expr {$which eq "entry" ? $entry : $exit}]
    lassign [head base $col $row $end] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {($y1 + $y2) / 2}]
    via via1 metal1 metal2 $x $y
    vline metal2 $x $y $tracks($net)
    lappend spans($net) $x
}

# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

proc oliwid_core_res::draw {} {
    variable script
    variable geo
    variable cuts {}
    variable spans
    variable tracks
    variable lanes
    array unset spans
    array unset tracks
    array unset lanes

    # Unit law
    set law [exec python3 [file join [file dirname $script] .. scripts gen_core_res.py] --counts]
    dict with law {}

    # An odd segment gets one more slot in each half, and the last slot of
    # its lower half is shorted; only bit 0 can be odd.
    set halves {}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set odd($bit) [expr {($lsb << $bit) % 2}]
        lappend halves $bit [expr {(($lsb << $bit) + 1) / 2}]
    }
    set half [tcl::mathop::+ {*}[dict values $halves]]

    # Fresh cell
    # A copy from an earlier run, on disk or in memory, is cleared first.
    # Its arrays are deleted by name, because an area selection misses the
    # uses of a cell that is already in memory.
    set old_window [cellname list window]
    set old_units  [units]
    set old_snap   [snap]
    units internal
    snap internal
    load oliwid_core_res -silent
    foreach use {upper lower base} {
        select clear
        select cell $use
        delete
    }
    select top cell
    box grow c 1000
    select area
    delete

    # Unit cells
    set generator sky130::sky130_fd_pr__res_high_po
    box values 0 0 0 0
    magic::gencell ${generator}_[string map {. p} $segment_w] upper l $unit_l nx 1 guard 0
    box values 0 0 0 0
    magic::gencell ${generator}_[string map {. p} $base_w] base l $unit_l nx 1 guard 0
    select cell upper
    lassign [box values] x1 y1 geo(segment,w) geo(h)
    select cell base
    lassign [box values] x1 y1 geo(base,w)
    set defs [list [instance list celldef upper] [instance list celldef base]]

    # Floor plan
    # The generator's spacing of 0.48 um holds between units, rows and the
    # tap ring. Head metal1 is given from the poly end, as the generator
    # draws it, so that straps add no notches.
    set gap     96
    set ring    120
    set halo    25
    set channel [iu 7.5]
    set geo(segment,metal) {12 421}
    set geo(base,metal)    {6 427}
    set geo(py) [expr {$geo(h) + $gap}]
    set geo(segment,pitch) [expr {$geo(segment,w) + $gap}]
    set geo(base,pitch)    [expr {$geo(base,w) + $gap}]

    # Block shapes
    # Each segment's halves fill a block above Rbase and, turned half a
    # turn, a block below it, so every segment shares Rbase's centroid.
    # Rbase takes an odd number of rows and columns, so it is symmetric
    # about the centre row and its ends land on opposite sides.
    set rows    5
    set columns [expr {($half + $rows - 1) / $rows}]
    set width   [expr {($columns + 2) * $geo(segment,pitch) - $gap}]
    set brows   3
    while 1 {
        set bcols [expr {($base + $brows - 1) / $brows}]
        if {$bcols % 2 == 0} { incr bcols }
        if {($bcols + 2) * $geo(base,pitch) <= $width + $gap} break
        incr brows 2
    }
    set rowcount [expr {2 * $rows + $brows + 2}]
    set geo(segment,rows) $rows
    set geo(base,rows)    $brows

    set x0     [expr {$channel + $ring + $gap}]
    set y0     [expr {$halo + $ring + $gap}]
    set height [expr {$rowcount * $geo(py) - $gap}]
    set geo(xc) [expr {$x0 + $width / 2}]
    set geo(yc) [expr {$y0 + $height / 2}]
    set right  [expr {$x0 + $width + $gap}]
    set top    [expr {$y0 + $height + $gap}]

    set geo(segment,x) [expr {$x0 + $geo(segment,pitch)}]
    set geo(segment,y) [expr {$y0 + ($rows + $brows + 1) * $geo(py)}]

    # Rbase rows are filled out to the segment rows' width with dummies.
    set bslots [expr {($width + $gap) / $geo(base,pitch)}]
    if {($bslots - $bcols) % 2} { incr bslots -1 }
    set bleft  [expr {$x0 + ($width - $bslots * $geo(base,pitch) + $gap) / 2}]
    set bdummy [expr {($bslots - $bcols) / 2}]
    set geo(base,x) [expr {$bleft + $bdummy * $geo(base,pitch)}]
    set geo(base,y) [expr {$y0 + ($rows + 1) * $geo(py)}]

    # Unit arrays
    # One dummy column closes each segment row, and a dummy row each block.
    select cell upper
    move to $x0 $geo(segment,y)
    box values 0 0 $geo(segment,pitch) $geo(py)
    array [expr {$columns + 2}] [expr {$rows + 1}]
    box values $x0 $y0 $x0 $y0
    magic::gencell ${generator}_[string map {. p} $segment_w] lower l $unit_l nx 1 guard 0
    select cell lower
    box values 0 0 $geo(segment,pitch) $geo(py)
    array [expr {$columns + 2}] [expr {$rows + 1}]
    select cell base
    move to $bleft $geo(base,y)
    box values 0 0 $geo(base,pitch) $geo(py)
    array $bslots $brows

    # Tracks over Rbase
    # Tracks stay clear of the outer Rbase heads, where the stubs of rtop and
    # t5 land, and those two nets take the outer tracks so that their stubs
    # cross no other track.
    set nets [list t$bits]
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        lappend nets link$bit [expr {$bit ? "t$bit" : "vss"}]
    }
    lappend nets rtop
    set high  [expr {$geo(base,y) + ($brows - 1) * $geo(py) + $geo(h) - 216 - 200}]
    set low   [expr {$geo(base,y) + 216 + 200}]
    set pitch [expr {($high - $low) / ([llength $nets] - 1)}]
    foreach net $nets {
        set tracks($net) $high
        incr high -$pitch
    }

    # Segment halves
    # A half runs from t(bit+1) to its link, and the lower half from the
    # image of the link end, so that every link is short.
    set first 0
    foreach {bit count} $halves {
        set last [expr {$first + $count - 1}]
        chain segment $first $count 1
        chain segment $first $count -1
        if {$odd($bit)} {
            lassign [snake segment $last] col row
            rect metal1 {*}[unit segment $col $row] -1
        }
        set tap [expr {$bit ? "t$bit" : "vss"}]
        drop t[expr {$bit + 1}] $first entry 1
        drop link$bit $last exit 1
        drop link$bit $last exit -1
        drop $tap $first entry -1
        set first [expr {$last + 1}]
    }

    # Spare slots
    # They fall in the last column, beside the dummy column, and join it.
    for {set s $half} {$s < $rows * $columns} {incr s} {
        lassign [snake segment $s] col row
        lassign [unit segment $col $row] x1 y1 x2 y2
        rect metal1 $x1 $y1 [expr {$right + 60}] $y2 1
        rect metal1 $x1 $y1 [expr {$right + 60}] $y2 -1
    }

    # Rbase
    # Slots past the last unit, if any, are shorted so that the end stays on
    # the top row.
    chain base 0 [expr {$brows * $bcols}] 1
    for {set s $base} {$s < $brows * $bcols} {incr s} {
        lassign [snake base $s] col row
        rect metal1 {*}[unit base $col $row]
    }
    stub rtop 0 entry
    stub t$bits [expr {$brows * $bcols - 1}] exit

    # Dummies
    # Every dummy is shorted by metal1 and tied to the ring, hence to vss.
    set ylo [expr {$y0 + 12}]
    set yhi [expr {$top - $gap - 12}]
    rect metal1 [expr {$channel + 60}] $ylo [expr {$x0 + $geo(segment,w) - 10}] $yhi
    rect metal1 [expr {$right + 60}] $ylo [expr {$x0 + $width - $geo(segment,w) + 10}] $yhi
    rect metal1 [expr {$channel + 60}] [expr {$y0 + 12}] [expr {$right + 60}] [expr {$y0 + $geo(h) - 12}]
    rect metal1 [expr {$channel + 60}] [expr {$top - $gap - $geo(h) + 12}] [expr {$right + 60}] [expr {$top - $gap - 12}]
    set bylo [lindex [unit base 0 0] 1]
    set byhi [lindex [unit base 0 [expr {$brows - 1}]] 3]
    rect metal1 [expr {$channel + 60}] $bylo [expr {$geo(base,x) - $gap - 10}] $byhi
    rect metal1 [expr {$right + 60}] $bylo [expr {2*$geo(xc) - $geo(base,x) + $gap + 10}] $byhi

    # Tap ring
    # The implant around the tap reaches 0.125 um past it, so the bottom
    # metal1 band is carried down as far to keep the cell's corner at the
    # origin in GDS too.
    set outer [list $channel $halo [expr {$right + $ring}] [expr {$top + $ring}]]
    rect metal1 $channel 0 [expr {$right + $ring}] [expr {$halo + $ring}]
    foreach {layer inset} {psubdiff 0 locali 0 metal1 0 psubdiffcont 30 viali 30} {
        lassign $outer x1 y1 x2 y2
        set band [expr {$ring - 2 * $inset}]
        set x1 [expr {$x1 + $inset}]; set y1 [expr {$y1 + $inset}]
        set x2 [expr {$x2 - $inset}]; set y2 [expr {$y2 - $inset}]
        rect $layer $x1 $y1 [expr {$x1 + $band}] $y2
        rect $layer [expr {$x2 - $band}] $y1 $x2 $y2
        rect $layer $x1 $y1 $x2 [expr {$y1 + $band}]
        rect $layer $x1 [expr {$y2 - $band}] $x2 $y2
    }

    # Ports
    # Ports stand on the left edge, above and below the band of tracks. Each
    # track turns to its port on metal3 in the channel left of the ring, and
    # vss lands on the metal1 of the left dummy column.
    set ports [list rtop]
    for {set bit $bits} {$bit >= 1} {incr bit -1} { lappend ports t$bit }
    lappend ports vss
    set above [expr {([llength $ports] - 1) / 2}]
    set vssx  [expr {$x0 + 300}]
    set index 0
    foreach net $ports {
        if {$index < $above} {
            set y [expr {$tracks(t$bits) + 400 + 800 * ($above - 1 - $index)}]
        } else {
            set y [expr {$tracks(rtop) - 400 - 800 * ($index - $above)}]
        }
        if {$net eq "vss"} {
            hline metal2 0 $vssx $y
            via via1 metal1 metal2 $vssx $y
            hline metal2 $vssx [tcl::mathfunc::max {*}$spans(vss)] $tracks(vss) 1 60
            via via1 metal1 metal2 $vssx $tracks(vss)
        } else {
            set x [expr {320 + 200 * $index}]
            hline metal2 0 $x $y
            via via2 metal2 metal3 $x $y
            vline metal3 $x $y $tracks($net)
            via via2 metal2 metal3 $x $tracks($net)
            lappend spans($net) $x
        }
        rect metal2 0 [expr {$y - 100}] 200 [expr {$y + 100}]
        label $net c metal2
        port make [incr index]
    }

    foreach net $nets {
        if {$net eq "vss"} continue
        hline metal2 [tcl::mathfunc::min {*}$spans($net)] [tcl::mathfunc::max {*}$spans($net)] $tracks($net) 1 60
    }
    foreach cut $cuts {
        rect {*}$cut
    }

    # Save
    # The caller's cell is shown again, unchanged.
    select clear
    box values 0 0 0 0
    save oliwid_core_res
    writeall force {*}$defs
    units {*}$old_units
    snap $old_snap
    if {$old_window ni {"(UNNAMED)" oliwid_core_res}} {
        load $old_window
    }
}

oliwid_core_res::draw
