# A reset undid the bench's temperature

Cause. The trimmed benches read TEST at 25 °C before they measure at the
corner's temperature. The first version set the temperature and then called
`reset` to apply the read code, and `reset` restores the deck's own `.temp`.
In `signoff sim signoff/oliwid.toml supply --corner tt` the −40 °C point was
read at −40 °C, so the calculator chose code 31 for a part that needs code 19,
and the log showed one temperature only.

Fix. Every `reset` in `benches/trimmed.py` is followed by its own
`set temp`. The same run now reads at 25 °C and chooses code 19, and the log
shows both temperatures.
