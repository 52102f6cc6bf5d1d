# Predriver: break before make and matched pad delays

The first predriver decoded a pull-up select and a pull-down select in separate gates and skewed the select buffers for break before make. Each pad edge then followed the on edge of its own array through a different set of stages. The overlap stayed at 37 ps at typical, the rising edge reached 134 ps at slow, and the pad's rising and falling delays differed by 100 ps to 140 ps, which is duty-cycle distortion of a fifth of the eye.

The predriver now builds one shared node, send, and takes the edges of both arrays from it. The skew for break before make sits in the group stages after send, so it is fixed by design and the same in both directions.

Two things were found while tuning it:

- Break before make is judged at 0.4 V from the off rail, so the midpoints of the two gates must be about 30 ps apart for zero overlap at typical. A gap at the rising pad edge hands the pad to the 45 ohm termination and slows the rising edge, so the rising side is set to a small overlap and the falling side, where a gap costs nothing, to a gap.
- The difference between the rise and fall delays moved by 15 ps to 20 ps from slow to fast when the rising path had more NMOS-driven stages than the falling path, because NMOS delay changes more across corners than PMOS delay. A wider input PMOS and a weaker send_b pull-down even out the NMOS and PMOS shares of the two paths.

## Overlap at the fast corner

With the blocks as they stand, the overlap at the rising pad edge was 24.4 ps at the fast corner against the 20 ps budget (`benches/predriver.sp` through `signoff sim`, schematic, code 18), and 24.4 ps at ff, 1.89 V, -40 C with high resistors and 21.0 ps at sf, 1.89 V, -40 C (Crossed corners). At slow it was 1.4 ps with the rising edge at 79.4 ps against 80 ps, so the skew could not simply move.

The stage midpoints, measured with extra measures in a copy of the same bench (schematic, blocks before the change), show why. From send to the gate, the pull-up path slows by 1.91 times from fast to slow and the pull-down path by 1.70 times. The three-high nand of the pull-up groups slows by 2.16 times and the pull-down groups' nand PMOS by only 1.35 to 1.45 times. Delay was therefore moved out of the three-high stack (a wider nand NMOS) and the pull-down nand's PMOS was widened, which brings the pull-down array off earlier by a PMOS edge that changes little across corners. The spread of the rising overlap from slow to fast then drops from 23 ps to about 15 ps.

The attempts widened the switches at the same time (Output stage: switch share at ss, 125 C, low resistors), which adds 34% to each pull-down gate and 10% to 15% to each pull-up gate. The wider PMOS switches also add drain capacitance behind each pull-up resistor, which the pad must discharge on its falling edge. At slow and 125 C the pull-up switches still conduct below threshold while their gates settle, so the falling pad edge at slow needs the pull-up array fully off well before the pull-down array turns on.

## Attempts

Each attempt was run as its own copy of `spice/` and `benches/` under `build/crossed/trees/attemptN`, with `.venv/bin/python char/crossed.py run --tree build/crossed/trees/attemptN --block predriver --named --crossing C` (schematic, code 18, no mismatch). The output stage, replicas and predriver groups of each attempt are listed below, with the widths of the leg groups 0 to 16. Group 17 (the half leg, off at code 18) kept its old sizes in the runs. The script `char/crossed.py` has since been removed, so you run a block at the crossed corners through sign-off as described in Crossed corners.

