# Crossings of the Oliwid design

The locked corners pair slow transistors with high resistors (ss_cold) and fast
transistors with low resistors (ff_hot), so in the Widlar loop the process shift
of the pair partly cancels the resistor shift. The crossings pair them the other
way and move the supply and temperature apart. Each block's shortest bench was
run once at every crossing by `make crossings CROSSINGS_JOBS=4` on commit
642bc3f, with the configuration `crossings/oliwid_crossings.toml`. That file
includes `signoff/oliwid.toml`, adds nine corners and one bench, and stays
outside `signoff/`, so CI never runs it.

Every figure below comes from the extracted core (`layout/oliwid_core.tcl`,
built by `make layout`), with the trim, mirror and TEST blocks on their
schematics and the estimated wire loads of `cells/oliwid.spice`. The exception
is core_point, which reads device parameters by their schematic names and
therefore runs the schematic (sections 2 and 6). The row lines of signoff say
"on the schematic" because three of the four blocks are still schematics. The
`netlists` folder of each run holds the extracted `oliwid_core.spice`.

## 1 Crossings and runs

The table below lists the crossings. Slow and cold is the locked ss_cold corner
itself. Capacitors follow the resistors at every corner.

| Crossing                   | Corner            | Process | Resistors | Supply (V) | T (°C) |
|----------------------------|-------------------|---------|-----------|------------|--------|
| slow and cold              | ss_cold           | ss      | high      | 1.62       | −40    |
| fast and hot at low supply | ff_low_1v62_hot   | ff      | low       | 1.62       | 85     |
| passives against MOS       | ss_low_1v62_cold  | ss      | low       | 1.62       | −40    |
| passives against MOS       | ss_low_1v62_hot   | ss      | low       | 1.62       | 85     |
| passives against MOS       | ss_low_1v98_cold  | ss      | low       | 1.98       | −40    |
| passives against MOS       | ss_low_1v98_hot   | ss      | low       | 1.98       | 85     |
| passives against MOS       | ff_high_1v62_cold | ff      | high      | 1.62       | −40    |
| passives against MOS       | ff_high_1v62_hot  | ff      | high      | 1.62       | 85     |
| passives against MOS       | ff_high_1v98_cold | ff      | high      | 1.98       | −40    |
| passives against MOS       | ff_high_1v98_hot  | ff      | high      | 1.98       | 85     |

Every run is one `signoff sim` call on one corner. The temperature is given
with `--at temp=`, because a row's own `at` list otherwise overrides the
corner's temperature (the range row runs at 25 °C, the start-up row at −40 and
85 °C). `make crossings` adds `-j N --out build/crossings/BENCH/CORNER` to each
command in the tables, with N from `CROSSINGS_JOBS` (4 in this run), which
changes neither the seeds nor the figures.

The range and trim benches run the 30 fixed-seed mismatch samples that their
rows carry (seeds 1 to 30). A seed draws the same mismatch in both benches, so
a sample's cover and its trimmed error can be compared. The core, compliance,
TEST ratio, start-up and PTAT benches run without mismatch, because their rows
have no samples.

The trim block is also run at 25 °C on each process, resistor and supply set,
because the tester trims at 25 °C and the locked trim rows are judged there. The
PTAT bench is run once on each set. It sweeps −40 to 85 °C itself, so the
corner's temperature does not enter.

No operating point of the run fell back to a transient one, and the target's
list of such logs is empty. Every operating point converged by dynamic gmin
stepping, so the settling time that `benches/range.sp` now gives a transient
fallback (`optran`) was not exercised.

## 2 Core

The table below gives the operating point of the core at code 18, untrimmed,
from the schematic. The bench prints VR under the name `vr_mv` but in volts,
and the table gives millivolts. Vsd and the spare above Vdsat are those of one
finger of M4 (xm4_0) and of the mirror's copy M5 (xm5_0). The M2 column gives
M2's Vds above its Vdsat.

