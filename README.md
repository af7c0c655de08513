# Oliwid

Oliwid is a trimmed 2.0 µA bias generator for the column readout of a CMOS
image sensor, on sky130A with 1.8 V devices only. A self-biased Widlar loop
sets a current proportional to absolute temperature (PTAT), so the column
loads' transconductance, and with it the column settling time, holds steady
across temperature. Each loop branch carries half of the sink current, and
a PMOS copy of both branches feeds a cascoded NMOS bank that copies it into
eight column sinks and, in test mode, into a ninth copy on the TEST pin. A
production tester reads TEST at 25 °C, the calculator in `python/oliwid_calc`
turns the reading into a 5-bit code. The code switches segments of the
Widlar resistor and, with the same bits, a bank of NMOS units that takes part
of the reference current of the sink mirror, so that every step of the code
moves the sinks by nearly the same share. A second range of 200 nA, for
low-light binning, is selected by the pin `low_range` and follows from the
same trim code through a fixed ratio of ten.

## 1 Blocks

The figure below shows the five leaf blocks and the nets between them. Each
block is one SPICE subcircuit in `cells/`, and `cells/oliwid.spice` wires them
with estimated wire loads.

```
   en ──────────────┐                 vbp, vbpc                 ┌──► iout0 … iout7
            ┌───────┴─────────┐  ───────────────────────►  ┌────┴──────────────┐
            │ oliwid_core     │                            │ oliwid_mirror     │
            │ start-up        │                            │ PMOS copy → nref  │
            │ M1 (1×) M2 (8×) │                            │ trim bank on nref │
            │ cascodes, both  │                            │ 10 reference units│
            │ Rbase + segments│                            │ gate line filter  │
            └───────┬─────────┘                            │ 9 cascoded sinks  ├──► test
                    │ t1 … t5                              └──▲──────▲─────▲───┘
            ┌───────┴─────────┐  dn, k0 … k4                  │      │ vtc │ vlr
 trim[4:0]─►│ oliwid_trim     ├───────────────────────────────┘      │     │
            └─────────────────┘               ┌──────────────────┐   │     │
                           tmode, en, vbp ───►│ oliwid_test      ├───┘     │
                                              └──────────────────┘         │
                                              ┌──────────────────┐         │
                                low_range ───►│ oliwid_range     ├─────────┘
                                              └──────────────────┘
```
The pins of the top cell `oliwid` are listed below. Every input is a static
CMOS level in the vdd domain.

| Pin           | Direction | Description                                                 |
|---------------|-----------|-------------------------------------------------------------|
| vdd           | supply    | 1.62 to 1.98 V                                              |
| vss           | ground    |                                                             |
| en            | input     | enable, active high; low pulls every bias off               |
| trim0 … trim4 | input     | trim code, trim4 the MSB, code 31 gives the largest current |
| tmode         | input     | test mode, active high                                      |
| low_range     | input     | high selects 200 nA on every sink and on TEST               |
| iout0 … iout7 | output    | PTAT sinks, 2.0 µA at 25 °C after trim, 0.4 to 1.5 V        |
| test          | output    | a ninth sink while tmode and en are high, otherwise off     |

The mirror also takes en, and the test block takes vbp for a cascode bias
of its own and drives two cascode gates of the TEST copy, vtc and vtd.

The low range puts nine more units, each exactly a sink unit, on the
reference diode of the sink mirror beside the one that the 2.0 µA range
uses. Their cascode gates share the net vlr, which `oliwid_range` ties to
the sinks' cascode bias while low_range is high and holds at vss otherwise,
as `oliwid_test` switches the TEST copy. Each sink and TEST then carries a
tenth of the reference current, and the trim bank, which takes its current
before the diode, keeps its share in both ranges. No switch sits in series
with any sink. The sinks and TEST take their gates from the diode through
two RC sections, and the sinks' cascode bias has a bypass capacitor, which
keep supply ripple and the reference's noise off the columns
(`doc/notes/low-range.md`, `doc/notes/gate-line-filter.md`).

