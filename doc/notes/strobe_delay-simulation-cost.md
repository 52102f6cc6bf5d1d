# Strobe delay: simulation cost of the sweep

The delay line with its receiver is about 600 MOSFETs, and SKY130's BSIM4 models cost about 4 us an evaluation here, so a transient runs at about 1.2 CPU seconds for each simulated nanosecond with a 20 ps step limit (2 ps took four times longer). The sweep holds each code for two strobe periods so that the register loads it at a known edge whatever the delay, which makes 640 ns and about 13 CPU minutes a corner, well over the minute that was aimed for.

Holding each code for one period does not work with codes from bench sources, because the register's clock drifts by more than a period across the sweep and one code is skipped where it crosses the code changes. A bench counter clocked by out_t, or fewer devices in the static logic, would be needed to bring the cost down.