| Corner            | Loop (µA) | VR (mV) | M1 IC | κ     | M4 Vsd (mV) | M4 spare (mV) | M5 Vsd (mV) | M2 spare (mV) | vbpc (V) | Command                                                                                                       |
|-------------------|-----------|---------|-------|-------|-------------|---------------|-------------|---------------|----------|---------------------------------------------------------------------------------------------------------------|
| ss_cold           | 1.359     | 88.4    | 5.54  | 2.117 | 84.6        | 48.9          | 84.3        | 72.3          | 0.426    | `signoff sim crossings/oliwid_crossings.toml core_point --corner ss_cold --at temp=-40 --schematic`           |
| ff_low_1v62_hot   | 2.942     | 152.6   | 9.45  | 2.377 | 140.4       | 83.7          | 140.5       | 86.5          | 0.572    | `signoff sim crossings/oliwid_crossings.toml core_point --corner ff_low_1v62_hot --at temp=85 --schematic`    |
| ss_low_1v62_cold  | 2.013     | 100.2   | 8.42  | 2.399 | 99.1        | 61.7          | 98.7        | 93.5          | 0.390    | `signoff sim crossings/oliwid_crossings.toml core_point --corner ss_low_1v62_cold --at temp=-40 --schematic`  |
| ss_low_1v62_hot   | 3.057     | 156.4   | 10.22 | 2.438 | 168.1       | 111.0         | 168.0       | 147.3         | 0.508    | `signoff sim crossings/oliwid_crossings.toml core_point --corner ss_low_1v62_hot --at temp=85 --schematic`    |
| ss_low_1v98_cold  | 2.016     | 100.3   | 8.44  | 2.401 | 100.4       | 63.0          | 100.6       | 96.4          | 0.748    | `signoff sim crossings/oliwid_crossings.toml core_point --corner ss_low_1v98_cold --at temp=-40 --schematic`  |
| ss_low_1v98_hot   | 3.060     | 156.5   | 10.24 | 2.439 | 171.2       | 114.2         | 171.9       | 150.6         | 0.864    | `signoff sim crossings/oliwid_crossings.toml core_point --corner ss_low_1v98_hot --at temp=85 --schematic`    |
| ff_high_1v62_cold | 1.317     | 86.8    | 5.23  | 2.077 | 74.9        | 39.3          | 74.7        | 39.6          | 0.465    | `signoff sim crossings/oliwid_crossings.toml core_point --corner ff_high_1v62_cold --at temp=-40 --schematic` |
| ff_high_1v62_hot  | 1.924     | 130.5   | 5.59  | 2.033 | 119.2       | 65.1          | 119.5       | 59.7          | 0.626    | `signoff sim crossings/oliwid_crossings.toml core_point --corner ff_high_1v62_hot --at temp=85 --schematic`   |
| ff_high_1v98_cold | 1.321     | 86.9    | 5.24  | 2.081 | 75.7        | 40.1          | 76.0        | 42.1          | 0.824    | `signoff sim crossings/oliwid_crossings.toml core_point --corner ff_high_1v98_cold --at temp=-40 --schematic` |
| ff_high_1v98_hot  | 1.927     | 130.6   | 5.60  | 2.034 | 120.1       | 66.0          | 121.0       | 62.3          | 0.985    | `signoff sim crossings/oliwid_crossings.toml core_point --corner ff_high_1v98_hot --at temp=85 --schematic`   |

The loop runs at every crossing. The least headroom is not at ss_cold but at
ff_high and −40 °C. There M3, M4 and M5 keep 75 mV (3.7 UT), 39 mV above
Vdsat, and M2 keeps 40 mV above its Vdsat against 72 mV at ss_cold. M3, M4 and
M5 sit within 1 mV of the same Vsd at every crossing, so the copy into the
mirror still holds. vbpc falls to 0.390 V at ss_low_1v62_cold, just below the
0.4 V that the cascode sizing aims at, and M3 and M4 still keep 61 mV above
Vdsat there.

The process moves the loop current at a fixed resistor corner. At 25 °C and
code 18, ss gives 1.684 µA and ff 1.632 µA with high resistors (+3.2 %), and
2.550 µA against 2.461 µA with low resistors (+3.6 %). At the same resistor
corner and temperature κ is 2 % to 3 % higher at ss (2.117 against 2.077 at
−40 °C, 2.438 against 2.377 at 85 °C), and the loop current follows κ to
roughly the power p ≈ 1.5. This shift is what section 3 runs into.

## 3 Trim

The table below gives the range bench at each crossing's own temperature.
`cover_pct` is measured against the fixed 2.0 µA target, so at −40 and 85 °C
it only shows that the PTAT current has moved away from the 25 °C target. It is
printed here and not judged, since the tester trims at 25 °C.

| Corner            | lsb_pct        | Samples above 2 % | cover_pct        | Command                                                                                      |
|-------------------|----------------|-------------------|------------------|----------------------------------------------------------------------------------------------|
| ss_cold           | 1.750 to 1.794 | 0                 | −18.57 to −14.25 | `signoff sim crossings/oliwid_crossings.toml range --corner ss_cold --at temp=-40`           |
| ff_low_1v62_hot   | 2.079 to 2.135 | 30                | −14.31 to −10.61 | `signoff sim crossings/oliwid_crossings.toml range --corner ff_low_1v62_hot --at temp=85`    |
| ss_low_1v62_cold  | 1.887 to 1.937 | 0                 | 19.89 to 22.79   | `signoff sim crossings/oliwid_crossings.toml range --corner ss_low_1v62_cold --at temp=-40`  |
| ss_low_1v62_hot   | 2.114 to 2.175 | 30                | −18.23 to −14.22 | `signoff sim crossings/oliwid_crossings.toml range --corner ss_low_1v62_hot --at temp=85`    |
| ss_low_1v98_cold  | 1.890 to 1.941 | 0                 | 19.82 to 22.97   | `signoff sim crossings/oliwid_crossings.toml range --corner ss_low_1v98_cold --at temp=-40`  |
| ss_low_1v98_hot   | 2.121 to 2.182 | 30                | −18.27 to −14.26 | `signoff sim crossings/oliwid_crossings.toml range --corner ss_low_1v98_hot --at temp=85`    |
| ff_high_1v62_cold | 1.729 to 1.774 | 0                 | −21.25 to −17.18 | `signoff sim crossings/oliwid_crossings.toml range --corner ff_high_1v62_cold --at temp=-40` |
| ff_high_1v62_hot  | 1.855 to 1.903 | 0                 | 17.87 to 22.27   | `signoff sim crossings/oliwid_crossings.toml range --corner ff_high_1v62_hot --at temp=85`   |
| ff_high_1v98_cold | 1.727 to 1.772 | 0                 | −21.06 to −17.01 | `signoff sim crossings/oliwid_crossings.toml range --corner ff_high_1v98_cold --at temp=-40` |
| ff_high_1v98_hot  | 1.856 to 1.904 | 0                 | 18.04 to 22.43   | `signoff sim crossings/oliwid_crossings.toml range --corner ff_high_1v98_hot --at temp=85`   |

