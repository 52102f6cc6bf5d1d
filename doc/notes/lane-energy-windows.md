# Lane: energy per bit over each side's own bits

The lane reads energy per bit from the supply currents over 96 bits in the middle of the compared PRBS (words 4 to 15). It used one window for every supply, placed where those bits arrive at the reader. The writer's driver and serializer had sent them about 4.7 ns (7.5 bits) earlier, so for the writer's supplies the window ran to bit 135.5 of the 128-bit burst, and 7.5 of the 96 counted bits were the idle high after it.

## Fix

Each side now has a window of its own over the same 96 bits. The writer's supplies (a_vddq_dq, a_vdd_tx, a_vddq_dqs, a_vdd_stx) are integrated from tx_offset plus the bits' launch, as the bits leave the writer's pad. The reader's supplies (b_vddq_dq, b_vdd_rx, b_vddq_dqs, b_vdd_srx) are integrated over the same bits one channel delay later, as they arrive. The strobe supplies of both sides are divided by eight, because one strobe pair serves eight DQ lines. The reader's held drivers (b_vdd_tx, b_vdd_stx) are not counted.

| Part | Supplies | Window |
|---|---|---|
| driver | a_vddq_dq | writer |
| serializer_predriver | a_vdd_tx | writer |
| termination | b_vddq_dq | reader |
| receiver | b_vdd_rx | reader |
| strobe_path | a_vddq_dqs, a_vdd_stx | writer |
| strobe_path | b_vddq_dqs, b_vdd_srx | reader |

The unit tests feed each supply a different current inside its own side's window and five times that current outside it, so a window in the wrong place or of the wrong length, or a supply counted in the wrong part, reads far from the known answer.

Figures at typical are in the note "Lane: Vref DAC started from its operating point".
