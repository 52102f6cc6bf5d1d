# Logic: comparator outputs read without a synchroniser

The ZQ comparators are unclocked, and `zq_high` and `zq_low` fed 31 flip-flops of the sequencer directly (phase, both codes, timers, flags, done). Every landing leaves the node within one step of the threshold, where a comparator decides 1 mV in 14.8 to 19.3 ns, so the outputs could move within a setup window of the read edge, 30 ns after the pins. A phase register that catches half of the PULLUP to PULLDOWN change reads idle, done never pulses, and the top level waited in ZQ for ever. With the phase register set to idle at the code-18 landing, busy stayed high for good. The time-out could not help, because it counts only outside idle and lay after the last read.

Each output now passes a two-flop synchroniser, and only the synchronised outputs are read. Two flip-flops in front of the old read, 3 word clocks after a 4-clock step, would have had the first one sample 10 ns after the pins moved, before any corner's decision, so every phase would land one code late and the calibration error sums would reach 7.2% and 8.0%. The step is therefore 6 word clocks, read on the next step edge, so the first flip-flop samples 30 ns after the pins move. The time-out grows to 288 word clocks (48 steps), with a 9-bit timer, and both phases take 210 to 228 word clocks at the corners' codes, inside the 256 of the stretch row.

A watchdog in the top level ends a calibration that has not reported done after 640 word clocks, above both time-outs together, applies the sweeps' end codes 35 and 0 and raises `zq_watchdog`. The sequencer's unused phase value returns it to idle without a result, which the watchdog then ends. The logic bench cases `calibration_decision_phases`, `calibration_unknown_for_a_clock` and `calibration_watchdog` cover this: decisions from 2 to 29.999 ns land exactly, from 30 ns at most one code late, outputs held unknown for a clock end the same way, and both upsets end after 638 word clocks with the flag.
