# Core design point

All figures below come from the schematic, run as
`signoff sim signoff/oliwid.toml core_point --corner CORNER --schematic`
(bench `benches/core_point.sp`, trim code 18, sinks held at 0.9 V), except the
unit resistor, which was run alone on the kit's combined models at tt.

## 1 Pair at tt, 25 °C

M1 is one 5.5/12 µm nfet_01v8 unit and M2 is eight more. The inversion
coefficient is taken from M1's source transconductance,
gms = gm + gmbs + gds, with g = gms·UT/Id and IC = ((2/g − 1)² − 1)/4.

| Figure                     | Value        |
|----------------------------|--------------|
| Pair current               | 1.979 µA     |
| VR                         | 113.5 mV     |
| M1 inversion coefficient   | 6.19         |
| κ = VR / (UT·ln 8)         | 2.12         |
| R(31), R(0) from VR / I    | 49.43 kΩ, 68.41 kΩ |
| p, from codes 31 and 0     | 1.50         |
| s = 1 − 1/p                | 0.33         |

## 2 VR over temperature at tt

The table gives VR and the pair current at code 18, each as a deviation from
the PTAT line through its 25 °C value.

| T (°C) | VR (mV) | VR off PTAT | I (µA) | I off PTAT |
|--------|---------|-------------|--------|------------|
| −40    | 90.54   | +1.99 %     | 1.606  | +3.78 %    |
| −15    | 99.27   | +0.99 %     | 1.751  | +2.16 %    |
| 0      | 104.57  | +0.54 %     | 1.837  | +1.29 %    |
| 25     | 113.53  | 0           | 1.979  | 0          |
| 50     | 122.67  | −0.31 %     | 2.120  | −1.14 %    |
| 85     | 135.77  | −0.45 %     | 2.316  | −2.57 %    |

VR grows a little slower than UT. Its excess slope, fitted over −40 to 85 °C,
is −1.9e-4 /K.

## 3 Resistor mix

The unit is res_high_po, w = 2.85 µm, l = 1.45 µm, 308.2 Ω at 25 °C. Its head
carries no temperature coefficient in the combined models, so the unit's
fitted coefficient is +3.1e-4 /K, below the body's +5.14e-4 /K.
res_generic_po has +8.92e-4 /K. The res_generic_po share that matches VR's
excess slope is

    share = (slope − tc_unit) / (tc_generic − tc_unit) = (−1.9e-4 − 3.1e-4) / (8.92e-4 − 3.1e-4) = −0.86

A negative share cannot be built, so the share is zero and every segment is
res_high_po alone. The head share of the unit is the remaining lever. See
`vr-below-ptat.md`.

## 4 Headroom at ss_cold (1.62 V, −40 °C, res high)

The table gives Vsd − |Vdsat| of every PMOS, from the same bench at ss_cold.
xmpy is the lower device of the self-cascode that sets vbpc and runs in its
linear region on purpose.

| Device         | Vsd (mV) | Vsd − Vdsat (mV) |
|----------------|----------|------------------|
| core xm3       | 83.5     | 44.6             |
| core xm4       | 83.8     | 44.9             |
| core xm3c      | 807.7    | 762.9            |
| core xm4c      | 1000.6   | 955.9            |
| core xmb1      | 718.0    | 679.0            |
| core xmpx      | 1112.1   | 1066.8           |
| core xmpy      | 84.1     | −86.1 (linear)   |
| mirror xm5     | 83.4     | 44.6             |
| mirror xm5c    | 779.2    | 734.4            |
| mirror xm6     | 796.5    | 757.5            |

The bias nets at ss_cold are vbp = 0.536 V, vbpc = 0.423 V, the pair's cascode
bias 0.902 V and the mirror's cascode bias 0.823 V. M1 and M2 keep 104 mV and
79 mV above Vdsat. At −40 °C, UT is 20 mV, so M3 and M4 sit at 4.2 UT.
