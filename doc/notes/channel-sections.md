# Channel section count and simulation cost

A 30-section long channel with four skin and four dielectric branches per section cost 29 to 34 CPU seconds for a 130 ns transient of all five lines (5 ps step, 50 ps edges). About a third of that went to storing every node vector (500 MB), so a deck that includes the channel must `save` only the nodes it needs.

The long channel now has 20 sections (31 ps each, ladder cutoff 10.4 GHz) and the short channel 8 sections (28 ps, 11.4 GHz), with three skin and three dielectric branches. The long channel's 130 ns transient costs 12 to 15 CPU seconds on a loaded host, and the short channel's 4 to 6 seconds.

The coarser ladder slows near its cutoff, and the longer dwell adds loss. Against the continuous line the long ladder loses 0.05 dB more at 800 MHz, 0.23 dB at 1.6 GHz, 1.1 dB at 3 GHz and 5.2 dB at 5 GHz (short ladder: 0.02, 0.07, 0.35 and 1.5 dB). Its pulse response peaks 2.1% below the line's (short 1.1%). Use `s21_ladder` rather than `s21` where a result must match a transistor simulation through the channel.
