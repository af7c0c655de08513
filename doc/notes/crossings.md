# Crossings of the Oliwid design

The locked corners pair slow transistors with high resistors (ss_cold) and fast
transistors with low resistors (ff_hot), so in the Widlar loop the process shift
of the pair partly cancels the resistor shift. The crossings pair them the other
way and move the supply and temperature apart. Each block's shortest bench was
run once at every crossing from `make crossings`, with the configuration
`crossings/oliwid_crossings.toml`. That file includes `signoff/oliwid.toml`,
adds nine corners and one bench, and stays outside `signoff/`, so CI never runs
it. Every figure below comes from the schematic.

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
85 °C). `make crossings` adds `-j 2 --out build/crossings/BENCH/CORNER` to each
command in the tables, which changes neither the seeds nor the figures.

The range and trim benches run the 30 fixed-seed mismatch samples that their
rows carry (seeds 1 to 30). The core, compliance, TEST ratio, start-up and PTAT
benches run without mismatch, because their rows have no samples.

The trim block is also run at 25 °C on each process, resistor and supply set,
because the tester trims at 25 °C and the locked trim rows are judged there. The
PTAT bench is run once on each set. It sweeps −40 to 85 °C itself, so the
corner's temperature does not enter.

## 2 Core

The table below gives the operating point of the core at code 18, untrimmed.
The bench prints VR under the name `vr_mv` but in volts; the table gives
millivolts. Vsd and the spare above Vdsat are those of M4 and of the mirror's
copy M5. The M2 column gives M2's Vds above its Vdsat.

| Corner            | Loop (µA) | VR (mV) | M1 IC | κ     | M4 Vsd (mV) | M4 spare (mV) | M5 Vsd (mV) | M2 spare (mV) | vbpc (V) | Command |
|-------------------|-----------|---------|-------|-------|-------------|---------------|-------------|---------------|----------|---------|
| ss_cold           | 1.357     | 88.4    | 5.53  | 2.116 | 82.9        | 43.8          | 82.6        | 74.5          | 0.424    | `signoff sim crossings/oliwid_crossings.toml core_point --corner ss_cold --at temp=-40 --schematic` |
| ff_low_1v62_hot   | 2.937     | 152.4   | 9.43  | 2.375 | 138.5       | 75.1          | 138.4       | 89.6          | 0.570    | `signoff sim crossings/oliwid_crossings.toml core_point --corner ff_low_1v62_hot --at temp=85 --schematic` |
| ss_low_1v62_cold  | 2.009     | 100.2   | 8.41  | 2.398 | 97.7        | 55.7          | 97.3        | 95.9          | 0.388    | `signoff sim crossings/oliwid_crossings.toml core_point --corner ss_low_1v62_cold --at temp=-40 --schematic` |
| ss_low_1v62_hot   | 3.052     | 156.3   | 10.20 | 2.436 | 166.5       | 102.5         | 166.3       | 150.0         | 0.507    | `signoff sim crossings/oliwid_crossings.toml core_point --corner ss_low_1v62_hot --at temp=85 --schematic` |
| ss_low_1v98_cold  | 2.012     | 100.2   | 8.42  | 2.399 | 98.8        | 56.8          | 99.0        | 99.0          | 0.746    | `signoff sim crossings/oliwid_crossings.toml core_point --corner ss_low_1v98_cold --at temp=-40 --schematic` |
| ss_low_1v98_hot   | 3.055     | 156.4   | 10.21 | 2.437 | 169.7       | 105.8         | 170.3       | 153.3         | 0.863    | `signoff sim crossings/oliwid_crossings.toml core_point --corner ss_low_1v98_hot --at temp=85 --schematic` |
| ff_high_1v62_cold | 1.316     | 86.8    | 5.22  | 2.077 | 73.0        | 34.0          | 72.7        | 42.1          | 0.463    | `signoff sim crossings/oliwid_crossings.toml core_point --corner ff_high_1v62_cold --at temp=-40 --schematic` |
| ff_high_1v62_hot  | 1.922     | 130.4   | 5.58  | 2.032 | 117.2       | 58.3          | 117.4       | 62.3          | 0.625    | `signoff sim crossings/oliwid_crossings.toml core_point --corner ff_high_1v62_hot --at temp=85 --schematic` |
| ff_high_1v98_cold | 1.319     | 86.9    | 5.24  | 2.081 | 73.7        | 34.8          | 74.0        | 44.5          | 0.822    | `signoff sim crossings/oliwid_crossings.toml core_point --corner ff_high_1v98_cold --at temp=-40 --schematic` |
| ff_high_1v98_hot  | 1.924     | 130.5   | 5.59  | 2.033 | 118.1       | 59.1          | 118.9       | 64.8          | 0.983    | `signoff sim crossings/oliwid_crossings.toml core_point --corner ff_high_1v98_hot --at temp=85 --schematic` |

