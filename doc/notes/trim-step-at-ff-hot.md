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

Attempt 2 stayed in the design, with the row pending (worst 2.03 %, at
ff_hot), until the law itself was changed.

## Fix

The cause is the series law, not the sizes, so the code now also switches a
reference bank in the sink mirror whose steps shrink with the code
(`trim-law.md`). With it the row is met on the extracted core over
30 samples in the sign-off run of b82d8fe: 1.84 % at tt, 1.81 % at ss_cold
and 1.88 % at ff_hot.

## Goal of 1.8 %

A goal of 1.8 % at every locked corner and crossing, with the range widened by
about 2 %, is not met. The table below records the attempts at it.

| Attempt | Law                                                        | Largest step, ff_hot, 25 °C                    | Source |
|---------|------------------------------------------------------------|------------------------------------------------|--------|
| 4       | series segments, range widened for the crossings           | 2.18 % nominal (2.44 % at ss_low)              | `scripts/trim_law.py` on range runs of 93ea175, calculation |
| 5       | segments shunted by switched branches across a sub-string   | 1.86 % nominal, with branches of up to 740 kΩ | the same fits, calculation; not built for its area |
| 6       | segments with a reference bank, 126 + 3 units, 1/136        | 1.77 % nominal, 1.88 % over 30 samples         | range bench, extracted core, sign-off run of b82d8fe |

Attempt 6 is built. Its nominal steps are within 0.05 % of the floor that an
even law gives over this range (1.73 % at ff_hot), and mismatch at the carries
(σ ≈ 0.076 % at 15 to 16) adds the rest. A PMOS copy with switched fingers in
place of the NMOS bank was not built, because at the weak inversion of the
PMOS mirror its carry mismatch is about twice the bank's for the same
area. Halving the carry mismatch would need about four times the bank's area,
which would slow the charge of its diode at start-up, and wider segment units
than 5.73 µm, which the kit does not offer.
