# Trim cover at ss_cold lost to mismatch

Cause. After the unit length and the mirror fingers changed, the mismatch
draws of every sample changed too, and
`signoff sim signoff/oliwid.toml range --corner ss_cold` (30 samples,
extracted core) gave a cover of −0.89 % in one sample, a miss of the locked
trim_cover row. The nominal cover is 4.8 % at ss_cold and 5.4 % at ff_hot,
but the sink current at code 31 had a sigma of 1.3 % to 1.6 %, so a
300-sample run would miss at both corners. Doubling the area of one group at
a time on the schematic over 60 samples at ss_cold showed that no single
group dominates: the 1:8 pair, the PMOS loop and copy devices and the NMOS
sinks each carry about 0.6 % to 0.9 %, and the Widlar resistor about 0.4 %.

Fix. M3, M4 and M5 are 16 fingers of 25/3 µm (1200 µm² each) with xmb1 and
xm6 scaled with them, and the reference, the eight sinks and the TEST copy are
6.4/18.5 µm (118 µm²) at the same W/L. The pair keeps its 5.1/12 µm units:
a pair of 7.2/17 µm units lowered the sigma as much but moved M1 into
another length bin, which raised the PTAT error at ss_cold from 2.46 % to
3.09 %. Over 60 samples on the schematic the cover at ss_cold then ranges
from 2.45 % to 7.17 % (sigma 1.12 %) and at ff_hot from 2.43 % to 6.91 %,
and the extracted 30-sample runs give 2.56 % and 3.31 %.
