# Gate stubs of the 0.5 µm devices in the column guard

Failure. The first drawing of `oliwid_mirror_guard` broke Magic's metal2
spacing rule (met2.2) at the detector (1/0.5) and at the steering switch
(0.42/0.5).

Cause. The shared helpers of `layout/oliwid_lib.tcl` move the end contact
stubs of a device outward only for gates shorter than 0.5 µm. At 0.5 µm the
gate stub lies 0.395 µm from each contact stub, and with stubs of 0.26 µm
the gap is 0.135 µm, under the 0.14 µm that metal2 needs. No device of the
core has a 0.5 µm gate.

Fix. While `layout/oliwid_mirror_guard.tcl` draws its two cells, the jog
also covers gates of 0.5 µm, and the helpers' own rule is put back when the
script ends, so every other block draws as before. Both parts then pass DRC
and LVS alone (`signoff run --only drc,lvs` on a throwaway configuration
under `build/runs/guard`), as do eight guards and the bias abutted in one
row.
