# Drawn test block

## Off level under the sign-off's unit check

Failure. The first run of `signoff run signoff/oliwid_test.toml` failed the
row `off_level`. The bench printed a largest off level of 0.0177 mV at
ff_hot (under 0.00002 mV at tt and ss_cold), and the sign-off took a figure
so far under its 50 mV limit for one printed in the wrong unit.

Cause. The gate line on the off side is held at vss by its pull-down, which
carries nothing but the leakage of the switch beside it, so the level stays
within a few tens of microvolts of vss.

Fix. The bench `test_levels` lists `off_mv` under `as_printed`, with the
reason beside it in the configuration. The run then ends SIGNOFF PASS.

## TEST settling and sink disturbance on the drawn blocks

Failure. With every block drawn, the tmode rows missed at ss_cold
(`signoff sim signoff/oliwid.toml tmode --corner ss_cold`): tmode_disturb
0.54 % against 0.5 % and test_settle 11.7 µs against 10 µs, both in the
200 nA range. With the test, trim and range blocks drawn and the mirror as
a schematic they were 0.17 % and 7.85 µs, and with every block but the core
as a schematic 0.045 % and 1.98 µs.

Cause. Each exchange charges the gate line that is asked for from vbt, and
vbt then recovers through its diode over several microseconds. While it
recovers, vtc and the TEST device's drain (`yst`) sit low and ngate dips
with them, which moves every sink and TEST. Whatever charge the drawing
adds to an exchange deepens the dip. In the first drawing, the
quiet nets ran on tracks and spines beside the switching nets across the
whole block. vtd had 12.8 fF to dact and 7.0 fF to dactb, vtc 7.1 fF to
tactb and 7.1 fF to vbp, the two lines 9.7 fF to each other, and vbt 8.3 fF
to tond. vtc and vtd carried 46 fF and 48 fF of wiring in all, including
their metal4 drops to the top edge.

Hand runs of the ss_cold bench on the extracted netlist, 200 nA range,
showed where the time went. They are listed in the table below.

| Test block netlist in the run                 | Disturbance | TEST settles |
|-----------------------------------------------|-------------|--------------|
| As first drawn                                | 0.54 %      | 11.7 µs      |
| Every capacitor of vtc and vtd removed        | 0.47 %      | 10.1 µs      |
| Every capacitor of vtc, vtd and vbt removed   | 0.47 %      | 10.2 µs      |
| Every wiring capacitor removed                | 0.45 %      | 9.2 µs       |

The remaining 0.45 % and 9.2 µs come from the drawn mirror (vtd has 4.1 fF
to ngate there) and from the recovery of vbt itself. A drawing with vss
shield tracks and metal4 stripes between vtc, vbt and vtd settled in
9.71 µs, no faster than the one kept, because a gate line's capacitance to
a shield costs vbt the same charge as its coupling to vbt. With the wiring
of the delay and ramp nodes (60 to 110 fF on each node of about 0.6 pF),
vtd lets go about 0.4 µs later than with no wiring at all.

Fix. The block is redrawn with the same devices and nets:

- The bias diodes, the vbt bypass, the NMOS switches and their pull-downs
  form the two top NMOS rows, and the PMOS switches a short row of their
  own just across the well edge, with xmb in a row above them. Apart from
  the gates of the switches, every switching node stays in the other rows.
- The spines of vtc, vbt and vtd come first, next to the rows, followed by
  the supplies, vbp, en and tmode. No switching track runs beside a quiet
  one, and the quiet tracks cross no switching spine.
- vtc and vtd are labelled on their own spines instead of running to the
  top edge.
- Every row ends at one right edge, so each track runs only as far as the
  spines.
- The switching spines and the tracks of the logic rows are ordered so
  that no stage's input and output, nor two complementary ramps, run side
  by side.

vtc and vtd now carry 11.4 fF of wiring each, and vtc, vtd and vbt have
under 1 fF to any switching net. The block grows from 97.2 × 192.7 µm
to 95.8 × 226.3 µm (21 728 µm² by the sign-off). `signoff run
signoff/oliwid_test.toml` ends SIGNOFF PASS. The results with every block
drawn are given in the table below.

| Corner  | tmode_disturb (≤ 0.5 %) | test_settle (≤ 10 µs) | 2.0 µA range       |
|---------|-------------------------|-----------------------|--------------------|
| tt      | 0.381 %                 | 7.54 µs               | 0.163 %, 5.63 µs   |
| ss_cold | 0.446 %                 | 9.67 µs               | 0.229 %, 7.71 µs   |
| ff_hot  | 0.331 %                 | 6.11 µs               | 0.121 %, 4.27 µs   |

Both rows are set by the 200 nA range. The other rows that the block
touches were run with every block drawn as well, and they are listed in
the table below.

| Row                | Limit     | Corner  | Figure     |
|--------------------|-----------|---------|------------|
| supply_current     | ≤ 12 µA   | tt      | 11.50 µA   |
| disable_off        | ≤ 1 µs    | ss_cold | 0.60 µs    |
| disable_off        | ≤ 1 µs    | tt      | 0.38 µs    |
| disable_off        | ≤ 1 µs    | ff_hot  | 0.28 µs    |
| off_supply_current | ≤ 0.1 µA  | tt      | 0.0036 µA  |

The same disable bench at ss_cold gave 2.19 µs with the first drawing of
the block in a hand run, against 0.60 µs now, so the miss of disable_off
that had been put down to the mirror came from the test block's wiring.
The settling at ss_cold keeps a margin of only 3 %, and most of what is
left is the drawn mirror's, so a further gain must come from the mirror.
