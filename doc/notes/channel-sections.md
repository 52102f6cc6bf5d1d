# Channel section count and simulation cost

The earlier 100 mm ladder had 20 pi sections on the long channel and 8 on the short one, each with
three skin and three dielectric branches. A 30-section version cost 29 to 34 CPU seconds for a 130 ns
transient of all five lines (5 ps step, 50 ps edges), and about a third of that went to storing every
node vector (500 MB), so a deck that includes a channel must `save` only the nodes it needs.

A ladder of the 0.7 m route at the same section length would have needed about 140 sections. The
rebuilt channels therefore carry the route's delay in one T line and its loss in a few
constant-resistance sections, and keep lumped LC sections only where the lines are coupled (16 on
the long channel, 7 on the short one, 19 ps each). The coupled sections first covered a seventh of the
route in steps of 38 ps, and their dispersion then put up to 0.05 of error into the long channel's
S21 below 4 GHz (0.11 on the short one). With a fourteenth of the route in steps of 19 ps, the
netlist is within 0.009 of the line below 4 GHz (0.017 on the short one). The cost of the rebuilt channels is
given in the note "Channels from physical parameters".
