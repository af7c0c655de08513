# Mismatch at 300 samples

The trim, range and ptat benches were run at 300 fixed-seed mismatch samples
(seeds 1 to 300) at each locked corner with `make mismatch`, which calls
`signoff sim signoff/oliwid.toml BENCH --corner CORNER --samples 300` for
each bench and corner and tabulates the logs with
`scripts/mismatch_summary.py`. The core is the extracted layout of
`layout/oliwid_core.tcl`; the trim switches, the mirror and the test path are
schematics. The design is that of commit d9deb71 (0.51 µm resistor units,
128 in Rbase, the mirror devices as drawn fingers and the doubled mirror and
sink area). The trim and range runs were made on that commit, before the
range deck's transient fallback was lengthened; none of the 300 ff_hot range
samples, whose run folders were kept, fell back to a transient operating
point. The ptat runs were made on commit 642bc3f, which changes no circuit.

## 1 Rows

The table below gives the worst figure of each row over the 300 samples and
the number of samples outside the specification's limit. The sign-off judges
ptat_error on the nominal part only, so its counts come from the per-sample
figures in the run folders.

| Row                | Corner  | Worst    | Limit | Samples outside | Verdict |
|--------------------|---------|----------|-------|-----------------|---------|
| trimmed_error      | tt      | 1.87 %   | ≤ 4 % | 0               | met     |
| trimmed_error      | ss_cold | 2.05 %   | ≤ 4 % | 0               | met     |
| trimmed_error      | ff_hot  | 2.07 %   | ≤ 4 % | 0               | met     |
| trim_cover         | tt      | 19.52 %  | ≥ 0 % | 0               | met     |
| trim_cover         | ss_cold | 1.44 %   | ≥ 0 % | 0               | met     |
| trim_cover         | ff_hot  | 1.68 %   | ≥ 0 % | 0               | met     |
| trim_lsb           | tt      | 1.98 %   | ≤ 2 % | 0               | met     |
| trim_lsb           | ss_cold | 1.91 %   | ≤ 2 % | 0               | met     |
| trim_lsb           | ff_hot  | 2.07 %   | ≤ 2 % | 257             | missed  |
| ptat_error         | tt      | 3.19 %   | ≤ 4 % | 0               | met     |
| ptat_error         | ss_cold | 3.26 %   | ≤ 4 % | 0               | met     |
| ptat_error         | ff_hot  | 3.15 %   | ≤ 4 % | 0               | met     |
| ptat_error_stretch | tt      | 3.19 %   | ≤ 2 % | 294             | missed  |
| ptat_error_stretch | ss_cold | 3.26 %   | ≤ 2 % | 296             | missed  |
| ptat_error_stretch | ff_hot  | 3.15 %   | ≤ 2 % | 291             | missed  |

The largest step at ff_hot is the miss already listed in `signoff/pending`
(`trim-step-at-ff-hot.md`). The PTAT stretch goal of 2 % is missed in almost
every sample, as it is on the nominal part.

## 2 Trimmed codes

The calculator's codes over the 300 samples are given below. The range is
used from code 1 to code 30, one code from each end.

| Corner  | Lowest code | Highest code | TEST reading at code 16 (µA) |
|---------|-------------|--------------|------------------------------|
| tt      | 16          | 20           | 1.881 to 2.007               |
| ss_cold | 26          | 30           | 1.590 to 1.695               |
| ff_hot  | 1           | 6            | 2.318 to 2.474               |

The range needed no new centring for the extracted core. The unit length
change moved it by 0.9 % (`unit-length-drc.md`), which one fewer Rbase unit
restored, and the worst cover at ss_cold rose from 0.5 %, which the design review
records for the former schematic at 300 samples (V3), to 1.44 % after the
mirror and sink area was doubled
(`trim-cover-mismatch.md`).

## 3 Trim law with a reference bank

