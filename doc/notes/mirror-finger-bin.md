# The drawn mirror fingers and the schematic copies disagreed

Cause. M3 and M4 were single 200 µm pfets in the schematic and are drawn as
25 µm fingers. The model bin follows the finger width, so the extracted core's
M4 and the schematic's copy M5 in the mirror (still one 200 µm device) no
longer matched. With the core extracted and the other blocks on the
schematic, `signoff sim signoff/oliwid.toml trim --corner tt --samples 0`
read TEST at 1.8694 µA, 3.4 % below the schematic's 1.9348 µA, and at
ss_cold one of 30 samples read below the calculator's range. The core alone
(`benches/core_loop.sp`) gave the same loop current both ways, since M3 and
M4 moved together.

Fix. Every pfet of the loop and its copies is written as the fingers that are
drawn: M3, M4 and M5 as 25 µm fingers of 3 µm, xmb1 and xm6 likewise, and
the cascodes M3c, M4c and M5c as four fingers of 10 µm. The same run then
reads 1.9348 µA on the extracted core and on the schematic.
