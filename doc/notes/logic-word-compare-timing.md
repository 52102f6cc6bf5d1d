# Logic: word compare longer than a word clock

The word compare (bit-slip shift over 32 bits, XOR with the reference and mask, 16-bit population count and 8-bit add) was one 100 MHz cycle. After synthesis it arrived at 12.1 ns against 9.69 ns required at the ss_100C_1v60 Liberty with a 5% late derate, and repair_timing left it 0.11 ns short before wires and clock skew.

The compare now takes two cycles. The aligned word's mismatch bits against the reference are registered, and their count is added to the burst's sum on the next clock. A burst whose last word has just been registered would then be judged on the same edge that adds its count, so a burst whose only error is in its last compared word would pass with a count of 0. A drain state of one clock lies between the compare and the judgement. With the stock flow (`make flow`) the one-cycle compare of commit 3cb958a missed setup at slow by 0.90 ns into `alignment.errors[5]`, and the two-cycle compare meets it with 0.59 ns to spare, its worst path now elsewhere. The case `single_error_bursts` inverts one PRBS bit in the first and in the last compared word: both fail the burst with one error counted. With the drain state taken out of a copy, the error in the last word passed with 0 errors.
