# Strobe delay line

Each sampling clock of the receive path has its own strobe receiver and delay line. The receiver is used twice with its inputs swapped (`xrcv_t` on DQS_t and DQS_c, `xrcv_c` on DQS_c and DQS_t), so each copy gives a rising edge at one of the two DQS crossings. `xdly_t` delays the first into clk_t for the even slicer, and `xdly_c` delays the second into clk_c for the odd slicer. Only the rising edge of each line samples, so the lines' rise and fall asymmetry moves neither slicer, and each line has its own code.

## Ports

| Port | Direction | Description |
|---|---|---|
| in | in | strobe from one receiver copy |
| code0 to code2 | in | fine code, 0 to 7 |
| code3 to code7 | in | coarse code, tap 0 to 31 |
| reset | in | opens the code register (rx_reset in the slice) |
| out | out | delayed strobe, drives one slicer and the deserializer |
| vdd, vss | supply | 1.8 V |

In `dq_receive` the codes are `dqs_code_t[7:0]` for clk_t and `dqs_code_c[7:0]` for clk_c.

## Coarse taps and select

The chain has 32 taps, each two equal 0.84/2 inverters. The tap output drives the next tap and its own minimum leaf inverter, and the middle node drives a dummy copy of the leaf inverter. Every chain node therefore carries one chain inverter and one minimum inverter whatever the code, and a rising and a falling edge cross the same two stages.

The leaf inverters feed a select tree of five levels of transmission gates, with restoring inverters after the second and the fourth level, so every tap reaches the fine stage through the same number of stages. The leaves are placed in the Gray order of the coarse code, so adjacent taps differ in one select level and meet at that level's gate.

## Fine stage

Two 0.84/2 inverters after the select carry seven switched loads each, on nodes of opposite polarity. A load is a PMOS gate (0.42/0.84) whose source and drain follow one thermometer line. The loads are gate capacitance, like the taps' own loads, so their share of a tap holds over corners. The fine code steps one load at a time, and the seven loads together cover about 0.9 of a tap.

## Code register

Every code bit has a latch that is transparent while `reset` is high and holds while it is low. The logic loads dqs_code only under rx_reset and lets each code settle for at least 60 ns before the release, which falls in the static preamble, so no edge is in the line when the register closes. The register therefore needs no timing against the strobe, and nothing in it moves between loads.

| Part | Devices | Sizes |
|---|---|---|
| latch, one a bit | transmission gate, inverter, keeper | 0.42/1 gate and inverter, keeper 0.42/2 of L = 2 um |
| enables `open` and `resetb` | two inverters in series from `reset` | 0.84/2, each drives eight pass gates |
| coarse bits | Gray conversion ahead of the latches | 0.84/2 pass-gate exclusive ors, as before |
| select drivers | one from each latch output | 1.26/3 on the first level, 0.84/2 on the others |

The coarse bits are still converted to Gray code ahead of the register, because the leaves of the select tree are placed in Gray order. The fine latches store the inverted fine bits, which feed the thermometer decoder directly.

While `reset` is high the register follows the code inputs, and the output moves to the new delay within a few periods. Edges in flight while a code changes can come out early or late by up to a tap, or be lost, so a code must be loaded only under rx_reset, which also holds the divide-by-4. A code changed outside reset is not seen until the next reset.

The latch register replaced a master-slave flip-flop on every bit that was written by the line's own selected rising edge. The flip-flop and its enable gates took 112 MOSFETs a line, 46 of them switching on every edge. The latches and their enables take 52, and none of them switch between loads, so the line is 628 MOSFETs against 688 before.

## Testbenches

Each testbench drives the strobe pair through the pads' 45 ohm and 200 fF and one strobe receiver, and loads `out` with the slicer clock and the deserializer, as in the slice. Codes are loaded as the logic loads them, under reset.

| Testbench | What it does | Figures |
|---|---|---|
| `benches/strobe_delay.sp` | Loads every code in turn, each four strobe periods, under a reset pulse from a quarter period before the load to one period after it. Each code is read on the first rising edge three periods after its load, with the register holding. | range, largest and smallest step, monotonic, rise and fall difference, high times, receiver pair skew, settle change |
| `benches/strobe_delay_step.sp` | Loads 93 codes under rx_reset while the strobe runs: one code up and back down at each of the 31 coarse boundaries, then one coarse step to the next. Each load is released three periods later, and the output is watched for three periods after the release. `benches/strobe_steps.py` writes the code sources and reads the waveform. | runt, lost and extra pulses after each release, first rising edge against the settled edge of the same load (`first_edge_error_ps`, signed, largest in magnitude), delay moved from code 7 to 255 |
| `benches/strobe_delay_fine.sp` | The every-code testbench over codes 0 to 24, the first three taps and three coarse boundaries. | fine-step departure from each tap's mean fine step (`fine_dnl`), fine share of a tap, largest step, monotonic |

