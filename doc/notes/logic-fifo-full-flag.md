# Logic: receive FIFO full flag

The first receive FIFO had a full flag on its write side, from the read pointer synchronised into the strobe domain through two flip-flops. With bytes written at strobe/4 and read at 200 MHz, the write side sees the read pointer two or three cycles late and the read side sees the write pointer as late again, so a 4-entry FIFO looks full in the steady state and drops bytes. In the first logic bench run every read burst lost one word (raw words `e041` then `1e45`, with `851e` missing), and no strobe code passed.

The write side now has no full flag. Its pointer only advances, and an overrun is detected on the read side, where the write pointer minus the read pointer must never exceed 4. Because the FIFO is read whenever it is not empty at 200 MHz, a burst from a strobe 150 ppm off the logic clock, with its phase moved between bursts, does not overrun (case `strobe_clock_unrelated`). The overflow flag fails the burst that raised it.