The loop runs at every crossing, and no operating point fell back to a
transient one. The least headroom is not at ss_cold but at ff_high and −40 °C.
There M3, M4 and M5 keep 73 mV (3.6 UT), 34 mV above Vdsat, and M2 keeps 42 mV
above its Vdsat against 75 mV at ss_cold. All three PMOS devices sit at the same
Vsd, so the copy into the mirror still holds. vbpc falls to 0.388 V at
ss_low_1v62_cold, just below the 0.4 V that the cascode sizing aims at, and M3
and M4 still keep 56 mV above Vdsat there.

The process moves the loop current at a fixed resistor corner. At 25 °C and
code 18, ss gives 1.682 µA and ff 1.630 µA with high resistors (+3.2 %), and
2.545 µA against 2.457 µA with low resistors (+3.6 %). At the same resistor
corner and temperature κ is 2 % to 3 % higher at ss, and the loop raises VR's
share of that to the power p ≈ 1.5. This shift is what section 3 runs into.

## 3 Trim

The table below gives the range bench at each crossing's own temperature.
`cover_pct` is measured against the fixed 2.0 µA target, so at −40 and 85 °C
it only shows that the PTAT current has moved away from the 25 °C target. It is
printed here and not judged, since the tester trims at 25 °C.

| Corner            | lsb_pct        | Samples above 2 % | cover_pct          | Command |
|-------------------|----------------|-------------------|--------------------|---------|
| ss_cold           | 1.735 to 1.785 | 0                 | −19.27 to −14.45   | `signoff sim crossings/oliwid_crossings.toml range --corner ss_cold --at temp=-40 --schematic` |
| ff_low_1v62_hot   | 2.065 to 2.125 | 30                | −15.53 to −11.05   | `signoff sim crossings/oliwid_crossings.toml range --corner ff_low_1v62_hot --at temp=85 --schematic` |
| ss_low_1v62_cold  | 1.869 to 1.928 | 0                 | 18.61 to 22.53     | `signoff sim crossings/oliwid_crossings.toml range --corner ss_low_1v62_cold --at temp=-40 --schematic` |
| ss_low_1v62_hot   | 2.096 to 2.157 | 30                | −19.50 to −14.70   | `signoff sim crossings/oliwid_crossings.toml range --corner ss_low_1v62_hot --at temp=85 --schematic` |
| ss_low_1v98_cold  | 1.872 to 1.931 | 0                 | 18.50 to 22.45     | `signoff sim crossings/oliwid_crossings.toml range --corner ss_low_1v98_cold --at temp=-40 --schematic` |
| ss_low_1v98_hot   | 2.104 to 2.165 | 30                | −19.56 to −14.74   | `signoff sim crossings/oliwid_crossings.toml range --corner ss_low_1v98_hot --at temp=85 --schematic` |
| ff_high_1v62_cold | 1.708 to 1.764 | 0                 | −21.92 to −17.33   | `signoff sim crossings/oliwid_crossings.toml range --corner ff_high_1v62_cold --at temp=-40 --schematic` |
| ff_high_1v62_hot  | 1.842 to 1.893 | 0                 | 16.73 to 22.12     | `signoff sim crossings/oliwid_crossings.toml range --corner ff_high_1v62_hot --at temp=85 --schematic` |
| ff_high_1v98_cold | 1.706 to 1.762 | 0                 | −21.75 to −17.12   | `signoff sim crossings/oliwid_crossings.toml range --corner ff_high_1v98_cold --at temp=-40 --schematic` |
| ff_high_1v98_hot  | 1.843 to 1.894 | 0                 | 16.88 to 22.30     | `signoff sim crossings/oliwid_crossings.toml range --corner ff_high_1v98_hot --at temp=85 --schematic` |

The table below gives the same bench at 25 °C, where the locked rows trim_cover
(at least 0 %) and trim_lsb (at most 2 %) apply. The last sample column lists
the samples whose log shows an operating point that fell back to a transient
one; section 7 explains them.

