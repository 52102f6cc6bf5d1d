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

Every code bit has a master-slave flip-flop, written by the line's own selected rising edge just after it leaves the fine stage (fine2 falling). The coarse bits are converted to Gray code ahead of the register, so a one-code step changes exactly one select level. For a clean step up, the changed level must switch while its two inputs agree, after the edge has passed the new tap and before the next edge leaves the old one. The fine loads must change while no edge is in the fine stage. At typical and fast the testbenches show clean steps, and at slow the write comes too late (see Results).

The master opens one gate after the slave closes on the falling clock, so a code that changes in the low half of the period never passes on the falling edge. While `reset` is high both latches are open and the register follows the code inputs, so you can load any code even while the line's output is stopped. Outside reset you must move a code by one step a period at most, and make larger jumps under rx_reset, which also holds the divide-by-4.

## Results

Figures from the schematic with estimated wire loads, nothing extracted. Every-code figures come from `benches/strobe_delay.sp` and step figures from `benches/strobe_delay_step.sp`, each run as `signoff sim signoff/cedova.toml BENCH --corner CORNER` at the corner named.

| Figure | Typical | Slow | Fast | Design target |
|---|---|---|---|---|
| range (ps) | 2279.4 | 3001.6 | 1798.8 | at least 1100 at fast |
| largest step (ps) | 12.3 | 24.5 | 9.0 | at most 15 at slow |
| smallest step (ps) | 5.3 | -1.2 | 3.4 | above 0 |
| monotonic | yes | no | yes | every corner |
| fine stage share of a tap, over the 31 taps | 0.855 to 0.923 | see below | 0.872 to 0.937 | 0.85 to 0.95 |
| runts over the every-code sweep | 0 | 0 | 0 | none |
| high time over the every-code sweep (ps) | 577.2 to 865.2 | 561.8 to 643.1 | 401.5 to 672.8 | |
| receiver pair, rising edges from half a period (ps) | 0.33 | 0.6 | 0.08 | at most 8 |
| step testbench, runt / lost / extra pulses | 0 / 0 / 0 | 0 / 1 / 0 | 0 / 0 / 0 | none |
| step testbench, narrowest high / low pulse (ps) | 577.7 / 451.5 | 516.5 / 532.8 | 597.5 / 467.9 | |
| step testbench, delay moved from code 7 to 255 (ps) | 2239.5 | 4175.3 | 1783.5 | |

At slow the first code after each coarse boundary whose Gray step moves the first or second select level comes out early, so the boundary step reads 1 to 4 ps (or down to -1.2 ps) and the next step 18 to 25 ps. The step testbench lost one pulse there, and its delay change reads one period high for that reason. The fine share of a tap cannot be read from the slow sweep, and probe runs at fixed codes with the register held open gave about 0.9 at every corner. The cause and what is still needed are in Strobe delay: register writes a period late at slow.

The high time moves with the code at typical and fast because the register also writes while a falling edge is in the select tree. Only rising edges sample, and no pulse comes near a runt (a quarter period), but the deserializer takes clk_t and clk_c as a complementary pair, so its timing has to be checked at the longest high time.

The every-code bench counts on the line's own output. An 8-bit counter in the testbench steps on every falling edge of out, half a period from the register's clock, so every code is loaded exactly once. The step bench changes the code at fixed times 2.3 ns apart, so the changes land at many phases of the strobe and of the register clock. At each of the 31 coarse boundaries it steps up by one code and back down, then moves one coarse step to the next boundary.

## Simulation cost

The line is about 690 MOSFETs, and each testbench adds one or two receivers. CPU time of each run, taken from `/usr/bin/time` around `signoff sim` on a shared machine:

| Testbench | Typical | Slow | Fast | `minutes` |
|---|---|---|---|---|
| `benches/strobe_delay.sp` | 509 s | 399 s | 621 s | 45 |
| `benches/strobe_delay_step.sp` | 212 s | 215 s | 269 s | 45 |

`signoff` counts its time-out in wall-clock minutes, so both benches allow 45 (Strobe delay: simulation cost of the sweep).
