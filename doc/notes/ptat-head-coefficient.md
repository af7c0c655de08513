# PTAT line with res_high_po head coefficients

## 1 Design

Every unit of the Widlar resistor is res_high_po, 0.51 µm long and 1.41 µm
(Rbase) or 5.73 µm (segments) wide. In the kit's combined models the body of
a unit has tc1 = +5.14e-4 /K and tc2 = +1.22e-6 /K² about 30 °C, and its head
has no temperature coefficient. The model text of the subcircuit
sky130_fd_pr__res_high_po also keeps a head card in comments, with
tc1 = −4.3e-4 /K, tc2 = +12e-6 /K² and tnom = 30 °C, which ngspice never
reads. The PTAT figures of the sign-off therefore hold for heads without a
coefficient only. This note gives the head share of R and the PTAT error with
either set of coefficients on the heads.

## 2 Head share

The share is computed from the model's equations at its nominal sheet
resistance (325 Ω/sq, tnom):

    weff = w − 0.001 − 0.0672·max(0.69 − w, 0)
    head = 345.8312 / (weff + 0.1558) Ω
    body = rsh·(l + 0.247) / weff

The table below gives the two units.

| Unit (w × l, µm) | weff (µm) | Head (Ω) | Body (Ω) | Head share |
|------------------|-----------|----------|----------|------------|
| 1.41 × 0.51      | 1.409     | 221.0    | 174.6    | 55.86 %    |
| 5.73 × 0.51      | 5.729     | 58.77    | 42.94    | 57.78 %    |

At code c the string is Rbase and 31 − c LSBs of segment units. The table
below gives the head share of the whole string for the present string and for
the string of the trim law with a reference bank (`trim-law.md`), which has
not been drawn yet.

| String                                   | Code 0             | Code 16            | Code 31            |
|------------------------------------------|--------------------|--------------------|--------------------|
| 128 units of 1.41 µm, 6 of 5.73 µm a LSB | 56.38 % (69.56 kΩ) | 56.16 % (59.79 kΩ) | 55.86 % (50.64 kΩ) |
| 126 units of 1.41 µm, 3 of 5.73 µm a LSB | 56.17 % (59.31 kΩ) | 56.02 % (54.43 kΩ) | 55.86 % (49.85 kΩ) |

The new string holds fewer of the wide units, whose head share is higher, so
its share does not rise at any code. The head_tc bench (section 3) simulates
the drawn string with every segment in and gives 56.45 % at 25 °C, where the
body is 0.26 % below its tnom value. The earlier notes round the share to
57 %.

## 3 Variants and runs

`make ptat-heads` writes three variants of the kit's
`models_resistors.spice` into `build/heads/models/` at every run, read from
the file under `$PDK_ROOT`. None of them is committed.

| Variant | Head card of sky130_fd_pr__res_high_po                           |
|---------|------------------------------------------------------------------|
| shipped | the kit's file unchanged, no head coefficient                    |
| kit     | tc1 = −4.3e-4 /K, tc2 = +12e-6 /K², tnom = 30 °C, from the comments |
| body    | the body's own tc1, tc2 and tnom line                            |

The script stops with an error if the kit's file, the subcircuit, its live
head and body cards or the commented coefficients are missing, or if the head
card already carries a coefficient. The configuration
`sensitivity/oliwid_heads.toml` includes `signoff/oliwid.toml`, adds the
variant named by `-D heads=NAME` through `[spice] include`, and adds the
head_tc bench. It stays outside `signoff/`, so CI never runs it.

Note that a second definition of sky130_fd_pr__res_high_po after the kit's is
ignored by ngspice ("redefinition of .subckt, ignored"), and numparam then
garbles the parameters of the first, so the ptat bench stopped on syntax
errors. The trimmed benches and head_tc therefore put a variant from
`[spice] include` in the place of the kit's own `models_resistors.spice`. The
extracted core calls the kit's fixed-width cells (`_1p41`, `_5p73`), which
call sky130_fd_pr__res_high_po, so the variant reaches the drawn string. The
summary script, `scripts/ptat_heads.py`, fails unless every ptat deck
includes its own variant alone and no log reports a redefinition.

head_tc reads the res_high_po units of the netlist, leaves out the shorted
dummies (128 and 186 units remain), and simulates one unit of each size at
0.51 and 1.51 µm from −40 to 85 °C to split it into head and body. The table
below gives its figures at tt on the extracted core, as changes against
25 °C. They show that each variant is the one simulated.

| Variant | Head, 1.41 µm, −40 °C | Head, 1.41 µm, 85 °C | Body, −40 °C | Body, 85 °C | R(0), −40 °C | R(0), 85 °C |
|---------|-----------------------|----------------------|--------------|-------------|--------------|-------------|
| shipped | 0.00 %                | 0.00 %               | −2.75 %      | +3.46 %     | −1.20 %      | +1.51 %     |
| kit     | +8.62 %               | +1.02 %              | −2.75 %      | +3.46 %     | +3.68 %      | +2.08 %     |
| body    | −2.75 %               | +3.46 %              | −2.75 %      | +3.46 %     | −2.75 %      | +3.46 %     |