| Set (corner)      | cover_pct        | Below 0 | lsb_pct        | Above 2 % | Fallback samples   | Command |
|-------------------|------------------|---------|----------------|-----------|--------------------|---------|
| ss_cold           | 1.63 to 6.92     | 0       | 1.824 to 1.877 | 0         | none               | `signoff sim crossings/oliwid_crossings.toml range --corner ss_cold --at temp=25 --schematic` |
| ff_low_1v62_hot   | 2.13 to 6.34     | 0       | 1.969 to 5.712 | 18        | 12, 15, 18, 23, 26 | `signoff sim crossings/oliwid_crossings.toml range --corner ff_low_1v62_hot --at temp=25 --schematic` |
| ss_low_1v62_cold  | −1.02 to 3.44    | 2       | 2.013 to 2.073 | 30        | none               | `signoff sim crossings/oliwid_crossings.toml range --corner ss_low_1v62_cold --at temp=25 --schematic` |
| ss_low_1v98_cold  | −1.09 to 3.39    | 2       | 2.018 to 2.078 | 30        | none               | `signoff sim crossings/oliwid_crossings.toml range --corner ss_low_1v98_cold --at temp=25 --schematic` |
| ff_high_1v62_cold | −1.85 to 3.16    | 7       | 1.789 to 7.602 | 3         | 8, 21, 28          | `signoff sim crossings/oliwid_crossings.toml range --corner ff_high_1v62_cold --at temp=25 --schematic` |
| ff_high_1v98_cold | −1.72 to 3.31    | 7       | 1.788 to 1.841 | 0         | none               | `signoff sim crossings/oliwid_crossings.toml range --corner ff_high_1v98_cold --at temp=25 --schematic` |

Without the fallback samples, lsb_pct is 1.969 % to 2.029 % at ff_low_1v62_hot
(13 of 25 samples above 2 %) and 1.789 % to 1.843 % at ff_high_1v62_cold. Every
step above 3 % in these two runs comes from a fallback sample.

The table below gives the trim bench at 25 °C, against the locked trimmed_error
row (at most 4 %). A sample whose TEST reading lies outside 1.547 µA to
2.524 µA, the readings that the calculator accepts, is refused and gives no
figure.

| Set (corner)      | reading_ua       | Code     | error_pct      | Refused samples (reading)                  | Command |
|-------------------|------------------|----------|----------------|--------------------------------------------|---------|
| ss_cold           | 1.604 to 1.683   | 27 to 29 | 0.371 to 1.981 | none                                       | `signoff sim crossings/oliwid_crossings.toml trim --corner ss_cold --at temp=25 --schematic` |
| ff_low_1v62_hot   | 2.338 to 2.454   | 2 to 5   | 0.373 to 2.272 | none                                       | `signoff sim crossings/oliwid_crossings.toml trim --corner ff_low_1v62_hot --at temp=25 --schematic` |
| ss_low_1v62_cold  | 2.420 to 2.522   | 0 to 3   | 0.664 to 2.563 | 1 (2.527 µA), 8 (2.542 µA)                 | `signoff sim crossings/oliwid_crossings.toml trim --corner ss_low_1v62_cold --at temp=25 --schematic` |
| ss_low_1v98_cold  | 2.423 to 2.521   | 0 to 3   | 0.603 to 2.576 | 1 (2.530 µA), 8 (2.545 µA), 12 (2.525 µA)  | `signoff sim crossings/oliwid_crossings.toml trim --corner ss_low_1v98_cold --at temp=25 --schematic` |
| ff_high_1v62_cold | 1.556 to 1.631   | 29 to 31 | 0.338 to 3.009 | none                                       | `signoff sim crossings/oliwid_crossings.toml trim --corner ff_high_1v62_cold --at temp=25 --schematic` |
| ff_high_1v98_cold | 1.558 to 1.634   | 28 to 31 | 0.461 to 2.885 | none                                       | `signoff sim crossings/oliwid_crossings.toml trim --corner ff_high_1v98_cold --at temp=25 --schematic` |

In the ss_low rows the reading, code and error columns cover the trimmed
samples only. At ff_high the calculator accepts every reading, because its
limits reach half a step past code 31. The parts that code 31 cannot bring to
2.0 µA are trimmed to code 31 and keep the shortfall, and the worst trimmed
error there is 3.01 %.

