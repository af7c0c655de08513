# Supply rejection of the sinks over the band

## 1 Design

Two additions in the mirror hold the rejection of every sink below 1 %/V
from 100 Hz to 10 MHz in both ranges, and the gate line filter keeps its
two sections of today.

The first is a cancellation gate on `x5`, the drain of M5 under its cascode.
The core's `vbp` lags vdd because the loop must charge the capacitance that
`vbp` sees to vss, so M5, a copy of M4, passes into `nref` a current that
rises with frequency as if a small capacitor ran from vdd to `nref`. A gate
of about 170 fF from `x5` to vss draws the same current ahead of the
cascode. M5 copies M4 at the same current, so its ripple stays close to
the charging current of that capacitance at every corner, and one fixed
gate matches it.

The second isolates the sinks' cascode bias. M6 and its long diode now
drive `vbncr`, and the port `vbnc` is taken from it through ten res_high_po
units, with the bypass doubled to sixteen gates. The pole near 60 kHz keeps
the ripple that M6's drain junction and the reference cascode put on the
bias off the sinks' drains, which follow `vbnc` through their cascodes above
a few MHz. No DC current flows in the resistors, so the operating point of
every sink is unchanged.

The parts are listed in the following table. The arrays are typed out by
`scripts/gen_mirror_low.py` into the subcircuits `oliwid_mirror_filter` and
`oliwid_mirror_rejection`.

| Part                    | Device                                   | Value                | Node              |
|-------------------------|------------------------------------------|----------------------|-------------------|
| cancellation gate       | 1 × nfet_01v8 11 × 4.3 µm (section 7)    | about 370 fF         | `x5` to vss       |
| cascode bias isolation  | 10 × res_high_po 0.35 × 20 µm in series  | about 210 kΩ at tt   | `vbncr` to `vbnc` |
| cascode bias bypass     | 16 × nfet_01v8 10 × 10 µm (8 before)     | about 12 pF at 1 V   | `vbnc` to vss     |

The cancellation gate was sized by hand runs with an ideal capacitor in its
place (section 4.3). Every wire that is drawn on `x5` adds to it, so `x5`
must be kept short when the mirror is laid out.

## 2 Results

Every figure in this note comes from the schematic mirror with the extracted
core, at code 16 with the sinks at 0.9 V. Runs were made with `signoff sim
signoff/oliwid.toml BENCH --corner CORNER --out FOLDER`, one bench at one
corner. The design of section 1 is commit b85b922, and the reference is
commit 356f3f3, which has the two-section filter and a 5 pF bypass. Hand
runs were made with `ngspice -b` on a copy of the deck in the psrr run
folder of 356f3f3 at the corner named, with the mirror edited as stated.

The rejection over the band, the largest value of (dI/I)/dV from 100 Hz to
10 MHz at 20 points a decade, is given in the following table.

| Corner  | Range  | 356f3f3       | b85b922        |
|---------|--------|---------------|----------------|
| tt      | 2.0 µA | 1.51 (71 kHz) | 0.33 (56 kHz)  |
| tt      | 200 nA | 1.89 (89 kHz) | 0.48 (10 MHz)  |
| ss_cold | 2.0 µA | 2.14 (71 kHz) | 0.50 (10 MHz)  |
| ss_cold | 200 nA | 3.42 (10 MHz) | 0.84 (10 MHz)  |
| ff_hot  | 2.0 µA | 1.15 (79 kHz) | 0.28 (71 kHz)  |
| ff_hot  | 200 nA | 1.48 (100 kHz)| 0.39 (200 kHz) |

The other rows that the change can touch are given in the following table.
The start-up row is read at −40 °C, the corner's own temperature.

| Figure                          | Corner  | 356f3f3   | b85b922   | Limit    |
|---------------------------------|---------|-----------|-----------|----------|
| `startup.settle_us`             | ss_cold | 43.5 µs   | 37.7 µs   | ≤ 50 µs  |
| `startup.settle_us`             | ff_hot  | not run   | 27.8 µs   | ≤ 50 µs  |
| `range_switch.settle_us`        | ss_cold | 25.2 µs   | 25.2 µs   | ≤ 50 µs  |
| `range_switch.low_start_us`     | ss_cold | 34.2 µs   | 31.4 µs   | ≤ 50 µs  |
| `range_switch.vbnc_dip_mv`      | ss_cold | 15.4 mV   | 7.9 mV    |          |
| `noise.common_rms_pct`          | tt      | 0.0274 %  | 0.0274 %  | ≤ 0.05 % |
| `noise.low_common_rms_pct`      | tt      | 0.0404 %  | 0.0404 %  | ≤ 0.05 % |
| `noise.common_rms_pct`          | ss_cold | 0.0308 %  | 0.0308 %  | ≤ 0.05 % |
| `noise.low_common_rms_pct`      | ss_cold | 0.0436 %  | 0.0436 %  | ≤ 0.05 % |
| `idd.supply_ua`                 | tt      | 9.27 µA   | 9.27 µA   | ≤ 12 µA  |