| Size | Before | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| pull-down switch, half-leg switch (um) | 9.4, 4.7 | 12.6, 6.3 | 12.6, 6.3 | 12.6, 6.3 |
| pull-up switch, half-leg switch (um) | 40, 20 | 46, 23 | 44, 22 | 44, 22 |
| leg resistor length (um) | 4.9 | 5.0 | 5.0 | 4.9 |
| send, N / P | 13 / 34 | 15 / 39 | 15 / 39 | 15 / 39 |
| hold, N / P | 11 / 18 | 14.7 / 24 | 14.7 / 24 | 18 / 20 |
| pu_f nand, mid, last, N / P | 18/30, 50/66, 130/260 | 20.7/34.5, 57.5/76, 150/300 | 27/33, 70/73, 143/340 | 27/40, 90/84, 200/340 |
| pu legs nand, mid, last, N / P | 1.4/2, 3.5/4.3, 9/22 | 1.6/2.3, 4/5, 10.4/25.3 | 2.1/2.2, 5/4.7, 9.9/30 | 2.1/2.7, 6.5/5.6, 14/30 |
| pd_f nand, last, N / P | 20/30, 34/140 | 27/40, 45.6/188 | 27/54, 45.6/188 | 48/62, 45.6/260 |
| pd legs nand, last, N / P | 1.5/2, 4/10 | 2/2.7, 5.4/13.4 | 2/3.6, 5.4/13.4 | 3.6/4.2, 5.4/18.6 |

Attempt 1 scales every group with its load. Attempt 2 adds the tracking change above (wider pull-up nand NMOS and pull-down nand PMOS) and a stronger pull-up off edge. Attempt 3 adds a stronger last pull-up NMOS, so the rising edge at slow has room, and a weak hold_b pull-up, so the pull-down array turns on after the pull-up array is fully off.

| Figure | Budget | Before | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|---|
| overlap, fast (ps) | <= 20 | 24.4 | 20.1 | 10.8 | 18.6 |
| overlap, fast_high_rc_cold (ps) | <= 20 | 24.4 | 20.0 | 10.7 | 18.5 |
| overlap, sf_cold (ps) | <= 20 | 21.0 | 16.2 | 6.7 | 14.7 |
| overlap, slow (ps) | <= 20 | 4.7 | 6.2 | 0 | 3.1 |
| rising pad edge, slow (ps) | <= 80 | 79.4 | 78.2 | 81.2 | 74.6 |
| falling pad edge, slow (ps) | <= 80 | 79.8 | 84.5 | 81.7 | 80.0 (79.98) |
| rising pad edge, slow_low_rc_hot (ps) | <= 80 | 75.0 | 72.9 | 76.4 | 68.4 |
| falling pad edge, slow_low_rc_hot (ps) | <= 80 | 69.1 | 72.0 | 70.2 | 68.5 |
| predriver energy, fast (pJ/bit) | | 2.44 | 2.92 | 3.02 | 3.41 |

The figures before the change come from Crossed corners and this note, and the energy from `.venv/bin/python char/crossed.py run --block predriver --named --crossing fast` on the blocks before the change. Attempt 1 misses the overlap at fast by 0.1 ps and the falling edge at slow by 4.5 ps, where the pull-up array is still on (6.2 ps of overlap at the falling edge). Attempt 2 meets the overlap but opens a 5.6 ps gap at the rising edge at slow, which hands the pad to the termination (81.2 ps). Attempt 3 meets every budget at every corner and crossing that was run:

| Corner | overlap_ps | rising overlap (ps) | falling overlap (ps) | pad_edge_rise_ps | pad_edge_fall_ps | pad_delay_difference_ps |
|---|---|---|---|---|---|---|
| typical | 10.6 | 10.6 | -40.0 | 61.0 | 69.4 | -29.9 |
| slow | 3.1 | 3.1 | -48.2 | 74.6 | 80.0 | -23.1 |
| fast | 18.6 | 18.6 | -25.6 | 53.6 | 59.7 | -31.8 |
| slow_cold | 4.1 | 4.1 | -57.9 | 69.6 | 73.7 | -54.4 |
| fast_hot_low_supply | 6.4 | 6.4 | -38.7 | 57.9 | 66.2 | -17.3 |
| slow_low_rc_cold | 4.1 | 4.1 | -57.9 | 63.4 | 62.7 | -53.7 |
| slow_low_rc_hot | 3.0 | 3.0 | -48.2 | 68.4 | 68.5 | -22.8 |
| fast_high_rc_cold | 18.5 | 18.5 | -25.7 | 61.9 | 71.1 | -31.8 |
| fast_high_rc_hot | 11.5 | 11.5 | -30.9 | 65.2 | 77.7 | -12.7 |
| sf_hot | 7.8 | 7.8 | -42.8 | 64.9 | 74.8 | -28.2 |
| fs_hot | 6.2 | 6.2 | -41.4 | 66.6 | 71.9 | -12.6 |
| sf_cold | 14.7 | 14.7 | -37.0 | 58.5 | 68.5 | -42.6 |
| fs_cold | 13.7 | 13.7 | -34.9 | 59.0 | 65.7 | -26.2 |

