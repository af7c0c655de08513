# Mirror dynamics: power-down, TEST steering, column isolation, rejection

## 1 Plan

The sinks, TEST and the reference share one gate line (`ngate`), filtered
from the reference diode (`nref`) by two RC sections, and one cascode bias
(`vbnc`) with a 5 pF bypass. Both nodes are high impedance and nothing but
the loop drives them, so any pin that moves charge onto them moves every
sink. The plan below changes the mirror so that en, tmode and a column held
at vss leave the other sinks alone, and so that the supply rejection holds
over the whole band. The loop, the trim law, the bank and the low range are
not touched, and the drawn core keeps its netlist.

The operating point that the plan starts from was read at code 31 with the
pins at 0.4 V (extracted core, other blocks as schematics).

| Corner  | Range   | vbnc    | ngate   | ys (sink drain) | vbp     |
|---------|---------|---------|---------|-----------------|---------|
| tt      | 2.0 µA  | 1.011 V | 0.775 V | 0.304 V         | 0.855 V |
| tt      | 200 nA  | 1.011 V | 0.589 V | 0.375 V         | 0.855 V |
| ss_cold | 2.0 µA  | 0.959 V | 0.766 V | 0.232 V         | 0.549 V |
| ss_cold | 200 nA  | 0.959 V | 0.629 V | 0.304 V         | 0.549 V |
| ff_hot  | 2.0 µA  | 1.102 V | 0.813 V | 0.355 V         | 1.140 V |
| ff_hot  | 200 nA  | 1.102 V | 0.565 V | 0.394 V         | 1.140 V |

### 1.1 Power-down (X1)

The mirror gets the pin `en` and a buffer of two minimum inverters of its
own, as the core has, so the core's drawn netlist does not change. While en
is low a minimum NMOS holds `vbnc` at vss, which turns every sink cascode
off within a few tens of nanoseconds, and a second one holds `nref` at vss,
so that the gate line and the filter discharge through the filter resistors
(about 4 µs) and the next start begins from zero, as the start-up bench
assumes. `vtc` already follows en through `oliwid_test`, and `vlr` follows
`vbnc` through the range switch. The switches are off while en is high, so
start-up from the ramp and from the en edge does not change. Their leakage
at ff_hot lands on `vbnc` (no effect on the current) and on `nref`, where it
is shared by the reference, every sink and TEST alike.

### 1.2 TEST steering (X2)

The TEST unit keeps its sink device on `ngate` and gets a second cascode
(4 × 1 µm, as its own) from its drain to vdd. `oliwid_test` drives the two
cascode gates in opposition: `vtc` at vbnc and `vtd` at vss while tmode and
en are high, and the reverse otherwise, each with a transmission gate from
`vbnc` and a pull-down, as today. The TEST device then stays in saturation
in both states, so tmode moves no charge onto `ngate`. While TEST is off its
current flows from vdd, so the supply current at tt rises by one sink
current, from 9.27 µA to about 11.3 µA (limit 12 µA) at code 16 in the
2.0 µA range, and by 0.2 µA in the low range.

### 1.3 Column isolation (X3)

A column held at vss pulls its pin below the sink's internal drain `ys`,
whose cascode then conducts backwards with its gate at vbnc (about 1 V)
and pulls `ys` to the pin. The sink device enters triode, and its gate to
channel capacitance couples the 0.23 to 0.39 V step of `ys` onto `ngate`.
A first run at ss_cold, code 31, column 3 pulled to vss by a 10/0.15 µm
NMOS with a 20 ns edge, moved `ngate` by −3.3 mV (2.0 µA) and −4.1 mV
(200 nA), about 50 fC, and sink 0 by −3.8 % and −21.7 %, with spikes of
+9.7 % and +44 % for about 10 ns at the edge.

The backward cascode can carry about 80 µA at 0.2 V across it, so a static
clamp from vdd onto `ys`, whose leakage into a 200 nA sink at ff_hot must
stay below 0.01 %, cannot hold `ys` within the 60 mV that the sink device
has above its Vdsat at ss_cold. The fix to be built therefore has to stop
the backward conduction as well as feed the sink: each sink's cascode gate
is taken to vss, and a second cascode from `ys` to vdd takes the sink
current, while its pin is below the compliance range. The candidate
circuits are compared by run on the column bench (section 3) for the
disturbance, the compliance at 0.4 V, the leakage at ff_hot in the low range
and the supply current. Where none meets 1 %, the best one that weakens no
other row is kept, and the row stays pending with its figure.

### 1.4 Supply rejection over the band (X4)

