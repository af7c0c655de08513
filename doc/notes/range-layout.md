# Range switch error under the sign-off's unit check

Failure. The first run of `signoff run signoff/oliwid_range.toml` failed the
row `on_error`. The bench printed an error of vlr against vbnc of 0.0002 mV
at ss_cold and 0 at tt and ff_hot, and the sign-off took a figure so far
under its 1 mV limit for one printed in the wrong unit.

Cause. With low_range high the switch carries no DC current, only the
leakage of the pull-down that is off, so vlr settles within a microvolt of
vbnc on the extracted netlist at every corner.

Fix. The bench `range_levels` lists `error_mv` under `as_printed`, with the
reason beside it in the configuration. The run then ends SIGNOFF PASS.
