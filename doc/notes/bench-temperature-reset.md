# A reset undid the bench's temperature

Cause. The trimmed benches read TEST at 25 °C before they measure at the
corner's temperature. The first version set the temperature and then called
`reset` to apply the read code, and `reset` restores the deck's own `.temp`.
At a −40 °C point the part was read at −40 °C, so the calculator chose code 31
for a part that needs code 19.

Fix. Every `reset` in `benches/trimmed.py` is followed by its own
`set temp`, and the log of each run shows the temperatures used.
