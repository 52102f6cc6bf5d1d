# Lane: Vref DAC started from its operating point

The lane starts from zero (`uic`) with its supplies ramping in 1 ns, because the operating point of two slices takes longer than the whole transient. The reader's Vref DAC is the exception. It starts at its own operating point for the corner and the trained code, with its supply and code inputs already at their levels, so Vref sits at the DAC level from the first time point and no testbench element touches the DAC.

## Cause

During the supply ramp the select decoder's NAND outputs follow the supply and stay low, so every PMOS select of both mux levels conducts. The decoupling capacitor's charge then spreads into the ladder and the select wells, and the DAC needs 40 to 100 ns to recover (Lane: Vref droop at the start of the run). The lane used to hide this by holding Vref from a testbench source through a 10 ohm switch until the reset release, which put an ideal source and an ideal switch on the IP's analog node.

## Start

Before the lane, the bench runs an operating point of the DAC alone at the corner and code (`vref_start.sp` in the run folder) and writes every node it prints as `.ic` on the reader's DAC, about 430 nodes in all:

- the 64 ladder taps and the nodes between the ladder units above and below them
- the eight group mux outputs and Vref with its decoupling capacitor
- the eight tap and eight group select lines, the six select complements and the NAND stack nodes

The bench stops when that operating point's Vref is more than 1 mV from the level that the model's DAC table gives for the code. The nodes inside the kit's MOSFET model (the body resistor network) take no initial condition. Vref shows no step from them at the start of the lane (0.3 to 0.7 mV above the DAC level after 10 ps).

The reader's receive supply (b_vdd_rx, which also supplies the slicers and the deserializer) is a constant source from t = 0 with its `.ic` at VDD. The reader's six Vref code inputs come from a source of their own through 50 ohm, at their levels from t = 0. The decoder therefore holds its state from the first time point. Every other supply still ramps in 1 ns, and the deserializer is held in reset by rx_reset from t = 0 until the release. No source or switch of the testbench connects to a node inside the lane.

## Figures

At each corner Vref starts at the DAC level of vref_code 35. It rises by up to 7.9, 6.6 and 9.7 mV (typical, slow, fast) in the first 5 ns, while the slicers power up and the strobe flush clocks them, and is back within 1.8 mV of the DAC level at the reset release, about 14 ns. Over the compared bits each slicer decision kicks Vref down by 3 to 5 mV for about 150 ps, and it recovers before the next strobe edge. The largest departure below is that kick. At the 128 strobe rises inside the compared bits Vref is within -0.3 to +1.4 mV of the DAC level at every corner.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| DAC level of the trained code (V) | 1.3839 | 1.3148 | 1.4531 |
| mean Vref over the compared bits (V) | 1.3834 | 1.3151 | 1.4524 |
| largest departure from the DAC level (mV) | 3.3 | 1.4 | 4.7 |
| same, with Vref held by a switch until the release (mV) | 4.0 | 3.5 | 5.1 |
| PRBS7 errors / bits | 0 / 128 | 0 / 128 | 0 / 128 |
| eye height at the strobe instants (mV) | 227.9 | 208.1 | 235.7 |
| eye width at the mean Vref (UI) | 0.538 | 0.539 | 0.555 |
| model eye height / width error (%) | 6.31 / 8.93 | 8.63 / 9.50 | 6.09 / 5.48 |
| energy per data bit (pJ) | 20.543 | 19.842 | 21.485 |

Errors, eye height, eye width and model errors are those of the project's README for the switch (0 errors, 227.9, 208.1 and 235.7 mV, 0.538, 0.536 and 0.555 UI), so the start leaves the errors and eye heights as they were and moves the slow eye width by 0.003 UI. The energy is read with a window for each side (Lane: energy per bit over each side's own bits). The same waveforms read with the earlier single window at the reader give 20.528, 19.829 and 21.466 pJ, and only the driver part moves, by 0.014 to 0.018 pJ.

| Energy part (pJ/bit) | Typical | Slow | Fast |
|---|---|---|---|
| driver | 0.831 | 0.772 | 0.939 |
| termination | 9.345 | 8.414 | 10.309 |
| serializer and predriver | 4.435 | 4.899 | 4.048 |
| receiver | 0.620 | 0.577 | 0.671 |
| strobe path, one eighth | 5.311 | 5.179 | 5.517 |
| total | 20.543 | 19.842 | 21.485 |

The figures come from `signoff sim signoff/cedova.toml lane --corner CORNER`, with the schematic blocks and estimated wire loads and the extracted output stage (capacitance only), one run at each corner. The switch row is from the same command on commit 3b58b6b (Lane: Vref droop at the start of the run), when the slow corner's DAC level was 1.3056 V.
