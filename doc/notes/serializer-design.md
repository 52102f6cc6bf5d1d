# Serializer

The serializer is a tree of three 2:1 stages built from one cell. A stage samples its two inputs on the rising edge of its clock. The first bit goes through a static latch that is open while the clock is low, and the second bit goes through a flip-flop. A transmission-gate mux passes the first bit while the clock is high and the second while it is low, so each mux input is stable for the whole half period in which it is selected.

| Stage | Clock | Inputs (first, second) | Output |
|---|---|---|---|
| 200 MHz | clk200, buffered in the block | (d0, d4), (d2, d6), (d1, d5), (d3, d7) | s04, s26, s15, s37 |
| 400 MHz | clk400_c | (s04, s26), (s15, s37) | even, odd |
| 800 MHz | clk800_c | (even, odd) | out |

Every stage samples its inputs in the middle of their bits. The word is captured on the clk200 rising edge at t = k * 5 ns, and d0 leaves on the clk800_c rising edge 1.875 ns later. Even bits are sent while clk800_c is high and odd bits while it is low, so their widths depend only on the clock duty cycle and on the match between the two halves of the last mux.

## Results

Schematic, benches/serializer.sp (80 bits in 10 words, 6 of them PRBS7), loaded by the predriver's input inverter.

| Corner | bit_errors | latency_ps | even_width_ps | odd_width_ps | width_difference_ps |
|---|---|---|---|---|---|
| typical | 0 | 1958 | 625.5 | 624.5 | 0.9 |
| slow | 0 | 1981 | 625.8 | 624.2 | 1.6 |
| fast | 0 | 1942 | 625.3 | 624.7 | 0.6 |

The latency is measured from the capturing clk200 edge to the out crossing at the start of d0. The block holds 21 latches and 7 muxes (228 MOSFETs).
