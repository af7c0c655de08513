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

## Supply on the outputs at 10 MHz

Failure. With the drawn mirror in the whole circuit, the rejection rows of
`signoff/oliwid.toml` failed at ss_cold with 11.0 %/V in the 2.0 µA range
and 108 %/V in the 200 nA range, both at 10 MHz. The schematic mirror gives
0.51 and 0.56 %/V.

Cause. At 10 MHz, 1 fF from a net that follows vdd into a pin injects
63 nA per volt, 3 %/V of 2.0 µA and 31 %/V of 200 nA. Each output ran down
on metal4 over its whole guard, over the tracks of the detector's drain
`free` (which the pull-up holds at vdd), of vdd and of `held`, and took
about 2 fF from them. The steering node of the second cascode shared a
track pair with vdd (0.31 fF). It floats while the switch is off, and the
second cascode, in triode, passes its charge straight into the sink's
drain. The detector bias ran vsense between vbp and vdd. Hand runs of the
psrr deck, with chosen extracted capacitors moved to vss, ranked the paths.

Fix. The following changes were made, each checked with the extracted
couplings and the psrr bench.

| Part                 | Change                                                                                  |
|----------------------|-----------------------------------------------------------------------------------------|
| output               | leaves its guard's port on metal4, turns right between the staircase lines of cgate and enb and goes down between the guard's sgate and cgate risers |
| corridor shield      | vss metal4 beside each output over the gap and the next guard's vdd wiring              |
| parts channel        | vbp and vdd on the two lowest levels, on metal1 under a vss plate from each guard's vbp port to the next guard's vdd port |
| array channels       | private levels at the bottom, outputs lowest; T's vdd beside vtc, away from ngate       |
| guard, low row       | steer joined on metal1 and given no track; vdd leaves on the left edge for the pull-up's channel, so the vdd riser stops above the detector |
| guard, high row      | detector last but one, its pin on the lowest level under vss from a hook right of every hook of free; free leaves on the left edge |
| guard, detector      | one contact on drain and source (`diffcov`, `viasrc`, `viadrn` 20), pin stub 0.7 µm longer |
| detector bias        | vsense on the lowest level under a vss track, its riser one slot clear of vbp           |

The sum of the couplings from the noisy nets (vdd, vbp, vbpc, x5, x7,
vbncr and each guard's `free`) fell from 2.0 to 0.10 fF for iout0, of which
0.053 fF comes from `free` across the detector's own channel. For the column
nodes of sink 0 it fell from 0.57 to 0.41 fF (cgate0), with 0.02 fF on ys0
and sgate0 and 0.05 fF on the steering node, and for ngate from 7.1 to
3.0 fF and for vsense from 30 to 8.4 fF. The block keeps its size of
371.6 × 151.8 µm.

The rejection of the extracted mirror, with the cancellation gate retuned
as described in the supply rejection note (section 7), is given in the
following table as the largest value from 100 Hz to 10 MHz.

| Corner  | 2.0 µA          | 200 nA          |
|---------|-----------------|-----------------|
| tt      | 0.67 (63 kHz)   | 5.06 (10 MHz)   |
| ss_cold | 0.97 (500 kHz)  | 6.38 (10 MHz)   |
| ff_hot  | 0.62 (63 kHz)   | 3.54 (10 MHz)   |

The 200 nA range still misses its limit of 1 %/V. Hand runs at ss_cold
split the 6.4 %/V as follows. The detector's drain to its source takes
about 2.4 %/V, the other noisy couplings into the output (vbp, vdd, and vlr,
which follows nref in this range) about 2.0 %/V, and those into vsense about
0.5 %/V. With every coupling of a noisy net moved to vss, 1.5 %/V remains
at 250 kHz. `free` follows vdd to beyond 10 MHz, and its contact faces the
pin's across the detector's gate, so the first part cannot be drawn away.

## Third pass on the area, not kept

A third pass on a copy of the drawing took the block to 353.2 × 124.45 µm
(43 958 µm², 1.63 times the target) and passed `signoff/oliwid_mirror.toml`.
Rows that share one channel by facing each other (the two PMOS rows, two
pairs of rows in each guard) gained most, with the guards at 21 × 64.5 µm,
the bank at 130.6 × 49.5 µm with its k lines dropping straight onto its
ports, and tighter spines, gaps and filter gates. Further cuts would have to
come off both halves of the block, since they are now equally tall, and the
eight guards still take 10 800 µm² for about 2 900 µm² of gate and resistor.

The same shielding was then drawn into that layout, with the pins on metal5
over vss metal4 and the cancellation gate at 10 µm. It left the 2.0 µA
rejection at 1.05 %/V (tt), 1.59 %/V (ss_cold, at 10 MHz) and 0.91 %/V
(ff_hot), and the 200 nA rejection at 9.1, 8.6 and 6.6 %/V, with up to
0.30 fF from the noisy nets on each pin against 0.10 fF in the kept
drawing. The denser guard brings the pin's track closer to vdd, vbp and the
detector's drain. That pass is not kept, so the block stays at 56 426 µm².

## Held columns

Failure. With the drawn mirror, the column_disturb row of
`signoff/oliwid.toml` gave 7.29 % at ss_cold (limit 1 %), against 0.93 %
with the schematic mirror.

Cause. Each guard takes its ports to the top edge on metal2 risers at a
pitch of 0.6 µm, and neighbouring risers run together for most of the
guard's height. The sink gate's riser lay between those of vcg and cgate,
about 4 fF to each, and vsense lay between ngate (2.7 fF) and the pin
(4.0 fF). In the detector's channel vcg lay beside held, and in the row
below cgate beside held.

Fix. The risers, and with them the guard's ports, now run in the order
given in the following table, and held keeps clear of vcg and cgate in
both channels. The output corridor runs between the risers of vcg and
cgate, and its vss shield and the crossings of vbp and vdd are unchanged.

| Riser x (µm) | Net    | Neighbours        |
|--------------|--------|-------------------|
| 13.2         | held   | vdd               |
| 13.8         | vdd    | held, vbp         |
| 14.4         | vbp    | vdd, vss          |
| 15.0         | vss    | vbp, vsense       |
| 15.6         | vsense | vss, enb          |
| 16.2         | enb    | vsense, ngate     |
| 16.8         | ngate  | enb, sgate        |
| 17.4         | sgate  | ngate, ys         |
| 18.0         | ys     | sgate, iout       |
| 18.6         | iout   | ys, vcg           |
| 19.2         | vcg    | iout, corridor    |
| 19.8         | cgate  | corridor, vbnc    |
| 20.4         | vbnc   | cgate             |

The resistor nets (ngate, sgate, vbnc) keep their risers clear of the
cgate hook at x = 17.9, which a riser of vbnc at 18.0 shorted in a first
cut. The coupling from sgate0 to vcg0 and cgate0 fell from 4.1 and 4.2 fF
to 0.21 and 0.45 fF, from vsense to each pin from 2.85 to 0.18 fF, and from
held0 to vcg0 and cgate0 from 1.60 and 1.49 fF to 1.53 and 0.82 fF. The
column row gives 2.95, 1.34 and 0.89 % at ss_cold, tt and ff_hot, so it is
still missed (section 5.2 of the column isolation note). The
supply rejection at ss_cold is 0.88 and 5.25 %/V in the 2.0 µA and 200 nA
ranges (0.97 and 6.38 %/V before), and at tt 0.63 and 4.32 %/V (0.67 and
5.06 %/V before). The block keeps its size.
