# Strobe delay bench: two figures mended

Two of the every-code testbench's secondary figures were unreliable. The range and largest step, the two figures the specification sets, did not depend on them.

The first low interval was measured from the release instant rather than from a falling edge, so one false runt was counted at typical (min_pulse_ps of about 130 to 145 ps). Rising and falling delays were unwrapped against their own previous values. Where the two straddled a period boundary, rise_fall_difference_ps read one period plus the true difference (1202 ps at slow in one sweep).

## Fix

The walk now starts at the last rising edge before the counter's first step, and every low width is taken between a real falling edge and the next rising edge. The falling delay is unwrapped against the rising delay of the same code, not against the falling delay before it. In the sweeps of the rebuilt line, min_pulse_ps reads 561.8 ps at slow and rise_fall_difference_ps 63.2 ps, which agree with the high widths printed beside them (561.8 to 643.1 ps).
