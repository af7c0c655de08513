# Range bench: every code solved from a cold start

## 1 Failure

The range bench solves 32 operating points in one session, one for each
code, and each took about 275 iterations whatever the previous code's
solution, about 55 s a sample at tt. The direct Newton never converges on
the mirror's reference side (in the non-convergence dump the reference
cascode's source swings to hundreds of volts while the core has already
converged), and ngspice then runs about 170 gmin steps. Under
`ngbehavior=hsa`, which `signoff sim` sets, `op` never starts from the
previous solution.

## 2 Fix

The bench skips the direct Newton (`optran 0 1 1 1u 2m 0`), holds each gmin
step to 15 iterations (`option itl2=15`) and saves only the eight ammeters.
The fallback to a transient operating point still runs for 2 ms
(`doc/notes/range-transient-fallback.md`). The circuit is not touched.
Making the reference side easier for Newton without changing what it does
was not tried.

## 3 Check against the bench before the change

Both benches were run on the circuit of 62fce74 (extracted core, other
blocks as schematics), and `scripts/compare_range.py` compared every one of
the 256 currents of each sample and searched every run log for a transient
fallback.

| Corner  | Range  | Samples | Largest difference | Fallbacks | Old run            | New run            |
|---------|--------|---------|--------------------|-----------|--------------------|--------------------|
| tt      | 2.0 µA | 2       | 9.4e-10            | 0         | `-j 2`             | `-j 2`             |
| tt      | 200 nA | 300     | 1.1e-7             | 0         | `-j 6`, 3295 s     | `-j 3`, 1647 s     |

A sample costs about 66 s of one core on the old bench and 16.5 s on the
new one, measured from those two 300-sample runs.
