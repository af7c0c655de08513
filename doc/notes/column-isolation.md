# Column isolation

## 1 Design

Each of the eight sinks has a guard of its own (`oliwid_mirror_guard`, in
`cells/oliwid_mirror_guard.spice`), and one shared bias cell gives the
detectors their gate voltage `vsense`. In normal operation a guard draws no
current and changes no operating point. The sink's gate reaches `ngate`
through a resistor of about 280 kΩ, and its cascode gate reaches `vbnc`
through a resistor of about 180 kΩ and a PMOS pass device, with 0.14 pF of
its own to vss. No DC current flows in either resistor.

When a column is pulled below about 0.1 V, the guard's detector trips within
about 10 ns. The guard then takes the sink's cascode gate to vss, so that the
cascode stops conducting backwards from the sink's drain `ys` into the pin,
and switches the drain of a second cascode to vdd. That cascode has the same
size as the sink's and its gate on the same isolated node, so `ys` stays at
its normal voltage, the sink stays in saturation and its gate charge
returns. The held column's current then flows from vdd. When the pin is
released, the detector clears and the guard returns the sink to its pin.

The charge that the held sink and its cascode take from their gates during
the 10 ns before the trip, and the cascode gate's charge at release, come
from the isolated gate nodes of that column. The resistors hand it to
`ngate` and `vbnc` slowly enough that the other sinks barely follow.

The devices are listed in the table below.

| Device  | Size                          | Function                                                            |
|---------|-------------------------------|---------------------------------------------------------------------|
| xgp     | pfet 5 / 1.5 µm on `vbp`      | bias of `vsense`, about 110 nA at tt                                |
| xgd     | nfet 0.42 / 12 µm, diode      | sets `vsense`, 57 times below a detector's W/L                      |
| xgc     | nfet gate 10 × 20 µm          | about 1.7 pF on `vsense`                                            |
| xdet    | nfet 1 / 0.5 µm               | detector, common gate from the pin                                  |
| xpull   | pfet 1 / 1 µm on `vbp`        | pull-up of the detector, about 60 nA at tt, only while held         |
| xh1n/p  | minimum inverter              | `held` from the detector                                            |
| xtgp    | pfet 2 / 0.15 µm, own n-well  | cascode gate pass, well tied to `cgate`                             |
| xoff    | nfet 0.42 / 0.15 µm           | cascode gate to vss while held                                      |
| xsteer  | nfet 0.42 / 0.5 µm            | drain switch of the second cascode                                  |
| xcas    | nfet 4 / 1 µm                 | second cascode, gate on `cgate`                                     |
| xrs     | res_high_po 0.35 × 300 µm     | sink gate from `ngate`, about 280 kΩ                                |
| xrc     | res_high_po 0.35 × 190 µm     | cascode gates from `vbnc`, about 180 kΩ                             |
| xcc     | nfet gate 4 × 4 µm            | about 0.14 pF on `cgate`                                            |

The pass device is a PMOS alone in a well tied to its own source node,
because a gate or a well on vdd couples supply ripple into the cascode gate,
and a shared filtered well carried every switching step to the other
columns (section 4.5).

## 2 Failure and cause

A column held at vss pulls its pin below `ys`. The sink's cascode, whose
gate sits at `vbnc` (about 1 V), then conducts backwards and takes `ys` to
the pin. The sink device enters triode, and its gate to channel charge (about
50 fC) is drawn from `ngate`, which every other sink shares. The cascode's
own channel forms with the pin as its source and draws charge from `vbnc`.
The other sinks follow both nodes: a spike of about 10 ns at each edge and a
tail of a few percent that the gate line filter lets recover over
microseconds.

The row column_disturb takes the largest deviation of the other sinks while
column 3 is held at vss from 10 to 15 µs and columns 1 to 7 from 40 to 45 µs,
each until 20 µs after release, at code 31 in both ranges. Its limit is 1 %.
The bench `benches/column.sp` prints this figure as `disturb_pct`, and also
`settled_pct`, the same deviation counted only from 200 ns after the end of
each edge, which shows the slow part apart from the spikes.

## 3 Runs

Every figure in this note comes from the schematic mirror with the extracted
core. The runs are listed in the table below. The baseline runs simulate the
circuit of 356f3f3 with the bench of 2b8ea6b, which adds `settled_pct` only.

