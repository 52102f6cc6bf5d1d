# Strobe delay: tap too slow for the step target

The first balanced tap used two minimum inverters (0.42/1) with a minimum dummy inverter on its middle node and a minimum leaf inverter on its output. Probe runs of strobe_receiver and strobe_delay at fixed codes, with the register held open by reset, measured 97 ps a tap at typical and 131 ps at slow. Seven fine steps covering 0.9 of a tap then come to 17 ps at slow, above the 15 ps design target, and the fast range (about 2.4 ns) was far more than the 1.1 ns needed.

A leaf and dummy of 0.42/0.42 cut the slow tap to 114 ps, but the leaf's weak pull-up delayed every falling output edge by 244 ps at slow and 112 ps at fast. clk_t and clk_c would then both be high for about 240 ps of each period, which opens both latches of the deserializer's flip-flops at once, so it was not taken.

## Fix

The chain inverters are now 0.84/2, and the leaf and dummy stay at the balanced minimum (0.42/1). The fixed leaf and dummy load is then a smaller share of each node. The same probe deck measured 69.7, 95.2 and 56.0 ps a tap at typical, slow and fast.