At 85 °C every step of the low-resistor sets lies above 2 %, up to 2.182 % at
ss_low_1v98_hot. signoff judges the cover and step rows at these temperatures
as well and reports them as missed, but the lock holds both rows at 25 °C only.

The table below gives the same bench at 25 °C, where the locked rows trim_cover
(at least 0 %) and trim_lsb (at most 2 %) apply.

| Set (corner)      | cover_pct     | Below 0 | lsb_pct        | Above 2 % | Command                                                                                     |
|-------------------|---------------|---------|----------------|-----------|---------------------------------------------------------------------------------------------|
| ss_cold           | 2.56 to 7.07  | 0       | 1.839 to 1.888 | 0         | `signoff sim crossings/oliwid_crossings.toml range --corner ss_cold --at temp=25`           |
| ff_low_1v62_hot   | 3.41 to 6.91  | 0       | 1.986 to 2.040 | 27        | `signoff sim crossings/oliwid_crossings.toml range --corner ff_low_1v62_hot --at temp=25`   |
| ss_low_1v62_cold  | 0.27 to 3.98  | 0       | 2.028 to 2.084 | 30        | `signoff sim crossings/oliwid_crossings.toml range --corner ss_low_1v62_cold --at temp=25`  |
| ss_low_1v98_cold  | 0.22 to 3.92  | 0       | 2.034 to 2.089 | 30        | `signoff sim crossings/oliwid_crossings.toml range --corner ss_low_1v98_cold --at temp=25`  |
| ff_high_1v62_cold | −0.95 to 3.27 | 3       | 1.806 to 1.853 | 0         | `signoff sim crossings/oliwid_crossings.toml range --corner ff_high_1v62_cold --at temp=25` |
| ff_high_1v98_cold | −0.82 to 3.40 | 3       | 1.805 to 1.851 | 0         | `signoff sim crossings/oliwid_crossings.toml range --corner ff_high_1v98_cold --at temp=25` |

At ss_low every sample keeps the code 0 end, with 0.22 % to spare at worst, and
every step lies above 2 %. At ff_high the same three samples (21, 29 and 16)
fall short of the code 31 end at both supplies.

The table below gives the trim bench at 25 °C, against the locked trimmed_error
row (at most 4 %). A sample whose TEST reading lies outside 1.544 µA to
2.528 µA, the readings that the calculator accepts, is refused and gives no
figure.

| Set (corner)      | reading_ua     | Code     | error_pct      | Refused samples (reading) | Command                                                                                    |
|-------------------|----------------|----------|----------------|---------------------------|--------------------------------------------------------------------------------------------|
| ss_cold           | 1.612 to 1.672 | 27 to 29 | 0.409 to 1.698 | none                      | `signoff sim crossings/oliwid_crossings.toml trim --corner ss_cold --at temp=25`           |
| ff_low_1v62_hot   | 2.346 to 2.438 | 2 to 5   | 0.442 to 1.698 | none                      | `signoff sim crossings/oliwid_crossings.toml trim --corner ff_low_1v62_hot --at temp=25`   |
| ss_low_1v62_cold  | 2.427 to 2.526 | 0 to 3   | 0.283 to 2.240 | none                      | `signoff sim crossings/oliwid_crossings.toml trim --corner ss_low_1v62_cold --at temp=25`  |
| ss_low_1v98_cold  | 2.430 to 2.515 | 0 to 2   | 0.345 to 2.186 | 2 (2.529 µA)              | `signoff sim crossings/oliwid_crossings.toml trim --corner ss_low_1v98_cold --at temp=25`  |
| ff_high_1v62_cold | 1.563 to 1.619 | 29 to 31 | 0.407 to 1.651 | none                      | `signoff sim crossings/oliwid_crossings.toml trim --corner ff_high_1v62_cold --at temp=25` |
| ff_high_1v98_cold | 1.565 to 1.621 | 29 to 31 | 0.290 to 1.674 | none                      | `signoff sim crossings/oliwid_crossings.toml trim --corner ff_high_1v98_cold --at temp=25` |

In the ss_low_1v98_cold row the reading, code and error columns cover the 29
trimmed samples only. The refused sample reads 0.04 % above the highest
accepted reading, yet the range bench gives it a cover of +0.22 %, so 2.0 µA
lies inside the reach of its codes and the part could be trimmed. The
calculator's law places code 0 too high at ss_low. Over the trimmed samples
there, the sinks sit on average 0.86 % (1.62 V) and 0.90 % (1.98 V) below the
reading times the calculator's ratio for the chosen code, against 0.21 % to
0.55 % at the other sets. At ff_high the calculator accepts every reading,
because its limits reach half a step past code 31. Samples 21, 29 and 16 are
trimmed to code 31 and keep their shortfall (0.95 % in sample 21 at 1.62 V),
and the worst trimmed error there is 1.67 %, set by the step and the spread of
the sinks.

