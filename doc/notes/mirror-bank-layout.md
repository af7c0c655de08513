# Layout of the mirror's reference bank

The bank part (`layout/oliwid_mirror_bank.tcl`, cell oliwid_mirror_bank) is
one row of 69 slots at a pitch of 2 µm: the 34 diode units, the 31 bank units
and two dummies at each end. Each unit is one 1 µm wide diffusion under four
10 µm gates, joined by a poly spine, with contacts at the drain and the
source only, so LVS sees four series devices a unit. The row is mirrored
about its centre slot, which holds the unit of k0, so the diode and every
group have the row's centre as their centroid, and the row's one height
takes the vertical gradient out of every ratio. Seven runs of 9 to 11 slots
lie between p-tap strips, which keeps every diffusion within 11 µm of a tap.
The cell is 146.58 × 51.10 µm (7490 µm²).

The check of the part alone (`signoff extract` and `signoff run` of a
configuration outside the project that lists only the bank) gave an LVS match
and no DRC error in KLayout or Magic.

## 1 Contact heads failed li.5

Cause. The local interconnect over each diffusion contact had exactly the
contact's width, and at the source it ended flush with the contact, so it
lacked the 0.08 µm enclosure in one direction that li.5 asks for (260
errors in Magic's rules).

Fix. The local interconnect over every diffusion contact is 0.08 µm wider on
each side. It stays 0.19 µm from the gate contact's.

## 2 Notches between via pads on a track

Cause. The metal2 tracks were 0.3 µm wide, narrower than the pads of via1
and via2, which reach 0.18 and 0.19 µm from a track's centre. Where a stub's
via1 and a port's via2 stood side by side, the two pads left a notch under
0.14 µm (met2.2, six errors).

Fix. The tracks are 0.4 µm wide and cover every pad.
