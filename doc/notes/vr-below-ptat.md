# VR falls behind UT at low inversion

Cause. The plan expected VR to rise faster than UT once M1 leaves weak
inversion, and a res_generic_po share to follow that excess slope. In the
kit's models VR does the opposite below an inversion coefficient of about 5:
κ falls with temperature, so VR, and with it the current, runs above the PTAT
line when cold and below it when hot. Even at an inversion coefficient of 1.1
κ is 1.4 and the current is 7 % above the line at −40 °C with a res_high_po
resistor. Every series mix of the two named resistors has a
positive coefficient, so no share mends this.

Attempts, each with the current's deviation from its own PTAT line at tt,
−40 °C and 85 °C, schematic, from runs of the core alone with ideal shorts in
place of the trim switches (attempts 1 and 2 at 1.5 and 1.9 µA, attempt 3 from
`core_point` at 2.0 µA):

| Attempt | M1 (W/L, µm)   | M1 IC | Resistor                       | −40 °C  | 85 °C   | p    |
|---------|----------------|-------|--------------------------------|---------|---------|------|
| 1       | 20/10          | 1.1   | res_high_po w = 2.85, l = 1.17 | +7.3 %  | −4.1 %  | not run |
| 2       | 7/10           | 3.7   | res_high_po w = 2.85, l = 1.17 | +5.8 %  | −3.6 %  | 1.39 |
| 3       | 5.5/12         | 6.2   | res_high_po w = 2.85, l = 1.45 | +3.8 %  | −2.6 %  | 1.50 |
| 4       | 5.1/12         | 6.9   | res_high_po l = 0.5, w = 1.41 and 5.73 | +2.4 % | −1.2 % | 1.53 |

Fix. M1 runs at an inversion coefficient near 7, where VR's excess slope is
close to zero, and every resistor unit is 0.5 µm long (0.51 µm since the
layout, `unit-length-drc.md`), about the kit's shortest, so that its head,
which has no coefficient in the models, carries 57 % of it. The
specification's ±4 % PTAT limit is then met at tt, ss_cold and ff_hot
(2.40 %, 2.45 % and 2.32 % in the sign-off run of the schematic in
`.ci/run`). The ±2 %
stretch goal is missed. A higher inversion coefficient straightens the line
further but raises p, and with it the largest trim step, above the 2 % limit
(`trim-step-at-ff-hot.md`), and brings the loop gain toward its −4 dB bar.

The PTAT result rests on a property of the combined models: the head of a
res_high_po unit has no temperature coefficient there, while the body has
+5.1e-4 /K. The kit's model text keeps head coefficients in comments that it
does not enable, and `make ptat-heads` simulates them and the body's
coefficients on the heads, on the extracted core at tt, ss_cold and ff_hot
(`ptat-head-coefficient.md`). With heads that drift like the bodies the error
is 4.72 % to 4.81 %, more than the 1.9 % a side estimated from the
coefficients. With the coefficients of the model text it is 4.34 % to 4.64 %,
with the current below its line at −40 °C. Both miss the 4 % PTAT limit at
every corner. The passives crossing in `crossings.md` shows how far the
resistor corner alone moves the line.