The mirror's shared gate line and cascode bias are kept apart from every pin
(`doc/notes/mirror-dynamics.md`). While en is low the mirror pulls its
cascode bias vbnc and its reference diode nref to vss, so every sink turns
off within tens of nanoseconds. The TEST unit stays in saturation in both
states of tmode, because its current is steered between the TEST pin and vdd
by two cascodes, which the test block exchanges make before break with
ramped switch gates and a cascode bias of its own, vbt
(`doc/notes/test-steering.md`). While TEST is off, its current flows from
vdd. Each sink has a guard that takes its cascode gate to vss and hands the
sink to a second cascode from vdd while its pin is held below about 0.1 V,
and that feeds the sink's gate and cascode gate through resistors of its
own, so a column held at vss leaves the others alone
(`doc/notes/column-isolation.md`). A gate of about 0.1 pF from vdd onto
M2's drain in the core supplies part of the charge that vbp's capacitance
draws when vdd moves, a gate of about 370 fF on the drain of the reference's
PMOS copy cancels the ripple current that the copy still passes from vdd,
about 1 pF holds vbpc to vdd, and vbnc reaches the sinks from its diode
through about 210 kΩ with a bypass of about 12 pF, so the rejection of the
2.0 µA range holds from 100 Hz to 10 MHz (`doc/notes/supply-rejection-band.md`,
`doc/notes/supply-current.md`). The 200 nA range met it with the schematic
mirror and the former loop, and misses it at 10 MHz with the drawn one
(section 2).

The design point of the core (1.15 µA a branch at code 18, M1 near an
inversion coefficient of 8.6, κ = 2.35, an all-res_high_po resistor of
0.51 µm units) is recorded in
`doc/notes/core-design-point.md`, the trim law in `doc/notes/trim-law.md`, and
the findings of the design review with the runs that cover them in
`doc/design_review.rst`.

The trim law is given below, where I_loop is the current of both loop
branches, which M5 copies. Rbase is 257 units and Rlsb six units of
res_high_po, and the reference bank holds 31 units in groups of 1 to 16, each
group on while its bit is low. A quarter of M5's current feeds the bank's own
diode of 34 units, so each unit takes I/136.

    I_sink(c) = I_loop(c) · (1 − (31 − c)/136)
    I_loop(c) ∝ R(c)^(−p),   R(c) = Rbase + Σ (1 − b_i)·2^i·Rlsb + Σ b_i·Rsw_i

The steps of the resistor grow with the code and those of the bank shrink
with it, so their sum is nearly even: the largest step is 1.72 % to 1.77 %
over tt, ss_cold and ff_hot without mismatch (range bench at 25 °C on
2b40423, every block extracted).

Every leaf block is drawn by a Magic script of its own in `layout/`, from the
kit's device generators, with the shared drawing helpers of
`layout/oliwid_lib.tcl`, and `make layout` builds each GDS from its script.
The GDS is never committed. Every bench of `signoff/oliwid.toml` simulates
the capacitance-only extraction of every block, and each block has its own
configuration of kind analog with DRC, LVS, its extraction and one row on
the block alone. The table below lists the drawn blocks with the area of
the sign-off's figure (`CELL.area_um2`) in the sign-off run of .ci/run
(2b40423).

| Block | Script | Area | Matching | Own row |
|-------|--------|------|----------|---------|
| oliwid_core | `layout/oliwid_core.tcl`, `layout/oliwid_core_res.tcl` | 43 423 µm² | 1:8 pair as a 3×3 array with M1 at the centre in a ring of dummies; M3, M4 and the cascode-bias copy interleaved in two rows; Rbase and every segment on one centroid | current that M5 copies at code 16 |
| oliwid_trim | `layout/oliwid_trim.tcl` | 5 383 µm² | the five switches built from one 4 µm finger, 2 to 32 fingers each, their taps on the edge facing the core | on-resistance of each switch against the calculator's value |
| oliwid_mirror | `layout/oliwid_mirror.tcl`, `layout/oliwid_mirror_bank.tcl`, `layout/oliwid_mirror_guard.tcl` | 56 426 µm² | the reference unit, the eight sinks, TEST and the nine low-range units in one common-centroid array with dummies at both ends; the bank's 31 units and its 34-unit diode on one centroid; the PMOS copies of the reference, the bank and the cascode bias interleaved with dummies | spread of the eight sinks and TEST in both ranges with ideal biases |
| oliwid_test | `layout/oliwid_test.tcl` | 21 728 µm² | none needed | off and on levels of vtc and vtd |
| oliwid_range | `layout/oliwid_range.tcl` | 594 µm² | none needed | on and off levels of vlr |

