# Trim law with a reference bank

## 1 Cause

With series segments the relative step is close to p·Rlsb/R(c). It is largest
at code 31, where R is least and M1 runs furthest from weak inversion, so p is
largest. On the extracted core the range bench gives 1.27 % at code 0 and
2.01 % at code 30 to 31 at ff_hot, 25 °C, without mismatch (range runs with
`--samples 0 --at temp=25` on 93ea175). Widening the range by about 2 %, so
that the ff, high-resistor crossing is covered, would raise the series law to
2.18 % at the locked corners and 2.44 % at ss with low resistors.

## 2 Law

The code now acts twice. It still shorts the binary segments of the Widlar
resistor, and it also switches a bank of NMOS units that takes current from
the reference diode of the sink mirror. The bank holds 31 units in groups of
1, 2, 4, 8 and 16. A group is on while its trim bit is low, so 31 − c units
are on at code c. The units are biased from their own diode of 34 identical
units, which a quarter-size PMOS copy of the loop current feeds, so each unit
carries I/136 and the sink current is

    I_sink(c) = I_loop(c) · (1 − (31 − c) / 136)
    I_loop(c) ∝ R(c)^(−p),   R(c) = Rbase + Σ (1 − b_i)·2^i·Rlsb + Σ b_i·Rsw_i

The resistor part gives steps that grow with the code, and the bank part
gives steps of 1/(105 + c) that shrink with it, so their sum is nearly even.
The bank unit count, Rbase and Rlsb were chosen by fitting ln I against
ln R(c) per corner (cubic, residual below 0.003 %) from range runs of 93ea175
without mismatch at tt, ss_cold, ff_hot and five crossings at 25 °C, and by
searching whole unit counts for the least worst step with the reach that the
crossings need (`scripts/trim_law.py`).

The calculator and the model take the law as

    ln[I(c)/I(16)] = P·x + Q·x² + ln[(105 + c)/121],   x = ln[R(16)/R(c)]

with P and Q fitted as before and the bank term fixed by the unit counts.

## 3 Sizes

The table below lists the sizes of the new law against those of 93ea175.

| Part                   | 93ea175                                  | New                                                                |
|------------------------|------------------------------------------|--------------------------------------------------------------------|
| Rbase                  | 128 res_high_po units, 1.41 × 0.51 µm    | 126 units, 1.41 × 0.51 µm (49.85 kΩ at tt)                         |
| Rlsb                   | 6 units, 5.73 × 0.51 µm (610 Ω)          | 3 units, 5.73 × 0.51 µm (305 Ω)                                    |
| R(0)/R(31)             | 1.374                                    | 1.186                                                              |
| Segment switches       | 128, 64, 32, 16, 8 µm × 0.15 µm, ≈1 % of their segments | unchanged, ≈2 % of their segments                   |
| Bank bias copy M7      | none                                     | 4 fingers of M4 (25 × 3 µm) with one 10 × 1 µm cascode on vbpc    |
| Bank diode             | none                                     | 34 units, each four nfet_01v8 of 1 × 10 µm in series               |
| Bank                   | none                                     | 31 units of the same kind, drains on the reference diode's gate   |
| Bank gate switches     | none                                     | per bit a transmission gate (0.42/0.15 µm) from the bank diode and a 0.42/0.15 µm pull-down |

A unit is four 1 × 10 µm devices in series, 40 µm² in all. One 0.42 × 20 µm
device, the first choice, left the operating point at ss, 25 °C without
convergence (NaN in the device evaluation, then a failed transient fallback),
and units of 1 × 20 µm or 1 × 10 µm converge in about a second per code.

The bank switches sit at the units' gates, so no switch is in series with any
current that reaches a sink. Each segment switch is binary-scaled like its
segment, so its share of the segment is the same at every bit and a change of
on-resistance with corner or temperature scales every segment alike.

## 4 Switch and wire resistance

The taps t1 to t5 run about 30 µm between the string and the segment
switches. At 0.14 µm of metal1 that is 27 Ω a tap, up to 14 % of Rlsb, and it
falls unevenly on the bits. The taps are therefore routed 2 µm wide on metal2
(about 2 Ω a tap, 15 squares at 0.125 Ω/sq), and that resistance goes into the
top netlist beside the wire loads and into the calculator's Rsw_i. The bank's
gate lines k0 to k4 and its diode net dn carry no DC current.

## 5 Expected steps and reach

The table below gives the largest and smallest step and the reach beyond the
93ea175 design at the code 31 and code 0 ends, from the fitted laws, without
mismatch, at 25 °C.

| Corner            | Smallest step | Largest step | Reach at code 31 | Reach at code 0 |
|-------------------|---------------|--------------|------------------|-----------------|
| tt                | 1.704 %       | 1.736 %      | +2.34 %          | +2.30 %         |
| ss_cold           | 1.675 %       | 1.711 %      | +2.26 %          | +2.99 %         |
| ff_hot            | 1.742 %       | 1.769 %      | +2.44 %          | +1.35 %         |
| ff_high_1v62_cold | 1.660 %       | 1.701 %      | +2.22 %          | +3.24 %         |
| ff_high_1v98_cold | 1.659 %       | 1.701 %      | +2.22 %          | +3.27 %         |
| ss_low_1v62_cold  | 1.760 %       | 1.786 %      | +2.50 %          | +0.95 %         |
| ss_low_1v98_cold  | 1.763 %       | 1.789 %      | +2.51 %          | +0.90 %         |
| ff_low_1v62_hot   | 1.742 %       | 1.769 %      | +2.44 %          | +1.34 %         |

A schematic prototype of this plan (range bench, `--samples 0 --at temp=25`)
gave 1.740 % at tt, 1.715 % at ss_cold and 1.773 % at ff_hot, with cover of
24.3 %, 7.4 % and 6.6 % (4.8 % and 5.4 % at ss_cold and ff_hot before).

Mismatch adds to the steps at the carries. At 15 to 16 the segment units give
σ ≈ 0.038 % of the current (93 units of 1.2 % each, times p) and the bank
units σ ≈ 0.047 % (31 units of about 1.0 % each, times 1/136). With σ ≈ 0.06 %
the largest step over 30 samples is expected near 1.89 % and over 300 samples
near 1.95 %. The specification's 2 % holds with that margin. The goal of 1.8 %
is not expected to hold at 30 samples, since the nominal steps alone reach
1.77 % at ff_hot.

## 6 Other effects

| Effect                 | Estimate                                                                                  |
|------------------------|-------------------------------------------------------------------------------------------|
| Start-up               | the bank diode charges from I/4; prototype settle 27.1 µs at ss_cold, −40 °C, code 0, against 16.3 µs |
| Supply current         | +0.5 µA for the bank bias copy, about 8.1 µA at tt                                         |
| PTAT line              | the bank ratio is a count of identical units and holds over temperature; R keeps one unit length, and its head share falls slightly, since fewer 5.73 µm units are in it |
| Untrimmed spread       | the bank's gain error (M7 σ ≈ 0.9 %) acts on at most 23 % of the current, ≈ 0.2 % at code 0 |
| Supply and compliance  | the bank's drains sit on the reference diode and its diode on its own gate, neither of which moves with vdd |
