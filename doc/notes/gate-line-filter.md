# Supply rejection and common noise of the sinks

## 1 Failure

Without a filter, the noise and supply-rejection decks gave the figures
below (code 16, extracted core, the decks of af60d57 on the mirror of c0b288e,
which has no filter). The
goals are 1 %/V at 1 MHz and a common rms noise of 0.05 % of the sink
current from 1 Hz to 1 MHz, in both ranges.

| Corner  | Range  | Common rms | Supply rejection at 1 MHz |
|---------|--------|------------|---------------------------|
| tt      | 2.0 µA | 0.047 %    | 6.4 %/V                   |
| tt      | 200 nA | 0.071 %    | 15.4 %/V                  |
| ss_cold | 2.0 µA | 0.053 %    | 11.5 %/V                  |
| ss_cold | 200 nA | 0.076 %    | 23.4 %/V                  |

## 2 Cause

At 1 MHz vbp no longer follows vdd closely. At ss_cold, −40 °C, M5 sees
about 12.7 mV of Vsg per volt of supply, which at its gm/I of 21.5 /V moves
the reference current by about 27 %/V. The pole of the diode node nref is
its transconductance over its gate load, 17.8 µS with one unit at 2.0 µA
and 39 µS with ten units at 200 nA, so the low range passes more of that
ripple, and its sinks run at twice the gm/I. vbnc also carries about
0.14 V per volt of supply at 1 MHz, and the sinks' drains follow it through
their cascodes, about 60 mV above saturation. The common noise comes from
the reference units (about 41 % of the common power in the low range), M1,
M4, M5 and the Widlar resistor (about 8 to 11 %, thermal only).

## 3 Fix

The sinks and TEST take their gates from `ngate`, behind two RC sections
from nref: five res_high_po units of 0.35 × 20 µm (about 105 kΩ at tt) and
four nfet_01v8 gates of 20 × 20 µm to vss in each section. vbnc gets eight
nfet_01v8 gates of 10 × 10 µm (about 5 pF). No DC current flows in the
filter, so the operating point of every sink is unchanged. The nfet gates
give about 6 fF/µm² between 0.5 and 0.75 V, three times the MIM capacitor's
density.

A single section was tried first, in a scratch copy at ss_cold, −40 °C. A
section of about 209 kΩ with 6 400 µm² of gate met the noise goal but left
2.6 to 2.9 %/V, because the vbnc path was still open. With the vbnc bypass,
single sections either settled too late after the supply ramp (56.6 µs and
50.5 µs) or missed the 1 MHz goal in the low range (1.35 %/V). The reference
current must charge the filter's capacitance during start-up, so the two
goals and the 50 µs start-up pull against each other, and two sections
meet all three.

## 4 Cost

The start-up row at ss_cold rises from 27.5 µs to 43.5 µs (`signoff sim
signoff/oliwid.toml startup --corner ss_cold`, commit dcaea6a, −40 °C; 43.0 µs
at 85 °C), because about 26 pF must be charged from a reference current of
1.3 µA. The range switch settles in about 22 µs instead of 4 µs. The filter
adds about 4 000 µm² of gate and 300 µm² of resistor to the mirror, which
is not drawn.