The settle change is the largest difference between the rising edges two and three periods after a load, less one period, so it shows how far a code is from settled when it is read. In the load testbench the settled edge is the first rising edge two periods after the release, and a first edge counts as lost when it comes more than half a period after the settled train, and as extra when it comes more than half a period ahead of it.

## Results

Figures from the schematic with estimated wire loads, nothing extracted, each from `signoff sim signoff/cedova.toml BENCH --corner CORNER` at the corner named. The every-code figures are those of `benches/strobe_delay.sp`, the load figures those of `benches/strobe_delay_step.sp` and the fine figures those of `benches/strobe_delay_fine.sp`.

| Figure | Typical | Slow | Fast | Design target |
|---|---|---|---|---|
| range (ps) | 2279.7 | 3006.0 | 1799.7 | at least 1100 at fast |
| largest step (ps) | 11.8 | 14.7 | 9.4 | at most 15 at every corner |
| smallest step (ps) | 5.2 | 2.8 | 4.1 | above 0 |
| monotonic | yes | yes | yes | every corner |
| boundary steps (ps) | 5.2 to 9.4 | 2.8 to 8.6 | 4.1 to 6.5 | |
| fine steps (ps) | 6.8 to 11.8 | 10.2 to 14.7 | 5.5 to 9.4 | |
| fine share of a tap, over the 31 taps | 0.873 to 0.926 | 0.910 to 0.969 | 0.886 to 0.926 | 0.85 to 0.95 |
| high time over the sweep (ps) | 639.2 to 652.0 | 620.0 to 632.9 | 644.0 to 653.1 | |
| rise and fall delay difference (ps) | 25.4 | 6.5 | 28.1 | |
| settle change (ps) | 2.1 | 4.5 | 1.5 | |
| receiver pair, rising edges from half a period (ps) | 0.36 | 0.35 | 0.15 | at most 8 |
| fine-step departure over the first three taps (`fine_dnl`) | 0.145 | 0.106 | 0.113 | at most 0.25 |
| load testbench, runt / lost / extra pulses | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | none |
| load testbench, first edge against the settled edge (ps) | -2.3 | -4.2 | -27.3 | |
| load testbench, narrowest high / low pulse (ps) | 640.4 / 599.3 | 619.0 / 617.2 | 643.8 / 593.2 | |
| load testbench, delay moved from code 7 to 255 (ps) | 2239.3 | 2925.0 | 1784.1 | |

The fine stage covers 0.87 to 0.97 of a tap, so each boundary step is the rest of its tap and smaller than the fine steps, and the largest step is a fine step. At slow the fine share reaches 0.969 on the taps with the smallest boundary steps, above the 0.95 aimed at, and the line stays monotonic. The step target is met at slow by a small margin (14.7 ps against 15 ps). The settle change shows a scatter of a few picoseconds between consecutive edges at the same code, which grows with the delay (at slow it is below 1 ps over the first three taps and reaches 4.5 ps at the longest delays), so single steps carry an error of that size.

The first edge after a release at fast is discussed in Strobe delay: first edge after the release at fast. The load testbench's first version released one period after each load, which is too soon at slow (Strobe delay: edges in flight when a code is loaded).

The fine-step row is guarded by a planted fault (`tests/faults/fine_loads_wrong_bits.patch`), which ties two loads of the second fine node to the thermometer bits below their own. On a patched copy `fine_dnl` reads 0.409, 0.462 and 0.356 at typical, slow and fast, against 0.145, 0.106 and 0.113 clean.

## Simulation cost

The line is 628 MOSFETs, and each testbench adds one or two receivers. CPU time of each run, taken from `/usr/bin/time` around `signoff sim` on a shared machine with a load average of 3 to 18:

| Testbench | Typical | Slow | Fast | `minutes` |
|---|---|---|---|---|
| `benches/strobe_delay.sp` | 824 s | 798 s | 1158 s | 90 |
| `benches/strobe_delay_step.sp` | 550 s | 788 s | 1526 s | 60 |
| `benches/strobe_delay_fine.sp` | 143 s | 80 s | 125 s | 20 |

Each testbench saves only the nodes that it measures. Saving every node, the every-code testbench held 2.9 GB at fast by the end of its run, and CI runs it beside four lanes of 4.1 GB each. With the saved nodes cut, the fine testbench took 85 CPU s and 0.59 GB at typical, with the same `fine_dnl`.

The every-code testbench simulates 1281 ns, four periods a code, against 326 ns with the flip-flop register, and runs with `trtol=1` (Strobe delay bench: time step and search window of the settled sweep). The load testbench simulates 768 ns and runs at ngspice's default trtol, because it judges whole pulses and a first-edge error of tens of picoseconds. `signoff` counts its time-out in wall-clock minutes, so `minutes` leaves room for a loaded machine.
