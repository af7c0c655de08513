# ---------------------------------------------------------------------------
# oliwid_test.tcl   Layout of the test-mode block from kit devices
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] oliwid_lib.tcl]

box 0 0 0 0
load oliwid_test
box 0 0 0 0

# ---------------------------------------------------------------------------
# NMOS rows: ramp capacitors, starved and diode devices, logic and switches
# ---------------------------------------------------------------------------
# The four series diode devices of vbt stay side by side, two in each of
# two rows, and the switches sit beside the vbt bypass.

set nmos_rows {
    {
        {dl1c nfet 10   10   1 {vss vss tdb}}
        {dl2c nfet 10   10   1 {vss vss tond}}
        {rtc  nfet 10   10   1 {vss vss tact}}
        {rtbc nfet 10   10   1 {vss vss tactb}}
        {rdc  nfet 10   10   1 {vss vss dact}}
    } {
        {rdbc nfet 10   10   1 {vss vss dactb}}
        {pcrc nfet 10   10   1 {vss vss pdc}}
        {pdrc nfet 10   10   1 {vss vss pdd}}
        {cb0  nfet 10   10   1 {vss vss vbt}}
        {cb1  nfet 10   10   1 {vss vss vbt}}
    } {
        {dl1n nfet 0.42 14   1 {tdb vss ton}}
        {dl2n nfet 0.42 14   1 {tond vss tdb}}
        {rtn  nfet 0.42 14   1 {tact vss tactbf}}
        {rtbn nfet 0.42 14   1 {tactb vss tactf}}
    } {
        {rdn  nfet 0.42 14   1 {dact vss dactbf}}
        {rdbn nfet 0.42 14   1 {dactb vss dactf}}
        {nb0  nfet 0.42 14   1 {vbt nb0 vbt}}
        {nb1  nfet 0.42 14   1 {nb0 nb1 vbt}}
    } {
        {nb2  nfet 0.42 14   1 {nb1 nb2 vbt}}
        {nb3  nfet 0.42 14   1 {nb2 vss vbt}}
        {pdb  nfet 0.42 0.15 1 {vbt vss enb}}
        {tn   nfet 1    0.15 1 {vtc vbt tact}}
        {off  nfet 0.42 0.15 1 {vtc vss pdc}}
        {dn   nfet 1    0.15 1 {vtd vbt dact}}
        {doff nfet 0.42 0.15 1 {vtd vss pdd}}
        {enn  nfet 0.42 0.15 1 {enb vss en}}
        {na1  nfet 0.84 0.15 1 {tonb na tmode}}
        {na2  nfet 0.84 0.15 1 {na vss en}}
        {in   nfet 0.42 0.15 1 {ton vss tonb}}
    } {
        {tc1n nfet 0.42 0.15 1 {tactbf vss ton}}
        {tc2n nfet 0.42 0.15 1 {tactbf vss tond}}
        {tcin nfet 0.42 0.15 1 {tactf vss tactbf}}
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
    }
}

set y 0.0
set rings {}
set index 0
foreach items $nmos_rows {
    set bounds [row nmos$index p 0.0 $y 1.0 $items {vss}]
    lappend rings [ring $bounds p vss nmos$index]
    set y [expr {[lindex $rings end 3] + 1.0 + $margin}]
    incr index
}

# n-well rows start clear of the p-tap rings
set y [expr {[lindex $rings end 3] + 3.0 + $margin}]
set well_y0 [expr {$y - $margin - 0.6}]
set first_well [llength $rings]

# ---------------------------------------------------------------------------
# PMOS rows: starved devices, logic, bias source and switches
# ---------------------------------------------------------------------------
# xmb keeps the single 25/3 finger of the mirror's PMOS units.

set pmos_rows {
    {
        {dl1p pfet 0.42 8    1 {tdb vdd ton}}
        {dl2p pfet 0.42 8    1 {tond vdd tdb}}
        {rtp  pfet 0.42 8    1 {tact vdd tactbf}}
        {rtbp pfet 0.42 8    1 {tactb vdd tactf}}
        {rdp  pfet 0.42 8    1 {dact vdd dactbf}}
        {rdbp pfet 0.42 8    1 {dactb vdd dactf}}
    } {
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
        {dcip pfet 0.84 0.15 1 {dactbf vdd dactf}}
        {tbip pfet 0.84 0.15 1 {tacti vdd tactb}}
    } {
        {mb   pfet 25   3    1 {vbt vdd vbp}}
        {tp   pfet 2    0.15 1 {vtc vbt tactb}}
        {dp   pfet 2    0.15 1 {vtd vbt dactb}}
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

set index 0
foreach items $pmos_rows {
    set bounds [row pmos$index n 0.0 $y 1.0 $items {vdd}]
    lappend rings [ring $bounds n vdd pmos$index]
    set y [expr {[lindex $rings end 3] + 1.0 + $margin}]
    incr index
}

# One n-well holds every PMOS row and its ring
set well_rings [lrange $rings $first_well end]
set well_x1 [expr {[tcl::mathfunc::max {*}[lmap ring $well_rings {lindex $ring 2}]] + 0.6}]
rect nwell [expr {-$margin - 0.6}] $well_y0 $well_x1 [expr {[lindex $rings end 3] + 0.6}]

# ---------------------------------------------------------------------------
# Spines and ports
# ---------------------------------------------------------------------------
# Every net with pins in two rows gets a spine. The ports take the first
# spines and rise to the top edge, which faces the mirror's cascode lines.

set ports {vdd vss en tmode vbp vtc vtd}
foreach key [array names hooks] {
    lassign [split $key ,] channel net
    lappend channel_count($net) $channel
}
set spines $ports
foreach net [lsort [array names channel_count]] {
    if {[llength $channel_count($net)] > 1 && $net ni $spines} {lappend spines $net}
}
set right [tcl::mathfunc::max {*}[lmap ring $rings {lindex $ring 2}]]
finish $spines [expr {$right + 2.0}] {}

set top [expr {[lindex $rings end 3] + 2.0}]
foreach name $ports {
    lassign $spine($name) x y
    rect metal4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $top
    label_port $name metal4 [expr {$x - 0.3}] [expr {$top - 0.6}] [expr {$x + 0.3}] $top
}

write_gds oliwid_test