| Run | Command                                                             | Corners               | Commit                    |
|-----|---------------------------------------------------------------------|-----------------------|---------------------------|
| B0  | `signoff sim signoff/oliwid.toml column --corner C`                 | ss_cold, tt, ff_hot   | 356f3f3, bench of 2b8ea6b |
| B1  | `signoff sim signoff/oliwid.toml B --corner C`, B and C as in 5     | as in section 5       | 356f3f3                   |
| A1  | `signoff sim signoff/oliwid.toml column --corner ss_cold`           | ss_cold               | 2b8ea6b                   |
| A2  | the same                                                            | ss_cold               | 548becc                   |
| A3  | the same                                                            | ss_cold               | a0819a4                   |
| A4  | `column` at C, `psrr --corner tt`                                   | ss_cold, tt, ff_hot   | af40ea3                   |
| A4b | `column` at C, `psrr` at tt and ss_cold                             | ss_cold, tt, ff_hot   | aa4a09b                   |
| A5  | `column` at C, `psrr` at tt and ss_cold, `startup` at ss_cold       | ss_cold, tt, ff_hot   | bc43ee6                   |
| A5b | the same                                                            | ss_cold, tt, ff_hot   | c41e9a5                   |
| F   | `column` at C and every bench of section 5                          | ss_cold, tt, ff_hot   | eb02721, function 9e6f19c |

## 4 Attempts

The attempts are compared by the worst case of the two figures, which was
the seven columns in the low range unless stated.

The baseline is listed in the table below (B0).

| Corner  | disturb_pct | one   | seven  | low one | low seven | settled_pct | low settled seven |
|---------|-------------|-------|--------|---------|-----------|-------------|-------------------|
| ss_cold | 376.6       | 9.26  | 59.95  | 41.92   | 376.6     | 27.90       | 27.90             |
| tt      | 359.2       | 9.22  | 58.68  | 42.51   | 359.2     | 27.32       | 27.32             |
| ff_hot  | 340.6       | 7.14  | 48.14  | 40.03   | 340.6     | 26.68       | 26.68             |

### 4.1 Cascode gate to vss, second cascode from vdd (A1)

The detector took the sink's cascode gate from `vbnc` to vss through a
transmission gate and a pull-down, and turned on a minimum nfet from vdd to
`ys` with its gate at vdd. The detector drew its gate bias from a diode of
0.42 × 4 µm and its pull-up was a pfet of 10 × 1 µm. At ss_cold this gave
191.1 % and a settled figure of 2.31 % (seven columns, 2.0 µA). The tail
came from `ys`, which the second cascode lifted from 0.23 to 0.68 V, so the
sink's gate charge changed in the other direction. The detector needed about
40 ns, because its pull-up loaded the detector's node. Dropped.

### 4.2 Second cascode at vbnc, switched at its drain (A2)

The second cascode became a copy of the sink's (4 × 1 µm) with its gate on
`vbnc`, and a minimum nfet switched its drain to vdd. `ys` then stayed
within 2 mV of its normal value and `vbnc` gave almost no charge at the
pull. At ss_cold this gave 104.3 % and a settled figure of 0.53 %. Charging
the cascode gates back from `vbnc` at release dipped it by 14 mV and left a
tail of −0.3 %, and the spikes at the edges stayed. Dropped.

### 4.3 Pin switch, cascode gate fixed (A3)

The sink's cascode kept its gate on `vbnc`, and an nfet of 2 × 0.15 µm in
series with its drain, driven from vdd, opened while held. Neither cascode
gate then moves, so the release left `vbnc` alone. The detector was made
faster (nfet 5 × 0.5 µm, pull-up 2 × 1 µm, 1.7 pF on `vsense`). At ss_cold
this gave a settled figure of 0.10 %, but 184.0 % with the spikes in the low
range, because the cascode's channel at the pull was now drawn straight from
`vbnc`. Dropped.

### 4.4 Gate isolation with the pin switch (A4, A4b)

Each sink's gate was fed from `ngate` through about 440 kΩ and each cascode
gate from `vbnc` through about 180 kΩ with 0.55 pF of its own. The detector
was cut to 1 × 0.5 µm, because its gate to source overlap coupled the step
of `vsense` into every pin (3.8 % in the low range), and `vsense` was raised
by a diode of 0.42 × 12 µm to keep it fast. In a scratch run at ss_cold the
isolation alone took the low range from 30.0 and 184.0 % (A3) to 0.45 and
3.8 %. The results of A4 are listed in the table below.

| Corner  | disturb_pct | one    | seven  | low one | low seven | settled_pct |
|---------|-------------|--------|--------|---------|-----------|-------------|
| ss_cold | 0.146       | 0.0113 | 0.0860 | 0.0228  | 0.146     | 0.146       |
| tt      | 0.160       | 0.0089 | 0.0629 | 0.0251  | 0.160     | 0.073       |
| ff_hot  | 0.159       | 0.0083 | 0.0572 | 0.0219  | 0.159     | 0.057       |

