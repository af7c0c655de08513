# The loop bench could not run on the drawn core

Cause. The loop bench checked each ac analysis against a hand estimate of the
return ratio built from the gm of M1 and the M2 units, read by their
schematic names (`@m.xdut.xcore.xm1...`). The extracted core names its
devices by position, so in `signoff run signoff/oliwid.toml` at commit
12ea015 all three loop runs stopped with "no such device or model name",
and the locked loop_gain row gave no value.

Fix. The bench guards the ac operating point by the return ratio itself. A
running loop gives −5 to −7 dB at 10 Hz, while the loop with no current
(en held low) gives −336 dB, so a ratio below −20 dB is refused. M1's
inversion coefficient, which the bench also printed, is read from
`core_point` on the schematic. On the extracted core
`signoff sim signoff/oliwid.toml loop` gives −5.43, −6.07 and −4.83 dB at
tt, ss_cold and ff_hot, the same as on the schematic before.