The pad levels were read in each log: 0.93 V low and 1.71 V high at slow, 0.84 V and 1.89 V at fast. Extra measures in a copy of the bench (schematic, attempt 3) show no overshoot above the supply or below the low level after either edge. The peak VDDQ current at the rising edge, which includes the overlap current, is 36 mA at slow and 67 mA at fast, against 30 mA and 58 mA before the change, and part of the rise is the stronger pull-up array. At the falling edge it stays below 7 mA.

## What attempt 3 costs

The falling edge at slow meets its budget with no margin (79.98 ps). The weak hold_b pull-up that gives it delays the pad's falling edge, so the pad delays no longer match. The rise delay less the fall delay (pad_delay_difference_ps) is -29.9 ps at typical, -23.1 ps at slow, -31.8 ps at fast and -54.4 ps at ss, 1.71 V, -40 C, against -1.1 ps, 5.5 ps, -6.6 ps and -11.3 ps before the change. This is duty-cycle distortion of up to 9% of a bit, and the lane's timing margin must be run again with it.

The predriver's energy at typical rises from 2.25 pJ/bit to 3.15 pJ/bit, which adds 0.90 pJ/bit or about 4.5% to the lane's 19.8 pJ/bit. Most of the rise is the gate charge of the wider switches. The figures before the change at typical and at ss, 1.71 V, -40 C come from `.venv/bin/python char/crossed.py run --tree build/crossed/trees/base --block predriver --named --crossing typical --crossing slow_cold`, where the tree holds the blocks before the change (schematic).

## The lane with attempt 3

