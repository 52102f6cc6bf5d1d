# Logic: offset trim count within 16 word clocks

A first cut of `offset_trim` held each code for three word clocks under `rx_reset` and judged the count in a state of its own after the eighth word. Worked through the receive path, a release on a clock edge gives the first raw word 5 word clocks later: about 7 ns to the first `rx_clk` (three strobe cycles to the first capture, two more to `rx_clk`, 300 ps in the deserializer), two `clk200` edges through the FIFO's Gray pointer, one to the read, two bytes for a word and one edge into the word clock. With 8 words that makes 3 + 5 + 7 + 1 = 16 clocks a code before the next code could be applied, with no room for a strobe phase that puts `rx_clk` just after a `clk200` edge.

The trim now judges each slicer on the clock edge that brings the eighth word, from the sum with that word added, raises `rx_reset` on the same edge and applies the next codes there. The codes stand two clocks under reset before the release, and the trim pins follow the trial codes a clock later, so each code reaches its slicer 10 ns before the release. In the logic bench the longest code took 14 word clocks from one release to the next, at each corner file, on both channels and at eight phases of the loopback strobe across a strobe period, 2 clocks inside the budget. A count that has not received its eighth word 16 clocks after its codes were applied ends the trim with the middle codes and `silent`, as `trim_without_strobe` shows.
