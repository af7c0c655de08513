# Operating point of the reference bank at ss

Failure. The first bank unit was one nfet_01v8 of 0.42 × 20 µm. With 34 such
units in the bank's diode and 31 in the bank, the range bench at ss, 25 °C
lost its operating point at code 1. Dynamic and true gmin stepping and
source stepping failed, the transient fallback stopped with "timestep too
small", and the node voltages came back as NaN. A stack of four of the same
devices left a single run hanging for over 15 minutes at code 0.

Cause. The failure follows the 0.42 × 20 µm geometry alone. The same bank
with units of 0.42 × 14 µm, 1 × 20 µm, 2 × 20 µm or two 1 × 10 µm devices in
series converged at codes 0 to 3 in 4 to 5 s, with no fallback, on the same
deck (ss, 1.62 V, 25 °C, high resistors). A lower gmin, `rshunt` or KLU also
let the single 0.42 × 20 µm unit converge, but each is a change of the
simulator, not of the circuit, and would hide the same weakness in other
benches.

Fix. The unit is four 1 × 10 µm devices in series (40 µm², each device well
inside the 8 to 20.2 µm length bin). The range bench converges at every code
and corner without a fallback, and a whole code sweep takes about a minute.
