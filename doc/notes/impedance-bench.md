# Impedance and return-loss benches

Both benches are one script, `model/impedance_bench.py`, declared in `signoff/cedova.toml` as the command benches `impedance` and `return_loss`. Each run calibrates on its own, because benches share no results. The replica deck measures both replicas at VDDQ/2 against code and the comparator deck measures the two trip voltages and the decision time, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. Those figures become a calibration parameter file, and the logic's own ZQ command (`ZQ_ONLY`) runs on it in Icarus through cocotb (`tb/zq_run.py`). The bench takes the codes that the logic applies on its pins, and fails if they differ from the codes in its register.

The impedance bench then holds the pad at VDDQ/2 and runs two operating points on the output stage from `$SIGNOFF_NETLIST`, the pull-down at pd_code with every pull-up gate off, and the pull-up at pu_code with every pull-down gate off. The return-loss bench turns the pull-up on at pu_code, keeps the pull-down off, and adds 200 fF of pad and ESD and both data slicers on the pad, as the slice connects them. A received pad sits anywhere from VDDQ/2 to VDDQ, and the slicers' input load depends on their clock. The bench therefore runs an AC analysis from 10 to 800 MHz against 45 ohm six times, with the pad at VDDQ/2, 0.75 VDDQ and VDDQ and the slicers' clock held low or high, with Vref at 0.75 VDDQ, and prints the worst point of all six.

Under mismatch samples each sample's header switches mismatch on and carries its seed, and every deck of the bench includes that header, so replicas, comparators, slicers and output stage all vary. Every deck of one sample gets the same seed.

## Strap metal

The slice's extraction has capacitance only, so the bench adds the resistance of the pad strap and of the supply strap in series with each array. It reads the drawn geometry from `build/gds/output_stage.gds` (written by `make layout`) with the klayout module. Each strap is the metal3 and metal4 rectangle under its port label, and its taps are the via2 cuts inside it, grouped by column. A gate label's metal1 riser marks its switch. The two layers are taken in parallel along the whole strap, because via3 joins them over its length.

The distributed strap is reduced to the series resistance that dissipates the same power as the strap with the legs' currents. To first order this is the current-weighted mean of the strap's drop at the taps of the legs that are on at the calibrated code, fed from the port at the west end. Every leg draws the same current and the half leg half of it. The vias and the metal inside each column are in series with one leg alone and are left out.

The sheet resistance comes from the kit files that the corner's header includes. The metal models `sky130_fd_pr__res_generic_m3` and `_m4` take `sw_sky130_fd_pr__res_generic_m3_rs` and `_m4_rs` from `combined/continuous/parameters_res_nom.spice`, `_high.spice` or `_low.spice` (0.046 ohm/sq, plus or minus 0.007 at the resistor corners), with tc1 3.424e-3 and tc2 -7.739e-7 about 30 C from `combined/continuous/models_resistors.spice`.

| Corner | Sheet (mohm/sq) | Pull-up pad / supply strap (ohm) | Pull-down pad / supply strap (ohm) |
|---|---|---|---|
| typical | 45.21 | 0.286 / 0.176 | 0.286 / 0.176 |
| slow | 69.87 | 0.428 / 0.264 | 0.440 / 0.271 |
| fast | 29.50 | 0.189 / 0.117 | 0.193 / 0.119 |

Calibration does not see this metal, because the replicas have their own wiring. At slow it adds 1.5% to the pull-up and 1.6% to the pull-down. Added to the worst sums of the calibration error table (Cedova architecture, Calibration), 4.0% and 4.8%, it gives 5.5% and 6.4% against the 7% limit.

## Results

The figures below come from the schematic output stage, because the slice configuration has no layout key for it yet, with the drawn straps added. You can make them with `make layout` and then, for example:

```
PATH=$PWD/.venv/bin:$PATH signoff sim signoff/cedova.toml impedance --corner typical --samples 0 -j 1
PATH=$PWD/.venv/bin:$PATH signoff sim signoff/cedova.toml return_loss --corner slow --samples 0 -j 1
PATH=$PWD/.venv/bin:$PATH signoff sim signoff/cedova.toml impedance --corner typical --samples 8 -j 2
```

| Corner | pu_code / pd_code | Pull-down, transistors / with straps (ohm) | Pull-up, transistors / with straps (ohm) | Return loss (dB) | CPU s, impedance / return loss |
|---|---|---|---|---|---|
| typical | 18 / 18 | 44.991 / 45.454 | 45.053 / 45.516 | 22.93 | 13.9 / 13.7 |
| slow | 27 / 29 | 44.360 / 45.071 | 45.103 / 45.794 | 23.46 | 14.8 / 14.2 |
| fast | 10 / 9 | 45.507 / 45.819 | 45.481 / 45.787 | 22.46 | 24.0 / 25.8 |

No calibration flag was raised, the logic broke no rule of the bench, and ZQ took 148, 140 and 152 word clocks. The worst return loss is at 800 MHz at every corner, with the slicers' clock high, and with the pad at VDDQ at typical and fast and at VDDQ/2 at slow. The six points of one corner lie within 0.9 dB of each other. Over eight mismatch samples at typical the codes stayed at 18 and 18, and the pull-down read 45.258 to 45.513 ohm and the pull-up 45.463 to 45.688 ohm, at 10.2 to 11.4 CPU s a sample.

A scratch copy of the configuration with the output stage's layout key (`parasitics = "c"`) ran the same benches on the extracted output stage. The impedances agree within 0.01 ohm, as a capacitance-only extraction should, and the return loss reads 18.36, 19.15 and 17.73 dB at typical, slow and fast, at 18.0, 18.7 and 28.6 CPU s. That copy is not committed.

In another scratch copy the comparator's input pair was exchanged (the selected node on the reference side). The decision-time measures of the comparator deck then found no crossing and ngspice reported an error, so the impedance bench failed at typical and both impedance rows read no value. The bench therefore catches such a comparator through its measurement rather than through a wrong code.

## What went wrong

The first run failed because ngspice printed "unrecognized parameter (tref) - ignored" for the kit's metal model, which the bench had used as a probe resistor to read the sheet resistance at the corner. The project's run check rejects every ignored line, and an ignored tref also moves the temperature reference from 30 C to 27 C. The bench now reads the figures from the kit files that the header includes, and evaluates the temperature terms itself.

The cocotb runner exits the whole process when a case fails. Because the bench calls it in its own process, a failed ZQ run ended the bench with a bare exit code. The bench now turns that exit into a failed run that names the run folder.

The return-loss bench first printed which clock state was worse as a word under a figure name, which signoff read as a figure with no value. It is now a plain line of the log.