## 4 Results

Each figure below comes from the extracted core with the trim, mirror and
TEST blocks on their schematics, nominal parts without mismatch, on commit
e446403. The runs are `make ptat-heads`, that is, for every variant and
corner,

    signoff sim sensitivity/oliwid_heads.toml ptat --corner CORNER -D heads=VARIANT -j 1

and `signoff sim sensitivity/oliwid_heads.toml head_tc --corner tt -D heads=VARIANT -j 1`.
The bench trims at 25 °C with the calculator and sweeps −40, −15, 0, 25, 50
and 85 °C. The table below gives error_pct and the deviation of the worst
sink from its own PTAT line at both ends, against the specification's 4 %.

| Heads   | Corner  | Code | error_pct | At −40 °C | At 85 °C | Worst point |
|---------|---------|------|-----------|-----------|----------|-------------|
| shipped | tt      | 18   | 2.40 %    | +2.40 %   | −1.20 %  | −40 °C      |
| shipped | ss_cold | 28   | 2.46 %    | +2.46 %   | −1.25 %  | −40 °C      |
| shipped | ff_hot  | 4    | 2.31 %    | +2.31 %   | −1.19 %  | −40 °C      |
| kit     | tt      | 18   | 4.46 %    | −4.46 %   | −2.07 %  | −40 °C      |
| kit     | ss_cold | 28   | 4.34 %    | −4.34 %   | −2.12 %  | −40 °C      |
| kit     | ff_hot  | 4    | 4.64 %    | −4.64 %   | −2.08 %  | −40 °C      |
| body    | tt      | 18   | 4.77 %    | +4.77 %   | −4.10 %  | −40 °C      |
| body    | ss_cold | 28   | 4.81 %    | +4.81 %   | −4.13 %  | −40 °C      |
| body    | ff_hot  | 4    | 4.72 %    | +4.72 %   | −4.14 %  | −40 °C      |

The shipped variant gives the figures of the sign-off run (2.40 %, 2.46 %
and 2.31 %), so the substitution itself changes nothing. The same runs on the schematic core
(`make ptat-heads HEADS_FLAGS=--schematic HEADS_OUT=build/heads-schematic`,
the same commit) agree within 0.01 %, with 4.46 % and 4.77 % at tt.
`build/heads/summary.md` holds every point of the sweep.

With the head coefficients of the model text, the line is not straightened.
The head's tc2 term outweighs its negative tc1 below about 48 °C, where the
head has its minimum. From 25 to −40 °C the head rises by 8.6 %, of which
tc1 gives 2.8 % and tc2 5.9 %, so the current crosses its line and ends
4.46 % below it at −40 °C. Above 48 °C the head rises again and pulls the
85 °C point down to −2.07 %. By the same arithmetic tc1 alone would move
both ends toward the line, but that case was not simulated. With the body's
coefficients on the heads, R's mean coefficient from −40 to 85 °C grows from
+2.2e-4 /K to +5.0e-4 /K, and the current runs 4.77 % above the line at −40 °C and 4.10 %
below it at 85 °C, more than the 1.9 % a side that was estimated from the
coefficients alone.

Both cases miss the specification's 4 % at every corner, with the worst point
at −40 °C. The PTAT figures of the datasheet therefore hold only for heads
without a coefficient, as in the combined models, and a measurement of the
head coefficient on silicon is needed before the PTAT limit can be relied on.

## 5 Results with the reference bank

`make ptat-heads HEADS_JOBS=1` was run again on c098b67 (extracted core of
126 and 3 units, reference bank, the circuit of the 200 nA range). The table
below gives the PTAT error of the ptat bench, nominal parts.

| Heads                      | tt     | ss_cold | ff_hot |
|----------------------------|--------|---------|--------|
| no coefficient (shipped)   | 1.79 % | 2.24 %  | 1.09 % |
| coefficients of model text | 5.14 % | 4.59 %  | 6.01 % |
| body's coefficients        | 4.19 % | 4.64 %  | 3.55 % |

The head_tc bench gives a head share of 56.23 % (56.45 % with the old
string). The worst point is −40 °C in every case. The bank law lowers the
error as shipped (2.24 % against 2.46 %), but with the model text's head
coefficients it rises from 4.34 to 4.64 % to 4.59 to 6.01 %. The cause of
that rise was not analysed. Every case with head coefficients still misses
the 4 % limit except the body's coefficients at ff_hot (3.55 %).

## 6 Not run

- mismatch samples, since the ptat row judges the nominal part
- the crossed corners of `crossings.md`
- the head coefficients of the model text with tc1 alone or tc2 alone
