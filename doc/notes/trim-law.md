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
crossings need. `scripts/trim_law.py` repeats that calculation, for example

    python3 scripts/trim_law.py --from 128,6 --to 126,3,136 \
        --runs tt=RUN ss_cold=RUN ff_hot=RUN ss_low_1v98_cold=RUN ... \
        --need ff_high_1v62_cold=2.2,0 ss_low_1v98_cold=0,0.9

with RUN the folder of each corner's `range_codes.txt`. The script needs numpy.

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

A unit is four 1 × 10 µm devices in series, 40 µm² in all, typed out by
`scripts/gen_mirror_bank.py` into `cells/oliwid_mirror_bank.spice`. One
0.42 × 20 µm device, the first choice, left the operating point at ss, 25 °C
without convergence (`bank-unit-convergence.md`). The segment of bit 0 has an
odd unit count, which the layout script now draws with a shorted slot
(`odd-lsb-layout.md`).

The bank switches sit at the units' gates, so no switch is in series with any
current that reaches a sink. Each segment switch is binary-scaled like its
segment, so its share of the segment is the same at every bit and a change of
on-resistance with corner or temperature scales every segment alike.

## 4 Switch and wire resistance

The taps t1 to t5 run about 30 µm between the string and the segment
switches. At 0.14 µm of metal1 that would be 27 Ω a tap, 8.8 % of Rlsb, and it
would fall unevenly on the bits. The taps are estimated as 2 µm of metal2,
1.9 Ω a tap (15 squares at 0.125 Ω/sq), and that resistance stands in
`cells/oliwid.spice` beside the wire loads and in the calculator's Rsw_i
(7.8, 15.6, 27.3, 50.9 and 97.9 Ω). The wiring between blocks is not drawn. The bank's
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
σ ≈ 0.046 % of the current (93 units of about 1.6 % each with their heads,
times p) and the bank units σ ≈ 0.056 % (31 units of about 1.2 % each, times
1/136). Over 30 samples of the schematic the step from 15 to 16 has
σ ≈ 0.076 %, and the largest step is 1.93 % at ff_hot and 1.95 % at
ss_low_1v98_cold. The specification's 2 % holds with that margin. The goal of
1.8 % cannot hold with mismatch, since the nominal steps alone reach 1.77 %
at ff_hot.

## 6 Other effects

| Effect                 | Estimate                                                                                  |
|------------------------|-------------------------------------------------------------------------------------------|
| Start-up               | the bank diode charges from I/4; settle 27.1 µs at ss_cold, −40 °C, code 0, against 16.3 µs (schematic) |
| Supply current         | 9.27 µA at tt against 7.57 µA: the loop runs 136/(105 + c) times the sink current, and the bank's diode takes I/4 |
| PTAT line              | the bank ratio is a count of identical units and holds over temperature; R keeps one unit length, and its head share falls slightly, since fewer 5.73 µm units are in it |
| Untrimmed spread       | the bank's gain error (M7 σ ≈ 0.9 %) acts on at most 23 % of the current, ≈ 0.2 % at code 0 |
| Supply and compliance  | the bank's drains sit on the reference diode and its diode on its own gate, neither of which moves with vdd |
