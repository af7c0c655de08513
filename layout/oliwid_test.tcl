# ---------------------------------------------------------------------------
# oliwid_test.tcl   Layout of the test-mode block from kit devices
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] oliwid_lib.tcl]

box 0 0 0 0
load oliwid_test
box 0 0 0 0

# Row width from the generator's device widths
proc row_width {items gap} {
    set width [expr {-$gap}]
    foreach item $items {
        lassign $item name type w l nf
        set width [expr {$width + 2 * [half_width $l $nf] + $gap}]
    }
    return $width
}

# ---------------------------------------------------------------------------
# NMOS rows: ramp capacitors, starved devices, logic, then the bias rows
# ---------------------------------------------------------------------------
# Every switching node stays in the lower rows. The top two rows hold only
# the vbt bias, its bypass and the cascode gate switches, so the quiet nets
# vbt, vtc and vtd meet the PMOS half across the well edge on short wires.
# The first list of each row orders its channel's tracks from the bottom.
# In the switch channel the switching tracks lie next to the devices and a
# vss track separates them from the quiet tracks above. In the other rows
# no stage's input and output share a pair of neighbouring tracks where the
# row's nets allow it.

set nmos_rows {
    {
        {tond tact tdb tactb dact vss}
        {dl1c nfet 10   10   1 {vss vss tdb}}
        {dl2c nfet 10   10   1 {vss vss tond}}
        {rtc  nfet 10   10   1 {vss vss tact}}
        {rtbc nfet 10   10   1 {vss vss tactb}}
        {rdc  nfet 10   10   1 {vss vss dact}}
    } {
        {pdc dactb pdd vss}
        {rdbc nfet 10   10   1 {vss vss dactb}}
        {pcrc nfet 10   10   1 {vss vss pdc}}
        {pdrc nfet 10   10   1 {vss vss pdd}}
    } {
        {tactf tond tact tdb tactbf tactb ton vss}
        {dl1n nfet 0.42 14   1 {tdb vss ton}}
        {dl2n nfet 0.42 14   1 {tond vss tdb}}
        {rtn  nfet 0.42 14   1 {tact vss tactbf}}
        {rtbn nfet 0.42 14   1 {tactb vss tactf}}
    } {
        {dact en tactf tond ton dactb dactbf tonb dactf enb tactbf tmode vss na}
        {rdn  nfet 0.42 14   1 {dact vss dactbf}}
        {rdbn nfet 0.42 14   1 {dactb vss dactf}}
        {enn  nfet 0.42 0.15 1 {enb vss en}}
        {na1  nfet 0.84 0.15 1 {tonb na tmode}}
        {na2  nfet 0.84 0.15 1 {na vss en}}
        {in   nfet 0.42 0.15 1 {ton vss tonb}}
        {tc1n nfet 0.42 0.15 1 {tactbf vss ton}}
        {tc2n nfet 0.42 0.15 1 {tactbf vss tond}}
        {tcin nfet 0.42 0.15 1 {tactf vss tactbf}}
    } {
        {dactf tacti dactb tactb pcn dact tactf pdd ton pdc tond tact pdn dactbf dacti pcb pdb dc1 vss}
        {dc1n nfet 0.84 0.15 1 {dactf dc1 ton}}
        {dc2n nfet 0.84 0.15 1 {dc1 vss tond}}
        {dcin nfet 0.42 0.15 1 {dactbf vss dactf}}
        {tbin nfet 0.42 0.15 1 {tacti vss tactb}}
        {pc1n nfet 0.42 0.15 1 {pcn vss tactf}}
        {pc2n nfet 0.42 0.15 1 {pcn vss tact}}
        {pc3n nfet 0.42 0.15 1 {pcn vss tacti}}
        {pcin nfet 0.42 0.15 1 {pcb vss pcn}}
        {pcrn nfet 0.42 0.15 1 {pdc vss pcb}}
        {dbin nfet 0.42 0.15 1 {dacti vss dactb}}
        {pd1n nfet 0.42 0.15 1 {pdn vss dactf}}
        {pd2n nfet 0.42 0.15 1 {pdn vss dact}}
        {pd3n nfet 0.42 0.15 1 {pdn vss dacti}}
        {pdin nfet 0.42 0.15 1 {pdb vss pdn}}
        {pdrn nfet 0.42 0.15 1 {pdd vss pdb}}
    } {
        {vss nb0 nb1 nb2 vbt}
        {nb0  nfet 0.42 14   1 {vbt nb0 vbt}}
        {nb1  nfet 0.42 14   1 {nb0 nb1 vbt}}
        {nb2  nfet 0.42 14   1 {nb1 nb2 vbt}}
        {nb3  nfet 0.42 14   1 {nb2 vss vbt}}
    } {
        {enb tact pdc dact pdd vss vtc vbt vtd}
        {cb0  nfet 10   10   1 {vss vss vbt}}
        {cb1  nfet 10   10   1 {vss vss vbt}}
        {pdb  nfet 0.42 0.15 1 {vbt vss enb}}
        {tn   nfet 1    0.15 1 {vtc vbt tact}}
        {off  nfet 0.42 0.15 1 {vtc vss pdc}}
        {dn   nfet 1    0.15 1 {vtd vbt dact}}
        {doff nfet 0.42 0.15 1 {vtd vss pdd}}
    }
}

