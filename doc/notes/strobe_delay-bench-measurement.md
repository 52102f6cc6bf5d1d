# Strobe delay bench: two figures to mend

Two of the every-code bench's secondary figures are unreliable. The range and largest step, the two
figures the specification sets, do not depend on them.

The first low interval is measured from the release instant rather than from a falling edge, so one
false runt is counted at typical (min_pulse_ps of about 130 to 145 ps).

Rising and falling delays are unwrapped against their own previous values. Where the two straddle a
period boundary, rise_fall_difference_ps reads one period plus the true difference (1202 ps at slow
in one sweep). In the typical lane's training run the same line put clk_t and clk_c within 5 ps of
each other, while the bench printed 134.6 ps. The falling delay should be unwrapped against the
rising one.
