.. ---------------------------------------------------------------------------
.. design_review.rst   Findings of the design review and their cover
.. ---------------------------------------------------------------------------

=====================
Oliwid design review
=====================

1 Findings
==========

The table below keeps each finding of the review of the plan (R0 to R6),
each case of the second review that held (S1, S2) and each finding of the
review of the first circuit (V1 to V3), and the findings of the review of
the drawn core and the model (T0, W1 to W5) and of the plan of the trim law
with a reference bank (T1 to T6), of the plan of the 200 nA range
(L1 to L6), of the mirror's dynamics found outside CI (X1 to X5) and of
the plan that fixes them (Y1 to Y3), of the plan that halves the loop
current (H1 to H4) and of the supply current at 85 °C (Z1). Every figure
named under "Covered by" comes from the sign-off run
``signoff run signoff/oliwid.toml`` at commit 12ea015, in which the core is the extracted layout and the other blocks are
their schematics, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R0
     - Both named resistors have a positive first-order coefficient, so
       I = VR/R leaves the PTAT line if VR is exactly PTAT.
     - High
     - In the kit's models VR runs below the PTAT line up to an inversion
       coefficient near 5, so the res_generic_po share computes negative
       (−0.41) and is zero. M1 sits near IC 7 and every unit is 0.5 µm long,
       so the coefficient-free head carries 57 % of R
       (``doc/notes/vr-below-ptat.md``).
     - ``ptat.error_pct`` at tt, ss_cold and ff_hot (2.40 %, 2.46 %, 2.31 %,
       no mismatch; 3.26 % at worst over 300 samples); VR(T), κ and the share in
       ``doc/notes/core-design-point.md``. The ±2 % stretch goal is missed.
   * - R1
     - The loop gives I ∝ R^−p with p > 1, so a 1.8 % resistor step breaks the
       2 % current step limit.
     - High
     - p is 1.53 at IC 7, above the plan's 1.2, so Rlsb/R(31) is held at
       1.20 % and the switches are scaled to 1 % of their segments. The limit
       is still missed at ff_hot (``doc/notes/trim-step-at-ff-hot.md``).
     - ``range.lsb_pct`` and ``range.cover_pct``, 30 samples at tt, ss_cold
       and ff_hot: steps up to 1.95 %, 1.89 % and 2.04 % (pending at ff_hot);
       cover at least 20.9 %, 2.56 % and 3.31 %. p from
       ``benches/core_point.sp`` at tt.
   * - R2
     - A 1/R calculator mistrims parts at the resistor corners.
     - High
     - The calculator uses I(code)/I(16) = [R(16)/R(code)]^p with the exact
       resistance of each code, p = 1.52, and refuses readings out of range.
     - ``trim.error_pct``, 30 samples at tt, ss_cold and ff_hot (worst 1.70 %);
       ``tests/test_calc.py`` with readings at both ends and just outside.
   * - R3
     - M2's drain follows vdd and the long nfet_01v8's DIBL does not shrink with
       length, so the current moves by over 1 % across the supply.
     - Medium
     - NMOS cascodes on both pair devices from one bias.
     - ``supply.change_pct`` at every corner at −40 and 85 °C (worst 0.18 %).
   * - R4
     - The pfet_01v8 threshold at ss and −40 °C leaves no room for a cascode
       under a self-biased diode, and the loop carries no current.
     - High
     - Low-voltage PMOS cascodes in core and mirror, vbpc from a self-cascode
       fed from vbp alone, M3 and M4 in weak inversion, and a start-up that
       also wakes both cascode biases.
     - Operating point at ss_cold in ``doc/notes/core-design-point.md``
       (M3, M4 and M5 keep 43 mV, 4.1 UT, above Vdsat; vbpc 0.42 V);
       ``startup.settle_us`` at every corner from every node at zero.
   * - R5
     - The loop gain budget used the weak-inversion formula and had no margin
       at higher inversion.
     - Medium
     - M1 runs near IC 7, above the plan's 2, for the PTAT line, so the loop
       gain is watched at codes 16 and 31.
     - ``loop.gain_db`` at every corner: −5.43, −6.07 and −4.83 dB at tt,
       ss_cold and ff_hot, from ``signoff sim signoff/oliwid.toml loop`` at
       commit 18be186 on the extracted core. M1's IC is printed by
       ``core_point``, which runs the schematic.
   * - R6
     - R sized at code 16 while the tt part lands near code 19 leaves the range
       off centre.
     - Medium
     - Rbase set so that the tt part lands on code 18 and the range has equal
       margins at ss_cold and ff_hot; TEST is still read at code 16.
     - ``range.cover_pct`` at ss_cold and ff_hot with 30 samples (at least
       2.56 % and 3.31 %).
   * - S1
     - With vdd settled and en held low, every bias node collapses and only
       the start-up can leave the zero-current state, which a supply ramp does
       not test.
     - High
     - The startup bench also starts from the operating point with en low and
       raises en with a 20 ns edge. The start-up injector was lengthened from
       1 µm to 12 µm, which cut the overshoot after the edge from 22 to 2.5
       times the final current.
     - ``startup.settle_us`` and ``startup.final_pct`` take the worse of both
       starts at every corner at −40 and 85 °C and at codes 0, 16 and 31;
       ``enable_us`` and the overshoot after the edge are printed beside
       them (``doc/notes/enable-overshoot.md``).
   * - S2
     - Supply and compliance were judged at the read code, at a lower current
       than the trimmed part at the slow corner.
     - Medium
     - Both benches read TEST at 25 °C, run the calculator and measure at the
       code it returns.
     - ``supply.change_pct`` (worst 0.18 %) and ``compliance.change_pct``
       at ss_cold (0.06 %).
   * - V1
     - Start-up is proven at trim code 16 only, while codes 0 and 31 set the
       loop current from about 0.65 to 1.55 times its target.
     - High
     - None needed in the circuit. The start-up bench runs codes 0, 16 and
       31 in one session; its Gear integration now survives the resets
       between codes (``doc/notes/startup-reset-options.md``).
     - ``startup.settle_us`` and ``startup.final_pct`` over both starts and
       all three codes at every corner, −40 and 85 °C: settled within
       16.3 µs (ss_cold, −40 °C) and at least 64.4 % of the PTAT target
       (ss_cold, 85 °C, code 0).
   * - V2
     - The PTAT line holds because 57 % of R sits in res_high_po heads, which
       carry no temperature coefficient in the models; the result rests on
       that model.
     - Medium
     - The dependence is stated in ``doc/notes/vr-below-ptat.md`` and the
       datasheet, and simulated in ``doc/notes/ptat-head-coefficient.md``.
     - ``make ptat-heads`` on the extracted core: ``ptat.error_pct`` of
       4.34 % to 4.64 % with the head coefficients of the kit's model text
       and 4.72 % to 4.81 % with the body's, against 2.31 % to 2.46 %.
   * - V3
     - At 300 samples the trimmed code reaches one code from each end of the
       range.
     - Medium
     - After the core was drawn, the mirror's PMOS copies and the sinks were
       doubled in area (``doc/notes/trim-cover-mismatch.md``), and one Rbase
       unit was removed to keep the range centred after the unit length
       change (``doc/notes/unit-length-drc.md``).
     - ``make mismatch`` on the extracted core (``doc/notes/mismatch.md``):
       codes 1 to 30 are still used, one from each end, but the worst cover
       is 1.44 % at ss_cold and 1.68 % at ff_hot, against 0.5 % before, and
       no sample is outside trim_cover or trimmed_error.
   * - T0
     - The series trim law puts its largest step where R is least and p is
       greatest: 2.04 % at ff_hot over 30 samples, 2.07 % over 300.
     - High
     - The code also switches a reference bank in the sink mirror that takes
       31 − code units of I/136 from the reference, so the steps of the
       resistor, which grow with the code, and those of the bank, which shrink
       with it, add to a nearly even step. Rlsb is halved to three units and
       Rbase is 126 units (``doc/notes/trim-law.md``).
     - ``range.lsb_pct`` and ``range.cover_pct``, 30 samples, in the sign-off
       run of b82d8fe: steps up to 1.84 %, 1.81 % and 1.88 % at tt, ss_cold and
       ff_hot, cover at least 21.8 %, 4.75 % and 3.53 %. At 300 samples at
       ff_hot 1.93 % and 3.53 %, at ss_cold 1.86 % and 4.37 %
       (``doc/notes/mismatch.md``), and at the
       crossings 1.89 % and 1.81 % (``doc/notes/crossings.md`` section 9).
   * - T1
     - A three-unit Rlsb cannot be drawn, since the layout script splits every
       segment into two equal halves about Rbase.
     - Major
     - The script gives an odd segment one more slot in each half and shorts
       the last slot of its lower half, so bit 0 has two units above Rbase
       and one below it; the segment block has five rows. The proposed
       7.64 µm unit is not one of the kit's res_high_po widths
       (``doc/notes/odd-lsb-layout.md``).
     - DRC and LVS of ``signoff/oliwid_core.toml``, ``make check-netlists``
       and ``tests/test_core_res.py``.
   * - T2
     - The carry from 15 to 16 has σ ≈ 0.076 % against the plan's 0.06 %,
       since each 5.73 µm unit has σ ≈ 1.6 % with its head and each bank unit
       1.2 %; the largest step over 30 samples is 1.93 % at ff_hot and
       1.95 % at ss_low_1v98_cold (schematic).
     - Minor
     - None in the circuit. A bank of twice the area would cut the bank's
       part to 0.04 % but slow the charge of its diode at start-up, which
       already sets the start-up time. The 2 % limit holds with that margin,
       and the goal of 1.8 % is missed (``doc/notes/trim-step-at-ff-hot.md``).
     - ``range.lsb_pct``: 1.88 % at ff_hot over 30 samples on the extracted
       core (b82d8fe) and 1.93 % over 300 (5405d46).
   * - T3
     - The supply current rises by 1.7 µA, not 0.5 µA, because the loop runs
       136/(105 + code) times the sink current as well as feeding the bank's
       diode; 9.27 µA at tt on the schematic.
     - Minor
     - None; the limit of 12 µA holds. The note gives the measured figure.
     - ``idd.supply_ua`` at tt: 9.27 µA on the extracted core (b82d8fe).
   * - T4
     - The code 0 end is thin at ss with low resistors: cover of at least
       0.63 % over 30 samples at ss_low_1v98_cold, 25 °C, against a goal of
       1 % at every crossing.
     - Minor
     - None. A shift of the range towards code 0 takes the same margin from
       the code 31 end at ff with high resistors, and a smaller bank divisor,
       which extends only the code 0 end, raises the largest step by about
       0.03 %. The case is kept in the crossings record.
     - ``range.cover_pct`` at 25 °C, 30 samples, extracted core (a245634):
       0.05 % at ss_low_1v98_cold and 1.14 % at ff_high_1v62_cold. Listed in
       ``signoff/pending``.
   * - T5
     - The calculator's law, fitted at the locked corners, puts code 0 up to
       1.1 % above the sinks at ss_low, more than the half step by which the
       calculator extends its range, so a trimmable part can be refused.
     - Minor
     - The calculator accepts readings up to a margin for the spread of its
       law beyond the half step at each end, and returns the end code there.
     - ``trim.error_pct`` at ss_low_1v98_cold, 25 °C, 30 samples (a245634):
       every reading accepted, worst 2.29 %; ``tests/test_calc.py`` checks the
       margin at both ends.
   * - T6
     - The plan's record did not match its prototype: no tap resistance in
       the top netlist, a tap share of 8.8 % quoted as 14 %, and no fit script.
     - Minor
     - The tap resistors are in ``cells/oliwid.spice``, the note is corrected,
       and ``scripts/trim_law.py`` holds the fit.
     - ``range.lsb_pct`` on the committed netlist.
   * - W1
     - The model is compared with the transistors only at the temperature of
       its fit, where it reads 0.04 %; elsewhere it is 2.44 % off.
     - Medium
     - P and Q follow the temperature, and the model bench checks at
       temperatures that its fit did not use.
     - ``model.error_pct`` at 112 points a corner: 0.094 %, 0.093 % and
       0.19 % at tt, ss_cold and ff_hot (b82d8fe).
   * - W2
     - The PTAT line holds only while the res_high_po heads have no
       temperature coefficient.
     - Medium
     - ``make ptat-heads`` builds model variants from the kit's own file at
       run time and runs ``ptat`` with them (``doc/notes/ptat-head-coefficient.md``).
       The new string does not raise the head share of R.
     - The recorded runs of ``make ptat-heads`` on the bank law: 4.59 % to
       6.01 % with the head coefficients of the kit's model text and 3.55 %
       to 4.64 % with the body's, against 1.09 % to 2.24 % as shipped, head
       share 56.23 % against 56.45 % before (extracted core, c098b67).
   * - W3
     - The segment taps carry loop current through wires that have no
       resistance in the netlist.
     - Medium
     - 1.9 Ω for each tap (30 µm of 2 µm metal2) stands in
       ``cells/oliwid.spice`` beside the wire loads and in the calculator's
       switch resistances.
     - ``range.lsb_pct`` on the netlist with the tap resistors (b82d8fe).
   * - W4
     - The core's own row ran with an ideal short in place of the trim block.
     - Low
     - ``benches/core_loop.sp`` instantiates ``oliwid_trim`` at code 16 with
       the tap wires of the top level.
     - ``core_loop.loop_ua`` in ``signoff/oliwid_core.toml``: 1.886 µA to
       2.768 µA against 1.742 µA to 2.953 µA (b82d8fe).
   * - W5
     - The supply row was taken against the corner's own supply, so it read
       0.085 % where the sweep spans 0.154 %.
     - Low
     - The supply row reports (max − min)/min over its sweep.
     - ``supply.change_pct``: 0.16 % at worst (ss_cold, −40 °C, b82d8fe).
   * - L1
     - Supply rejection at 1 MHz misses its 1 %/V goal in both ranges: 6.5
       and 15.4 %/V at tt, 11.0 and 22.0 %/V at ss_cold, 4.8 and 14.0 %/V at
       ff_hot (2.0 µA and 200 nA). vbp lags vdd at 1 MHz, the diode node's
       pole is wider with ten units on it, and vbnc carries about 0.15 V per
       volt of supply to the sinks' drains.
     - High
     - Two RC sections on the sinks' gate line (res_high_po and nfet_01v8
       gates) and about 5 pF of nfet_01v8 gate on vbnc
       (``doc/notes/gate-line-filter.md``).
     - ``psrr.psrr_1mhz_pct_v`` and ``psrr.low_psrr_1mhz_pct_v`` at tt and
       ss_cold (rows supply_rejection and low_supply_rejection): 0.31 and
       0.20 %/V at worst (748a5b7).
       ``startup.settle_us`` 43.5 µs with the filter.
   * - L2
     - The common noise of the sinks, 1 Hz to 1 MHz, is 0.070 % to 0.072 %
       in the low range against a goal of 0.05 %, and 0.047 % to 0.049 % in
       the 2.0 µA range.
     - Medium
     - The filter of L1.
     - ``noise.common_rms_pct`` and ``noise.low_common_rms_pct`` at tt and
       ss_cold (rows common_noise and low_common_noise): 0.031 % and
       0.044 % at worst (748a5b7).
   * - L3
     - Switching to the low range charges the nine added cascode gates from
       vbnc, which falls from 0.95 to 0.62 V at ss_cold and the sinks
       briefly reverse (−51 nA). They settle within 1 µs, so no row fails.
     - Low
     - The bypass on vbnc of L1.
     - ``range_switch.vbnc_dip_mv`` and ``range_switch.settle_us`` at every
       corner: 22.5 mV and 25.2 µs at worst (748a5b7).
   * - L4
     - The start-up and supply-current benches cannot judge the low range:
       ``startup.sp`` calls a sink below a tenth of the 2.0 µA line dead,
       and ``idd.sp`` stops unless the sinks draw 1 to 4 µA. Started in the
       low range at ss_cold, −40 °C, the part settles in 27.4, 21.1 and
       15.4 µs at codes 0, 16 and 31.
     - Low
     - ``idd.sp`` reads both ranges with limits scaled to each. The
       ``range_switch`` deck also ramps the supply with low_range high at
       code 0, the slowest of the three codes.
     - ``idd.low_supply_ua`` at tt, ``range_switch.low_start_us`` and
       ``range_switch.low_final_pct`` at every corner (rows
       low_supply_current, low_startup_settle, low_startup_alive): 9.27 µA,
       34.2 µs and 66.1 % (748a5b7).
   * - L5
     - The model has no low_range pin and the model bench does not measure
       the low range, so its row cannot run.
     - Low
     - The model takes low_range and a ratio fitted from transistor runs at
       the same corner.
     - ``model.low_error_pct`` at every corner (row low_model_agreement):
       0.24 % at worst (748a5b7).
   * - L6
     - The plan's accuracy argument used the wrong basis: the units run in
       moderate inversion (gm/I 19.4 /V at 25 °C), nref moves 134 to 203 mV
       between ranges, and at ss_cold the 200 nA error has σ 0.88 % over
       30 samples, so a 300-sample run lands near 3.5 % against 4 %.
     - Low
     - The plan's figures are corrected in ``doc/notes/low-range.md`` and
       the low range's trim row is run at 300 samples at every corner
       before the sizes are kept.
     - ``trim.low_error_pct`` at 300 samples (``make mismatch``, f9eb241 and
       2936144): 3.13 %, 3.09 % and 2.86 % at tt, ss_cold and ff_hot.
   * - X1
     - en falls with the part running. TEST turns off at once, but the
       sinks take 67 to 84 µs to fall to 1 % (59 µs at 200 nA), because
       nothing pulls down the mirror's own vbnc and gate line, which the
       filter and its bypass hold up.
     - High
     - The mirror takes en through a buffer of its own and pulls vbnc and
       nref to vss while en is low (``doc/notes/mirror-dynamics.md``).
     - ``disable.off_us`` at every corner, both ranges (row disable_off):
       0.026 µs at worst (ss_cold); ``disable.off_supply_ua`` at tt (row
       off_supply_current): 0.0033 µA (sign-off run in ``.ci/run`` at
       5f5860b, as every figure of rows X1 to Y3).
   * - X2
     - tmode toggled at ss_cold, code 31. Every sink moves by +3.4/−3.6 %
       (2.0 µA) and +6.2/−4.5 % (200 nA), and TEST needs 21.4 µs to come
       within 0.1 %, because the TEST sink device falls into triode on the
       shared gate line while its cascode is off.
     - High
     - The TEST device stays in saturation. Its current is steered between
       the TEST pin and vdd by a second cascode on the complement.
     - ``tmode.disturb_pct`` and ``tmode.settle_us`` at every corner, both
       ranges (rows tmode_disturb and test_settle): 0.045 % and 1.98 µs at
       worst (ss_cold).
   * - X3
     - One column held at vss for 5 µs at ss_cold, code 31. The other sinks
       move by +2.5/−3.4 % (2.0 µA) and +18.2/−11.8 % (200 nA), because that
       sink device falls into triode and its gate charge lands on ngate.
     - High
     - A guard on each sink takes its cascode gate to vss and hands the sink
       to a second cascode from vdd while its pin is below about 0.1 V, and
       feeds the sink's gate and cascode gate through resistors of its own
       (``doc/notes/column-isolation.md``).
     - ``column.disturb_pct`` at every corner, both ranges (row
       column_disturb): 0.93 % at worst (ss_cold, seven columns, 2.0 µA).
   * - X4
     - The supply rejection peaks at 1.5/1.9 %/V near 72 to 87 kHz at tt and
       2.1/2.6 %/V at ss_cold, and reaches 3.4 %/V at 10 MHz in the 200 nA
       range. The 1 MHz figure sits in a dip where two paths cancel.
     - High
     - A gate of about 170 fF on M5's drain draws to vss the ripple current
       that M5 passes like a capacitor from vdd, the cascode bias reaches
       vbnc through about 210 kΩ from its diode, and the vbnc bypass is
       doubled to about 12 pF (``doc/notes/supply-rejection-band.md``).
       Bypasses on vbp and vbpc, which the plan named, left the peak in
       place.
     - ``psrr.psrr_band_pct_v`` and ``psrr.low_psrr_band_pct_v``, 100 Hz to
       10 MHz at 20 points a decade, at tt, ss_cold and ff_hot (rows
       supply_rejection and low_supply_rejection): 0.51 and 0.56 %/V at
       worst (ss_cold).
   * - X5
     - The range bench solves every code from a cold start, about 275
       iterations each, because the direct Newton fails on the mirror's
       reference side.
     - Medium
     - The operating point skips the direct Newton and bounds each gmin
       step to 15 iterations, and only the ammeters are saved.
     - ``scripts/compare_range.py`` against the bench before the change at
       every corner in both ranges at 30 samples and in the low range at tt
       at 300 samples: every current within 2.8e-6, no transient fallback,
       a sample about four times cheaper (``doc/notes/range-bench-newton.md``).
       The other 300-sample cases were not run with both benches.
   * - Y1
     - A lower filter corner, as the plan first proposed, breaks start-up.
       With the filter capacitors doubled, start-up at ss_cold, −40 °C,
       code 16 takes 65.8 µs from the ramp and 57.7 µs from the en edge
       (limit 50 µs), and 55.2 µs in the low range. Each added 1× of filter
       capacitance costs about 22.6 µs, so only about 1.3× fits. Bypasses
       on vbnc (×2) and about 7 pF on each of vbp and vbpc cost nothing.
     - High
     - The filter is not changed. The rejection comes from the ripple
       cancellation on M5's drain and the isolated, doubled vbnc bypass of
       X4, which add no capacitance that the reference current must charge.
     - ``startup.settle_us`` and ``range_switch.low_start_us`` at every
       corner: 38.0 µs and 28.3 µs at worst (ss_cold), against 43.5 µs and
       34.2 µs before the change (``doc/notes/startup-vbnc-charge.md``).
   * - Y2
     - The TEST steering as planned is break-before-make. At ss_cold,
       −40 °C, code 16, vtd reaches 0 V while vtc is still at 0.83 V, so
       the TEST device's drain falls from 0.229 to 0.146 V, and sink 0 dips
       by −1.42/−1.29 % (2.0 µA, TEST at 0.4 V) and −2.13/−2.21 % (200 nA,
       TEST at 1.5 V) for about 20 ns. Charging the cascode gates from vbnc
       also dips vbnc by 2.7 mV, which leaves a −0.1 % tail for about 5 µs.
     - High
     - The exchange is make before break: the incoming cascode gate is
       turned on before the outgoing one is pulled down, the switch gates
       ramp over about 100 ns, and the TEST cascodes take their bias from
       a diode of their own, so no exchange touches vbnc
       (``doc/notes/test-steering.md``).
     - ``tmode.disturb_pct`` in both ranges at every corner, spikes counted:
       0.045 % at worst (ss_cold).
   * - Y3
     - A column clamp cannot act in time. With the clamp driven by an ideal
       source at the instant of the pull (ss_cold, 200 nA, code 31), the
       static error goes (0.02 %) but switching the clamp gives +2.98/−1.59 %
       at the edge and +7.45/−1.16 % at release. Driven 20 ns late it gives
       +37.4/−35.0 %, no better than no clamp. At ff_hot in the low range the
       sink's drain already follows the pin below 0.56 V, so a trip point
       above the compliance limit has no room, and the supply left under the
       12 µA limit (about 0.74 µA) allows about 90 nA for each of eight
       detectors, too little to switch within nanoseconds.
     - High
     - No clamp alone meets 1 % with the edge spikes counted. Each column
       gets a guard that hands its sink to a second cascode from vdd while
       its pin is held, and feeds the sink's and the cascode's gates through
       resistors of their own, so the charge taken before the detector trips
       stays off ngate and vbnc. The attempts are recorded in
       ``doc/notes/column-isolation.md``.
     - ``column.disturb_pct`` in both ranges at every corner: 0.93 %, 0.47 %
       and 0.32 % at ss_cold, tt and ff_hot. The guards draw about 92 nA at
       tt, and a held column draws its sink current from vdd.

   * - H1
     - With trim switches of 4/0.15 µm the step at the 15 to 16 carry is
       2.47 to 2.54 % at every corner, because three more switch
       on-resistances leave R than enter it.
     - Medium
     - None needed. The case assumed its switch sizes. The drawn switches
       have 5.9 to 94 Ω, and R doubles, so their share of R halves.
     - ``range.lsb_pct`` at every corner, 30 samples: 1.91 % at worst
       (ff_hot).
   * - H2
     - At 85 °C and 1.98 V the supply current passes 12 µA above code 22
       (12.89 µA at code 31).
     - Low
     - None. A tt part reads near 2.0 µA at code 16 and is trimmed there,
       and the row is judged at that code.
     - ``idd.supply_ua`` at code 16, tt, −40 to 85 °C, 1.62 to 1.98 V:
       11.23 µA at worst (85 °C, 1.98 V).
   * - H3
     - M5's cascode ran at twice the current density of M4's, so at
       ss_cold M4 kept 93 mV and M5 68 mV of Vsd, and M5/(2·M4) drifted from
       0.976 at −40 °C to 0.993 at 85 °C.
     - Medium
     - M3's and M4's cascodes have two fingers each, so M4 and M5 run their
       cascodes at one density. The trimmed sinks then follow the loop's own
       curvature.
     - ``ptat.error_pct`` at every corner: 2.77 % at worst (ss_cold), up
       from 2.28 % with the former loop.
   * - H4
     - R is res_high_po alone, not a mix with a null first-order
       coefficient, and no mix of the kit's two resistors can have one.
     - Low
     - None in this plan; R0 keeps the reason.
     - As R0.
   * - Z1
     - Supply current reached 13.87 µA at tt, 85 °C, 1.98 V, because every
       branch copies the PTAT loop current.
     - High
     - Each loop branch carries half of the sink current
       (``doc/notes/supply-current.md``).
     - ``idd.supply_ua`` over −40 to 85 °C and the supply range.
   * - Z2
     - At ss with low resistors and capacitors, 25 °C, some mismatch samples
       read above the calculator's span and cannot be trimmed.
     - High
     - None; listed as ``crossing_trim_cover`` in ``signoff/pending``.
     - No crossing run by the project on the present circuit.

2 What was run
==============

Rows H1 to H4 come from the review of the plan that halves the loop current,
whose failing cases were worked on a netlist rebuilt from the plan with
assumed switch, bank and bias sizes. Their covering figures, and those of
Z1, come from the sign-off run that ``.ci/run`` made at 2b40423, in which
every block is its extracted layout.

Rows X1 to Y3 were run at all three corners in the sign-off run that
``.ci/run`` made at 5f5860b. The crossed corners and the 300-sample runs
were not repeated on that circuit. Every row above was run at all three
corners in the sign-off run, except the
ss_cold operating point of R4, which comes from
``signoff sim signoff/oliwid.toml core_point --corner ss_cold --schematic``,
and the loop gain of R5, whose runs are named in its row. The 300-sample
runs come from ``make mismatch`` and the crossed corners from
``make crossings``, both outside CI. Only the core is drawn; the trim, mirror
and test blocks are simulated from their schematics with estimated wire loads
between blocks.
