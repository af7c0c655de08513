# Sinks at the edge of saturation

Cause. The mirror's cascode bias came from a 0.42/6 µm diode. In an operating
point of the whole circuit at tt (schematic, code 18, sinks at 0.9 V) it left
each sink 0.158 V, below the 0.208 V Vdsat that the model reports for it, and
the compliance bench moved 0.53 % at ss_cold between 0.4 V and 0.9 V.

Fix. The diode is 0.42/14 µm. The sinks keep 0.23 V to 0.31 V over the corners,
their cascodes still keep 0.1 V at a 0.4 V pin, and `compliance.change_pct` at
ss_cold is 0.06 % in the sign-off run of `.ci/run`.
