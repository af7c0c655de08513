# Start-up slowed by the charge on vbnc

## 1 Failure

With the power-down switches, the TEST steering, the rejection parts and
the column guards together (commit 470aba8), the start-up row failed at
ss_cold: every sink settled within 5 % only after 54.4 µs from the start
of the ramp at −40 °C (51.5 µs at 85 °C), against the limit of 50 µs and
43.5 µs before those changes. The sinks rose at about 24 µs, overshot to
1.44 times their final current at 36 µs and decayed over some 20 µs, and
after the en edge they peaked at 1.22 to 1.25 times their final current
(`signoff run signoff/oliwid.toml`, extracted core, other blocks as
schematics).

## 2 Cause

The sinks' cascode bias vbnc is charged by M6 alone, a quarter copy of the
loop current, about 0.4 µA at ss_cold while the loop starts. The rejection
parts doubled its bypass to about 12 pF, and each of the eight guards put
0.55 pF more behind 180 kΩ on it. While vbnc lagged, the reference unit's
cascode, which shares vbnc, left the reference device near triode, so nref
and the gate line rose above their final level. When vbnc arrived the
sinks carried that excess and lost it through the gate line filter.

Runs at ss_cold on scratch copies of 470aba8 (`signoff sim
signoff/oliwid.toml startup --corner ss_cold`) separated the parts. The
table below gives the settling of code 0 from the ramp at −40 °C.

| Variant                                         | Start-up | column_disturb |
|-------------------------------------------------|----------|----------------|
| as built                                        | 54.4 µs  | 0.57 %         |
| guards removed                                  | 34.0 µs  | not run        |
| guards kept, vbnc fed from M6 without 210 kΩ    | 51.2 µs  | not run        |
| vbnc bypass halved to 8 gates                   | 40.9 µs  | not run        |
| guard gate capacitor 6 × 6 µm (0.31 pF)         | 48.0 µs  | 0.73 %         |
| guard gate capacitor 4 × 4 µm (0.14 pF)         | 38.0 µs  | 0.93 %         |
| both the 4 × 4 µm capacitor and 8 bypass gates  | 42.9 µs  | not run        |

## 3 Fix

Each guard's cascode gate capacitor is 4 × 4 µm (about 0.14 pF). Start-up
at ss_cold is then 38.0 µs, the sinks no longer overshoot after the en edge
(1.003 times final), and the column row keeps 0.93 % at ss_cold, 0.47 % at
tt and 0.32 % at ff_hot against its 1 % limit. The supply rejection over
the band is unchanged (0.51 and 0.56 %/V at ss_cold).
