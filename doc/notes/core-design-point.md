# Core design point

All figures below come from the schematic, run as
`signoff sim signoff/oliwid.toml core_point --corner CORNER --schematic`
(bench `benches/core_point.sp`, trim code 18, sinks held at 0.9 V), except the
unit resistors, which were run alone on the kit's combined models at tt.

## 1 Pair at tt, 25 °C

Each loop branch carries half of the sink current, with M1 one 2.55/12 µm
nfet_01v8 unit and M2 eight more, and R of 257 base units and six a LSB
(`supply-current.md`). The same bench on that circuit (commit 2b40423) gives
a pair current of 1.147 µA, VR of 125.8 mV, an inversion coefficient of 8.63
for M1 and κ = 2.35. The calculator takes p = 1.60 and q = 0.31, fitted to
the range bench at tt, ss_cold and ff_hot (extracted blocks, 25 °C).

The rest of this note was run on the former loop, whose branches carried the
whole sink current. M1 was one 5.1/12 µm nfet_01v8 unit and M2 eight more. The inversion
coefficient is taken from M1's source transconductance,
gms = gm + gmbs + gds, with g = gms·UT/Id and IC = ((2/g − 1)² − 1)/4.

| Figure                     | Value              |
|----------------------------|--------------------|
| Pair current               | 1.993 µA           |
| VR                         | 116.9 mV           |
| M1 inversion coefficient   | 6.85               |
| κ = VR / (UT·ln 8)         | 2.19               |
| R(31), R(0) from VR / I    | 50.86 kΩ, 69.46 kΩ |
| p, from codes 31 and 0     | 1.53               |
| s = 1 − 1/p                | 0.35               |

The calculator takes p = 1.52, fitted to all 32 codes of the range bench at
tt, ss_cold and ff_hot without mismatch (1.48, 1.52 and 1.59 there).

## 2 VR over temperature at tt

The table gives VR and the pair current at code 18, each as a deviation from
the PTAT line through its 25 °C value.

| T (°C) | VR (mV) | VR off PTAT | I (µA) | I off PTAT |
|--------|---------|-------------|--------|------------|
| −40    | 92.48   | +1.15 %     | 1.596  | +2.41 %    |
| −15    | 101.72  | +0.49 %     | 1.748  | +1.31 %    |
| 0      | 107.35  | +0.23 %     | 1.840  | +0.75 %    |
| 25     | 116.91  | 0           | 1.993  | 0          |
| 50     | 126.72  | +0.01 %     | 2.147  | −0.58 %    |
| 85     | 140.89  | +0.32 %     | 2.365  | −1.19 %    |

VR's excess slope over UT, fitted over −40 to 85 °C, is −0.6e-4 /K.

## 3 Resistor mix

Rbase is 128 res_high_po units of 1.41 × 0.51 µm (395.2 Ω) and each LSB is six
units of 5.73 × 0.51 µm (101.6 Ω). The units were 0.50 µm long, with 129 in
Rbase, until the layout (see `unit-length-drc.md`), and the coefficients
below were fitted on those; the head's share moves from 57.0 % to 56.7 %. The head carries no temperature coefficient
in the combined models, so the units' fitted coefficients are +2.18e-4 /K and
+2.08e-4 /K, well below the body's +5.14e-4 /K. res_generic_po has
+8.92e-4 /K. The res_generic_po share that matches VR's excess slope is

    share = (slope − tc_units) / (tc_generic − tc_units) = (−0.6e-4 − 2.17e-4) / (8.92e-4 − 2.17e-4) = −0.41

A negative share cannot be built, so the share is zero and every segment is
res_high_po alone. The head share of the units is the lever that remains. See
`vr-below-ptat.md`.

## 4 Headroom at ss_cold (1.62 V, −40 °C, res high)

The table gives Vsd − |Vdsat| of every PMOS, from the same bench at ss_cold.
xmpy is the lower device of the self-cascode that sets vbpc and runs in its
linear region on purpose.

| Device         | Vsd (mV) | Vsd − Vdsat (mV) |
|----------------|----------|------------------|
| core xm3       | 82.6     | 43.4             |
| core xm4       | 82.9     | 43.7             |
| core xm3c      | 801.9    | 757.2            |
| core xm4c      | 1011.7   | 967.0            |
| core xmb1      | 720.0    | 680.7            |
| core xmpx      | 1111.4   | 1066.2           |
| core xmpy      | 83.6     | −85.6 (linear)   |
| mirror xm5     | 82.5     | 43.4             |
| mirror xm5c    | 784.8    | 740.1            |
| mirror xm6     | 698.2    | 658.9            |

The bias nets at ss_cold are vbp = 0.525 V, vbpc = 0.424 V, the pair's cascode
bias 0.900 V and the mirror's cascode bias 0.922 V. M1 and M2 keep 99 mV and
75 mV above Vdsat. At −40 °C, UT is 20 mV, so M3, M4 and M5 sit at 4.1 UT.
