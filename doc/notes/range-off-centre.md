# Trim range off centre at ss_cold

Cause. In the first cut the range bench (30 samples a corner, schematic) put
2.0 µA 3.8 % inside the reach of code 31 for the res-high part at ss_cold and
5.6 % inside code 0 for the res-low part at ff_hot, without mismatch. One
ss_cold sample fell 0.28 % outside. By hand, from the kit's threshold mismatch of
5.86 mV·µm and a gm/Id near 28 /V, the PMOS copy of the loop current into the
reference (150/2 µm devices) adds about 1.35 % σ to the untrimmed current;
this share was not simulated apart.

Fix. Rbase was set so that the two ends have near equal margins, and the
PMOS mirror devices grew to 200/3 µm. In the sign-off run of `.ci/run` the
worst margins over 30 samples are 1.63 % at ss_cold and 2.00 % at ff_hot.