## 4 Mirror and test path

The table below gives the compliance bench and the TEST ratio at each crossing.
The compliance bench trims at 25 °C and then sweeps every sink from 0.4 to
1.5 V at the corner's temperature. The ratio bench (`test_ratio`, mode `ratio`
of `benches/trimmed.py`) reads TEST at code 16 in test mode, with TEST held at
0.9 V and the sinks on their column loads, and compares it with each of the
eight sinks from the same operating point. `offset_pct` is TEST against the
mean of the sinks and `ratio_pct` the largest deviation from any one sink.

| Corner            | change_pct | TEST (µA) | Sink mean (µA) | offset_pct | ratio_pct | Compliance command | Ratio command |
|-------------------|------------|-----------|----------------|------------|-----------|--------------------|---------------|
| ss_cold           | 0.062      | 1.3190    | 1.3183         | +0.050     | 0.050     | `signoff sim crossings/oliwid_crossings.toml compliance --corner ss_cold --at temp=-40 --schematic` | `signoff sim crossings/oliwid_crossings.toml test_ratio --corner ss_cold --at temp=-40 --schematic` |
| ff_low_1v62_hot   | 0.197      | 2.8405    | 2.8392         | +0.044     | 0.044     | `signoff sim crossings/oliwid_crossings.toml compliance --corner ff_low_1v62_hot --at temp=85 --schematic` | `signoff sim crossings/oliwid_crossings.toml test_ratio --corner ff_low_1v62_hot --at temp=85 --schematic` |
| ss_low_1v62_cold  | 0.063      | 1.9483    | 1.9476         | +0.038     | 0.038     | `signoff sim crossings/oliwid_crossings.toml compliance --corner ss_low_1v62_cold --at temp=-40 --schematic` | `signoff sim crossings/oliwid_crossings.toml test_ratio --corner ss_low_1v62_cold --at temp=-40 --schematic` |
| ss_low_1v62_hot   | 0.252      | 2.9491    | 2.9471         | +0.069     | 0.069     | `signoff sim crossings/oliwid_crossings.toml compliance --corner ss_low_1v62_hot --at temp=85 --schematic` | `signoff sim crossings/oliwid_crossings.toml test_ratio --corner ss_low_1v62_hot --at temp=85 --schematic` |
| ss_low_1v98_cold  | 0.063      | 1.9510    | 1.9503         | +0.037     | 0.037     | `signoff sim crossings/oliwid_crossings.toml compliance --corner ss_low_1v98_cold --at temp=-40 --schematic` | `signoff sim crossings/oliwid_crossings.toml test_ratio --corner ss_low_1v98_cold --at temp=-40 --schematic` |
| ss_low_1v98_hot   | 0.254      | 2.9522    | 2.9502         | +0.066     | 0.066     | `signoff sim crossings/oliwid_crossings.toml compliance --corner ss_low_1v98_hot --at temp=85 --schematic` | `signoff sim crossings/oliwid_crossings.toml test_ratio --corner ss_low_1v98_hot --at temp=85 --schematic` |
| ff_high_1v62_cold | 0.123      | 1.2794    | 1.2783         | +0.085     | 0.085     | `signoff sim crossings/oliwid_crossings.toml compliance --corner ff_high_1v62_cold --at temp=-40 --schematic` | `signoff sim crossings/oliwid_crossings.toml test_ratio --corner ff_high_1v62_cold --at temp=-40 --schematic` |
| ff_high_1v62_hot  | 0.194      | 1.8653    | 1.8643         | +0.053     | 0.053     | `signoff sim crossings/oliwid_crossings.toml compliance --corner ff_high_1v62_hot --at temp=85 --schematic` | `signoff sim crossings/oliwid_crossings.toml test_ratio --corner ff_high_1v62_hot --at temp=85 --schematic` |
| ff_high_1v98_cold | 0.122      | 1.2827    | 1.2816         | +0.083     | 0.083     | `signoff sim crossings/oliwid_crossings.toml compliance --corner ff_high_1v98_cold --at temp=-40 --schematic` | `signoff sim crossings/oliwid_crossings.toml test_ratio --corner ff_high_1v98_cold --at temp=-40 --schematic` |
| ff_high_1v98_hot  | 0.193      | 1.8677    | 1.8668         | +0.051     | 0.051     | `signoff sim crossings/oliwid_crossings.toml compliance --corner ff_high_1v98_hot --at temp=85 --schematic` | `signoff sim crossings/oliwid_crossings.toml test_ratio --corner ff_high_1v98_hot --at temp=85 --schematic` |

