# M2 left saturation under its cascode

Cause. The first cascode bias of the pair came from a 1/8 µm diode at a
quarter of the loop current. In an operating point of the core alone at tt
(schematic, ideal shorts for the trim switches), it set the pair's drains at
0.13 V, so M2, whose source sits at VR = 92 mV, had 41 mV across it and ran in
its linear region. VR then depended on M2's drain voltage, and the first scans
of the temperature behaviour, taken in that state, were wrong.

Fix. The diode is 0.42/12 µm. In `core_point` at tt (schematic) the pair's
cascode bias is 0.92 V, M1's drain 0.28 V, and M2 keeps 83 mV above Vdsat; at
ss_cold it keeps 75 mV (`core-design-point.md`).
