# Odd segment in the drawn string

Failure. With Rlsb at three units the layout script stopped at once, since it
splits every segment into an upper half and a turned lower half of equal
unit counts, and bit 0 has three units. Once the split allowed an odd count,
it stopped again with more than three terminals in one column of the segment
block, where bit 1 and bit 0 both ended.

Cause. The script was written for six units a LSB, where every segment is
even and the short segments fall in different columns of a six-row block.

Fix. An odd segment gets one more slot in each half, and the last slot of its
lower half is shorted by metal1, so bit 0 has two units above Rbase and one
below it. LVS drops the shorted unit. The block has five rows, which leaves at
most three terminals in a column. DRC and LVS pass
(`signoff run signoff/oliwid_core.toml --only drc,lvs`), and the core is
34 772 µm² against 41 389 µm² with six units a LSB.
