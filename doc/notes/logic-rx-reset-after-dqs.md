# Logic: divider running after the far end stops DQS

`rx_reset` rose 13 word clocks after its release, 190 ns after `read_command`, but the far end stops DQS at 185 ns, so the divide-by-4 ran for 3.75 to 5 ns on an undriven, terminated DQS at every burst. The bench did not see it, because its monitor sampled `rx_reset` on falling clock edges only, at 185 and 195 ns.

`rx_reset` now rises 12 word clocks after its release, 5 ns before DQS stops and after the last compared byte's `rx_clk`. The monitor checks the rule on every edge of `rx_reset` (a release must fall inside the far end's drive, an assertion before its end) and at the end of each drive, when `rx_reset` must already be high. On a copy of the logic with the old 13 clocks, `read_write_read` reported two violations a burst, 5 ns apart.
