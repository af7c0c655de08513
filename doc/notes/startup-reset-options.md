# A reset dropped Gear integration in the start-up bench

Cause. The start-up bench was extended to codes 0, 16 and 31, with
`alterparam` and `reset` before each code. `reset` restores the options of
the netlist, so `option method=gear`, given in the control block, was lost
after the first code. With the trapezoidal rule the sink currents rang from
one time step to the next by ±3 % for the whole run after the en edge, and
`signoff sim signoff/oliwid.toml startup --corner tt` gave a settling time of
199.97 µs and a final current 3 % below that of the ramp.

Fix. `.option method=gear` stands in the netlist, where a reset keeps it. The
same run gives 11.2 µs at −40 °C and 10.8 µs at 85 °C, and the final
currents after the ramp and after the en edge agree. A mismatch sample keeps
its draw across the reset (the sink currents of one sample were read before
and after a reset and were equal).
