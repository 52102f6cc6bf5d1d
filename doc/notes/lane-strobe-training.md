# Lane strobe training run

The strobe code picked from static runs of the strobe path (DQS input crossing to clk_t at one code,
8 ns strobe period) put both sampling clocks about 190 ps early in the typical lane. The DQS pair
reaches the receiver pad about 0.17 UI ahead of the data transitions, and the line's delay with an
800 MHz strobe differs from its delay with a slow one.

The lane testbench now runs a short lane first (two preamble words, three PRBS7 words and a tail,
36 ns) and measures the rising edges of clk_t and clk_c against the centre of the data eye at the
receiver pad, the delay with the widest opening over those 24 bits. It moves the code by the mean of
the two errors.

A move by the average step (11.8 ps a code at typical) from code 50 to 66 crossed a coarse boundary
whose step is 83 ps, and the full lane then sampled about 60 ps after the eye centre, with 190.8 mV
of height against 222.9 mV at the best instant. The move is now made on static delays measured at
the candidate codes, which chose code 64, and the typical lane gave 210.0 mV with 0 errors in 134
bits. The boundary steps leave the strobe about one coarse step from the centre at worst until the
delay line's boundaries are mended.

At slow the training run found clk_t 198 ps and clk_c 96 ps early, so the two clocks are about
100 ps away from half a strobe period apart, and a single code cannot centre both. The lane at the
trained code 31 made 1 error in 134 bits with 101.2 mV at the strobe instants. The duty of the
delayed strobe at slow has to be mended in the delay line before the slow lane can close.
