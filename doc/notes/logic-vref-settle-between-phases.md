# Logic: Vref change just before a burst

Vref training waits 10 word clocks after each code, but the move from the last swept code (63) to the centred code happened in the same clock as the start of the next read burst. The check burst after the Vref sweep then called its data 40 ns after the Vref change, and the DAC needs 100 ns to settle within half a step at slow. The `vref_wait` case failed with a shortest wait of 40 ns.

Every read burst now waits until `vref_code` has been steady for 10 word clocks before it issues the read command, whichever phase changed Vref. The shortest wait in the `vref_wait` case is now 120 ns over 65 bursts. Vref training keeps its own 10-clock wait after each code.