## 4 Mirror and test path

The table below gives the compliance bench and the TEST ratio at each crossing.
The compliance bench trims at 25 °C and then sweeps every sink from 0.4 to
1.5 V at the corner's temperature. The ratio bench (`test_ratio`, mode `ratio`
of `benches/trimmed.py`) reads TEST at code 16 in test mode, with TEST held at
0.9 V and the sinks on their column loads, and compares it with each of the
eight sinks from the same operating point. `offset_pct` is TEST against the
mean of the sinks and `ratio_pct` the largest deviation from any one sink.

| Corner            | change_pct | TEST (µA) | Sink mean (µA) | offset_pct | ratio_pct | Compliance command                                                                                | Ratio command                                                                                     |
|-------------------|------------|-----------|----------------|------------|-----------|---------------------------------------------------------------------------------------------------|---------------------------------------------------------------------------------------------------|
| ss_cold           | 0.064      | 1.3207    | 1.3200         | +0.051     | 0.051     | `signoff sim crossings/oliwid_crossings.toml compliance --corner ss_cold --at temp=-40`           | `signoff sim crossings/oliwid_crossings.toml test_ratio --corner ss_cold --at temp=-40`           |
| ff_low_1v62_hot   | 0.191      | 2.8450    | 2.8437         | +0.045     | 0.045     | `signoff sim crossings/oliwid_crossings.toml compliance --corner ff_low_1v62_hot --at temp=85`    | `signoff sim crossings/oliwid_crossings.toml test_ratio --corner ff_low_1v62_hot --at temp=85`    |
| ss_low_1v62_cold  | 0.065      | 1.9515    | 1.9507         | +0.038     | 0.038     | `signoff sim crossings/oliwid_crossings.toml compliance --corner ss_low_1v62_cold --at temp=-40`  | `signoff sim crossings/oliwid_crossings.toml test_ratio --corner ss_low_1v62_cold --at temp=-40`  |
| ss_low_1v62_hot   | 0.235      | 2.9534    | 2.9515         | +0.064     | 0.064     | `signoff sim crossings/oliwid_crossings.toml compliance --corner ss_low_1v62_hot --at temp=85`    | `signoff sim crossings/oliwid_crossings.toml test_ratio --corner ss_low_1v62_hot --at temp=85`    |
| ss_low_1v98_cold  | 0.064      | 1.9539    | 1.9532         | +0.037     | 0.037     | `signoff sim crossings/oliwid_crossings.toml compliance --corner ss_low_1v98_cold --at temp=-40`  | `signoff sim crossings/oliwid_crossings.toml test_ratio --corner ss_low_1v98_cold --at temp=-40`  |
| ss_low_1v98_hot   | 0.237      | 2.9564    | 2.9545         | +0.062     | 0.062     | `signoff sim crossings/oliwid_crossings.toml compliance --corner ss_low_1v98_hot --at temp=85`    | `signoff sim crossings/oliwid_crossings.toml test_ratio --corner ss_low_1v98_hot --at temp=85`    |
| ff_high_1v62_cold | 0.131      | 1.2807    | 1.2795         | +0.091     | 0.091     | `signoff sim crossings/oliwid_crossings.toml compliance --corner ff_high_1v62_cold --at temp=-40` | `signoff sim crossings/oliwid_crossings.toml test_ratio --corner ff_high_1v62_cold --at temp=-40` |
| ff_high_1v62_hot  | 0.189      | 1.8675    | 1.8665         | +0.054     | 0.054     | `signoff sim crossings/oliwid_crossings.toml compliance --corner ff_high_1v62_hot --at temp=85`   | `signoff sim crossings/oliwid_crossings.toml test_ratio --corner ff_high_1v62_hot --at temp=85`   |
| ff_high_1v98_cold | 0.129      | 1.2838    | 1.2827         | +0.088     | 0.088     | `signoff sim crossings/oliwid_crossings.toml compliance --corner ff_high_1v98_cold --at temp=-40` | `signoff sim crossings/oliwid_crossings.toml test_ratio --corner ff_high_1v98_cold --at temp=-40` |
| ff_high_1v98_hot  | 0.189      | 1.8698    | 1.8688         | +0.052     | 0.052     | `signoff sim crossings/oliwid_crossings.toml compliance --corner ff_high_1v98_hot --at temp=85`   | `signoff sim crossings/oliwid_crossings.toml test_ratio --corner ff_high_1v98_hot --at temp=85`   |

Compliance stays at 0.24 % or less against the specification's 2 %, with the
hot corners the worst. TEST sits 0.04 % to 0.09 % above the sinks at every
crossing. The ratio was run without mismatch, so it shows the systematic part
only, and it takes less than 0.1 % of the 2.0 % (3σ) that the trim budget gives
to the TEST-to-sink mismatch.

## 5 Start-up

The table below gives the start-up bench at codes 0, 16 and 31, with the worst
of the supply ramp and the en edge. `final_pct` is the lowest final sink current
as a share of 2.0 µA × T / 298.15 K. It is lowest at code 0, untrimmed.
`enable_us` is the settling time after the en edge and `enable_peak` the
largest sink current after it as a multiple of its final value.