Start-up at ss_cold became 5.8 µs shorter. The cause was not isolated by
run.

## 3 Failure and cause

The rows first judged the rejection at 1 MHz alone, which sits in a dip
where two paths cancel. Over the band the reference peaked at 1.5 to 3.4 %/V
(section 2). Hand runs of the psrr deck at ss_cold in the low range, with
ideal elements taking one path away at a time, split the 2.45 %/V that the
reference gives at 100 kHz as follows.

| Path removed, ideal                                   | Rejection at 100 kHz | At 10 MHz |
|-------------------------------------------------------|----------------------|-----------|
| none                                                  | 2.45 %/V             | 3.41 %/V  |
| gates of M5, M6 and M7 fed through 1 GΩ, 1 µF to vdd  | 0.69 %/V             | 3.75 %/V  |
| and the gates of M5c and M7c as well                  | 0.30 %/V             | 3.53 %/V  |
| and `vbnc` held by 1 µF                               | 0.22 %/V             | 0.005 %/V |

The PMOS copy therefore sets the peak below 1 MHz, and `vbnc` sets it at
10 MHz. Between 10 kHz and 300 kHz, `vdd − vbp` grows in proportion to
frequency (0.32 mV/V at 10 kHz and 2.8 mV/V at 100 kHz), as the charging
current of a small capacitance to vss would make it through the diode's
1/gm. Moving the 15 fF wire load of `vbp` and `vbpc` from vss to vdd
lowered it by 16 %. A bypass to vdd
only acts above the diode's own pole near 1 MHz, and the gate line filter
only acts above about 30 kHz.

## 4 Attempts that failed

### 4.1 Bypasses on vbp and vbpc

The first fix held `vbp` and `vbpc` to vdd with pfet_01v8 gates (16 and
12 gates of 10 × 10 µm, about 6 to 7 pF each at tt) and doubled the
`vbnc` bypass, with no isolation and no cancellation. It was run on a
scratch copy of 356f3f3. The peak moved little, because it lies below the
pole that a bypass can move.

| Corner  | 2.0 µA          | 200 nA          |
|---------|-----------------|-----------------|
| tt      | 1.48 (63 kHz)   | 1.84 (71 kHz)   |
| ss_cold | 2.09 (56 kHz)   | 2.54 (71 kHz)   |

### 4.2 RC line on the PMOS gates

The gates of M5, M6 and M7 were fed from `vbp` through 200 kΩ with 20 pF to
vdd, and those of M5c and M7c from `vbpc` through 1 MΩ with 10 pF, with
`vbnc` isolated by 200 kΩ. Ideal resistors and capacitors were used on a
scratch copy of 356f3f3. Start-up at ss_cold took 78.1 µs at −40 °C and
70.7 µs at 85 °C, because M5 waits for its gate. Hand runs of this circuit,
and of one with 500 kΩ on the gates, with 10 pF more on `vbnc`, still left
1.2 to 1.5 %/V between 15 and 25 kHz at ss_cold, so a corner low enough
for the band cannot meet the start-up limit. Section 1.6 of the
mirror dynamics plan already rules out a lower corner for the gate line
filter for the same reason.

### 4.3 Value of the cancellation gate

An ideal capacitor on `x5` was swept by hand runs of the psrr deck, with
`vbnc` isolated by an ideal 200 kΩ and 15 pF of bypass. The largest
rejection over the band is given in the following table for each corner as
2.0 µA / 200 nA.

| Capacitor | tt          | ss_cold     | ff_hot      |
|-----------|-------------|-------------|-------------|
| 120 fF    | 0.62 / 0.76 | 0.80 / 0.94 | 0.53 / 0.67 |
| 150 fF    | 0.43 / 0.53 | 0.52 / 0.65 | 0.39 / 0.49 |
| 180 fF    | 0.28 / 0.48 | 0.38 / 0.62 | 0.27 / 0.42 |
| 220 fF    | 0.39 / 0.73 | 0.40 / 0.74 | 0.30 / 0.57 |
| 260 fF    | 0.59 / 1.02 | 0.69 / 1.15 | 0.43 / 0.77 |

