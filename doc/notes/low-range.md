# Low range of 200 nA

## 1 Plan

The low range divides the sink current by ten after the trim. The loop, the
trim law and the bank are not touched, so the tester trims once at 2.0 µA
and the low range follows from the same code.

The ratio is made on the reference side of the sink mirror. Nine more units,
each exactly a sink unit (nfet_01v8 6.4 × 18.5 µm with its 4 × 1 µm cascode),
sit on the reference diode `nref` beside the one that is used today. Their
cascode gates share one net, `vlr`, which the new block `oliwid_range` ties
to `vbnc` in the low range and holds at vss in the 2.0 µA range, as
`oliwid_test` switches the TEST cascode. With ten units on the diode, each
unit and therefore each sink carries a tenth of the reference current. The
bank takes its current from `nref` before the diode, so the low range is
I_sink(c)/10 at every code. TEST is a sink unit on the same gate, so it
follows the selected range without a switch of its own.

| Part                      | Size                                                                         |
|---------------------------|------------------------------------------------------------------------------|
| extra reference units     | 9 × (6.4 × 18.5 µm, cascode 4 × 1 µm), the sink unit repeated                |
| pin buffer                | two minimum inverters, as `en` and `tmode`                                    |
| cascode gate switch       | transmission gate 1/0.15 µm and 2/0.15 µm from vbnc, pull-down 0.42/0.15 µm   |
| wire load of `vlr`        | 5 fF                                                                          |

No switch sits in series with any sink or reference current. The low range
draws no extra supply current, since the reference current is the same and
only its split changes.

### 1.1 Accuracy

The ratio rests on the matching of the sink against the ten reference units.
At 200 nA a unit runs in moderate inversion (gm/I about 19 /V at 25 °C and
24 /V at −40 °C, against 9 to 12 /V at 2.0 µA), so the threshold mismatch
of a unit (0.31 mV for 118 µm²) moves the low-range current about twice as
much as the 2.0 µA one. A first run of
the trim bench at tt with 30 samples (extracted core, other blocks as
schematics, first cut of this plan) gave:

| Figure                                    | Value            |
|-------------------------------------------|------------------|
| low range against ten times the 2.0 µA sink, per sink | mean +0.07 %, σ 0.42 % |
| 2.0 µA sinks after trim against 2.0 µA    | mean −0.20 %, σ 0.56 % |
| 200 nA sinks against 200 nA               | mean −0.12 %, σ 0.84 %, worst 2.22 % |

At 300 samples, 2400 sinks, the worst reading lies near 3.5 σ. At ss_cold
the 30-sample run gave σ 0.88 % and a mean of −0.37 %, so the worst of 300
samples was expected near 3.5 %, inside the 4 % row with little margin. The
row is judged at 25 °C, so the ss_cold corner's −40 °C does not enter. If the
300-sample run had missed, the sink and reference units would have grown in
area at the same W/L, which keeps the 2.0 µA headroom and lowers σ as
1/√area. It gave 3.09 % (section 2), so the units keep their size.

### 1.2 Headroom

In the low range the cascodes run at a tenth of the current, so their gate
to source voltage falls and the sinks' own drains sit 72 to 100 mV higher.
At −40 °C the cascodes still keep more than 0.1 V at a 0.4 V pin. At 85 °C
the drains sit at 0.46 to 0.47 V, above a 0.4 V pin, which compliance at
ff_hot shows as 0.37 % (0.23 % at 2.0 µA); the compliance row is set at
ss_cold. The first run of the compliance bench at ss_cold gave 0.04 %
in the low range (0.06 % at 2.0 µA), and the supply bench at tt, −40 °C,
0.13 % (0.14 % at 2.0 µA).

### 1.3 Start-up and range changes

The loop and its start-up are not touched, and `low_range` changes only the
split of the reference current, so the loop starts as today in either range.
The start-up bench is run in both ranges. When `low_range` toggles with the
supply up, `nref` moves by 134 mV (ss_cold, −40 °C) to 203 mV (ff_hot,
85 °C). Its load is the gate area of the ten reference units and, through
the gate line filter (section 2), of nine sinks and TEST, driven by the
diode's transconductance (17.8 µS with one unit at 2.0 µA, 39 µS with ten
at 200 nA).

### 1.4 Rows

The low range is judged by rows of the project's own, on the benches that
already run the 2.0 µA rows, so that each run reads both ranges with one
mismatch draw and one trim: `trim` prints low_error_pct, `ptat`
low_error_pct, `supply` and `compliance` low_change_pct, `idd` the
low-range supply current and `model` the model against the transistors in
the low range. A new deck `range_switch` toggles the pin both ways with the
supply up. Noise and supply rejection get decks of their own.

## 2 Review and changes

The plan was reviewed by reading and short single-corner runs on the first
circuit. Its findings are rows L1 to L6 of `doc/design_review.rst`. Two of
them changed the circuit. The supply rejection at 1 MHz missed its goal in
both ranges and the common noise missed it in the low range, so the sinks
and TEST now take their gates through a filter of two RC sections, and vbnc
has a bypass capacitor (`doc/notes/gate-line-filter.md`). The same bypass
holds vbnc when the range switch charges the added cascode gates, which
pulled it from 0.95 to 0.62 V without it.

The low range's trim row was run at 300 samples at ss_cold before the unit
size was kept (`signoff sim signoff/oliwid.toml trim --corner ss_cold
--samples 300`, commit 2936144, before the filter, which carries no DC
current). The worst of 2400 sinks was 3.09 % in the low range and 2.05 % at
2.0 µA.
