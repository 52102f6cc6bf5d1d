# Flow: full adder cells on the critical paths

The first routed run of the logic missed setup at the slow Liberty corner (ss_100C_1v60, 5% derate) by 2.53 ns, and 26 endpoints failed. Two groups of paths missed. The word compare (`alignment.bit_slip` through the bit-slip shifter and the error count into `alignment.errors`) missed by up to 2.53 ns, and the run tracker of the strobe training (`alignment.pass` through the run width and its comparison into `strobe.tracker.best_width`, `strobe.tracker.found` and eight unnamed registers behind the same logic) by up to 0.18 ns.

Both paths ran through ripple chains of the kit's `fa_2` and `ha_4` cells, about 1 ns a stage at slow. The platform maps every adder to these cells in Yosys (its `ADDER_MAP_FILE`), and ABC then treats them as fixed cells and can't restructure the chains for delay. Repair after placement only resized them.

The flow now sets `ADDER_MAP_FILE` empty, so the adders reach ABC as gates. At synthesis, timed at slow without wires, the word compare went from -3.96 to -0.98 ns and the run tracker from -1.36 to +0.57 ns, for 3,076 cells against 2,834. In the routed run of the same RTL only the word compare still missed, by 0.90 ns. The two-cycle word compare of commit 529af44 removed that path, and the flow now meets every row (Slice logic, Physical flow).