The sections above belong to the series law of d9deb71. With the reference
bank (`trim-law.md`), the range bench was run again at 300 samples at ff_hot,
where the largest step was missed before, and at ss_cold, where the cover was
least, with `signoff sim signoff/oliwid.toml range --corner CORNER --samples 300`
on commit 5405d46 (extracted core; the circuit is that of b82d8fe). The table
below compares them with the 30 samples of the sign-off run of b82d8fe.

| Row        | Corner | Samples | Worst   | Limit | Samples outside | Samples above 1.8 % |
|------------|--------|---------|---------|-------|-----------------|---------------------|
| trim_lsb   | ff_hot | 300     | 1.93 %  | ≤ 2 % | 0               | 178                 |
| trim_cover | ff_hot | 300     | 3.53 %  | ≥ 0 % | 0               |                     |
| trim_lsb   | ss_cold| 300     | 1.86 %  | ≤ 2 % | 0               | 16                  |
| trim_cover | ss_cold| 300     | 4.37 %  | ≥ 0 % | 0               |                     |
| trim_lsb   | ff_hot | 30      | 1.88 %  | ≤ 2 % | 0               | 19                  |
| trim_lsb   | ss_cold| 30      | 1.81 %  | ≤ 2 % | 0               | 1                   |
| trim_lsb   | tt     | 30      | 1.84 %  | ≤ 2 % | 0               | 4                   |

The largest step meets the specification's 2 % in every sample, 0.07 % below
the limit at worst, and the goal of 1.8 % is missed in 178 of 300 samples at
ff_hot and in 16 of 300 at ss_cold. The cover stays at 3.53 % or more at
ff_hot and 4.37 % or more at ss_cold, against 1.68 % and 1.44 % with the
series law.

The range bench at tt was then run at 300 samples on commit a591959
(`signoff sim signoff/oliwid.toml range --corner tt --samples 300 -j 5`,
same circuit): largest step 1.887 % (48 of 300 samples above 1.8 %), least
cover 21.8 %. The trim and ptat benches at 300 samples were run on the
circuit of the 200 nA range (section 4). Its added reference units are off in
the 2.0 µA range, so the operating point there is that of the bank law, but
they take mismatch draws of their own, so a sample number names another
part than on a591959.

## 4 Both ranges at 300 samples

The trim and ptat benches read the 2.0 µA range and then the 200 nA range
in every run, with one trim and one mismatch draw, so their 300-sample runs
give both ranges. They were run with

    signoff sim signoff/oliwid.toml trim --corner CORNER --samples 300 -j 3
    signoff sim signoff/oliwid.toml ptat --corner CORNER --samples 300 -j 3

on commit f9eb241, except the trim run at ss_cold, which ran on 2936144,
before the gate line filter. The filter carries no DC current, and the
nominal trim and ptat runs at ss_cold give the same figures on both
commits. The table below gives the trim.

| Corner  | Codes    | error_pct, 2.0 µA | low_error_pct, 200 nA | Samples outside |
|---------|----------|-------------------|-----------------------|-----------------|
| tt      | 15 to 18 | 0.238 to 1.805    | 0.446 to 3.129        | 0               |
| ss_cold | 25 to 28 | 0.222 to 2.052    | 0.408 to 3.093        | 0               |
| ff_hot  | 2 to 5   | 0.265 to 2.110    | 0.468 to 2.862        | 0               |

Every sink of every sample meets the 4 % rows in both ranges. The low range
keeps 0.87 % of margin at worst, at tt, where the worst sink of a sample
spreads with σ 0.48 % against 0.33 % at 2.0 µA.

The ptat bench gave the figures below at 300 samples. The sign-off judges
the nominal part only; these are the worst samples.

| Corner  | error_pct, 2.0 µA | low_error_pct, 200 nA | Commit  |
|---------|-------------------|-----------------------|---------|
| tt      | 1.151 to 2.424    | 1.349 to 2.484        | 856f9be |
| ss_cold | 1.656 to 2.897    | 1.853 to 2.963        | f9eb241 |
| ff_hot  | 0.500 to 1.801    | 0.696 to 1.832        | 856f9be |

