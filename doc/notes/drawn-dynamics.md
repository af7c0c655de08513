# Pin and column rows on the drawn blocks

## 1 Failure

With every block drawn and extracted, the benches that step a pin or a
column with the supply up miss rows that the schematic blocks met. The
table below gives `signoff sim signoff/oliwid.toml BENCH --corner ss_cold`
on 8357848 and 4f502e8 against the same run with the mirror as a schematic (test,
trim and range drawn, 2349db8) and against the sign-off run of 5f5860b
(every block but the core as a schematic).

| Row            | Limit     | Schematic blocks | Mirror schematic | Every block drawn | Guard risers reordered | Test block drawn again |
|----------------|-----------|------------------|------------------|-------------------|------------------------|------------------------|
| tmode_disturb  | ≤ 0.5 %   | 0.045 %          | 0.17 %           | 0.54 %            | 0.54 %                 | 0.446 %                |
| test_settle    | ≤ 10 µs   | 1.98 µs          | 7.85 µs          | 11.7 µs           | 11.7 µs                | 9.67 µs                |
| disable_off    | ≤ 1 µs    | 0.026 µs         | 0.032 µs         | 2.19 µs           | 0.46 µs                | 0.46 µs                |
| column_disturb | ≤ 1 %     | 0.93 %           | not run          | 7.29 %            | 2.95 %                 | 2.95 %                 |

The fifth column is 4f502e8, whose guards run the sink gate and vsense
between quiet nets (`doc/notes/mirror-layout.md`, held columns). There
disable_off is met at ss_cold and ff_hot (0.27 µs) and missed at tt
(1.45 µs), and column_disturb gives 1.34 % at tt and 0.89 % at ff_hot. The
last column has the test block drawn again with short gate lines that cross
no switching net (`doc/notes/test-layout.md`). There tmode_disturb is
0.381, 0.446 and 0.332 % and test_settle 7.55, 9.67 and 6.11 µs at tt,
ss_cold and ff_hot, and disable_off 0.35, 0.46 and 0.26 µs, all met. The
old test block's wiring had cost disable_off most of its 2.19 µs.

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

column_disturb stands in `signoff/pending` with these figures, and the
supply rejection of the 200 nA range, missed at 10 MHz for the same reason,
with it (`doc/notes/mirror-layout.md`). With every coupling between two
signal nets removed, the drawn mirror still gives 1.20 % at ss_cold, so the
guard must release a column differently, for example by keeping its second
cascode on until the cascode gate has recovered (`doc/notes/column-isolation.md`
section 5.2). That change was not made.