The
mirror misses the area that its drawing aims at, twice the sum of its gate
areas and resistor bodies (27 021 µm²), which stands in `signoff/pending`
with its attempts (`doc/notes/mirror-layout.md`). No leaf block held
estimated wire loads of its own, so `cells/oliwid.spice` keeps only those of
the wires between blocks, with their source. The pictures are drawn from the
GDS by `make layout-png` (`scripts/plot_layout.py`).

![Layout of oliwid_core](doc/oliwid_core_layout.png)

![Layout of oliwid_mirror](doc/oliwid_mirror_layout.png)

![Layout of oliwid_trim](doc/oliwid_trim_layout.png)

![Layout of oliwid_test](doc/oliwid_test_layout.png)

![Layout of oliwid_range](doc/oliwid_range_layout.png)

## 2 Results

Every figure below comes from the sign-off run `signoff run signoff/oliwid.toml`
that `.ci/run` made at commit 2b40423, in which every block is its extracted
layout (capacitance only), except the low range's supply current and the
supply current with tmode high, which come from
`signoff sim signoff/oliwid.toml idd --corner tt` at 7780266 on the same
circuit. The tt column gives the worst value at the typical corner
(over 30 mismatch samples where the row has them), the next column the worst
over tt, ss_cold and ff_hot. The limits of the first table are the
specification's, as locked in `signoff/oliwid.limits.toml`.

| Row                  | Limit       | tt        | Worst corner        | Status  |
|----------------------|-------------|-----------|---------------------|---------|
| trimmed_error        | ≤ 4 %       | 1.72 %    | 1.93 % (ss_cold)    | met     |
| trim_cover           | ≥ 0 %       | 21.3 %    | 3.29 % (ff_hot)     | met     |
| trim_lsb             | ≤ 2 %       | 1.87 %    | 1.91 % (ff_hot)     | met     |
| ptat_error           | ≤ 4 %       | 2.36 %    | 2.77 % (ss_cold)    | met     |
| ptat_error_stretch   | ≤ 2 %       | 2.36 %    | 2.77 % (ss_cold)    | missed, stretch |
| supply               | ≤ 1 %       | 0.12 %    | 0.12 % (ss_cold)    | met     |
| compliance           | ≤ 2 %       | not run   | 0.058 % (ss_cold)   | met     |
| startup_settle       | ≤ 50 µs     | 32.8 µs   | 32.8 µs (tt)        | met     |
| startup_alive        | ≥ 50 %      | 74.9 %    | 63.2 % (ss_cold)    | met     |
| supply_current       | ≤ 12 µA     | 11.23 µA  | 11.23 µA (tt, 85 °C, 1.98 V) | met |
| loop_gain            | ≤ −4 dB     | −5.32 dB  | −4.75 dB (ff_hot)   | met     |
| function_typical     | ≤ 4 %       | 0.26 %    | tt only             | met     |
| function             | ≤ 8 %       | 0.26 %    | 2.80 % (ss_cold)    | met     |
| model_agreement      | ≤ 3 %       | 0.10 %    | 0.10 % (ss_cold)    | met     |

The supply current is judged at tt, as the specification sets it, over
−40 to 85 °C and 1.62 to 1.98 V at code 16 with tmode low, and its worst
point is 85 °C and 1.98 V. Every branch follows the PTAT current, so the
figure grows with temperature, from 7.44 µA at −40 °C and 1.62 V. While TEST
is off, the TEST copy's current (2.38 µA at 85 °C) flows from vdd, and with
tmode high it leaves through the TEST pin, so the part then draws 8.85 µA
at worst (`doc/notes/supply-current.md`).

The rows of the low range, noise and supply rejection are the project's own,
in `signoff/oliwid.toml`. The low-range limits follow the specification's
rows of the 2.0 µA range, and the noise and supply-rejection limits are the
goals of 0.05 % and 1 %/V. Noise runs at tt and ss_cold, supply rejection
at every corner over the band from 100 Hz to 10 MHz. The rows of the supply
current with tmode high run in both ranges over the same supply and
temperature as the locked row.