| Corner            | settle_us | final_pct | enable_us | enable_peak | Command                                                                                        |
|-------------------|-----------|-----------|-----------|-------------|------------------------------------------------------------------------------------------------|
| ss_cold           | 16.29     | 68.5      | 8.13      | 1.79        | `signoff sim crossings/oliwid_crossings.toml startup --corner ss_cold --at temp=-40`           |
| ff_low_1v62_hot   | 13.07     | 93.2      | 5.93      | 1.09        | `signoff sim crossings/oliwid_crossings.toml startup --corner ff_low_1v62_hot --at temp=85`    |
| ss_low_1v62_cold  | 15.34     | 99.8      | 7.19      | 1.44        | `signoff sim crossings/oliwid_crossings.toml startup --corner ss_low_1v62_cold --at temp=-40`  |
| ss_low_1v62_hot   | 14.82     | 96.3      | 6.54      | 1.04        | `signoff sim crossings/oliwid_crossings.toml startup --corner ss_low_1v62_hot --at temp=85`    |
| ss_low_1v98_cold  | 13.21     | 99.9      | 5.38      | 2.07        | `signoff sim crossings/oliwid_crossings.toml startup --corner ss_low_1v98_cold --at temp=-40`  |
| ss_low_1v98_hot   | 12.75     | 96.4      | 5.62      | 1.20        | `signoff sim crossings/oliwid_crossings.toml startup --corner ss_low_1v98_hot --at temp=85`    |
| ff_high_1v62_cold | 15.24     | 66.5      | 6.92      | 2.10        | `signoff sim crossings/oliwid_crossings.toml startup --corner ff_high_1v62_cold --at temp=-40` |
| ff_high_1v62_hot  | 14.40     | 62.5      | 6.79      | 1.24        | `signoff sim crossings/oliwid_crossings.toml startup --corner ff_high_1v62_hot --at temp=85`   |
| ff_high_1v98_cold | 13.48     | 66.7      | 5.64      | 3.26        | `signoff sim crossings/oliwid_crossings.toml startup --corner ff_high_1v98_cold --at temp=-40` |
| ff_high_1v98_hot  | 13.02     | 62.6      | 5.74      | 1.61        | `signoff sim crossings/oliwid_crossings.toml startup --corner ff_high_1v98_hot --at temp=85`   |

The loop starts at every crossing within 16.3 µs of the start of the ramp
(limit 50 µs), and the lowest final current is 62.5 % of the line (limit 50 %),
at ff_high, 85 °C and code 0. After the en edge every crossing settles within
8.2 µs. The overshoot after the en edge reaches 3.26 times the final current at
ff_high_1v98_cold and code 0 (2.78 at code 16, 2.35 at code 31). No row limits
it. It is close to the 3.1 that the note on the enable overshoot records at
ff_hot on the schematic.

## 6 PTAT line at the passives crossings

The combined models give the res_high_po head no temperature coefficient, and
the head carries about 57 % of every 0.51 µm unit. At the resistor corners the
heads scale by 1.125 and 0.875 and the body sheet by +13.8 % and −14.8 %, so
the head share stays between 56.4 % and 57.4 % and R's temperature coefficient
is nearly the same at every crossing. The passives crossing therefore changes
the PTAT figures only through the loop current, and with it M1's inversion
coefficient and κ, and by 0.1 % or less through the supply. It cannot show a
head coefficient, because the combined models enable none. The head
coefficients that the kit's model text keeps in comments are simulated
separately in `ptat-head-coefficient.md`.

The table below gives the untrimmed loop current at code 18 from the core
bench's own temperature sweep (schematic), as its deviation from the PTAT line
through its 25 °C value, and the same for VR. The sweep does not depend on the
corner's temperature, so one run of each set is cited.

| Set (corner)      | I at 25 °C (µA) | I at −40 °C | I at 85 °C | VR at −40 °C | VR at 85 °C | Command                                                                                                       |
|-------------------|-----------------|-------------|------------|--------------|-------------|---------------------------------------------------------------------------------------------------------------|
| ss_cold           | 1.684           | +3.20 %     | −1.69 %    | +1.93 %      | −0.17 %     | `signoff sim crossings/oliwid_crossings.toml core_point --corner ss_cold --at temp=-40 --schematic`           |
| ff_low_1v62_hot   | 2.461           | +1.20 %     | −0.49 %    | −0.05 %      | +1.09 %     | `signoff sim crossings/oliwid_crossings.toml core_point --corner ff_low_1v62_hot --at temp=85 --schematic`    |
| ss_low_1v62_cold  | 2.550           | +0.96 %     | −0.20 %    | −0.27 %      | +1.33 %     | `signoff sim crossings/oliwid_crossings.toml core_point --corner ss_low_1v62_cold --at temp=-40 --schematic`  |
| ss_low_1v98_cold  | 2.553           | +0.98 %     | −0.20 %    | −0.25 %      | +1.32 %     | `signoff sim crossings/oliwid_crossings.toml core_point --corner ss_low_1v98_cold --at temp=-40 --schematic`  |
| ff_high_1v62_cold | 1.632           | +3.23 %     | −1.84 %    | +1.95 %      | −0.25 %     | `signoff sim crossings/oliwid_crossings.toml core_point --corner ff_high_1v62_cold --at temp=-40 --schematic` |
| ff_high_1v98_cold | 1.634           | +3.33 %     | −1.86 %    | +2.01 %      | −0.27 %     | `signoff sim crossings/oliwid_crossings.toml core_point --corner ff_high_1v98_cold --at temp=-40 --schematic` |

