# Lane eye search on the long route

The typical lane with the rebuilt 0.7 m channel stopped after its training deck with "the data eye at
the receiver pad is closed, so no strobe phase is defined". The calibration, receive levels, Vref code
and strobe code were found as before, and the training deck ran to its end.

## Cause

The lane testbench looks for the bit window with the widest opening at the reader's pad at delays of
0 to 4 ns after launch at the writer's pad. That covered the 100 mm channel (615 ps). The 0.7 m route
delays the eye centre by 4.70 ns, so every delay searched compared each received bit with its
neighbour, and the best opening was -440 mV. Searching the same training waveform up to 5.2 ns over
its first 22 PRBS bits gives 4.70 ns and 328 mV.

The training deck also stops 4 ns after its last bit is launched, before that bit reaches the
reader, and the PRBS deck stops 8 ns after its last bit, which leaves about 3.3 ns for the
deserializer's last word where it had 7.4 ns.

## Fix (open)

The lane testbench (`model/lane_bench.py`) needs three changes, which are not made here:

| Place | Now | Needed |
|---|---|---|
| delays searched in `eye_centre` | 0 to 4 ns | 0 to 8 ns, or up to the channel's delay plus 2 ns |
| `after` of the training deck | 4 ns | at least 6 ns (the route's delay plus two bits) |
| `after` of the PRBS deck | 8 ns | 12 ns |

The longer decks add 6 to 9 ns of transient in all, one to two CPU minutes at typical.

A typical lane run with these changes applied in memory, outside `signoff`, compared 136 bits with no
error (the note "Channels from physical parameters" gives its figures). The change to the testbench
itself is still open.