| Row                     | Limit       | tt        | Worst corner        | Status  |
|-------------------------|-------------|-----------|---------------------|---------|
| low_trimmed_error       | ≤ 4 %       | 2.12 %    | 2.90 % (ff_hot)     | met     |
| low_ptat_error          | ≤ 4 %       | 2.37 %    | 2.78 % (ss_cold)    | met     |
| low_supply              | ≤ 1 %       | 0.12 %    | 0.12 % (ss_cold)    | met     |
| low_compliance          | ≤ 2 %       | not run   | 0.073 % (ss_cold)   | met     |
| range_switch_settle     | ≤ 50 µs     | 24.7 µs   | 27.2 µs (ss_cold)   | met     |
| low_startup_settle      | ≤ 50 µs     | 27.5 µs   | 30.6 µs (ss_cold)   | met     |
| low_startup_alive       | ≥ 50 %      | 76.4 %    | 67.2 % (ss_cold)    | met     |
| low_supply_current      | ≤ 12 µA     | 9.09 µA   | 9.09 µA (tt, 85 °C, 1.98 V) | met |
| test_supply_current     | ≤ 12 µA     | 8.85 µA   | 8.85 µA (tt, 85 °C, 1.98 V) | met |
| low_test_supply_current | ≤ 12 µA     | 8.85 µA   | 8.85 µA (tt, 85 °C, 1.98 V) | met |
| low_model_agreement     | ≤ 3 %       | 0.21 %    | 0.21 % (tt)         | met     |
| common_noise            | ≤ 0.05 %    | 0.032 %   | 0.034 % (ss_cold)   | met     |
| low_common_noise        | ≤ 0.05 %    | 0.036 %   | 0.037 % (ss_cold)   | met     |
| supply_rejection        | ≤ 1 %/V     | 0.84 %/V  | 0.95 %/V (ss_cold)  | met     |
| low_supply_rejection    | ≤ 1 %/V     | 4.22 %/V  | 4.75 %/V (ss_cold)  | missed, pending |

The rows of the pins and columns driven with the supply up are the
project's own too. Each runs both ranges at code 31 and takes the worse.

| Row                  | Limit       | tt        | Worst corner        | Status  |
|----------------------|-------------|-----------|---------------------|---------|
| disable_off          | ≤ 1 µs      | 0.35 µs   | 0.47 µs (ss_cold)   | met     |
| off_supply_current   | ≤ 0.1 µA    | 0.0034 µA | tt only             | met     |
| tmode_disturb        | ≤ 0.5 %     | 0.34 %    | 0.40 % (ss_cold)    | met     |
| test_settle          | ≤ 10 µs     | 7.80 µs   | 9.93 µs (ss_cold)   | met     |
| column_disturb       | ≤ 1 %       | 1.25 %    | 2.73 % (ss_cold)    | missed, pending |

Two rows of the project's own are missed on the drawn mirror and stand in
`signoff/pending`. The fF-level couplings of the drawn mirror from nets that
follow vdd into the pins set the 200 nA rejection at 10 MHz, and those from
held pins and the detector bias into the other columns, with the drawn
devices themselves, set the held-column disturbance
(`doc/notes/mirror-layout.md`, `doc/notes/drawn-dynamics.md`). TEST settles
within 9.93 µs of tmode rising at ss_cold, 0.07 µs inside its limit. The gate
line filter is the one of the 200 nA range (`doc/notes/gate-line-filter.md`),
with one of its first section's gates moved to the second, and the start-up
limit bounds the capacitance on vbnc (`doc/notes/startup-vbnc-charge.md`).

The model and its fit are described in section 3.

The start-up rows take the worse of a supply ramp and an en edge at codes 0,
16 and 31. The low-range start-up rows take a supply ramp with low_range high
at code 0. The compliance rows are set at ss_cold alone, the supply-current
rows at tt over −40 to 85 °C and 1.62 to 1.98 V, and function_typical at tt
alone. Every item that is not met or
not built is listed with its reason in `signoff/pending`, which CI prints.

Each drawn block has its own sign-off, `signoff run signoff/oliwid_BLOCK.toml`,
and every one passed in `.ci/run` at 2b40423 with zero DRC errors in Magic's
full rules and the kit's KLayout deck, an LVS match (498 devices in the core,
40 in the trim block, 478 in the mirror, 78 in the test block and 7 in the
range block), a capacitance-only extraction and its one row. The core's row
holds the current that M5 copies, twice a loop branch, at code 16 and 25 °C
between 1.907 µA (ss_cold) and 2.780 µA (ff_hot), inside the 1.742 to
2.953 µA from which codes 0 to 31 can trim the sinks to 2.0 µA. The trim block's switches lie within 0.74 % of the
calculator's on-resistances at tt, the mirror's eight sinks and TEST within
0.00074 % of their mean with ideal biases in both ranges, and the test and
range switches leave their off gates within 0.018 mV of vss and their on
gates within 0.0002 mV of their bias. The core and the mirror each carry a
planted layout fault (one M2 drain drawn onto M1's net, one sink drawn at
18.0 µm), which LVS refuses.

