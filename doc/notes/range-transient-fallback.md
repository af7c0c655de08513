# False trim steps from a transient operating point

Cause. In the crossings run of the former schematic at ff, low resistors,
1.62 V and 25 °C, eight of 30 range samples failed gmin and source stepping
at some codes, and ngspice fell back to its transient operating point. That
run stops after 10 µs by default, before the loop has settled, and the range
bench printed steps of 4.3 % to 7.6 % that were not there. The trimmed
benches already refuse such a point; the range deck did not.

Fix. The range deck sets `optran 1 1 1 1u 2m 0`, so a fallback runs for 2 ms.
Re-run with ngspice on the kept deck of one of those samples (sample 12),
the setting gave a largest step of 2.00 % instead of 5.65 %, and gmin
stepping then converged at every code. On the current design no range run of
`make crossings` (1107 logs) or of the 300-sample run at ff_hot fell back at
all, so no current run exercises the setting.
