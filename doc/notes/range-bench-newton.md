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

| Corner  | Range  | Samples | Largest difference | Fallbacks | Old run, wall | New run, wall |
|---------|--------|---------|--------------------|-----------|---------------|---------------|
| tt      | 2.0 µA | 30      | 2.0e-9             | 0         | 503 s         | 144 s         |
| tt      | 200 nA | 300     | 1.1e-7             | 0         | 3295 s, `-j 6`| 1647 s        |
| ss_cold | 2.0 µA | 30      | 2.8e-6             | 0         | 572 s         | 202 s         |
| ss_cold | 200 nA | 30      | 2.7e-9             | 0         | 527 s         | 185 s         |
| ff_hot  | 2.0 µA | 30      | 2.2e-8             | 0         | 499 s         | 177 s         |
| ff_hot  | 200 nA | 30      | 7.2e-9             | 0         | 636 s         | 302 s         |

Every run used `-j 3` unless the table says otherwise, with other runs
sharing the machine, so the wall times compare only roughly. The limit of
the check is 1e-4 (0.01 %). The other 300-sample cases were not run with
both benches.

A sample costs about 66 s of one core on the old bench and 16.5 s on the
new one, measured from those two 300-sample runs.

## 4 Other benches

The trimmed benches and the model bench also solve many operating points
in one session, but each after a `reset` and a change of temperature or
supply. With the same three settings in their deck (the option in the
netlist, since a reset drops options of the control block), the model bench
at tt took 5.4 minutes against 6.1 and gave the same figures
(model.error_pct 0.0933 %, low_error_pct 0.1986 %, commit 235b90c). The gain
did not pay for the checks at every corner, so those benches keep the
default operating point.