The 300-sample runs and the crossed corners are recorded in
`doc/notes/mismatch.md` and `doc/notes/crossings.md`. At 300 samples the trim
meets its row in both ranges at every corner (worst 2.11 % at 2.0 µA and
3.13 % at 200 nA), the largest step stays below 2 % at every corner (1.93 %
at ff_hot), and the range bench in the low range gives a largest step of
1.89 %, 1.86 % and 1.94 % and a least cover of 21.75 %, 3.68 % and 3.40 % at
tt, ss_cold and ff_hot. At every crossing each reading is accepted and
each step stays below 2 %, and start-up settles within 43.6 µs. These runs
were made on circuits before the loop branches were halved (the crossings
before the mirror's power-down switches, TEST steering, column guards and
rejection parts too), and none was repeated on the present circuit. On
the present circuit, at ss with low resistors and capacitors at 25 °C, some
mismatch samples read above the calculator's highest accepted reading and
cannot be trimmed. The benches disable, tmode and column were never run at
the crossings.

## 3 Model

`model/oliwid.sv` is a real-number model of the top cell in SystemVerilog for
Icarus Verilog (`iverilog -g2012`). Its module `oliwid` has the pins of
`cells/oliwid.spice`. vdd and vss are real inputs, en, tmode and the trim bits
are 4-state inputs, and every output is the current in amperes that the pin
sinks. The model follows the trim law of the calculator rather than a table.
In the 2.0 µA range (low_range low) every sink carries I, and in the 200 nA
range (low_range high) I_low:

    I = I_READ · exp(P(T)·x + Q(T)·x²) · k(code) / k(16) · exp(M·u + M_CURVE·u²) · (1 + K_VDD · (vdd − vss − 1.8 V))
    x = ln[R(16) / R(code)],   k(code) = 1 − (31 − code) / 136,   u = ln(T / 298.15 K)
    P(T) = P + P_T · (T − 25 °C) + P_TT · (T − 25 °C)²,   Q(T) likewise with Q, Q_T and Q_TT
    I_low = I · LOW_RATIO · (1 + LOW_RATIO_T · (T − 25 °C) + LOW_RATIO_TT · (T − 25 °C)²)

R(code) is the resistance of `python/oliwid_calc/law.py`, with the resistor
string of `design.toml`, and k(code) is the share of M5's current that the
reference bank leaves to the sinks. The Q term lets the exponent rise with the
current, because M1 moves further out of weak inversion at the high codes.
Both P and Q rise with temperature (P by about 0.13 from −40 to 85 °C at tt),
and the local temperature exponent of code 16 rises from 0.89 to 0.93. With
P and Q linear in T and a single M, all fitted at 25 °C and one end of the
range, the model was up to 0.97 % off at the other end (ss_cold, against a
grid of 304 operating points a corner on the same cells), so P and Q are
quadratic in T and M has a curvature term. The temperature is the parameter
TEMP_C. The eight sinks are equal, and TEST carries TEST_GAIN times one sink
in either range.

LOW_RATIO is a tenth by design, because the low range puts nine more units
beside the one on the sink mirror's reference diode. Over the check points of
the three corners the transistors give a ratio of 0.10004 to 0.10017, highest
at code 0 and lowest at code 31, and it barely moves with temperature or
supply. The model takes the ratio at the read code alone, with a quadratic
temperature term, so the spread over the codes (about ±0.06 %) is left in
low_error_pct.

The outputs follow the pins as in the table below, where I_sel is I with
low_range low and I_low with low_range high. A real cannot hold x, so an
unknown input shows as NaN. An unknown tmode reaches TEST alone, because the
sinks do not depend on it.

