# Output stage

The output stage contains the pull-up array to VDDQ and the pull-down array to VSS on one pad net. Each array has 15 always-on legs on one gate net (`gpu_f`, `gpd_f`), 17 thermometer legs (`gpu0` to `gpu16`, `gpd0` to `gpd16`) and one half-weight leg (`gpu17`, `gpd17`). A PMOS switch is on with its gate low and an NMOS switch with its gate high. Code c from 0 to 35 turns on c/2 thermometer legs (rounded down) and the half leg when c is odd.

## Legs

Every leg is a res_high_po resistor on the pad side with its switch on the supply side, so the switch's drain junction is behind the resistor. The half leg uses two leg resistors in series with a switch of half the width, so it tracks the unit resistor including its heads.

| Part | Size | Typical value at VDDQ/2 |
|---|---|---|
| resistor | w = 2 um, l = 4.9 um | 995 ohm |
| PMOS switch | w = 40 um, l = 0.15 um, 8 fingers | 86 ohm |
| NMOS switch | w = 9.4 um, l = 0.15 um, 2 fingers | 86 ohm |
| half-leg PMOS switch | w = 20 um, 4 fingers | 172 ohm |
| half-leg NMOS switch | w = 4.7 um | 172 ohm |

The resistor comes from the res_high_po table (200 ohm of heads plus 162 ohm per um of length at typical) and the switch widths from the switch table at the leg's operating point (807 ohm um for the NMOS, 3414 ohm um for the PMOS). The switch is set to 8% of the leg at typical, so the NMOS switch, whose resistance rises most, still takes less than 10% of the leg at the slow corner.

## Results

Schematic results, with the `cwire_*` estimates that the schematic carried until the block was drawn, from `benches/output_stage_impedance.sp`, `benches/output_stage_pad.sp` and `benches/output_stage_gate_load.sp`, run at each corner with the corner header from `char/corner.py`.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| pull-up, code 0 / 18 / 35 (ohm) | 71.95 / 44.97 / 33.21 | 85.54 / 53.47 / 39.48 | 60.51 / 37.82 / 27.93 |
| pull-down, code 0 / 18 / 35 (ohm) | 72.01 / 45.01 / 33.24 | 87.33 / 54.58 / 40.31 | 58.91 / 36.82 / 27.19 |
| nearest code to 45 ohm, pull-up | 18 (0.06%) | 27 (0.05%) | 10 (0.85%) |
| nearest code to 45 ohm, pull-down | 18 (0.01%) | 28 (0.38%) | 9 (0.70%) |
| switch share of a leg, pull-up / pull-down (%) | 7.8 / 7.9 | 7.7 / 9.6 | 7.8 / 5.3 |
| pad capacitance, termination on / all off (fF) | 427 / 755 | 464 / 812 | 390 / 694 |
| pad capacitance, all off, pad at VDDQ (fF) | 889 | 1162 | 826 |
| worst return loss, code 18, 10 to 800 MHz (dB) | 26.3 | 19.9 | 20.5 |
| same with 200 fF of pad and ESD (dB) | 23.0 | 18.7 | 19.6 |

The calibration range leaves room at both ends, because code 35 is still below 45 ohm at slow and code 0 is still above it at fast. The return loss at slow and fast is set by the uncalibrated impedance at code 18 rather than by capacitance.

Pad capacitance is taken at VDDQ/2, the largest value of Im(Y)/omega from 10 to 800 MHz. With every leg off and the pad at VDDQ, the PMOS drain junctions sit at zero bias, and the figure rises to 1.16 pF at slow. The terminated receiver sits between VDDQ/2 and VDDQ with the pull-up legs on, and that case stays near 0.54 pF.

## Gate load

The charge that a full gate swing moves, divided by VDD, with the pad held at VDDQ/2 and the gate wire estimates included:

| Net | Typical | Slow | Fast |
|---|---|---|---|
| gpu_f (fF) | 651 | 668 | 649 |
| gpuk, k = 0 to 16 (fF) | 45.7 | 46.9 | 45.6 |
| gpu17 (fF) | 24.4 | 24.9 | 24.3 |
| gpd_f (fF) | 203 | 199 | 209 |
| gpdk, k = 0 to 16 (fF) | 15.8 | 15.6 | 16.2 |
| gpd17 (fF) | 9.5 | 9.3 | 9.6 |
