# TEST steering and power-down of the mirror

## 1 Design

While en is low the mirror pulls `vbnc` and `nref` to vss through minimum
NMOS switches of its own, behind its own en inverter. Every sink cascode
turns off within tens of nanoseconds, and the gate line drains through the
filter into `nref`.

The TEST unit keeps its sink device on `ngate` in both states of tmode. Its
drain `yst` feeds two cascodes, one to the TEST pin (gate `vtc`) and one to
vdd (gate `vtd`), and `oliwid_test` connects one gate line or the other to a
cascode bias of its own, `vbt`. The exchange is make before break: the line
that is asked for connects at once, and the other lets go only after a
delay of a few hundred nanoseconds. Each switch gate ramps over about
100 ns, and each line's pull-down rises slowly and falls fast. The TEST
device therefore stays in saturation and its drain moves slowly, so tmode
moves no charge onto `ngate`. While TEST is off its current flows from vdd,
which the supply-current row counts.

## 2 Failures on the way

Each entry below was met at ss_cold or ff_hot on the tmode bench
(`signoff sim signoff/oliwid.toml tmode`, code 31, both ranges), with the
core extracted and the other blocks as schematics.

| Attempt                                   | Figure (2.0 µA / 200 nA)                   | Cause                                                                                  |
|-------------------------------------------|--------------------------------------------|----------------------------------------------------------------------------------------|
| Cascode gate switched at once, as before  | 4.50 / 40.96 %, TEST 21.4 µs (ss_cold)     | The TEST device fell into triode while its cascode was off.                             |
| Both lines switched from `vbnc`           | 8.13 / 53.1 % (ss_cold)                    | Each exchange charged a 4 × 1 µm gate line from `vbnc` and dipped every sink cascode.   |
| Own bias `vbt`, fast switch gates         | 1.39 / 11.4 % (ss_cold)                    | `yst` stepped by up to 75 mV within a nanosecond, and the TEST device's gate capacitance carried the step onto `ngate` and into every pin. |
| Ramped switch gates, pull-downs on the complementary ramp | 1.71 / 0.85 %, TEST 6.8 µs (ff_hot) | The two ramps are not symmetric, so a switch and its pull-down conducted together for about 100 ns and drained 0.24 V from `vbt`. |
| Pull-down released by both ramps, fast    | 0.71 / 1.06 % (ss_cold)                    | The released line was snapped to vss within a nanosecond, which stepped `yst` by 50 mV. |
| Pull-down rising slowly, falling fast     | 0.060 / 0.016 %, TEST 2.0 µs (ss_cold)     | Kept.                                                                                  |

The diode of `vbt` carries a quarter of the current of the mirror's
cascode-bias diode, so it is four of that 0.42 × 14 µm diode in series with
one gate, which acts as one 0.42 × 56 µm device. A single 0.42 × 56 µm nfet
has no model bin in the kit. The starved inverters use 0.42 × 14 µm nfets,
because with 0.42 × 20 µm the operating point of the whole part failed at
ss_cold, through gmin and source stepping and the transient fallback.

## 3 Cost

The test block grows from 11 to 78 devices, all static CMOS apart from the
bias, with nine nfet gates of 10 × 10 µm as ramp and bypass capacitors. The
bias draws one finger of M4, about an eighth of a sink current. TEST reads
about 0.13 % above the sinks at ss_cold, code 31, against 0.05 % before,
because `vbt` and `vbnc` differ by a few tens of millivolts and the sink
devices see slightly different drains.