| en     | trim word       | low_range | tmode  | iout0 … iout7 | test              |
|--------|-----------------|-----------|--------|---------------|-------------------|
| 1      | known           | 0 or 1    | 0      | I_sel         | 0                 |
| 1      | known           | 0 or 1    | 1      | I_sel         | TEST_GAIN · I_sel |
| 1      | known           | 0 or 1    | x or z | I_sel         | NaN               |
| 1      | known           | x or z    | any    | NaN           | NaN               |
| 1      | a bit x or z    | any       | any    | NaN           | NaN               |
| 0      | any             | any       | any    | 0             | 0                 |
| x or z | any             | any       | any    | NaN           | NaN               |

The model bench (`benches/model.py agreement`) fits the parameters at each
corner from the transistors at −20, 25 and 70 °C, whatever the corner's own
temperature. It simulates codes 0, 16 and 31 at 1.8 V at each fit temperature
and code 16 at 1.62 and 1.98 V at 25 °C. P and Q are solved exactly from codes
0 and 31 at each fit temperature, with the bank term taken out, and P_T, P_TT,
Q_T and Q_TT follow from the three. M and M_CURVE come from code 16 at −20
and 70 °C against 25 °C, and K_VDD from the two supply ends. In its own
ngspice session the bench then simulates code 16 at 1.8 V and the three fit
temperatures in the low range. LOW_RATIO is the ratio of the two ranges at
25 °C, and LOW_RATIO_T and LOW_RATIO_TT are solved exactly from the ratio at
−20 and 70 °C. The fitted values are written to `model_params.json` in the
run folder.

The bench then runs the model in Icarus and the transistors at 112 points
that the fit did not use, listed below, and prints the worst relative
difference of any sink or TEST as `model.error_pct`, with the point where it
occurs (`worst_code`, `worst_vdd` and `worst_temp_c`). Every point is written
to `model_check.csv` in the run folder. error_pct reads the 2.0 µA range
alone. The low range is checked at 40 points in a session of its own, and
gives `model.low_error_pct` with `low_worst_code`, `low_worst_vdd` and
`low_worst_temp_c`, and `model_check_low.csv`. Its ratio to the 2.0 µA range
moves by less than 0.02 % with code, supply and temperature, so fewer points
serve there. The points of both ranges are listed below.

| Range   | Temperature           | Supply           | Codes                                     |
|---------|-----------------------|------------------|-------------------------------------------|
| 2.0 µA  | −40 and 85 °C         | 1.8 V            | every code, 0 to 31                       |
| 2.0 µA  | 0 and 55 °C           | 1.8 V            | 1, 5, 8, 12, 15, 19, 23, 27 and 30        |
| 2.0 µA  | −40, 0, 25, 55, 85 °C | 1.62 and 1.98 V  | 1, 15 and 30                              |
| 200 nA  | −40 and 85 °C         | 1.8 V            | 0, 1, 5, 8, 12, 15, 19, 23, 27, 30 and 31 |
| 200 nA  | 0 and 55 °C           | 1.8 V            | 1, 15 and 30                              |
| 200 nA  | −40, 25 and 85 °C     | 1.62 and 1.98 V  | 1 and 30                                  |

Both ends of the temperature range are checked at every corner, so the
corner's own temperature and the opposite end are always among the points.
The bench takes about 5 minutes a corner on one core.

The fitted parameters and the agreement are listed below. They come from the
model bench in the sign-off run that `.ci/run` made at 2b40423, with every
block extracted.

| Parameter     | Unit    | tt                 | ss_cold            | ff_hot             |
|---------------|---------|--------------------|--------------------|--------------------|
| I_READ        | µA      | 2.0053             | 1.6939             | 2.4750             |
| P             |         | 1.5960             | 1.5508             | 1.6594             |
| P_T           | 1e-3/K  | 1.075              | 0.872              | 1.358              |
| P_TT          | 1e-6/K² | −2.98              | −2.93              | −2.68              |
| Q             |         | 0.3052             | 0.2869             | 0.3274             |
| Q_T           | 1e-3/K  | 1.146              | 0.979              | 1.321              |
| Q_TT          | 1e-6/K² | −0.85              | −1.29              | −0.75              |
| M             |         | 0.9148             | 0.8842             | 0.9595             |
| M_CURVE       |         | 0.0479             | 0.0608             | 0.0271             |
| K_VDD         | %/V     | 0.231              | 0.218              | 0.233              |
| TEST_GAIN     |         | 1.00125            | 1.00110            | 1.00136            |
| LOW_RATIO     |         | 0.100087           | 0.100082           | 0.100092           |
| LOW_RATIO_T   | 1e-6/K  | 0.29               | 0.20               | 0.73               |
| LOW_RATIO_TT  | 1e-9/K² | 23.6               | 19.7               | 27.5               |
| TEMP_C        | °C      | 25                 | −40                | 85                 |
| error_pct     | %       | 0.101              | 0.102              | 0.077              |
| low_error_pct | %       | 0.208              | 0.192              | 0.197              |
| worst point   |         | 30, 1.62 V, −40 °C | 30, 1.62 V, −40 °C | 30, 1.62 V, −40 °C |