Untrimmed, the high-resistor sets run at an inversion coefficient near 5.5 and
sit 3.2 % to 3.3 % above their line at −40 °C, while the low-resistor sets run
at 8.4 to 9.5 and sit about 1 % above it. After trim every part carries
2.0 µA at 25 °C, so the inversion coefficients move together again. The table
below gives the PTAT bench, which trims at 25 °C and sweeps −40 to 85 °C on
the extracted core, against the locked ptat_error row (at most 4 %) and its
stretch row (at most 2 %).

| Set (corner)      | Code | error_pct | At −40 °C | At 85 °C | Command                                                                       |
|-------------------|------|-----------|-----------|----------|-------------------------------------------------------------------------------|
| ss_cold           | 28   | 2.456     | +2.46 %   | −1.25 %  | `signoff sim crossings/oliwid_crossings.toml ptat --corner ss_cold`           |
| ff_low_1v62_hot   | 4    | 2.232     | +2.23 %   | −1.17 %  | `signoff sim crossings/oliwid_crossings.toml ptat --corner ff_low_1v62_hot`   |
| ss_low_1v62_cold  | 1    | 2.341     | +2.34 %   | −1.12 %  | `signoff sim crossings/oliwid_crossings.toml ptat --corner ss_low_1v62_cold`  |
| ss_low_1v98_cold  | 1    | 2.388     | +2.39 %   | −1.13 %  | `signoff sim crossings/oliwid_crossings.toml ptat --corner ss_low_1v98_cold`  |
| ff_high_1v62_cold | 30   | 2.418     | +2.42 %   | −1.37 %  | `signoff sim crossings/oliwid_crossings.toml ptat --corner ff_high_1v62_cold` |
| ff_high_1v98_cold | 30   | 2.511     | +2.51 %   | −1.36 %  | `signoff sim crossings/oliwid_crossings.toml ptat --corner ff_high_1v98_cold` |

The trimmed PTAT error meets the specification's 4 % at every set and misses the
2 % stretch goal at every set, as it does at the locked corners. The worst set is
ff_high at 1.98 V with 2.51 %, 0.06 % above ss_cold. The error is largest at
−40 °C with the current above the line.

What the crossing cannot show is a head coefficient that the models lack. With
57 % of R in heads and p ≈ 1.52, every +1e-4 /K that the heads carry in silicon
raises R's coefficient by 0.57e-4 /K, lifts the current at −40 °C by about
0.56 % against the line and lowers it at 85 °C by about 0.52 %. The error at
−40 °C already runs above the line, so a head coefficient of about +2.7e-4 /K
would use up the 1.49 % left to the 4 % limit at ff_high_1v98_cold. Heads that
drift like the body (+5.14e-4 /K) would put that set near 5.4 %. These figures
are estimated from the coefficients and were not simulated at the crossings.
At the locked corners `make ptat-heads` simulates both cases on the extracted
core (`ptat-head-coefficient.md`). With the body's coefficients on the heads
the error is 4.72 % to 4.81 %. The head coefficients of the kit's model text
(tc1 = −4.3e-4 /K, tc2 = +12e-6 /K²) do not straighten the line, because their
tc2 term dominates below about 48 °C, and the current ends 4.34 % to 4.64 %
below its line at −40 °C.

## 7 Misses and proposed fixes

No block stops working at any crossing. The table below lists the misses
against the locked rows of `signoff/oliwid.limits.toml`, all of them in the
trim block apart from the stretch goal. The cells and the layout were not
changed.

| Crossing                          | Row or limit                                | Worst figure                                             | Samples outside     | Status              |
|-----------------------------------|---------------------------------------------|----------------------------------------------------------|---------------------|---------------------|
| ss_low at 25 °C, 1.62 and 1.98 V  | trim_lsb, at most 2 %                       | 2.084 % and 2.089 %                                      | 30 and 30 of 30     | missed              |
| ff_low_1v62_hot at 25 °C          | trim_lsb, at most 2 %                       | 2.040 %                                                  | 27 of 30            | missed              |
| ff_high at 25 °C, 1.62 and 1.98 V | trim_cover, at least 0 %                    | −0.95 % and −0.82 %                                      | 3 and 3 of 30       | missed              |
| ss_low_1v98_cold at 25 °C         | trimmed_error, at most 4 %                  | sample 2 refused by the calculator (2.529 µA), no figure | 1 of 30             | not measured, fails |
| ff_low_1v62_hot, ss_low at 85 °C  | the specification's 2 % step, no locked row | 2.135 %, 2.175 % and 2.182 %                             | 30 of 30 each       | not judged by a row |
| every set                         | ptat_error_stretch, at most 2 %             | 2.23 % to 2.51 %                                         | no samples, nominal | stretch, missed     |

