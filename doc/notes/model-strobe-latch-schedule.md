# Model: strobe run schedule with the latch register

The model's strobe run sets one code a strobe edge on both lines, held in reset, and checks that no fine or select line of the code moves while an edge passes. With the latch register the model bench failed at slow: `line t, code 0: fine line t0 moves while the edge passes the fine stage (4.998 ns)`. Typical and fast passed.

## Cause

Each code was set 450 ps before its own DQS crossing (`CODE_DELAY`), a time chosen for the flip-flop register, which took a code only from the line's own rising edge. The latches are open under reset, so the fine lines follow the pins after the pin source, the latch and the decode, about 0.4 to 0.5 ns. Code 1's fine line t0 then rose at 5.011 ns at slow, while code 0's edge left the fine stage at 4.995 ns. In the strobe runs of the latch line the fine line moved 0.226, 0.372 and 0.016 ns after the earlier edge had left the fine stage, and 0.313, 0.203 and 0.454 ns before its own edge entered the select, at typical, fast and slow.

## Fix

`CODE_DELAY` is -360 ps, which moves each change 90 ps later and leaves at least about 0.1 ns on both sides at every corner. The corner parameter files of the logic bench were written again with this schedule (`make corners`).
