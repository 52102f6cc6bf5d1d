# Deserializer: capture edge against the odd chain

The word register loads once per word on a gated clk_t edge, and the odd bits shift along their chain on clk_t as well, so the register reads a chain that is changing on the same edge. Capturing the whole odd chain on that edge would also take the word one odd bit late, leaving d0 on an odd bit. The register therefore takes the newest odd bit straight from the odd slicer, the odd chain has three stages, and the chain's clock passes through a copy of the capture clock gate (a three-input NAND and an inverter), so that neither clock runs ahead of the other by more than a fraction of a flip-flop's clock-to-output delay. The capture gate's inverter is sized for its eight flip-flops so that it is not the later of the two.
