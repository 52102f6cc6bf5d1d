# Lane: Vref droop at the start of the run

With the Vref DAC of one-hot tap selects and the lower-resistance ladder, the reader's Vref no longer held the level of its initial condition. In the typical lane at vref_code 35 it started at 1.383 V, fell to 1.114 V within the first nanosecond, while the supplies ramped, and climbed back to 1.262 V at 20 ns, 1.346 V at 60 ns and 1.375 V at 110 ns. Over the compared bits it sat 10 to 120 mV below the DAC level that training chose. The lane measured its eye width at that lower mean Vref, which gave 0.443 UI at typical and 0.149 UI at slow, and the slow lane made 3 errors in 136 bits.

## Cause

The lane starts from zero with the supplies ramping in 1 ns. While the supply is low, the select decoder's NAND outputs are low, so every PMOS select of both mux levels conducts, and the select devices' wells sit below the initial Vref. The decoupling capacitor's charge then spreads into the ladder and the wells. The capacitor recovers through one select and the ladder with a time constant near 40 ns, longer than the start of the run. In operation the DAC has settled long before a write, and the logic waits for Vref to settle after every code change, so this is a start-up effect of the testbench.

## Fix

The lane deck holds the reader's Vref node at the DAC level of the trained code through a switch of 10 ohm from a testbench source, and opens it at the reset release, about 9 ns before the first compared bit reaches the reader. The lane prints the mean Vref over the compared bits and its largest departure from the DAC level, so that a DAC that drifts after the release still shows.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| DAC level of the trained code (V) | 1.3839 | 1.3056 | 1.4531 |
| mean Vref over the compared bits (V) | 1.3829 | 1.3047 | 1.4521 |
| largest departure from the DAC level (mV) | 4.0 | 3.5 | 5.1 |
| eye width at that Vref (UI) | 0.658 | 0.621 | 0.677 |
| PRBS7 errors / bits | 0 / 128 | 0 / 128 | 0 / 127 |

Figures from `signoff sim signoff/cedova.toml lane --corner CORNER` on commit 3b58b6b, schematic with estimated wire loads, one run at each corner.

The switch was an ideal element on the IP's Vref node. It has since been replaced by initial conditions on every node of the DAC, with the DAC's supply and code inputs at their levels from t = 0 (Lane: Vref DAC started from its operating point).
