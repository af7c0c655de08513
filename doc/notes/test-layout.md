# TEST switch off level under the sign-off's unit check

Failure. The first run of `signoff run signoff/oliwid_test.toml` failed the
row `off_level`. The bench printed a largest off level of 0.0177 mV at
ff_hot (under 0.00002 mV at tt and ss_cold), and the sign-off took a figure
so far under its 50 mV limit for one printed in the wrong unit.

Cause. The gate line on the off side is held at vss by its pull-down, which
carries nothing but the leakage of the switch beside it, so the level stays
within a few tens of microvolts of vss.

Fix. The bench `test_levels` lists `off_mv` under `as_printed`, with the
reason beside it in the configuration. The run then ends SIGNOFF PASS.