The pin switch's gate, driven from vdd, coupled the supply straight into
the pin, and low_supply_rejection at tt rose from 0.106 to 7.87 %/V (limit
1 %/V). A4b drove the switch, now of minimum width, from a supply filtered
by 930 kΩ and 1.7 pF. At ss_cold the switch still runs as a follower from
its gate above a pin of about 0.75 V, and low_supply_rejection was 1.45 %/V.
The weaker switch also let the low range reach 19.0 % at ff_hot. Dropped.

### 4.5 Gate isolation with the cascode gate switched (A5, A5b, F)

The pin switch was removed and the cascode gate was switched again, now from
the isolated node `cgate`, so the charge at release comes from the column's
own 0.55 pF. A5 used a transmission gate with its nfet driven and its pfet's
well tied to the filtered supply of A4b, which met the supply rejection but
coupled every switching step of seven columns into the others through that
shared supply. It gave 1.39, 2.05 and 3.59 % at ss_cold, tt and ff_hot, and
start-up rose to 43.515 µs. A5b replaced the transmission gate by its pfet
alone in a well tied to `cgate` and removed the filtered supply, which gave
0.735, 0.437 and 0.308 %, with start-up still at 43.515 µs. F lowered the
sink gate resistor from about 440 to 280 kΩ, which brought start-up back
below the baseline at a small cost in the seven columns at 2.0 µA. F is
kept.

## 5 Results

The figures of the kept circuit (run F, commit eb02721) are listed in the
table below, in percent.

| Corner  | disturb_pct | one    | seven | low one | low seven | settled_pct | settled one | settled seven | low settled one | low settled seven |
|---------|-------------|--------|-------|---------|-----------|-------------|-------------|---------------|-----------------|-------------------|
| ss_cold | 0.792       | 0.107  | 0.792 | 0.049   | 0.340     | 0.792       | 0.107       | 0.792         | 0.043           | 0.308             |
| tt      | 0.437       | 0.060  | 0.437 | 0.035   | 0.254     | 0.437       | 0.060       | 0.437         | 0.031           | 0.219             |
| ff_hot  | 0.339       | 0.047  | 0.339 | 0.027   | 0.182     | 0.339       | 0.047       | 0.339         | 0.021           | 0.158             |

column_disturb is met at every corner in both ranges. The worst case is now
the seven columns at 2.0 µA, a slow deviation of the same sign as the release
of the cascode gates, and the spikes no longer set the figure.

The other rows were run on the kept circuit (F) and on the baseline (B1),
with the results in the table below. trim and ptat ran nominally
(`--samples 0`).

| Bench and corner         | Figure                                     | Baseline      | Kept          | Limit     |
|--------------------------|--------------------------------------------|---------------|---------------|-----------|
| function, tt             | error_pct                                  | 0.537         | 0.537         | ≤ 4 %     |
| compliance, ss_cold      | change_pct, low_change_pct                 | 0.059, 0.040  | 0.059, 0.041  | ≤ 2 %     |
| idd, tt                  | supply_ua                                  | 9.268         | 9.360         | ≤ 12 µA   |
| startup, ss_cold         | settle_us at −40 °C, 85 °C                 | 43.471, 42.978| 43.115, 41.987| ≤ 50 µs   |
| startup, ss_cold         | final_pct                                  | 62.87         | 62.87         | ≥ 50 %    |
| trim, ff_hot             | error_pct, low_error_pct                   | 0.181, 0.315  | 0.181, 0.316  | ≤ 4 %     |
| ptat, ff_hot             | error_pct, low_error_pct                   | 1.087, 1.094  | 1.087, 1.094  | ≤ 4 %     |
| psrr, tt                 | psrr_1mhz_pct_v, low_psrr_1mhz_pct_v       | 0.158, 0.106  | 0.194, 0.125  | ≤ 1 %/V   |
| psrr, ss_cold            | psrr_1mhz_pct_v, low_psrr_1mhz_pct_v       | 0.307, 0.202  | 0.388, 0.260  | ≤ 1 %/V   |
| psrr, tt                 | psrr_band_pct_v, low_psrr_band_pct_v       | 1.514, 1.893  | 1.483, 1.861  |           |
| psrr, ss_cold            | psrr_band_pct_v, low_psrr_band_pct_v       | 2.143, 3.420  | 2.087, 2.552  |           |