Compliance stays at 0.26 % or less against the specification's 2 %, with the
hot corners the worst. TEST sits 0.04 % to 0.09 % above the sinks at every
crossing. The ratio was run without mismatch, so it shows the systematic part
only, and it takes less than 0.1 % of the 2.0 % (3σ) that the trim budget gives
to the TEST-to-sink mismatch.

## 5 Start-up

The table below gives the start-up bench at codes 0, 16 and 31, with the worst
of the supply ramp and the en edge. `final_pct` is the lowest final sink current
as a share of 2.0 µA × T / 298.15 K. It is lowest at code 0, untrimmed.
`enable_peak` is the largest sink current after the en edge as a multiple of its
final value.

| Corner            | settle_us | final_pct | enable_us | enable_peak | Command |
|-------------------|-----------|-----------|-----------|-------------|---------|
| ss_cold           | 12.54     | 68.5      | 4.24      | 2.09        | `signoff sim crossings/oliwid_crossings.toml startup --corner ss_cold --at temp=-40 --schematic` |
| ff_low_1v62_hot   | 11.35     | 93.2      | 3.26      | 1.01        | `signoff sim crossings/oliwid_crossings.toml startup --corner ff_low_1v62_hot --at temp=85 --schematic` |
| ss_low_1v62_cold  | 12.01     | 99.8      | 3.67      | 1.49        | `signoff sim crossings/oliwid_crossings.toml startup --corner ss_low_1v62_cold --at temp=-40 --schematic` |
| ss_low_1v62_hot   | 12.33     | 96.3      | 4.25      | 1.00        | `signoff sim crossings/oliwid_crossings.toml startup --corner ss_low_1v62_hot --at temp=85 --schematic` |
| ss_low_1v98_cold  | 10.55     | 99.9      | 2.97      | 2.50        | `signoff sim crossings/oliwid_crossings.toml startup --corner ss_low_1v98_cold --at temp=-40 --schematic` |
| ss_low_1v98_hot   | 10.65     | 96.4      | 2.92      | 1.11        | `signoff sim crossings/oliwid_crossings.toml startup --corner ss_low_1v98_hot --at temp=85 --schematic` |
| ff_high_1v62_cold | 12.00     | 66.5      | 3.64      | 2.59        | `signoff sim crossings/oliwid_crossings.toml startup --corner ff_high_1v62_cold --at temp=-40 --schematic` |
| ff_high_1v62_hot  | 11.07     | 62.5      | 3.58      | 1.20        | `signoff sim crossings/oliwid_crossings.toml startup --corner ff_high_1v62_hot --at temp=85 --schematic` |
| ff_high_1v98_cold | 10.55     | 66.7      | 3.07      | 4.58        | `signoff sim crossings/oliwid_crossings.toml startup --corner ff_high_1v98_cold --at temp=-40 --schematic` |
| ff_high_1v98_hot  | 10.07     | 62.6      | 3.21      | 1.70        | `signoff sim crossings/oliwid_crossings.toml startup --corner ff_high_1v98_hot --at temp=85 --schematic` |

The loop starts at every crossing within 12.6 µs of the start of the ramp
(limit 50 µs), and the lowest final current is 62.5 % of the line (limit 50 %),
at ff_high, 85 °C and code 0. The overshoot after the en edge reaches 4.6 times
the final current at ff_high_1v98_cold and code 0 (3.7 at code 16, 2.9 at code
31). No row limits it, but it is larger than the 3.1 that the note on the
enable overshoot records at ff_hot.

## 6 PTAT line at the passives crossings

The combined models give the res_high_po head no temperature coefficient, and
the head carries 57 % of every 0.5 µm unit. At the resistor corners the heads
scale by 1.125 and 0.875 and the body sheet by +13.8 % and −14.8 %, so the head
share stays between 56.7 % and 57.7 % and R's temperature coefficient is the
same at every crossing. The passives crossing therefore changes the PTAT figures
only through the loop current, and with it M1's inversion coefficient and κ,
and by 0.1 % or less through the supply.

The table below gives the untrimmed loop current at code 18 from the core
bench's own temperature sweep, as its deviation from the PTAT line through its
25 °C value, and the same for VR. The sweep does not depend on the corner's
temperature, so one run of each set is cited.

