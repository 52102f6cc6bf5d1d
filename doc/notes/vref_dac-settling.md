# Vref DAC: settling of a one-code step

The first DAC reached vref through a binary tree of 0.42 um PMOS devices, six in series, above a ladder of 2 um by 2 um units (about 97 kohm in all). At the lowest taps the pass devices' sources sit about 0.7 V below their well, so the six devices were 64 to 99 kohm of an 80 to 120 kohm output resistance. With the 5.4 pF decoupling capacitor a one-code step took 0.28 to 0.49 us to settle within half a step, against the 10 word clocks (100 ns) that Vref training waits.

Widening the tree to 8 um and cutting the ladder units to 8 um by 2 um (about four times less resistance) was not enough. At slow a step from code 0 to code 1 took about 100 ns to come within half a step, because six devices in series still added about 11 kohm to the ladder's 7 kohm.

The tap select is now one-hot in two levels. Two 3-to-8 NAND decoders drive eight tap lines, shared by the eight groups, and eight group lines, so a tap reaches vref through two 16 um PMOS devices. The ladder keeps its 186 equal units, now 8 um by 2 um, and draws 73 uA at typical. The block has 180 MOSFETs against 138 before, and its ports are unchanged.

The bench steps the code through 100 ohm drivers with 100 ps edges while both slicers are clocked at 800 MHz on data, and reports the last time vref lies outside half a step of the new code's dc level. The kick of each clock edge therefore counts against the band. Three steps are run: code 0 to 1 (highest ladder resistance), 31 to 32 and 32 to 31 (every bit changes).

| Figure | Slow | Typical | Fast | Limit |
|---|---|---|---|---|
| settle_ns, worst of the three steps | 55.1 | 52.6 | 54.4 | 100 at slow |
| max_step_mv | 9.20 | 9.68 | 10.17 | 10.5 |
| kickback_mv | 2.03 | 2.76 | 3.84 | 5 |

These figures come from the schematic, `benches/vref_dac.sp` through `signoff sim` at each corner. Before the change the bench gave a largest step of 10.17 mV and a kick of 4.23 mV at fast, and the earlier kick runs gave 3.1 mV at typical and 2.3 mV at slow. The step from code 0 to 1 is the slowest at every corner (52.6 to 55.1 ns), and 80 ns after it vref is still 0.9 to 1.9 mV short of its level. Steps across a group boundary settle in 2 to 19 ns, because the newly selected group node already sits a few taps beyond the target and its charge pushes vref the right way.