The 1 MHz figure sits in a dip where two paths cancel, and the isolation
resistors shift it a little. The band figures improve slightly. The function
run at tt (commit eb02721 for the circuit) was repeated on 9e6f19c, whose
circuit is the same.

The planted fault that puts sink 3's cascode on `vbpc` now makes the slip in
the guard's `vbnc` port. Applied to a copy of 9e6f19c, it takes sink 3 to
1.073 µA and function_typical to 46.4 % at tt, so the row still catches it.

The leakage into a low-range sink at ff_hot, code 31, was read from an
operating point of the run F netlist with the pins held at 0.9 V. The second
cascode passes 3.1 pA into `ys` and the detector and the drain switch less
than 1 fA, together 0.0016 % of 200 nA. With the pin at 0.4 V the detector
passes 0.28 nA out of the pin (0.07 % of the 386 nA that flow at 85 °C).
This deck was run by hand and is not part of the project.

### 5.1 Guard capacitor after the merge

Merged with the power-down switches, the TEST steering and the rejection
parts, the guards slowed start-up at ss_cold to 54.4 µs, because M6 had to
charge their 8 × 0.55 pF through vbnc (`doc/notes/startup-vbnc-charge.md`).
The capacitor on `cgate` is therefore 4 × 4 µm (about 0.14 pF). On that
circuit the column row gives 0.93 %, 0.47 % and 0.32 % at ss_cold, tt and
ff_hot (`signoff sim signoff/oliwid.toml column`, scratch copy of 470aba8
with the smaller capacitor). The figures of the tables above are those of
0.55 pF.

While en is low, each guard's detector node is held at vss, so the guard
reads held and takes its cascode gate to vss, and the detector bias vsense
is held at vss, because a detector whose drain sits at vss would otherwise
pass its pin's current while vsense decays.

### 5.2 Drawn mirror

With every block drawn and extracted, the column row gave 7.29 % at
ss_cold (0.53 % for one column, 3.55 % for seven, 1.11 % and 7.29 % in the
200 nA range), against 0.93 % with the schematic mirror. The slow part
(`settled_pct`) was 3.55 %.

The cause was the guard's metal2 risers, which run side by side at a pitch
of 0.6 µm over most of the guard's height. The sink gate `sgate` lay between
`vcg` and `cgate` (about 4 fF to each), and both swing when their column is
held or released. The charge that they put on the isolated sink gate
reached `ngate` through the gate resistor, and ngate moved every other sink.
The detector bias `vsense` lay between `ngate` and the pin (2.7 and 4.0 fF
in each guard), so seven pins falling at once stepped vsense, which set the
spikes in the 200 nA range.

Hand runs of the column deck at ss_cold, with chosen extracted capacitances
between two nets other than vss removed, are listed in the table below.
The first group uses the netlist before the fix and the 200 nA range only,
the second the netlist after the riser order and the 2.0 µA range only.

| Netlist        | Removed or changed                                 | Figure, %  | Settled, % |
|----------------|----------------------------------------------------|------------|------------|
| before         | none                                               | 7.29       | 3.46       |
| before         | every capacitance on vsense                        | 3.39       | 3.39       |
| before         | every capacitance on held and free                 | 10.05      | 3.41       |
| before         | sgate to vcg and cgate of its own column           | 6.94       | 1.61       |
| before         | vsense, and sgate to vcg and cgate                 | 1.40       | 1.40       |
| before         | vsense, and every capacitance on vcg and cgate     | 1.21       | 1.21       |
| riser order    | none                                               | 3.20       | 3.20       |
| riser order    | every capacitance between two nets other than vss  | 1.20       | 1.20       |
| riser order    | every capacitance on sgate and ngate               | 3.07       | 3.07       |
| riser order    | every capacitance on held, free and steer          | 2.00       | 2.00       |
| riser order    | held to vcg and cgate                              | 2.60       | 2.60       |
| riser order    | every capacitance on vcg, cgate and vbnc           | 1.76       | 1.76       |
| riser order    | cgate capacitor 4 × 8 µm                           | 2.87       | 2.87       |
| riser order    | sink gate resistor 1.5 times longer (about 420 kΩ) | 2.55       | 2.55       |
| riser order    | pull-up 2 / 1 µm, 4 / 1 µm                         | 3.22, 2.97 | 3.22, 2.97 |

