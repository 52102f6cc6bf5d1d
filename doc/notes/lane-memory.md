# Lane: memory of six lane decks at once

A lane deck holds about 4.1 GB while it runs (3.89 GB peak resident in `/usr/bin/time` around `signoff sim signoff/cedova.toml lane_short` at each corner, 4.12 GB read from `ps` during the transient of the long lane). Almost all of it is the kit's model cards, which ngspice copies into every MOSFET instance, so it grows with the lane's 4284 MOSFETs and not with the length of the run. The machine has 24 GB and no swap.

With the short-channel lane, `signoff run` has six lane decks to run, and it starts benches in the order of the configuration on as many cores as it has, with no regard to memory. Six lane decks at once need about 25 GB. A run of seven lanes from several worktrees at once lost one slow lane to the kernel's out-of-memory killer.

## Fix

A lane deck first takes one of three slot files in `$TMPDIR/cedova_lane_slots` with an exclusive `flock`, and waits while all three are held (`spice.lane_slot`). Three decks take about 12.6 GB, which leaves room for five block benches beside them, the largest of which (the model's strobe deck, two lines with their slicers and deserializer) holds 1.7 GB. The slots are machine-wide, so lanes started from several clones share them too. The lane bench now runs the short channel after the long one, on the same run of the model's block decks, so each corner holds one slot at a time and the three corners never wait for one (doc/notes/ci-time-limit.md).

The cost is time. Six lane transients of 23 to 28 minutes run in two waves, whether on three slots or on four, so the lane rows need about an hour of wall time on their own, which is recorded under `ci_time` in `signoff/pending`.
