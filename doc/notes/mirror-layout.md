# Drawn mirror

## Every port shorted to the substrate

Failure. The first LVS of `layout/oliwid_mirror.tcl` found every port of the
mirror on one net with the substrate, and the extracted layout joined the
eight outputs, vdd, vbp and vbnc.

Cause. The script reads the port squares of the parts with `findlabel` after
loading each part cell. The box still belonged to the cell loaded before, so
Magic refused to move it ("The box is not in the same coordinate system as
the window"), and every guard port was read as the vss square of the trim
bank. All guard ports were then hooked at one spot.

Fix. The script selects the top cell after each `load`, which moves the box
into that cell, before it reads the labels. LVS then matched.

## Metal3 pads under the minimum area

Failure. Both DRC decks flagged the metal3 under the vias that take the sink
gates and TEST onto their metal4 drops (m3.6, 0.24 µm²).

Cause. Where the pin lies under its drop, the turn on metal3 had no length,
and only the via's own pad of 0.5 × 0.33 µm was drawn.

Fix. Such a pin now takes its drop on stacked vias with a metal3 pad of
0.6 × 0.6 µm, and a turn shorter than 0.8 µm is drawn 0.8 µm long.

## Tracks from both sides met in the spine band

Failure. Once the array channels lost two levels, LVS joined ngate to vbpc
and vbncr to en.

Cause. The filter row on the left and the second PMOS row on the right had
channels at nearly the same height. A track runs from its row to its spine
in the band between them, so the ngate track from the left passed over the
spine of vbpc, where the vbpc track from the right ended at the same level.
The vbncr track from the filter row crossed the band to a spine over the
PMOS copies and met the en track there.

Fix. vbncr takes a spine in the band. The band is ordered with the nets that
have tracks on the left only first, the nets on both sides next and the
nets on the right only last, and the script stops with an error when two
tracks of different nets meet.

## Area over the target

The target was twice the gate and resistor area of the mirror, about
27 000 µm². The first cut was 66 200 µm², and the block is now
371.6 × 151.8 µm (56 400 µm²), 2.1 times the target.

Cause. The parts alone take 22 500 µm²: the eight guards 14 000 µm² (each
21 × 83 µm for about 190 µm² of gate), the trim bank 7 490 µm² and the
detector bias 1 020 µm². The guards set the pitch of the sink array (one
column over each guard) and the height of the lower half, and the bank,
placed beside the guards, sets the width. Each array row carries a channel
for the sinks' private nets and the shared biases, which is as tall as its
6.4 µm units.

Changes. The bypass gates were split over the filter row and the corners
over the detector bias and over the bank, which took one row off the filter
side (66 200 to 59 900 µm²). The TEST nets share the levels of the sinks'
private nets, since they run in columns that those nets never reach, the
sources and dummies of the array tie to their tap lines instead of a vss
track, and the filter resistors lie along x, stacked, so that the 20 µm
gates set the height of their row (59 900 to 56 400 µm²).
