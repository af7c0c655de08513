# Overshoot of the sinks when en rises

Cause. The start-up injector was a 0.42/1 µm NMOS. When en rose with the
supply already up and every bias node collapsed, it pulled vbp far below its
settled level, and each sink then drew up to 22 times its final current for
about 1.4 µs at −40 °C (`signoff sim signoff/oliwid.toml startup`, enable
step, schematic, 21 times at tt and 22 times at ff_hot). No row limits it, but every column line would see it.

Fix. The injector is 0.42/12 µm. In the sign-off run of `.ci/run` the largest
overshoot after the en edge is 2.5 times the final current (ff_hot, −40 °C),
and the enable settles in 2.3 µs to 3.9 µs at every corner.

The start-up bench now runs at codes 0, 16 and 31. In
`signoff sim signoff/oliwid.toml startup --corner ff_hot` (schematic) the
largest overshoot is 3.1 times the final current, at code 0 and −40 °C,
where the loop current is lowest and the injector's pull is the same. Code 16
gives 2.5 and code 31 gives 2.0 at that point.

The gate line filter of the sinks (`gate-line-filter.md`) removes the
overshoot at the pins. The core is unchanged, but the sinks' gates now follow
the reference diode through two RC sections, and the start-up bench reads a peak
equal to the final current at every corner and crossing (f9eb241,
`crossings.md` section 10).