| Set (corner)      | I at 25 °C (µA) | I at −40 °C | I at 85 °C | VR at −40 °C | VR at 85 °C | Command |
|-------------------|-----------------|-------------|------------|--------------|-------------|---------|
| ss_cold           | 1.682           | +3.19 %     | −1.68 %    | +1.94 %      | −0.17 %     | `signoff sim crossings/oliwid_crossings.toml core_point --corner ss_cold --at temp=-40 --schematic` |
| ff_low_1v62_hot   | 2.457           | +1.21 %     | −0.49 %    | −0.03 %      | +1.08 %     | `signoff sim crossings/oliwid_crossings.toml core_point --corner ff_low_1v62_hot --at temp=85 --schematic` |
| ss_low_1v62_cold  | 2.545           | +0.96 %     | −0.19 %    | −0.26 %      | +1.33 %     | `signoff sim crossings/oliwid_crossings.toml core_point --corner ss_low_1v62_cold --at temp=-40 --schematic` |
| ss_low_1v98_cold  | 2.548           | +0.98 %     | −0.19 %    | −0.25 %      | +1.32 %     | `signoff sim crossings/oliwid_crossings.toml core_point --corner ss_low_1v98_cold --at temp=-40 --schematic` |
| ff_high_1v62_cold | 1.630           | +3.24 %     | −1.84 %    | +1.97 %      | −0.26 %     | `signoff sim crossings/oliwid_crossings.toml core_point --corner ff_high_1v62_cold --at temp=-40 --schematic` |
| ff_high_1v98_cold | 1.632           | +3.35 %     | −1.86 %    | +2.04 %      | −0.28 %     | `signoff sim crossings/oliwid_crossings.toml core_point --corner ff_high_1v98_cold --at temp=-40 --schematic` |

Untrimmed, the high-resistor sets run at an inversion coefficient near 5.5 and
sit 3.2 % to 3.4 % above their line at −40 °C, while the low-resistor sets run
near 8.5 and sit about 1 % above it. After trim every part carries 2.0 µA at
25 °C, so the inversion coefficients move together again. The table below gives
the PTAT bench, which trims at 25 °C and sweeps −40 to 85 °C, against the locked
ptat_error row (at most 4 %) and its stretch row (at most 2 %).

| Set (corner)      | Code | error_pct | At −40 °C | At 85 °C | Command |
|-------------------|------|-----------|-----------|----------|---------|
| ss_cold           | 28   | 2.453     | +2.45 %   | −1.25 %  | `signoff sim crossings/oliwid_crossings.toml ptat --corner ss_cold --schematic` |
| ff_low_1v62_hot   | 4    | 2.237     | +2.24 %   | −1.17 %  | `signoff sim crossings/oliwid_crossings.toml ptat --corner ff_low_1v62_hot --schematic` |
| ss_low_1v62_cold  | 1    | 2.326     | +2.33 %   | −1.11 %  | `signoff sim crossings/oliwid_crossings.toml ptat --corner ss_low_1v62_cold --schematic` |
| ss_low_1v98_cold  | 1    | 2.378     | +2.38 %   | −1.12 %  | `signoff sim crossings/oliwid_crossings.toml ptat --corner ss_low_1v98_cold --schematic` |
| ff_high_1v62_cold | 30   | 2.435     | +2.43 %   | −1.37 %  | `signoff sim crossings/oliwid_crossings.toml ptat --corner ff_high_1v62_cold --schematic` |
| ff_high_1v98_cold | 30   | 2.531     | +2.53 %   | −1.37 %  | `signoff sim crossings/oliwid_crossings.toml ptat --corner ff_high_1v98_cold --schematic` |

The trimmed PTAT error meets the specification's 4 % at every set and misses the
2 % stretch goal at every set, as it does at the locked corners. The worst set is
ff_high at 1.98 V with 2.53 %, 0.08 % above ss_cold. The error is largest at
−40 °C with the current above the line.

What the crossing cannot show is a head coefficient that the models lack. With
57 % of R in heads and p ≈ 1.53, every +1e-4 /K that the heads carry in silicon
raises R's coefficient by 0.57e-4 /K and lifts the current at −40 °C by about
0.57 % against the line (0.52 % lower at 85 °C). The error at −40 °C already
runs above the line, so a head coefficient of about +2.6e-4 /K would use up the
1.47 % left to the 4 % limit at ff_high_1v98. A negative head coefficient would
straighten the line.

