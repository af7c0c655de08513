# M2 left saturation under its cascode

Cause. The first cascode bias of the pair came from a 1/8 µm diode at a
quarter of the loop current. It set the pair's drains at 0.13 V, so M2, whose
source sits at VR = 92 mV, had 41 mV across it and ran in its linear region.
VR then depended on M2's drain voltage, and scans of the temperature behaviour
taken in that state were wrong.

Fix. The diode is 0.42/12 µm, which lifts the cascode bias to 0.93 V and the
pair's drains to 0.28 V at tt. M2 keeps 90 mV above Vdsat at tt and 79 mV at
ss_cold (`core-design-point.md`).
