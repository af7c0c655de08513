# CI over its 30-minute aim

## 1 Failure

`.ci/run` at 5f5860b took 45.8 minutes on 8 cores: the spec check of
`signoff/oliwid.toml` 1800 s, its faults 868 s. The spec check is bound by
the cores, not by its longest run. Its runs added up to about 13 700 s of
one core, of which the range bench (90 runs) took 5 168 s, the model bench
1 865 s, the trim bench 1 504 s, start-up 1 386 s and the function bench
1 302 s. The faults run one after another, each at every corner of its
row, so their time is the sum of their slowest corners: 453 s for the model
row, 251 s for function_typical, 102 s for disable_off and 38 s for
low_ptat_error.

## 2 Causes and fixes

Three changes to the benches, none to the circuit:

- Every deck but the noise bench's takes KLU as its solver (`option klu`).
  KLU breaks `.noise`, so that deck keeps Sparse 1.3. One operating point of
  the range bench took 0.62 s of analysis against 0.95 s, and the disable
  bench at tt 66 s against 86 s, with every printed figure the same.
- The trimmed and model benches set the pin sources with `alter` instead of
  `alterparam` and `reset`, since a reset reads the whole deck again. The
  supply bench at tt took 70 s against 90 s, and the model bench at tt 415 s
  against 491 s (both with KLU), with the same figures.
- The trimmed and model benches skip the direct Newton, as the range bench
  does (`optran 0 1 1 1u 2m 0`, `option itl2=15`). The model bench at
  ss_cold took 289 s against 445 s and at ff_hot 300 s against 465 s. Its
  166 printed currents at each corner were equal to the last digit, and no
  point fell back to a transient operating point.

## 3 What did not help

A `.nodeset` of every node from the code-16 solution of the same sample took
one operating point from 267 to 7 iterations, but the other codes did not
converge from it and fell back to gmin stepping, so one sample of the range
bench took 103 s against 38 s. Under `ngbehavior=hsa` a `.dc` sweep of a trim
pin solves every point from a cold start too (230 iterations a point).

## 4 Result

`.ci/run` on a fresh clone of 63a2fe7 with an empty HOME took 2 196 s
(36.6 minutes): the spec check of `signoff/oliwid.toml` 1 422 s and its
faults 631 s, with every block now drawn and extracted, and the five block
configurations about 2 minutes together. That is 9 minutes less than at
5f5860b, and still over the 30-minute aim, which stands in `signoff/pending`.
The spec check's runs added up to 10 831 s of one core against about
13 700 s, and the range bench (90 runs of 32 operating points) took 4 109 s
of them, 38 %, with start-up next at 1 601 s.

A second `.ci/run` on a fresh clone of 84a761d, whose changes since 63a2fe7
are text only, took 2 486 s (41.4 minutes): spec check 1 661 s, faults
675 s, with the same verdicts. The time of one run therefore varies by about
5 minutes on this machine.

`.ci/run` on a fresh clone of 2b40423, whose loop branches carry half of the
sink current, took 1 646 s (27.4 minutes): spec check 1 023 s, faults 526 s.
Start-up at every corner settles in about 31 µs where it took up to 46 µs,
and its transients and those of the faults' reruns shortened with it. That
run is within the 30-minute aim.

A second `.ci/run` on a fresh clone of 7a840ef, whose idd bench reads four
states in one transient of 800 µs and whose configuration has three more
supply-current rows on its grid, took 1 761 s (29.4 minutes): spec check
1 117 s, faults 554 s. It is within the aim by half a minute.

`.ci/run` on fresh clones of 74eec45 and 48a761c, whose changes since
7a840ef are comments and text, took 1 763 s (29.4 minutes) and 1 913 s
(31.9 minutes; spec check 1 240 s, faults 572 s). CI therefore sits at the
30-minute aim and misses it in some runs, and the item is back in
`signoff/pending`.

`.ci/run` on a fresh clone of 85d94b0 (text only since 48a761c) took
1 845 s (30.8 minutes; spec check 1 139 s, faults 604 s). On a fresh clone
of 6b9b341, whose changes since 85d94b0 are text only, it took 4 288 s
(71.5 minutes): spec check 2 921 s, faults 1 096 s, every row's figure equal
to those of 2b40423. The same benches took 2.3 times as long as at 85d94b0,
with eight ngspice runs on eight cores throughout, so that machine was
slower; the benches themselves did not change. CI misses the 30-minute aim
in most runs, and the item stays in `signoff/pending`.
