# Strobe delay: first edge after the release at fast

The load testbench (`benches/strobe_delay_step.sp`) compares the first rising edge after each rx_reset release with the settled edge of the same load two periods later. At typical and slow the first edge lies within 2.3 and 4.2 ps of the settled train, which is the size of the time-step scatter of that deck. At fast it comes up to 27.3 ps early.

## What was seen

| Corner | Worst first-edge error (ps) | Loads beyond 10 ps |
|---|---|---|
| typical | -2.3 | none |
| slow | -4.2 | none |
| fast | -27.3 | codes 167 to 191, first edges 130 to 300 ps after the release |

Each load was released three strobe periods after its code changed, so the code had settled in the whole line (Strobe delay: edges in flight when a code is loaded). Every one of these edges kept its pulse, and no runt, lost or extra pulse was counted at any corner. All figures come from `signoff sim signoff/cedova.toml strobe_delay_step --corner CORNER` on the schematic.

## Cause

Not established. Nothing but the register enables moves at the release, so the edge is most likely disturbed by the enables' coupling into the latches and from there into the select or thermometer lines while it passes the select tree or the fine stage. A probe run at fast around codes 167 to 191, with `open`, `resetb`, the latch nodes, the select lines and the thermometer lines saved, would show which path it takes.

## Status

Open. The logic releases rx_reset in the static preamble, while DQS holds still, so an edge is in flight at the release only if the release comes within one line delay (about 4.3 ns at slow and code 255) of the last strobe edge before it. The lane's read burst has to keep that clear, or the first sampling edge after the release must be allowed about 30 ps of error at fast.
