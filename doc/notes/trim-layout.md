# Layout of the trim block

The trim block (`layout/oliwid_trim.tcl`, cell oliwid_trim) has three rows.
The segment switches lie in the top row, sw4 to sw0 from left to right, and
their taps t5 to t1 stand on the top edge, which faces the core's string.
The NMOS and PMOS rows below hold the bit buffers, the bank transmission
gates and the pull-downs, drawn by the shared helpers, and their nets meet
on metal4 spines at the right. The cell is 84.85 × 63.44 µm (5383 µm²), and
`signoff run signoff/oliwid_trim.toml` passes DRC (KLayout and Magic), LVS
and its one row.

## 1 Segment switches

Every switch is built from 4 µm fingers at l = 0.15 µm, so the five switches
share one finger and differ only in their count (32, 16, 8, 4 and 2 fingers
for 128, 64, 32, 16 and 8 µm). Metal1 and metal2 run the full length of every
contact strip, joined by via1 along it. Two metal3 bars cover each switch:
the bar over the upper half takes the drains through via2, and the bar over
the lower half takes the sources. The drain bar continues to the top edge,
where it is the tap. The source bar turns up in the 3 µm gap to its right
and joins the drain bar of the next switch, which is the same tap, so a
switch's current never leaves the row. The source bar of sw0 is vss and
rises in a 5 µm strip at the right end, where vss is labelled.

The table below lists the ports and their edges.

| Port               | Layer  | Edge                              |
|--------------------|--------|-----------------------------------|
| t5, t4, t3, t2, t1 | metal3 | top, left to right                |
| vss                | metal3 | top, right of t1                  |
| trim0 to trim4     | metal4 | bottom, on their spines           |
| dn, k0 to k4       | metal4 | bottom, on their spines           |
| vdd                | metal4 | bottom, on its spine              |

## 2 On-resistance row

The bench `benches/trim_ron.sp` holds every trim pin high and forces 2 µA
into t5, so the five switches carry it in series as at code 31. The table
below gives the figures at tt, 25 °C, on the extracted block and on the
schematic.

| Switch | Calculator (Ω) | Extracted (Ω) | Schematic (Ω) |
|--------|----------------|---------------|---------------|
| sw0    | 5.9            | 5.918         | 5.829         |
| sw1    | 11.8           | 11.836        | 11.665        |
| sw2    | 23.5           | 23.673        | 23.357        |
| sw3    | 47.1           | 47.349        | 46.824        |
| sw4    | 94.1           | 94.710        | 94.088        |

The largest error is 0.74 % on the extracted block (1.20 % on the
schematic), against the limit of 10 %. The two columns differ in the
devices simulated: the extracted block has 4 µm fingers with their drawn
junctions, and the schematic one wide device a switch.

The row is judged at tt only. The calculator holds one value for each
switch, and the same bench at 25 °C reads up to 23.2 % high at ss_cold
(sw4 115.8 Ω) and up to 14.0 % low at ff_hot (sw4 81.2 Ω).

## 3 Metal resistance of the tap paths

The extraction is capacitance only, so the wiring inside the block is in no
netlist. The table below gives an estimate of each switch path from its
upper tap label to its lower one, with metal1 and metal2 at 0.125 Ω/sq,
metal3 at 0.047 Ω/sq, and the kit's cut values of 9.3 Ω (mcon), 4.5 Ω
(via1) and 3.41 Ω (via2). Each contact strip has 11 mcon, 12 via1 and 4 via2
cuts, 2.17 Ω a strip with the run along it. The source side includes the
source bar, which collects along its length, and the riser up to the top
edge.

| Path           | Drain side (Ω) | Source side (Ω) | Path (Ω) | Share of the switch |
|----------------|----------------|-----------------|----------|---------------------|
| t1 to vss, sw0 | 0.14           | 0.27            | 0.41     | 7.0 %               |
| t2 to t1, sw1  | 0.29           | 0.39            | 0.68     | 5.8 %               |
| t3 to t2, sw2  | 0.58           | 0.57            | 1.14     | 4.9 %               |
| t4 to t3, sw3  | 1.15           | 0.84            | 1.99     | 4.2 %               |
| t5 to t4, sw4  | 2.28           | 1.20            | 3.48     | 3.7 %               |

These add to the calculator's rsw_k (switch plus 1.9 Ω a tap wire between the
blocks), which do not yet include them. At 3.5 Ω in about 49.8 kΩ the
largest moves the current by 0.01 %. The diffusion contacts (185 Ω a cut,
11 a strip, 2.0 Ω for sw0 and 25 Ω for sw4) are left out, because the
transistor model carries its own source and drain resistance. Whether that
covers contacts at this density was not checked.

## 4 Via1 on the generator's contact strips failed Magic's rules

Cause. The generator draws 0.23 µm of metal1 over each contact strip.
Via1 needs 0.26 µm, so the metal1 beyond each end of a via1 strip was
narrower than the via, and Magic reported 536 errors of "Metal1 overlap of
Via1 < 0.03um in one direction" (via.5a, via.4a). The kit's KLayout deck
passed the same layout. The gate via on the joining bar also sat flush with
the bar's end.

Fix. The metal1 of every contact strip is widened to 0.26 µm over the
finger, which leaves 0.22 µm between strips, and the gate via sits 0.05 µm
inside the bar.

## 5 Bars over the switches broke the wide-metal spacing

Cause. The bars first lay above the switches, which cost every strip up to
4 µm of metal2 and gave 0.66 Ω for the path of sw0. With the bars over the
switches, the drain bar and the riser are over 3 µm wide in both directions,
and the 0.3 µm gaps between them failed met3.3d in Magic and m3.3cd in
KLayout (133 and 13 errors).

Fix. Every gap between bars and risers is 0.4 µm, and the via2 cuts stay
0.1 µm inside their bar. The path of sw0 is now 0.41 Ω.
