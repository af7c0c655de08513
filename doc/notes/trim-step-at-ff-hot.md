# Largest trim step at ff_hot

Cause. The largest step sits at code 31, where R is smallest, and is close to
p·Rlsb/R(31). At ff_hot and 25 °C the part carries 3.1 µA at code 31, M1 runs
at an inversion coefficient near 9, and the local p there is 1.63. The trim
range cannot shrink to pay for it, because it must still take a res-high part
at ss_cold and a res-low part at ff_hot, each with a margin for mismatch
(`range.cover_pct` falls to 1.6 % at ss_cold over 30 samples). A lower p needs a lower inversion
coefficient, which costs PTAT accuracy (`vr-below-ptat.md`).

Attempts, all on the schematic with the range bench at 25 °C:

| Attempt | Change                                                                 | tt            | ff_hot                      | Run |
|---------|------------------------------------------------------------------------|---------------|-----------------------------|-----|
| 1       | First cut: M1 5.5/12 µm, 2.85 × 1.45 µm units, Rlsb/Rbase 1.25 %, equal 30 µm switches | 1.93 % to 2.04 %, 14 of 30 above 2 % | 2.02 % to 2.15 %, 30 of 30 above | `signoff sim ... range`, 30 samples a corner |
| 2       | 0.5 µm units, six 5.73 µm units a LSB, switches at 1 % of their segments, M1 5.1/12 µm, Rlsb/R(31) 1.20 % | 1.89 % to 1.94 % | 1.97 % to 2.03 %, 15 of 30 above | `signoff run signoff/oliwid.toml` in `.ci/run` |
| 3       | Rbase 132 units (Rlsb/R(31) 1.17 %), M1 at 5.1, 4.9 and 4.7 µm to keep the range centred | 1.85 % to 1.91 % | 1.93 % to 1.99 % | `signoff sim ... range --samples 0`, scratch copies |

Attempt 3 was not adopted. At 5.1 µm the ss_cold margin of the range fell to
1.0 % without mismatch, and the widths that centre the range again raise p so
that the ff_hot step returns to 1.96 % to 1.99 % before mismatch.

The row stays pending with attempt 2 in the design (worst 2.03 %, at ff_hot).
What remains to be tried: less mismatch in the untrimmed current (larger PMOS
copies and sinks), so that the range can shrink, and a finer Rlsb than the
101 Ω unit allows, so that M1 can sit at a lower inversion coefficient.