The rows trim_cover at ss_low, trimmed_error at the other five sets (2.24 % at
worst), ptat_error, compliance, startup_settle and startup_alive are met
wherever they were run. The target's closing summary lists the rows whose line
says "missed". It therefore also names the cover and step rows at −40 and
85 °C, which are not judged there, and it leaves out the trimmed_error row at
ss_low_1v98_cold, which signoff reports as not measured. That line is in
`build/crossings/crossings.log`.

Trim range. The range was sized for a spread set by the resistor corners, with
±0.5 % for process. The core bench shows that the process moves the loop
current by 3.2 % to 3.6 % at a fixed resistor corner, ss above ff, through κ.
At the locked corners that shift offsets the resistor shift, and at the
crossings it adds to it. Over 30 samples at 25 °C the code 0 end keeps 0.22 %
at ss_low and the code 31 end falls 0.95 % short at ff_high. The range is then
about 0.7 % too narrow to hold both ends, before any margin for a larger sample
count, so moving its centre cannot mend both. At ff_high the short parts are
trimmed to code 31 and still meet the trimmed limit with 1.67 %. At ss_low the
calculator refuses a part near the code 0 end that the circuit could trim,
because its law puts code 0 about 0.9 % higher than the sinks land, and such a
part would be rejected at test. The proposed fix is a sixth trim bit with Rlsb
at about 0.6 of today's value. That gives 63 steps, a trim span about 22 %
wider and a largest step near 1.3 %, which also closes the step misses below.
It changes oliwid_trim, the segments of oliwid_core_res, the pins (trim5), the
calculator's constants and the drawn resistor string of the core, which must
then be extracted again. The calculator's p should be fitted at the crossings
as well, and the range budget should carry the measured process shift in place
of ±0.5 %.

Trim step. The largest step sits at code 31, where R is smallest and p is
largest. At ss_low and 25 °C code 31 carries 3.18 µA to 3.33 µA, the highest
current of any set, so the step is 2.03 % to 2.09 % in every sample. At
ff_low_1v62_hot it is 1.99 % to 2.04 %. This is the mechanism of the pending
trim_lsb row at ff_hot (`trim-step-at-ff-hot.md`). At 85 °C the PTAT current
raises every step further, to 2.18 % at ss_low_1v98_hot. The locked row judges
the step at 25 °C only, and the code is set at 25 °C, so the hot step has no
effect on the trimmed current. The sixth bit above is the fix.

## 8 Not run

The following were not run at the crossings:

- the supply, idd, loop and function benches, and the model bench, which did not exist at commit 642bc3f
- the trim and PTAT benches at the −40 and 85 °C corners, since both set their own temperatures
- mismatch samples for the core, compliance, TEST ratio, start-up and PTAT benches, and more than 30 samples for the range and trim benches
- core_point on the extracted core, since it reads device parameters by their schematic names
- the range bench's transient fallback, since no operating point of this run needed it

## 9 Trim law with a reference bank

The sections above belong to the series law of 642bc3f. With the reference
bank (`trim-law.md`), the range and trim benches were run again at 25 °C with
30 samples at the two crossings where the series law missed its trim rows,
ss with low resistors at 1.98 V and ff with high resistors at 1.62 V, with

    signoff sim crossings/oliwid_crossings.toml range --corner CORNER --at temp=25
    signoff sim crossings/oliwid_crossings.toml trim --corner CORNER --at temp=25

on commit a245634 (extracted core; the circuit is that of b82d8fe). The table
below gives the figures.

| Crossing          | cover_pct      | lsb_pct        | Steps above 1.8 % | error_pct      | Code     | Refused readings |
|-------------------|----------------|----------------|-------------------|----------------|----------|------------------|
| ss_low_1v98_cold  | 0.05 to 4.93   | 1.797 to 1.889 | 28 of 30          | 0.257 to 2.293 | 0 to 3   | none             |
| ff_high_1v62_cold | 1.14 to 6.04   | 1.698 to 1.805 | 1 of 30           | 0.311 to 1.943 | 27 to 30 | none             |

Every part at both crossings can be trimmed, the calculator accepts every
reading (2.504 µA to 2.650 µA at ss_low, 1.584 µA to 1.672 µA at ff_high), and
every step stays below 2 %. The cover at ff_high rose from −0.95 % to 1.14 %.
At ss_low the code 0 end keeps only 0.05 % in sample 5, short of a 1 %
margin, and 28 of 30 samples have a step above 1.8 %. Both stay open in
`signoff/pending`.

The remaining trim crossings were then run in the same way on commit
a591959 (extracted core, same circuit): range at 25 °C at ss with low
resistors at 1.62 V, ff with high resistors at 1.98 V and ff with low
resistors at 1.62 V, and trim at 25 °C and ptat at one corner of each
process, resistor and supply set. The commands were

    signoff sim crossings/oliwid_crossings.toml range --corner CORNER --at temp=25 -j 5
    signoff sim crossings/oliwid_crossings.toml trim --corner CORNER --at temp=25 -j 5
    signoff sim crossings/oliwid_crossings.toml ptat --corner CORNER -j 5

The tables below give the range and the trim.

| Crossing          | cover_pct      | lsb_pct        | Steps above 1.8 % |
|-------------------|----------------|----------------|-------------------|
| ss_low_1v62_cold  | 0.09 to 4.97   | 1.792 to 1.881 | 27 of 30          |
| ff_high_1v98_cold | 1.26 to 6.15   | 1.698 to 1.806 | 1 of 30           |
| ff_low_1v62_hot   | 3.60 to 8.25   | 1.774 to 1.874 | 19 of 30          |

