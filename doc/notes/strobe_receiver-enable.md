# Strobe receiver: enable

When en is low the receiver draws no bias current and holds out low, so a writer's own strobe does not clock its receive path. A PMOS switch (8 um) in series with the bias resistor cuts the reference current, an NMOS pulls the mirror gate (nbias) to vss, and a PMOS pulls the second stage's mirror load (l2) to vdd. The first stage of the output buffer is a NAND of o2 and en, so out is low whatever o2 does.

The first version pulled o2 to vss instead. With both tails off and the first stage's outputs at vdd, the second pair's devices were fully on and conducted from l2 through tail2 into that pull-down, so the disabled receiver drew 150 uA. Gating the buffer and leaving o2 to float up to vdd removed the path, and the disabled current is now leakage (about 1 nA at typical, 23 nA at slow).

The NAND's series NMOS pair is 1.2 um each, twice the plain inverter's, and the PMOS had to grow from 1.4 um to 2.0 um to bring the duty error back under 3 ps at typical.

| Corner | Duty error (ps) | Delay (ps) | Disabled current (uA) |
|---|---|---|---|
| typical | 2.1 | 219 | 0.001 |
| slow | 5.7 | 298 | 0.023 |
| fast | 1.2 | 167 | 0.0004 |

These figures are from the schematic, through the receiver testbench at each corner.