The best value lies between 150 and 180 fF, and from about 250 fF the
cancellation overshoots past the limit. Bypasses on `vbp` or `vbpc`
added to the cancellation made it overshoot as well (1.66 to 1.95 %/V at
ss_cold in the low range with 250 fF), because they stiffen the nodes that
M5's ripple comes from while the cancelling current stays.

## 5 Cost

The change adds about 900 µm² of devices to the mirror, which is not drawn:
800 µm² of nfet gate for the bypass, about 70 µm² of res_high_po and 22 µm²
for the cancellation gate. It adds no supply current and no noise that the
noise rows can see, and start-up does not become longer.

## 6 Not run

The trim, ptat, supply, compliance, function and model benches were not run,
since the DC operating point does not change. The loop bench was not run,
since nothing was added on `vbp` or `vbpc`. Start-up at ss_cold on 356f3f3
was run for the reference, but not at ff_hot. The mismatch run and the
benches of the other mirror work (en, tmode, column) were not run on this
change.

## 7 Retune for the drawn mirror

The drawn M5 units are pairs of fingers that share their drain, so `x5`
carries half the drain junction of sixteen separate devices, and the
5 × 4.3 µm gate of section 1 no longer balances the ripple of M5. With the
drawn mirror, and once the output couplings of the layout had been shielded
(section "Supply on the outputs at 10 MHz" of the mirror layout note), the
2.0 µA range still peaked near 60 kHz at 2.88 %/V at ss_cold, 2.15 %/V at tt
and 1.72 %/V at ff_hot.

The gate was swept by hand runs of the psrr deck, as in section 4.3, on the
extracted mirror with the width of its cancellation gate edited. The layout
was then at the stage before the array levels, the detector's contacts and
the detector bias were changed. The largest rejection over the band is given
in the following table as 2.0 µA / 200 nA.

| Width  | tt          | ss_cold     | ff_hot      |
|--------|-------------|-------------|-------------|
| 10 µm  | 1.02 / 5.93 | 1.32 / 7.50 | 0.88 / 4.07 |
| 11 µm  | 0.80 / 5.90 | 1.13 / 7.34 | 0.72 / 4.04 |
| 12 µm  | 0.82 / 5.88 | 1.21 / 7.19 | 0.56 / 4.01 |
| 13 µm  | 0.89 / 5.86 | 1.30 / 7.05 | 0.60 / 3.98 |
| 14 µm  | 0.98 / 5.84 | 1.40 / 6.92 | 0.67 / 3.96 |

The 200 nA figures are the 10 MHz coupling of the layout and move little
with the gate, so the width was chosen by the 2.0 µA range. 11 µm gives the
smallest largest figure (1.13 %/V at ss_cold). Below it the peak near 56 kHz
returns, and above it a second one between 400 and 600 kHz grows. The gate
is drawn as two fingers of 5.5 µm in the row of the cascode bias diode.
On the final layout, hand runs with 10 and 12 µm gave 1.11 and 1.07 %/V at
ss_cold against 0.97 %/V for 11 µm.

The rows with the gate of 11 µm, from `signoff sim signoff/oliwid.toml psrr`
on the final layout, are given in the following table.

| Corner  | 2.0 µA          | 200 nA          |
|---------|-----------------|-----------------|
| tt      | 0.67 (63 kHz)   | 5.06 (10 MHz)   |
| ss_cold | 0.97 (500 kHz)  | 6.38 (10 MHz)   |
| ff_hot  | 0.62 (63 kHz)   | 3.54 (10 MHz)   |

Start-up at ss_cold settles in 46.6 µs at −40 °C and 43.2 µs at 85 °C
(46.4 µs at −40 °C in a hand run with the 5 µm gate), and the range switch
at ss_cold settles in 26.1 µs, with the low range started after 35.1 µs.
The other benches were not run on this change.

The 200 nA range misses its limit at every corner, for the reasons given
in the mirror layout note. With every coupling of a noisy net moved to vss
in a hand run at ss_cold, it still peaks at 1.50 %/V near 250 kHz, against
0.84 %/V for the schematic (section 2).