Ripple reaches the sinks by two paths. `vbp` lags vdd, so the PMOS copy into
`nref` carries ripple that the two RC sections remove only above about
30 kHz, and `vbnc`, which moves about 0.14 V per volt of supply, reaches the
sinks' drains through their cascodes above a few MHz. The plan holds the
PMOS gates of the mirror to vdd with a capacitor from `vbp` (and `vbpc`) to
vdd inside the mirror, and `vbnc` to vss with a larger bypass, and sets the
filter's corner below the present peak of 72 to 87 kHz, within the start-up
limit of 50 µs at ss_cold (43.5 µs today). Capacitors are the kit's (MOS
gates or MIM).

### 1.5 Range bench (X5)

The range bench skips the direct Newton, which never converges on the
reference side, and starts with gmin stepping, bounded to 15 iterations a
step, and saves only the ammeters. This changes no circuit.

### 1.6 Corrections from the review

The plan was reviewed by runs at ss_cold on a scratch copy (rows Y1 to Y3
of `doc/design_review.rst`). Three points of it changed.

- The filter's corner is not lowered. Each added 1× of filter capacitance
  costs about 22.6 µs of start-up at ss_cold, so at most 1.3× fits, and the
  rejection over the band must come from the bypasses of `vbp`, `vbpc` and
  `vbnc`, which cost no start-up time.
- The TEST steering is make-before-break. Pulling one cascode gate down
  before the other has risen drops the TEST device's drain by 80 mV for
  about 20 ns and kicks every sink by up to 2.2 %.
- No column clamp meets 1 % with the edge spikes counted. Even a clamp
  switched by an ideal source at the instant of the pull leaves spikes of
  3 to 7 % at the edges, and one that acts 20 ns late is no better than
  none. The supply left under the 12 µA limit allows about 90 nA for each
  detector. The clamp is pursued for the slow part of the disturbance, and
  the row stays pending with its figure while it is missed.

## 2 Benches and rows

| Row                   | Bench      | Figure                                                                 | Limit    |
|-----------------------|------------|------------------------------------------------------------------------|----------|
| disable_off           | disable    | time from en falling (20 ns edge) until every sink and TEST stay below 1 % | ≤ 1 µs |
| off_supply_current    | disable    | vdd current with en low and every input static, end of a transient     | ≤ 0.1 µA |
| tmode_disturb         | tmode      | largest deviation of any sink after tmode rises, and after it falls     | ≤ 0.5 %  |
| test_settle           | tmode      | time after tmode rises until TEST stays within 0.1 % of its final value | ≤ 10 µs  |
| column_disturb        | column     | largest deviation of the other sinks, one column and then seven held at vss for 5 µs, to 20 µs after release | ≤ 1 % |
| supply_rejection      | psrr       | largest rejection of one sink, 100 Hz to 10 MHz, 20 points a decade     | ≤ 1 %/V  |
| low_supply_rejection  | psrr       | the same in the low range                                               | ≤ 1 %/V  |

Each bench runs both ranges in one session, with the supply up, column
loads on the sinks and real edges on the pins.

## 3 Results

The rows of section 2 were run at every corner in the sign-off run that
`.ci/run` made at 5f5860b (extracted core, other blocks as schematics). The
table below gives the worst corner of each, in both ranges.

| Row                   | Before the change                 | After              | Limit    |
|-----------------------|-----------------------------------|--------------------|----------|
| disable_off           | 67 to 84 µs to 1 %                | 0.026 µs (ss_cold) | ≤ 1 µs   |
| off_supply_current    | not measured                      | 0.0033 µA (tt)     | ≤ 0.1 µA |
| tmode_disturb         | 4.5 / 41 % (ss_cold)              | 0.045 % (ss_cold)  | ≤ 0.5 %  |
| test_settle           | 21.4 µs (ss_cold)                 | 1.98 µs (ss_cold)  | ≤ 10 µs  |
| column_disturb        | 377 % (ss_cold, seven, 200 nA)    | 0.93 % (ss_cold)   | ≤ 1 %    |
| supply_rejection      | 2.14 %/V (ss_cold, band)          | 0.51 %/V (ss_cold) | ≤ 1 %/V  |
| low_supply_rejection  | 3.42 %/V (ss_cold, band)          | 0.56 %/V (ss_cold) | ≤ 1 %/V  |
| startup_settle        | 43.5 µs (ss_cold)                 | 38.0 µs (ss_cold)  | ≤ 50 µs  |
| supply_current        | 9.27 µA (tt)                      | 11.50 µA (tt)      | ≤ 12 µA  |

The figures before the change come from the benches of section 2 on
356f3f3 at ss_cold, and from the sign-off run of 748a5b7 for start-up and
supply current. The supply current rose by the TEST copy's current, which
flows from vdd while TEST is off, and by the biases of the TEST cascodes and
the guards' detectors. The way there is recorded in
`doc/notes/test-steering.md`, `doc/notes/column-isolation.md`,
`doc/notes/supply-rejection-band.md` and `doc/notes/startup-vbnc-charge.md`.
