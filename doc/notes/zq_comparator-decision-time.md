# Comparator decision time at 1 mV

The comparator must decide 1 mV within two word clocks (20 ns), because the calibration logic reads it three word clocks after each code step. The bench first finds the trip point with a dc sweep, then steps the ZQ input from 20 mV below the trip point to 1 mV above it, and back from 20 mV above to 1 mV below. A 20 mV step covers the largest code step (14.5 mV) with the node one overdrive short of the threshold before it.

At 2 mV overdrive the worst crossing (ss, 1.71 V, -40 C, high resistors) took 11.5 ns, which is longer than one word clock and was read too early by the old 10 ns rule. At 1 mV the decision is slower, but every corner and crossing stays inside 20 ns, so the circuit is unchanged.

| Corner | Process, supply, temperature, resistors | decision_ns at 1 mV |
|---|---|---|
| typical | tt, 1.8 V, 25 C | 10.2 |
| slow | ss, 1.71 V, 125 C, high | 12.5 |
| fast | ff, 1.89 V, -40 C, low | 8.1 |
| crossing | ss, 1.71 V, -40 C, high | 14.6 |
| crossing | ss, 1.71 V, -40 C, low | 12.4 |
| crossing | ss, 1.71 V, 125 C, low | 9.4 |
| crossing | ff, 1.89 V, -40 C, high | 10.7 |
| crossing | ff, 1.71 V, 125 C, high | 11.9 |
| crossing | ff, 1.71 V, 125 C, low | 8.9 |

These figures come from the schematic, `benches/zq_comparator.sp` through `signoff sim`. The named corners are those of the locked limits. The crossings need their own corner entries (process against the other resistor and capacitor corner), which a working configuration outside `signoff/` supplied. At the worst crossing the falling decision (the output returning low) is 1.2 ns behind the rising one.

With the kit's mismatch on (30 fixed-seed samples at typical), the offset sigma is 0.88 mV (largest 2.45 mV), within the 1 mV budget, and the decision at 1 mV from each sample's own trip point takes 10.5 to 10.8 ns.
