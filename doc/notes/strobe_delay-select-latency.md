# Strobe delay: select latency and register timing

The line is 32 taps of two inverters (0.42/1.0), a 32:1 transmission-gate select whose leaves follow the Gray code of code7..code3, two fine nodes of opposite polarity with seven PMOS-gate loads each, and complementary output drivers. The code is held in pulsed latches, opened once a period from the fall of fine1 to the rise of out_c. Each coarse step then changes exactly one select level, between two adjacent taps, and the change is clean while those two taps agree. That window runs from one tap delay plus the select's own delay after an edge passes the old tap to half a period after it.

The first pulsed latch did not write. The storage node was charged through the Gray gate and the latch's input gate against a 0.42/1 keeper, and it reached only 1.1 V before the pulse closed, so every register kept its power-up state. An input gate of 0.84/2 and a keeper of L = 2 um fixed the write.

The select is too slow for the window. With minimum taps driving three levels of small gates, a group inverter and two further levels, an edge takes about 330 ps from the tap to the select output at typical, and the pulse opens about 200 ps after that. The Gray register therefore changes the select more than half a period after the edge it was timed from, and the first code of a coarse group is measured with the new fine load on the old tap for one edge. Larger gates in the upper levels made no difference, because the minimum tap then drives their junctions. The latency has to come down to about 270 ps at typical (400 ps at slow) from the tap to the select lines before the register timing can be safe at every corner. A restoring inverter after every second level, or a pulse taken from the group outputs rather than from fine1, are the next things to try.

A tap of two inverters cannot reach 40 ps at fast in this process. The inverter table gives about 23 ps for one inverter at fan-out one at fast (32 ps at typical, 43 ps at slow), and a tap measures 69 ps at typical with its select leaf. The range is therefore large (over 2 ns at typical), and the step at slow depends on how closely the fine loads follow the tap delay.

## Status

The line has since been rebuilt with balanced taps, leaf inverters and a flip-flop register (Strobe delay line). Its select latency is still too long at slow, where the register now writes one strobe period after the edge (Strobe delay: register writes a period late at slow).