The trained lane was run with attempt 3's output stage, replicas and predriver, by `signoff sim
signoff/cedova.toml lane --corner CORNER` with attempt 3's blocks in place of those of commit 8f1bed4 (schematic,
128 PRBS7 bits, codes from the logic on the model).

| Figure | Typical | Slow | Fast | Before (clean-clone run of 4f18994) |
|---|---|---|---|---|
| bit errors / bits | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 at each |
| eye height (mV) | 229.4 | 204.1 | 241.1 | 227.2, 203.4, 239.7 |
| eye width (UI) | 0.482 | 0.469 | 0.530 | 0.562, 0.528, 0.576 |
| model width error (%), at most 20 | 22.9 | 26.3 | 11.2 | 4.3, 11.8, 1.7 |
| energy (pJ/bit) | 21.59 | 21.22 | 22.59 | 19.80, 19.13, 20.70 |

The pad's fall delay lag narrows the transistor eye by 0.06 to 0.08 UI. The model drives its
channel with one edge, the mean of the rise and fall times, and no delay difference, so its eye
stays as wide as before and the model_eye_width row fails at typical and slow. The blocks therefore
stay as they were before these attempts, and the overlap and the switch share remain open. A fix
must keep the pad delays matched, or the model must take the rise and fall delays of the driver.

## On the lane's load

The figures above were measured with the pad loaded by 1.3 pF and 45 ohm to VDDQ, 6.5 times the specification's 200 fF of pad and ESD capacitance. The predriver bench now loads the pad as the lane does, with 200 fF at the pad and a 45 ohm line of the long channel's delay to 45 ohm at VDDQ and 200 fF at the far end. On that load the present blocks and the three attempts above give the following, each attempt rebuilt from the size table above outside the project. Every figure comes from the schematic at code 18, run by `signoff sim CONFIG predriver --corner CORNER` with a configuration of kind `models` that lists `benches/predriver.sp` and takes every cell from its schematic, as the crossed-corner configuration does.

| Blocks | Corner | overlap_ps | rising overlap (ps) | falling overlap (ps) | pad_edge_rise_ps | pad_edge_fall_ps | pad_delay_difference_ps | predriver energy (pJ/bit) |
|---|---|---|---|---|---|---|---|---|
| present | typical | 7.2 | 7.2 | 3.9 | 36.6 | 37.2 | 2.1 | 2.22 |
| present | slow | 3.8 | -2.7 | 3.8 | 57.6 | 46.9 | 4.3 | 2.08 |
| present | fast | 21.8 | 21.8 | 13.4 | 24.5 | 31.2 | -5.0 | 2.40 |
| attempt 1 | typical | 5.8 | 5.8 | 5.3 | 34.0 | 42.1 | 4.7 | 2.66 |
| attempt 1 | slow | 5.3 | -4.5 | 5.3 | 56.1 | 52.3 | 11.0 | 2.49 |
| attempt 1 | fast | 18.1 | 18.1 | 11.4 | 25.8 | 35.0 | -4.4 | 2.88 |
| attempt 2 | typical | 2.0 | 2.0 | -11.4 | 41.1 | 39.4 | -16.9 | 2.75 |
| attempt 2 | slow | 0 | -6.2 | -15.9 | 59.0 | 49.0 | -18.1 | 2.58 |
| attempt 2 | fast | 10.4 | 10.4 | -1.4 | 28.7 | 33.0 | -20.5 | 2.98 |
| attempt 3 | typical | 10.1 | 10.1 | -40.8 | 31.8 | 37.0 | -25.9 | 3.11 |
| attempt 3 | slow | 2.5 | 2.5 | -49.0 | 50.8 | 45.4 | -21.0 | 2.92 |
| attempt 3 | fast | 18.2 | 18.2 | -26.3 | 26.1 | 31.1 | -29.9 | 3.37 |

The pad edges now lie between 24 ps and 60 ps, so the 80 ps budget at slow no longer binds. The present blocks still miss the overlap at fast (21.8 ps against 20 ps). All three attempts meet every predriver budget on this load, and attempt 1 also keeps the pad delays matched (within 11 ps). Attempts 2 and 3 keep the fall delay's lag of 17 to 30 ps that failed the lane's model_eye_width row with attempt 3 (The lane with attempt 3). Attempts 1 to 3 widen the output stage's switches, so they stand or fall with Output stage: switch share at ss, 125 C, low resistors, and neither attempt 1 nor attempt 2 has been run on the lane.

## Attempt 4: a decoded select and two-high nands in both arrays

The pull-up groups gated data through a three-high nand of send, code bit and enable, and the pull-down groups through a two-high nand of hold_b and code bit. The three-high stack slows far more from fast to slow than the rest of either path, so the overlap at the rising pad edge spread over 24.6 ps between slow and fast. Attempt 4 decodes the code bit and enable ahead, in a minimum-size nand and inverter for each group, into one static select bit. Data then passes a two-high nand in both arrays, with the static bit on the input next to ground. Both paths from send to the gates now have the same device sequence (two-high NMOS, PMOS, NMOS to the on edge of the pull-up array and NMOS, PMOS, NMOS to the off edge of the pull-down array, and the mirror at the other edge).

| Size | Present | Attempt 4 |
|---|---|---|
| leg group nand, N / P (um) | 1.4 / 2, three-high | 0.9 / 2, two-high |
| group f nand, N / P (um) | 18 / 30, three-high | 11.4 / 30, two-high |
| group 17 nand, N / P (um) | 0.84 / 0.84, three-high | 0.5 / 0.84, two-high |
| select decode, each group (um) | none | nand 0.42 / 0.42 and inverter 0.42 / 0.84 (group f 2 / 4) |

Every other device, the output stage and the last stages keep their sizes, so the lane's held predriver of the reading slice is unchanged. The block grows from 324 to 400 MOSFETs. In receive (tx_en low, odt_en high, code 18, data toggling) gpu_f and gpu0 to gpu8 stay within 1 uV of 0 V, gpu9 to gpu17 at VDD and every gpd at 0 V, so the termination stays on. With tx_en and odt_en both low every gpu sits at VDD and every gpd at 0 V (typical, schematic, the predriver bench with its enables changed).

The nand NMOS of the leg groups sets the overlap. It was run at 0.95 um (rising overlap 8.8 ps at typical, 2.3 ps at slow and 20.0 ps at fast), at 0.8 um (-5.4 ps, -17.2 ps with the rising edge at 69.9 ps at slow, and 10.8 ps) and at 0.7 um at fast (4.8 ps, but a rising edge of 35.9 ps there, the pad handed to the termination), with group f and group 17 scaled alike. 0.9 um was kept. Figures on the lane's load, schematic, code 18, by `signoff sim` as above:

| Corner | overlap_ps | rising overlap (ps) | falling overlap (ps) | pad_edge_rise_ps | pad_edge_fall_ps | pad_delay_difference_ps | pad_delay_spread_ps | predriver energy (pJ/bit) |
|---|---|---|---|---|---|---|---|---|
| typical | 5.1 | 5.1 | -2.8 | 39.3 | 36.7 | 5.1 | 0.38 | 2.19 |
| slow | 0 | -2.8 | -4.8 | 59.1 | 46.2 | 6.7 | 1.28 | 2.05 |
| fast | 17.5 | 17.5 | 8.0 | 24.7 | 30.8 | -1.8 | 0.11 | 2.37 |

Attempt 4 meets the 20 ps overlap at every corner with 2.5 ps of margin, and the pad edges at slow with 21 ps. The rise and fall delays stay within 7 ps of each other, as before the change, and the energy is unchanged. The spread of the rising overlap from slow to fast drops from 24.6 ps to 20.4 ps. It does not change the switches, so the switch share stays as it was.

At the crossed corners (Crossed corners), run the same way on the lane's load, attempt 4 stays inside every predriver budget:

| Crossing | overlap_ps | rising overlap (ps) | falling overlap (ps) | pad_edge_rise_ps | pad_edge_fall_ps | pad_delay_difference_ps |
|---|---|---|---|---|---|---|
| slow_cold | 8.5 | 8.5 | -8.2 | 51.2 | 39.3 | -8.3 |
| fast_hot_low_supply | 0 | -1.2 | -5.0 | 38.5 | 36.1 | 12.5 |
| slow_low_rc_cold | 8.5 | 8.5 | -8.1 | 50.2 | 33.2 | -9.4 |
| slow_low_rc_hot | 0 | -2.9 | -4.7 | 57.8 | 39.3 | 4.9 |
| fast_high_rc_cold | 17.5 | 17.5 | 8.0 | 27.3 | 37.6 | -0.9 |
| fast_high_rc_hot | 4.8 | 4.8 | -0.9 | 31.1 | 43.3 | 14.6 |
| sf_hot | 1.3 | 1.3 | -3.3 | 45.4 | 42.3 | 6.3 |
| fs_hot | 0 | -2.7 | -4.7 | 50.7 | 39.9 | 12.9 |
| sf_cold | 15.3 | 15.3 | 2.1 | 29.0 | 36.2 | -2.6 |
| fs_cold | 8.0 | 8.0 | -0.8 | 31.3 | 33.2 | 6.1 |

The trained lane with attempt 4 in place was run by `signoff sim signoff/cedova.toml lane --corner CORNER` (schematic blocks with the drawn output stage, 128 PRBS7 bits, codes from the logic on the model), and every lane row passes at every corner:

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| bit errors / bits | 0 / 128 | 0 / 128 | 0 / 128 |
| eye height (mV), at least 200 | 220.5 | 208.1 | 241.1 |
| eye width (UI) | 0.542 | 0.542 | 0.560 |
| model height error (%), at most 20 | 7.04 | 8.69 | 3.48 |
| model width error (%), at most 20 | 12.98 | 8.85 | 4.57 |
| energy (pJ/bit) | 20.47 | 19.77 | 21.40 |

Attempt 4 is therefore the predriver's design (Predriver).