The guard's risers now run in the order vdd, vbp, vss, vsense, enb, ngate,
sgate, ys, iout, vcg, cgate and vbnc, so that vsense lies between vss and
enb and the sink gate between ngate and ys (section "Held columns" of
`doc/notes/mirror-layout.md`). The tracks of held keep clear of vcg and
cgate. The column row then gives the figures in the table below, in
percent.

| Corner  | disturb_pct | one   | seven | low one | low seven | settled_pct |
|---------|-------------|-------|-------|---------|-----------|-------------|
| ss_cold | 2.95        | 0.45  | 2.95  | 0.72    | 1.43      | 2.95        |
| tt      | 1.34        | 0.18  | 1.34  | 0.94    | 1.27      | 1.34        |
| ff_hot  | 0.89        | 0.15  | 0.89  | 0.68    | 0.78      | 0.89        |

The row is still missed at ss_cold and tt. The rest comes from the
release of seven columns in the 2.0 µA range. Each guard then recharges
`vcg` from `cgate`, so cgate and vbnc dip (vbnc by about 18 mV at ss_cold),
the sinks' drains follow, and ngate falls by about 4.5 mV within 200 ns of
the release, which moves every other sink by up to 3 %. The wiring on vcg
and the coupling from held to vcg and cgate deepen the dip. With every
capacitance between two nets other than vss removed, the drawn mirror
still gives 1.20 %, so the layout cannot reach the limit by itself. A
larger gate resistor or cgate capacitor costs start-up time, which is
45.9 µs of 50 µs at ss_cold and −40 °C, and on the final netlist both
together (about 420 kΩ and 4 × 8 µm) still gave 2.25 % at ss_cold in a
hand run.

The other rows run on the new layout are listed in the table below. The
tmode row was already missed before the change, with 0.543 % and 11.67 µs.

| Bench and corner | Figure                                   | Result         | Limit     |
|------------------|------------------------------------------|----------------|-----------|
| psrr, ss_cold    | psrr_band_pct_v, low_psrr_band_pct_v     | 0.882, 5.25    | ≤ 1 %/V   |
| psrr, tt         | psrr_band_pct_v, low_psrr_band_pct_v     | 0.633, 4.32    | ≤ 1 %/V   |
| startup, ss_cold | settle_us at −40 °C, 85 °C               | 45.94, 42.79   | ≤ 50 µs   |
| tmode, ss_cold   | disturb_pct, settle_us                   | 0.543, 11.67   | ≤ 0.5 %, ≤ 10 µs |
| disable, ss_cold | off_us, off_supply_ua                    | 0.457, 0.00097 | ≤ 1 µs, ≤ 0.1 µA |

`signoff run signoff/oliwid_mirror.toml` passes DRC, LVS, its row and its
fault, and the fault of `signoff/oliwid.toml` that puts sink 3's cascode on
vbpc still applies and its drawing still matches.

## 6 Cost

The guards add about 92 nA to the supply current at tt (9.268 to 9.360 µA,
both ranges), which is the bias of `vsense`. A held column draws its sink
current and its detector's pull-up from vdd for as long as it is held. The
device area is about 2 150 µm², mostly resistors (8 × 105 µm² and 8 × 67 µm²
of res_high_po) and gate capacitance (8 × 64 µm² on `cgate` and 200 µm² on
`vsense`), before spacing and the eight separate n-wells of the pass
devices. The mirror is not drawn.

Each sink's gate resistor adds thermal noise of its own to that sink, about
kT/C on the sink's gate of about 1 pF. It is not common to the columns and
is absent from `noise.common_rms_pct`. The noise bench was not run.

## 7 Notes for power-down and merging

At power-up the detectors start in the held state, because the detector's
node starts at vss, and they clear once `vbp` biases the pull-ups. The
start-up runs above include this.

With `en` low the core holds `vbp` at vdd, so the pull-ups and `vsense` lose
their bias and the detector nodes float. The power-down switches must hold
each detector node (`free`) at vdd while `en` is low, or the inverters can sit
between the rails and draw current in power-down. The resistors to `cgate`
and `sgate` add about 0.1 and 0.3 µs to the discharge of the cascode and sink
gates when `vbnc` and `nref` are pulled to vss.

The guards sit in their own file and section of the mirror. The mirror's
sink lines take their gates from `sgate0` to `sgate7` and their cascode gates
from `vcg0` to `vcg7`, and the TEST unit is not guarded.

## 8 Not run

The column bench was not run at the crossed corners, nor with mismatch. The
bench has no case of a column pulled to vss during start-up or while `en` is
low. The rows supply, range, loop, model, noise, range_switch and the low
range's start-up were not run on the kept circuit, and function ran at tt
only.