# ---------------------------------------------------------------------------
# PMOS rows: switches, bias source, then starved devices and logic
# ---------------------------------------------------------------------------
# The switches get a short row of their own next to the well edge, so vtc
# and vtd stay short. xmb keeps the single 25/3 finger of the mirror's PMOS
# units, in a row of its own above them.

set pmos_rows {
    {
        {tactb dactb vdd vtc vbt vtd}
        {tp   pfet 2    0.15 1 {vtc vbt tactb}}
        {dp   pfet 2    0.15 1 {vtd vbt dactb}}
    } {
        {vbt vdd vbp}
        {mb   pfet 25   3    1 {vbt vdd vbp}}
    } {
        {vdd dact tactf ton tact tond dactb tactb tdb dactf tactbf dactbf}
        {dl1p pfet 0.42 8    1 {tdb vdd ton}}
        {dl2p pfet 0.42 8    1 {tond vdd tdb}}
        {rtp  pfet 0.42 8    1 {tact vdd tactbf}}
        {rtbp pfet 0.42 8    1 {tactb vdd tactf}}
        {rdp  pfet 0.42 8    1 {dact vdd dactbf}}
        {rdbp pfet 0.42 8    1 {dactb vdd dactf}}
    } {
        {vdd pdd tond enb tactbf en ton pdb pcb tonb tc1 pdc tmode dactf tactf}
        {pcrp pfet 0.42 8    1 {pdc vdd pcb}}
        {pdrp pfet 0.42 8    1 {pdd vdd pdb}}
        {pa1  pfet 0.84 0.15 1 {tonb vdd tmode}}
        {pa2  pfet 0.84 0.15 1 {tonb vdd en}}
        {ip   pfet 0.84 0.15 1 {ton vdd tonb}}
        {enp  pfet 0.84 0.15 1 {enb vdd en}}
        {tc1p pfet 0.84 0.15 1 {tactbf tc1 ton}}
        {tc2p pfet 0.84 0.15 1 {tc1 vdd tond}}
        {tcip pfet 0.84 0.15 1 {tactf vdd tactbf}}
        {dc1p pfet 0.84 0.15 1 {dactf vdd ton}}
        {dc2p pfet 0.84 0.15 1 {dactf vdd tond}}
    } {
        {dactbf tact tactf pdb pcm1 vdd pdm1 tacti dactb tactb pcb dacti pcm2 pdn pcn dact dactf pdm2}
        {dcip pfet 0.84 0.15 1 {dactbf vdd dactf}}
        {tbip pfet 0.84 0.15 1 {tacti vdd tactb}}
        {pc1p pfet 1.26 0.15 1 {pcn pcm1 tactf}}
        {pc2p pfet 1.26 0.15 1 {pcm1 pcm2 tact}}
        {pc3p pfet 1.26 0.15 1 {pcm2 vdd tacti}}
        {pcip pfet 0.84 0.15 1 {pcb vdd pcn}}
        {dbip pfet 0.84 0.15 1 {dacti vdd dactb}}
        {pd1p pfet 1.26 0.15 1 {pdn pdm1 dactf}}
        {pd2p pfet 1.26 0.15 1 {pdm1 pdm2 dact}}
        {pd3p pfet 1.26 0.15 1 {pdm2 vdd dacti}}
        {pdip pfet 0.84 0.15 1 {pdb vdd pdn}}
    }
}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
# Every row ends at one right edge, so each track runs no further than it
# must to reach the spines.