| Set               | error_pct      | Code     | Refused readings | ptat error_pct (nominal) |
|-------------------|----------------|----------|------------------|--------------------------|
| ss_cold           | 0.284 to 1.679 | 25 to 28 | none             | 2.236                    |
| ff_low_1v62_hot   | 0.382 to 2.070 | 2 to 5   | none             | 1.025                    |
| ss_low_1v62_cold  | 0.263 to 2.079 | 0 to 3   | none             | 0.945                    |
| ss_low_1v98_cold  | 0.257 to 2.293 | 0 to 3   | none             | 0.979                    |
| ff_high_1v62_cold | 0.311 to 1.943 | 27 to 30 | none             | 2.336                    |
| ff_high_1v98_cold | 0.293 to 2.355 | 26 to 30 | none             | 2.427                    |

Every step at every crossing stays below 2 %, every reading is accepted,
and every trimmed part lies within 2.4 % of 2.0 µA. The cover at ss with low
resistors is short of a 1 % margin at both supplies (0.05 % and 0.09 %, both
in sample 5), so the code 0 end is where the range is thinnest. The benches
other than range, trim and ptat were run at the crossings on the circuit of
the 200 nA range (section 10).

## 10 Circuit of the 200 nA range

With the low range and the gate line filter (`low-range.md`,
`gate-line-filter.md`), the benches whose figures the filter or the added
units can move were run again at every crossing, nominal parts, on commit
f9eb241 (test_ratio on 856f9be, after its configuration gained the range
block; the circuit is the same). The cold crossings ran at −40 °C and the hot
ones at 85 °C, with

    signoff sim crossings/oliwid_crossings.toml BENCH --corner CORNERS --at temp=T -j 5

for startup, range_switch, compliance and test_ratio, and trim at 25 °C with
30 samples at one corner of each process, resistor and supply set. The table
below gives the figures.

| Crossing          | startup settle (µs) | alive (%) | range switch (µs) | low-range start (µs) | compliance, 2.0 µA / low (%) | TEST − sinks (%) |
|-------------------|---------------------|-----------|-------------------|----------------------|------------------------------|------------------|
| ss_cold           | 43.5                | 66.0      | 25.2              | 34.2                 | 0.059 / 0.040                | +0.038           |
| ss_low_1v62_cold  | 36.1                | 97.7      | 19.1              | 29.3                 | 0.040 / 0.048                | +0.029           |
| ss_low_1v98_cold  | 33.3                | 97.8      | 19.2              | 27.0                 | 0.040 / 0.048                | +0.028           |
| ff_high_1v62_cold | 43.6                | 63.9      | 26.6              | 35.0                 | 0.123 / 0.039                | +0.063           |
| ff_high_1v98_cold | 41.2                | 64.1      | 26.6              | 33.3                 | 0.121 / 0.040                | +0.062           |
| ff_low_1v62_hot   | 35.7                | 92.9      | 20.4              | 29.7                 | 0.232 / 0.370                | +0.032           |
| ss_low_1v62_hot   | 36.1                | 96.5      | 19.4              | 30.0                 | 0.362 / 0.666                | +0.117           |
| ss_low_1v98_hot   | 33.5                | 96.5      | 19.4              | 27.6                 | 0.365 / 0.673                | +0.113           |
| ff_high_1v62_hot  | 43.0                | 60.8      | 26.7              | 35.1                 | 0.184 / 0.185                | +0.035           |
| ff_high_1v98_hot  | 41.0                | 60.9      | 26.7              | 33.4                 | 0.184 / 0.189                | +0.035           |

Start-up settles within 43.6 µs at every crossing, against 50 µs, and never
rests at zero. The filter took away the overshoot after the en edge, which
reached 3.26 times the final current with the series law: the peak is now
the final current itself at every crossing. Range changes settle within
26.7 µs and the low range starts within 35.1 µs. Compliance stays within
0.7 %, highest in the low range when hot, where the sinks' drains sit above
a 0.4 V pin (`low-range.md`).

The trim at 25 °C, 30 samples, gave the figures below.

| Set               | Code     | error_pct, 2.0 µA | low_error_pct, 200 nA |
|-------------------|----------|-------------------|-----------------------|
| ss_cold           | 25 to 28 | 0.396 to 1.951    | 0.609 to 2.688        |
| ff_low_1v62_hot   | 2 to 5   | 0.364 to 1.926    | 0.764 to 2.899        |
| ss_low_1v62_cold  | 0 to 3   | 0.434 to 2.278    | 0.782 to 3.044        |
| ss_low_1v98_cold  | 0 to 3   | 0.485 to 2.242    | 0.829 to 3.010        |
| ff_high_1v62_cold | 27 to 30 | 0.448 to 2.103    | 0.531 to 2.834        |
| ff_high_1v98_cold | 27 to 30 | 0.482 to 2.254    | 0.626 to 3.029        |

Every reading was accepted, and the low range stays within 3.05 % of 200 nA
at every set. The core_point and range benches were not run again at the
crossings on this circuit. Their operating point in the 2.0 µA range is that
of the bank law, whose crossings are in section 9.
