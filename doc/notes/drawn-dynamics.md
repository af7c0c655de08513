# Pin and column rows on the drawn blocks

## 1 Failure

With every block drawn and extracted, the benches that step a pin or a
column with the supply up miss rows that the schematic blocks met. The
table below gives `signoff sim signoff/oliwid.toml BENCH --corner ss_cold`
on 8357848 and 4f502e8 against the same run with the mirror as a schematic (test,
trim and range drawn, 2349db8) and against the sign-off run of 5f5860b
(every block but the core as a schematic).

| Row            | Limit     | Schematic blocks | Mirror schematic | Every block drawn | Guard risers reordered |
|----------------|-----------|------------------|------------------|-------------------|------------------------|
| tmode_disturb  | ≤ 0.5 %   | 0.045 %          | 0.17 %           | 0.54 %            | 0.54 %                 |
| test_settle    | ≤ 10 µs   | 1.98 µs          | 7.85 µs          | 11.7 µs           | 11.7 µs                |
| disable_off    | ≤ 1 µs    | 0.026 µs         | 0.032 µs         | 2.19 µs           | 0.46 µs                |
| column_disturb | ≤ 1 %     | 0.93 %           | not run          | 7.29 %            | 2.95 %                 |

The last column is 4f502e8, whose guards run the sink gate and vsense
between quiet nets (`doc/notes/mirror-layout.md`, held columns). There
disable_off is met at ss_cold and ff_hot (0.27 µs) and missed at tt
(1.45 µs), and column_disturb gives 1.34 % at tt and 0.89 % at ff_hot.

## 2 Cause

The extraction adds coupling capacitors of a fraction of a femtofarad
between wires, which the schematic blocks did not have. In the 200 nA
range, 1 % of a sink is 2 nA, which 1 fF carries at 2 V/µs. After en falls,
the sinks of the drawn mirror keep 1 to 2 nA for about 2 µs while the gate
line and its filter discharge. Runs of the column deck of 8357848 with groups of the
extracted couplings removed gave 3.6 % without those of vsense, 3.6 %
without those of the pins, 3.5 % without those of ngate, vbnc, nref, vsense
and enb, and 1.15 % with every coupling between two signal nets removed,
so the drawn devices alone already miss the 1 % limit there.

## 3 State

The rows stand in `signoff/pending` with these figures. The supply
rejection of the 200 nA range has the same cause at 10 MHz
(`doc/notes/mirror-layout.md`). A fix needs the mirror and the test block
drawn again with every pin, gate and cascode node of a column shielded from
the other columns, from vsense and from the supply nets, and a guard whose
detector drain does not follow vdd. It was not made.