set right 0.0
foreach items [concat $nmos_rows $pmos_rows] {
    set right [expr {max($right, [row_width [lrange $items 1 end] 1.0])}]
}

# Rows flush with the right edge, each in its own tap ring, stacked upward
# from y; each row is its track order followed by its items
proc stack_rows {rows prefix tap net} {
    set index 0
    foreach items $rows {
        set x [expr {$::right - [row_width [lrange $items 1 end] 1.0]}]
        set bounds [row $prefix$index $tap $x $::y 1.0 [lrange $items 1 end] [lindex $items 0]]
        set ::row_x0($prefix$index) $x
        lappend ::rings [ring $bounds $tap $net $prefix$index]
        set ::y [expr {[lindex $::rings end 3] + 1.0 + $::margin}]
        incr index
    }
}

set y 0.0
set rings {}
stack_rows $nmos_rows nmos p vss

# n-well rows start clear of the p-tap rings
set y [expr {[lindex $rings end 3] + 3.0 + $margin}]
set well_y0 [expr {$y - $margin - 0.6}]
set first_well [llength $rings]

stack_rows $pmos_rows pmos n vdd

# One n-well holds every PMOS row and its ring
set well_rings [lrange $rings $first_well end]
set well_x0 [expr {[tcl::mathfunc::min {*}[lmap ring $well_rings {lindex $ring 0}]] - 0.6}]
set well_x1 [expr {[tcl::mathfunc::max {*}[lmap ring $well_rings {lindex $ring 2}]] + 0.6}]
rect nwell $well_x0 $well_y0 $well_x1 [expr {[lindex $rings end 3] + 0.6}]

# ---------------------------------------------------------------------------
# Spines and ports
# ---------------------------------------------------------------------------
# The quiet spines come first, next to the rows, so their tracks are short
# and cross no switching spine. vtc and vtd are labelled on their own
# spines to keep both lines short. The switching spines follow in an order
# where no net runs beside the input or output of its own stage, nor beside
# its complement, because such a neighbour slows the ramps and the delay.

set ports {vdd vss en tmode vbp}
set quiet {vtc vbt vtd vss vdd vbp en tmode}
foreach key [array names hooks] {
    lassign [split $key ,] channel net
    lappend channel_count($net) $channel
}
set switching {
    pcn tonb tond pdn enb pdc dact tactbf dactb tacti pcb
    pdd tactb tdb tact tactf dactf pdb dactbf ton dacti
}
set spines $quiet
foreach net [concat $switching [lsort [array names channel_count]]] {
    if {[llength $channel_count($net)] > 1 && $net ni $spines} {lappend spines $net}
}
set ring_right [tcl::mathfunc::max {*}[lmap ring $rings {lindex $ring 2}]]
finish $spines [expr {$ring_right + 2.0}] {}

set top [expr {[lindex $rings end 3] + 2.0}]
foreach name $ports {
    lassign $spine($name) x y
    rect metal4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $top
    label_port $name metal4 [expr {$x - 0.3}] [expr {$top - 0.6}] [expr {$x + 0.3}] $top
}
foreach name {vtc vtd} {
    lassign $spine($name) x y
    label_port $name metal4 [expr {$x - 0.3}] [expr {$y - 0.4}] [expr {$x + 0.3}] [expr {$y + 0.2}]
}

write_gds oliwid_test
