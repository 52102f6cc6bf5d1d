# Lane: words compared at the logic's bit slip

The lane sends the read burst of the logic's protocol and compares the received words with those sent at the bit slip that the logic trained on the model. The testbench no longer looks for the rotation itself. It fails when the words cannot be compared, for example when no word holds a zero or fewer bits than were sent follow the first PRBS bit.

## Read burst

The writing slice stands in for the far end. Its strobe serializers now take their words from ports (`strobe_t0` to `strobe_t7`, `strobe_c0` to `strobe_c7` on `dq_serializers`, `dq_slice` and `lane`), which the testbench drives as it drives the data words. Bits count from the first bit at the writer's pad (`tx_offset`).

| Bits | DQS_t | DQ | rx_reset |
|---|---|---|---|
| 0 to 5 | toggling, 3 cycles | high | asserted |
| 6 to 9 | low, DQS_c high | high | released in this span |
| 10 to 25 | toggling, 8 cycles | high | |
| 26 to 153 | toggling | PRBS7 from the seed 0x3F, 128 bits | |
| 154 on | toggling | high | |

The three strobe cycles before the static span stand for the end of the previous burst's postamble, which the logic runs with `rx_reset` asserted. They are needed because the deserializer's reset is synchronous. The two retiming flip-flops and the divide-by-4 take three clk_c edges to reach their reset state, and without them the state at the release would be whatever the supply ramp left.

`rx_reset` is released in the middle of the span in which both DQS at the reader's pad and the reader's clk_c are static. That span runs from the last clk_c edge of the flush to the burst's first DQS_t crossing, and it is placed from the transmit timing, the model's strobe flight and the model's clk_c delay at the trained code. The testbench then checks on the waveform that DQS, clk_t and clk_c are all static at the release (no edge within 150 ps, and a gap longer than 1.5 strobe periods) and that the deserializer is in its reset state there (retimed reset high, counter at 00), and fails otherwise.

At typical the first DQS_t high time after the static span is 495 ps at the reader's pad and 502 ps at clk_t, against about 625 ps in the running strobe, because the line has settled low. It falls in the preamble, which carries ones.

The clocks now start at 1.25 ns, after the 1 ns supply ramp, so that the serializers capture their first word at once. Before, the first clock edge fell inside the ramp and the first word left the pad at 7.4 ns instead of 3.65 ns. The transmit edge (37.0 ps) and spread (19.6 ps) at typical are the same with either start.

## Rotation of the deserializer against the plant

The plant was wrong. It built the first byte from the strobe cycles 2 to 5 after a static release and raised `rx_clk` 300 ps after the last of them. The transistor deserializer takes the release into its first flip-flop at clk_c edge 0, its retimed reset falls after clk_c edge 1, the counter enters state 10 at clk_c edge 2, and the capture at clk_t edge 3 holds the four cycles before that edge, cycles -1 to 2. Cycle -1 has no strobe edge, so it holds the ones that DQ carried before the burst. `rx_clk` rises after clk_c edge 5, two clk_c edges after each capture. The plant's first word began 6 bits later in the burst than the transistor's, so every slip it gave was 10 too large, modulo 16.

The plant now finds the first clk_c edge after the release, captures at the clk_t edge three cycles later, builds each byte from the four cycles before its capture, and raises `rx_clk` two clk_c edges after it. `benches/deserializer_rotation.py` runs the deserializer alone with ideal strobe clocks through 50 ohm, and at typical, slow and fast it gives the retimed reset after clk_c edge 1, the first capture at clk_t edge 3, the first `rx_clk` rise after clk_c edge 5 and bytes starting at cycles -1, 3, 7 and so on, as the plant now does. The lane prints the same cycles from its own waveform (`sync_cycle`, `capture_cycle`, `rx_clk_cycle`) beside the plant's for the lane's release and codes (`plant_capture_cycle`, `plant_rx_clk_cycle`).

With the plant fixed, `make pytest` passes and `python3 tb/logic_bench.py` prints failures 0, cases 24 and unknown_outputs 0. The slips of the stand-in corner files moved from 11, 9 and 10 to 1, 15 and 0 (the table in the logic guide).

## Comparison at the slip

The received bytes are paired into 16-bit words from the first `rx_clk` rise after the release, as the logic's 8:16 stage pairs them. The first word that is not all ones holds the first PRBS bit, `bit_slip` bits from its start, and the 128 bits from there are compared with the PRBS7 sent. The lane prints `marker_leading_ones`, the slip that the logic would find in the lane's own words, beside the comparison, but does not use it.

## Results

The lane runs on the schematic with `signoff sim signoff/cedova.toml lane --corner CORNER -j 1`, at the codes that the logic trained on the model at each corner. At every corner the lane's rotation matches the plant's, the leading ones of the lane's first PRBS word equal the logic's slip, and all 128 bits arrive without error.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| codes pu / pd, vref, dqs_t / dqs_c | 18 / 18, 35, 70 / 70 | 27 / 29, 34, 76 / 76 | 10 / 9, 35, 35 / 35 |
| logic's bit_slip | 0 | 15 | 1 |
| leading ones of the lane's first PRBS word | 0 | 15 | 1 |
| release before the first DQS_t crossing (ps) | 829.8 | 511.6 | 1144.2 |
| retimed reset, first capture, first rx_clk (cycle), lane | 1, 3, 5 | 1, 3, 5 | 1, 3, 5 |
| first capture, first rx_clk (cycle), plant | 3, 5 | 3, 5 | 3, 5 |
| errors / bits compared | 0 / 128 | 0 / 128 | 0 / 128 |
| eye height at the strobe instants (mV) | 228.9 | 203.3 | 241.3 |
| eye width at the chosen Vref (UI) | 0.608 | 0.571 | 0.624 |
| energy per data bit (pJ) | 19.628 | 18.939 | 20.539 |
| lane deck (ns of transient) | 113.8 | 114.5 | 113.0 |
| CPU time of the whole testbench (s) | 2099.0 | 2418.6 | 2234.8 |

Each column is one run of the lane code of commit 1c3c2a6 on this machine, with two lanes running at once. An earlier typical run of the same lane code, with the model's comparison pattern still on the seed 0x7F, printed the same lane figures and a model eye height of 258.2 mV against 268.8 mV. At slow the model's eye height on the lane's pattern (254.2 mV) is 25.0% above the lane's, against the 20% of its row.

## Cost

The lane deck runs 113.0 to 114.5 ns, against 109.4 ns before, and the whole testbench took 2099 to 2419 CPU s a corner against the 20-minute budget. The earlier clock start saves 3.75 ns, and the flush and the static span cost 6.25 ns. The run also ends later after the last PRBS bit, because that bit opens a byte whose capture and `rx_clk` come three and five strobe cycles after it, and the compare needs all 128 bits.

## Still open

- At power-up the divide-by-4 and its retiming flip-flops hold whatever the supply ramp left until clk_c runs under `rx_reset`. The first read burst after power-up therefore starts without the flush that every later burst gets from the previous postamble. The logic bench does not model this.