## 7 Misses and proposed fixes

No block stops working at any crossing. The misses below are all in the trim
block, plus a bench artefact. The cells were not changed, because the core is
being drawn.

| Crossing                           | Row or limit                                  | Figure                                                        | Status |
|------------------------------------|-----------------------------------------------|---------------------------------------------------------------|--------|
| ss_low at 25 °C, 1.62 and 1.98 V    | trim_cover, at least 0 %                      | −1.02 % and −1.09 %, 2 of 30 samples each                     | missed |
| ss_low at 25 °C, 1.62 and 1.98 V    | trimmed_error, at most 4 %                    | 2 and 3 of 30 samples refused by the calculator, no figure    | missed |
| ff_high at 25 °C, 1.62 and 1.98 V   | trim_cover, at least 0 %                      | −1.85 % and −1.72 %, 7 of 30 samples each                     | missed |
| ss_low at 25 °C, 1.62 and 1.98 V    | trim_lsb, at most 2 %                         | 2.073 % and 2.078 %, 30 of 30 samples                         | missed |
| ff_low, 1.62 V, 25 °C               | trim_lsb, at most 2 %                         | 5.712 % printed, 2.029 % and 13 of 25 without fallback samples | missed |
| ff_low_1v62_hot, ss_low at 85 °C    | the specification's 2 % step, no locked row   | 2.125 %, 2.157 % and 2.165 %                                  | missed, not judged by a row |
| every set                          | ptat_error_stretch, at most 2 %               | 2.24 % to 2.53 %                                              | stretch, missed |
| ff at 1.62 V, 25 °C                 | range bench                                   | false steps of 4.3 % to 7.6 % in 8 fallback samples           | bench artefact |

Trim range. The range was sized for a spread set by the resistor corners, with
±0.5 % for process. The core bench shows that the process moves the loop
current by 3.2 % to 3.6 % at a fixed resistor corner, ss above ff, through κ.
At the locked corners that shift offsets the resistor, and at the crossings it
adds to it. The reach then falls short at both ends, by up to 1.1 % at code 0
(ss, low resistors) and 1.9 % at code 31 (ff, high resistors), so moving the
centre of the range cannot mend both. At ss_low the calculator refuses the
reading, as designed, and the part would be rejected at test. At ff_high the
part is trimmed to code 31 and meets the trimmed limit with 3.01 %, against
1.98 % at ss_cold. The proposed fix is a sixth trim bit with Rlsb at about
0.6 of today's value. That gives 63 steps, a trim span about 22 % wider and a
largest step near 1.3 %, which also closes the step misses below. It
changes oliwid_trim, the segments of oliwid_core_res, the pins (trim5), the
calculator's constants and the drawn core, so it must wait for the layout to
settle. The range budget of the plan should carry the measured process shift in
place of ±0.5 %.

Trim step. At ss_low and 25 °C code 31 carries 3.16 µA to 3.33 µA, the highest
current of any set, where p is largest, so the step is 2.07 %. This is the
mechanism of the pending ff_hot row (the note on the largest trim step at
ff_hot), 0.05 % worse. At 85 °C the PTAT current raises every step further, to
2.17 % at ss_low_1v98_hot. The locked row judges the step at 25 °C only, and the
code is set at 25 °C, so the hot step has no effect on the trimmed current. The
sixth bit above is the fix.

Range bench. At ff with 1.62 V and 25 °C, one operating point in a few samples
fails every gmin and source stepping and ngspice falls back to a transient
operating point. The point that it returns leaves the sinks a few percent off,
and `benches/range.sp` prints a false step of 4.3 % to 7.6 %. The trimmed
benches refuse such a point, but the range bench does not. The proposed fix is that
the range bench refuses a fallback point too, or repeats the operating point
from the last code's solution. `make crossings` lists every log with a fallback
at its end.

## 8 Not run

The following were not run at the crossings:

- the supply, idd, loop and function benches, and the model bench, which is not built;
- the trim and PTAT benches at −40 and 85 °C corners, since both set their own temperatures;
- mismatch samples for the core, compliance, TEST ratio, start-up and PTAT benches;
- the extracted core, since no layout is drawn yet;
- a rerun of the two fallback range runs with a bench that refuses the fallback.