The worst point of both ranges is set by K_VDD, which is fitted at 25 °C and
code 16 and rises towards the cold end and the high codes. In the low range
the spread of the ratio over the codes (about ±0.06 %) adds to it, and so
does TEST, which lies about 0.02 % nearer to one sink in the low range than
TEST_GAIN gives.

`make model-sweep` runs the model alone over every code, 1.62, 1.8 and 1.98 V
and −40 to 85 °C in 5 °C steps, from one bench run's `model_params.json`
(`MODEL_PARAMS`, by default the tt run of `make sim BENCH=model`), and writes
`build/model/sweep.csv` for the datasheet's curves. Its last column,
`low_range`, is 0 on every row. With `--low-range`, `benches/model.py sweep`
adds the same points in the 200 nA range after them, with `low_range` at 1,
and then needs the low-range parameters in the file.

`make model-test`, which `make test` runs first, compiles
`tests/model/tb_oliwid.sv` with the model at its default parameters, which
are those of `design.toml`, and LOW_RATIO at a tenth. The testbench prints a
PASS or FAIL line for each of its 32 checks and ends in `$fatal` on any
failure. It checks that the current rises strictly from code 0 to 31, that
codes 0 and 31 follow the loop law and the bank, that the bank alone gives
(105 + code)/121 with P and Q at zero, that the temperature terms act as
written at −40 °C, that the sinks are equal, that en low turns off every
output, that tmode adds one copy on TEST and leaves the sinks alone, and that
x or z on en or a trim bit gives NaN. In the low range it checks that every
sink and TEST carry a tenth at every code, that LOW_RATIO_T and LOW_RATIO_TT
act as written at −40 °C, that x or z on low_range gives NaN on every output
(and zero with en low), and that low_range low gives the 2.0 µA sinks exactly.
Its power-up test starts with every input undriven, and fails if the outputs
are not all NaN until low_range is driven too, or if any output is still
unknown once every input is driven.

The planted fault `tests/faults/trim_msb_pins_swapped.patch` swaps trim3 and
trim4 at the trim block's instance in `cells/oliwid.spice`, and with them two
segments and two bank groups. Under it the model bench reads 23.7 % to 24.6 %
in the sign-off run of 2b40423, so the model_agreement row fails, as its
[[fault]] entry requires. At commit 5394a42, on a copy with the patch applied,
the bench at tt reads 24.07 % in the 2.0 µA range and 24.03 % in the low
range. `tests/test_model.py` also feeds the fit and the
checks a law with the two bits transposed and requires the agreement to read
above 10 %. It fits the low-range parameters from a known law, refuses a fit
point that is missing or garbled, and requires the defaults of LOW_RATIO to
be one over the reference units counted in `cells/oliwid_mirror.spice`.

A second planted circuit fault feeds the guard of sink 3, and with it that
sink's cascode gate, from vbpc in place of vbnc
(`tests/faults/mirror_sink_cascode_on_vbpc.patch`), which the
function_typical row catches at tt (46.5 % in the sign-off run of 2b40423).
A third feeds
the range block from vbpc in place of vbnc at its instance in
`cells/oliwid.spice` (`tests/faults/range_switch_on_vbpc.patch`), a slip that
leaves the 2.0 µA range untouched and the nine added reference units in or
near triode in the low range, which the low_ptat_error row catches
(55.3 % at tt and 78.2 % at ss_cold in the sign-off run of 2b40423). A
fourth ties the mirror's en port to vdd at its instance in
`cells/oliwid.spice` (`tests/faults/mirror_en_tied_high.patch`), so the core
powers down but the mirror's own switches never pull vbnc and nref to vss,
and the disable_off row reads the whole 40 µs window at every corner. The
datasheet, `doc/datasheet.rst`, gathers these figures with their runs and
sources, and its plots are drawn by `make plots` from a finished sign-off
run.