The runs at tt and ff_hot were made on 856f9be, whose mirror instantiates the
same devices from a generated file. Their readings and codes are those of
the trim runs of f9eb241, sample by sample, so the draws are the same.

## 5 Range bench in the low range

`make mismatch-low` runs the range bench with low_range high, where its rows
judge the 200 nA currents against 200 nA. At ff_hot, where the steps are
largest at 2.0 µA, it was run as

    signoff sim signoff/oliwid.toml range --corner ff_hot --samples 300 --at low=1 -j 5

on commit f9eb241. The largest step is 1.937 % (167 of 300 samples above
1.8 %) and the least cover 3.40 %, so the low range keeps the code law of the
2.0 µA range (1.93 % and 3.53 % at ff_hot over 300 samples, section 3). The
same command at ss_cold on ed9047c gave a largest step of 1.863 % (10 of 300
above 1.8 %) and a least cover of 3.68 %, and at tt on 62fce74 (`-j 6`,
55 minutes) a largest step of 1.894 % (25 of 300 above 1.8 %) and a least
cover of 21.75 %. Every corner of the low range therefore has its
300-sample range record, on the extracted core with the other blocks as
schematics.

## 6 Every block drawn

With the trim, mirror, test and range blocks drawn, every bench simulates
the extracted netlist of every block. The extraction is capacitance only, so
it changes a DC figure only through the drawn devices themselves (the trim
switches as 4 µm fingers, junction areas as drawn). The trim bench was run
at 300 samples at each corner on 2349db8 with

    make mismatch MISMATCH_BENCHES=trim MISMATCH_JOBS=4

which reads both ranges in every run. The table below is its summary.

| Corner  | Codes    | error_pct, 2.0 µA | low_error_pct, 200 nA | Samples outside |
|---------|----------|-------------------|-----------------------|-----------------|
| tt      | 14 to 18 | 0.210 to 1.976    | 0.477 to 2.862        | 0               |
| ss_cold | 25 to 28 | 0.243 to 2.481    | 0.447 to 3.212        | 0               |
| ff_hot  | 2 to 5   | 0.175 to 2.214    | 0.542 to 3.103        | 0               |

Every sink of every sample meets the 4 % rows in both ranges. The worst
samples are higher than in section 4 (2.481 % against 2.110 % at 2.0 µA,
3.212 % against 3.129 % at 200 nA). Whether the two runs drew the same
mismatch, sample by sample, was not checked.

The range bench in the 2.0 µA range was run on the drawn blocks with

    signoff sim signoff/oliwid.toml range --corner CORNER --samples 300 -j 4

at tt on f3f9952 (whose DC netlists are those of 2349db8) and at ff_hot on
8357848. The ff_hot run was stopped after 197 of its 300 samples, to leave
the cores to the sign-off, and its figures below are read from the run logs
of those samples.

| Corner | Samples    | Largest step | Samples above 1.8 % | Least cover |
|--------|------------|--------------|---------------------|-------------|
| tt     | 300        | 1.912 %      | 42                  | 21.67 %     |
| ff_hot | 197 of 300 | 1.934 %      | 123                 | 3.14 %      |

Both meet the rows (step at most 2 %, cover at least 0 %). The range bench
was not run on the drawn blocks at ss_cold or in the 200 nA range, and the
ptat bench not at 300 samples.

## 7 Loop branches at half the sink current

Since 2b40423 M3 and M4 are half their former area and the pair units half
their former width, so their share of the mismatch grows by about √2. No
300-sample run was made on that circuit. The sign-off run that `.ci/run`
made at 2b40423 gives, over its 30 samples at each corner, a trimmed error
of 1.93 % at worst (ss_cold), 2.90 % in the low range (ff_hot), a largest
step of 1.91 % and a least cover of 3.29 % (both ff_hot). Every section above
ran the former loop.
