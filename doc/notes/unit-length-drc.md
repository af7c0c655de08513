# Resistor units of 0.50 µm failed Magic's rules

Cause. Every res_high_po unit was 0.50 µm long, the generator's own minimum.
The generator draws the contact heads 0.08 µm into each end, so the body
marker (xhrpoly) is 0.34 µm long, and Magic's rule "xhrpoly resistor width
< 0.35um (P+ poly.1a)", which it applies in both directions, flagged all 429
units and dummies of the drawn string. The kit's KLayout deck passed the same
layout. At 0.51 µm the marker is 0.35 µm and both decks are clean.

Fix. The units are 0.51 µm long. That raises each unit by 0.59 % at tt and
25 °C (392.9 Ω to 395.2 Ω, 101.0 Ω to 101.6 Ω, from an operating point of one
unit of each), which would move every loop current down by 0.9 % and the
range off its centre. Rbase therefore has 128 units instead of 129, which
leaves R(16) within 0.1 % of its former value. The calculator's constants
follow (rbase 50582.1 Ω, rlsb 609.6 Ω), and Rlsb/Rbase grows by 0.8 %.