## 4 Use

The project needs the sign-off command `signoff` on the PATH, besides ngspice,
Magic, Netgen, KLayout, Icarus Verilog, Python 3.11 and make. `signoff run` ends with one verdict line, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list. In the sign-off run that `.ci/run` made at 2b40423,
signoff/oliwid.toml ends SIGNOFF OPEN, with the two rows of the project's own
that the drawn mirror misses on the pending list, and each block's own
configuration ends SIGNOFF PASS. The other items that `signoff/pending`
lists are the stretch goal, which gates nothing, and goals and runs beyond
the specification's rows.

On a fresh machine, these two commands do the set-up and run the main job, the
whole circuit trimmed at tt with the eight sink currents printed, and the
tests:

    make main
    make test

Other targets:

| Target                          | What it does                                            |
|---------------------------------|---------------------------------------------------------|
| `make sim BENCH=x CORNER=c`     | one bench at one corner, through `signoff sim`          |
| `make signoff`                  | the whole sign-off of every configuration in `signoff/` |
| `make netlists`                 | types out the resistor string and the mirror's bank again |
| `make layout`                   | builds `build/gds/CELL.gds` of each block from its Magic script |
| `make layout-png`               | draws `doc/CELL_layout.png` of each block from its GDS  |
| `make mismatch`                 | trim, range and ptat at 300 samples at every corner, both ranges for trim and ptat (`MISMATCH_BENCHES`, `MISMATCH_JOBS` narrow it) |
| `make mismatch-low`             | range at 300 samples at every corner in the low range   |
| `make crossings`                | each block's shortest bench at the crossed corners      |
| `make ptat-heads`               | ptat with res_high_po head coefficients, three corners  |
| `make model-test`               | the model's Icarus testbench, also run by `make test`   |
| `make model-sweep`              | the model over every code, supply end and temperature   |
| `make plots`                    | draws the datasheet's plots in `doc/` from `build/signoff/oliwid` |
| `bash .ci/run`                  | what CI runs                                            |

The calculator takes one reading of TEST, in amperes, taken at code 16 with
TEST held at 0.9 V, and prints the code:

    PYTHONPATH=python python3 -m oliwid_calc 1.9356u

A reading that no code can bring to 2.0 µA, or one that is missing, garbled,
zero or negative, is refused with a message and a non-zero exit.

## 5 Files

| Path                           | Contents                                                        |
|--------------------------------|-----------------------------------------------------------------|
| `cells/`                       | the five leaf blocks and the top level, hand-written SPICE except the three generated files below |
| `cells/oliwid_core_res.spice`  | the resistor string, typed out by `scripts/gen_core_res.py`     |
| `cells/oliwid_mirror_bank.spice` | the reference bank, typed out by `scripts/gen_mirror_bank.py` |
| `cells/oliwid_mirror_low.spice` | the low-range units, the gate line filter and the rejection parts, typed out by `scripts/gen_mirror_low.py` |
| `cells/oliwid_mirror_guard.spice` | the column guard and its detector bias, hand-written |
| `layout/`                      | the Magic script of each drawn block, its parts, and the shared drawing helpers (`oliwid_lib.tcl`) |
| `scripts/`                     | the netlist generators, the trim law calculation, the layout and datasheet plots, the mismatch summary and the range bench comparison |
| `model/`                       | the real-number model of the top cell                           |
| `benches/`                     | ngspice decks, the trimmed benches (`trimmed.py`) and the model bench (`model.py`) |
| `doc/datasheet.rst`            | the datasheet, with every figure's run and source              |
| `python/oliwid_calc/`          | the trim calculator and its design constants                    |
| `signoff/`                     | the sign-off configurations (the whole circuit, and one for each drawn block), the locked limits and the pending list |
| `crossings/`, `sensitivity/`   | configurations of the crossed corners and of the head-coefficient runs, outside CI |
| `doc/notes/`                   | design failures with their cause and fix                        |
| `tests/`                       | tests of the calculator and of the benches' figures             |
| `tests/model/`                 | the model's self-checking Icarus testbench                      |
| `tests/faults/`                | planted faults, each a patch that the sign-off applies to a copy |

The IP has no clocked or decoded logic. Every input drives switch gates
through CMOS buffers inside the analog blocks, so there is no logic of its
own to verify and no timing run. The power-up test of the model's testbench
stands in for a reset test.
