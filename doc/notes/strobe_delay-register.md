# Strobe delay: code register and select timing

The code register first used weak keepers of L = 1 um. The slave could not be written from 0 to 1 through its PMOS-weak pass gate, so every register bit stuck at 1 after its first rise and the sweep froze at code 4. With the Gray conversion in front, the master node then reached only 0.9 V, because an NMOS pass gate stops near VDD minus a threshold and the keeper pulled against the rest of the path. Keepers of 0.42/4 and wider Gray pass gates fixed both.

The register clock is taken at the select output rather than at out_t. A tap change is clean only while the old tap and its neighbour agree, which is a window from one tap delay to half a period after the edge passes the old tap. Clocking from out_t put the change 450 to 600 ps after that edge at slow, at the end of the window, and clocking from the select output moves it to about a quarter period.

The first full sweep at typical still shows a fault at tap changes. Fine steps are even (about 9.7 ps), but the first code of most coarse groups measures off by 20 to 100 ps (code 8 reads like code 16), and one output pulse of 285 ps appears, so the select still switches inside the window at some taps or the measured edge is caught in the change. Coarse steps also differ from tap to tap (36 to 50 ps at the group boundaries against about 87 ps for a tap), which points at the pass-gate tree's leaf loads. Both need a tap-by-tap look at the select timing before the line can be trusted.

## Status

This register and its pulse were replaced when the line was rebuilt (Strobe delay line). The new register resets open, so a code can always be loaded, and its remaining timing fault is described in Strobe delay: register writes a period late at slow.
