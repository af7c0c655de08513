# Supply current at 85 °C

## 1 Failure

The supply-current row of the specification holds at the tt process over
−40 to 85 °C and 1.62 to 1.98 V. With every block drawn and extracted, code
16, the sinks and TEST held at 0.9 V and tmode low, the part drew 11.63 µA
at 25 °C and 13.87 µA at 85 °C, both at 1.98 V, against 12 µA
(`signoff sim signoff/oliwid.toml idd --corner tt --at temp=-40,25,85 --at
vdd=1.62,1.98` at 6ee3ac4). The bench had been run at 25 °C and 1.8 V alone,
where the part drew 11.50 µA.

## 2 Cause

Every branch copies the PTAT loop current, so the total grows by 358/298
from 25 to 85 °C. The table below gives each branch at 85 °C and 1.98 V,
from the operating point of the same bench with the schematic blocks.

| Branch                                   | Current (µA) |
|------------------------------------------|--------------|
| M3, M4, each                             | 2.67         |
| M5, reference copy                       | 2.67         |
| TEST copy, steered into vdd              | 2.37         |
| M6, M7, each                             | 0.68, 0.67   |
| Core cascode biases vbnc and vbpc, each  | 0.68         |
| Start-up pull-up                         | 0.37         |
| Test-block and guard biases              | 0.17, 0.10   |
| Leakage of the minimum inverters         | about 0.15   |

M3, M4, M5, the TEST copy and M7 alone draw 11.05 µA, so no cut of the
small branches reaches 12 µA. The TEST copy must keep flowing while TEST is
off, because the tmode rows rely on it (`test-steering.md`).

## 3 Fix

Each loop branch now carries half of the sink current. M3 and M4 have eight
25 µm fingers each against M5's sixteen, the pair keeps one unit against
eight at the same inversion coefficient with units of 2.55/12 µm, and R
doubles (Rbase 257 units, six units a LSB). M3's and M4's cascodes have two
fingers each, so that M4 and M5 run their cascodes at the same density and
keep the same Vsd over temperature. The mirror, the bank law, the TEST path
and the other copies keep their currents.

## 4 Attempts

The table below lists the attempts at tt, 85 °C and 1.98 V, each from
`signoff sim signoff/oliwid.toml idd --corner tt --schematic` on a scratch
copy of 6ee3ac4 with the schematic blocks. The first two are scaled to a
loop that is centred at code 16; the third was centred by its resistor.

| Attempt                                                   | Supply current | Other effect                                                     |
|-----------------------------------------------------------|----------------|------------------------------------------------------------------|
| M3 at half, M1 two units in series, M4 kept               | 12.79 µA       | M1 is no longer one unit against eight                            |
| M3 at a quarter, M1 four units in series                  | 11.79 µA       | sink current 2.8 % under and 3.0 % over the PTAT line at tt      |
| Both branches at half (kept)                              | 11.19 µA       | supply rejection 3.61 %/V and column_disturb 3.12 % at ss_cold    |

## 5 Supply rejection and column disturbance

With half the current in M4, vbp lags vdd twice as much, because M4 must
still supply the charge of vbp's capacitance to quiet nets (about 0.1 pF of
wiring and junctions) through half the transconductance. The ripple
cancellation on M5's drain was sized for the former lag, and the band peak
at ss_cold moved to 45 kHz at 3.61 %/V. Scans on the extracted netlists of
`signoff sim signoff/oliwid.toml psrr --corner ss_cold`, with ideal parts
added, gave the figures below (2.0 µA range, then 200 nA range, band peak).

| Parts added                                                 | 2.0 µA     | 200 nA     |
|-------------------------------------------------------------|------------|------------|
| none                                                        | 3.61 %/V   | 5.27 %/V   |
| 90 fF from vdd onto M2's drain                              | 0.99 %/V   | 5.29 %/V   |
| 160 fF onto M2's drain, half the gate on M5's drain         | 0.51 %/V   | 5.90 %/V   |
| 90 fF onto M2's drain, 1 pF from vbpc to vdd                | 1.06 %/V   | 4.73 %/V   |
| 90 fF onto M2's drain, one more 400 µm² gate on ngate       | 0.90 %/V   | 5.29 %/V   |

A smaller cancellation gate helps the band but loses the 10 MHz end of
the 200 nA range, and a cancellation gate behind a resistor loses it too.
The kept circuit has a gate of about 0.1 pF from vdd onto M2's drain, which
delivers vbp's charge through the cascode, a gate of about 1 pF from vbpc to
vdd, and one of the first filter section's four 400 µm² gates moved to the
second section on ngate. Two more gates on ngate did not fit in the filter
row: its tracks then met those of the spine band, and a row of their own
added 10 000 µm² to the mirror, so one gate moved from the first section
instead. The larger gate on ngate also takes the charge that
the guards return when a column is released, so column_disturb fell below
its former figure at every corner.

## 6 Result

The sign-off run that `.ci/run` made at 2b40423, with every block extracted,
gives the supply current below at tt and code 16, with the sinks and TEST
excluded. The tmode-high and low-range figures come from `signoff sim
signoff/oliwid.toml idd --corner tt` at 7780266, whose bench reads all four
states in one transient.

| Condition       | 2.0 µA, tmode low | 200 nA, tmode low | tmode high, either range |
|-----------------|-------------------|-------------------|--------------------------|
| −40 °C, 1.62 V  | 7.44 µA           | 5.99 µA           | 5.83 µA                  |
| 25 °C, 1.98 V   | 9.47 µA           | 7.66 µA           | 7.46 µA                  |
| 85 °C, 1.98 V   | 11.23 µA          | 9.09 µA           | 8.85 µA                  |

The other rows of that run hold where they held before, and the two rows
that the drawn mirror misses improved: low_supply_rejection from 5.26 to
4.75 %/V and column_disturb from 2.95 to 2.73 % at ss_cold. Start-up at
ss_cold fell from 45.9 to 31.1 µs. The rows that moved the other way are
supply_rejection (0.84 to 0.95 %/V at ss_cold), test_settle (9.67 to
9.93 µs at ss_cold, against 10 µs) and the PTAT deviation (2.28 to 2.77 %
at ss_cold, against 4 %).

## 7 Trim word driven with the supply up

The change moved the trim law, so the trim word was driven once with the
supply up, outside CI. The deck is the tmode bench of the sign-off run at
74eec45 (every block extracted, column loads on every sink, TEST at 0.9 V)
with tmode held high and the word stepped through 1 kΩ with 20 ns edges:
code 31 to 0 at 20 µs, 0 to 16 at 120 µs and 16 to 31 at 220 µs. Every
sink and TEST moved monotonically to its new value, with no overshoot, and
the loop never stopped. The table below gives the time until sink 0 stays
within 0.1 % of its final value; sink 7 and TEST follow within 0.5 µs.

| Corner  | 31 to 0  | 0 to 16  | 16 to 31 |
|---------|----------|----------|----------|
| tt      | 48.2 µs  | 40.7 µs  | 38.8 µs  |
| ss_cold | 53.5 µs  | 44.1 µs  | 41.9 µs  |
| ff_hot  | 43.6 µs  | 36.5 µs  | 35.0 µs  |
