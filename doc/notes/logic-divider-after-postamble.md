# Logic: divider released after the far end stops DQS

The first word alignment held `rx_reset` low until it had compared the last word of a burst. The last bytes still cross the FIFO and the 8:16 stage after the far end has stopped driving DQS, so the divide-by-4 stayed out of reset for about one word clock while the terminated DQS lines sat at zero differential. The plant's monitor reported this at every burst, and it is the situation in which a real divider picks up a stray edge and starts the next burst in the wrong phase.

`rx_reset` (the divider and the FIFO write side) is now asserted a fixed 13 word clocks after its release, which is after the last byte needed and before the end of the postamble for every strobe code and rotation. The FIFO read side and the 8:16 stage have their own reset, released with `rx_reset` and asserted only when the check has finished, so they can drain the words still in flight.
