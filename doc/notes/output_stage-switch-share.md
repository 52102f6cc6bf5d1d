# Output stage: switch share at ss, 125 C, low resistors

The leg switches were sized to 8% of a leg at typical, which keeps them under 10% at the named corners (9.5% for the pull-down at slow). At ss, 1.71 V, 125 C with low resistors the resistor is at its smallest and the switch at its largest, and `benches/output_stage_impedance.sp` (schematic, code 18) gives a switch share of 12.5% for the pull-down leg and 10.3% for the pull-up leg, both above the 10% budget. The impedance at code 18 is then 42.4 ohm (pull-down) and 41.4 ohm (pull-up), which calibration corrects.

Widening only the array is not enough, for two reasons:

- The pull-down replica copies the leg with four of the same resistors and switch devices of the array's finger width. If only the array changes, the array moves against its replica by about 1.2% at that corner (hand estimate), against a tracking budget of 0.5%. The replicas must change with it.
- The wider switch adds about 34% to the gate load of each pull-down group and 10% to 15% to each pull-up group, and the pad edges at slow were already at 79.4 ps and 79.8 ps against 80 ps. The predriver must be resized with it (Predriver: break before make and matched pad delays).

## Attempts

Attempt 3 makes the pull-down switch 12.6 um in two 6.3 um fingers (half leg 6.3 um), and the pull-up switch 44 um in eight 5.5 um fingers (half leg 22 um). The replicas keep the array's finger width, so each pull-down replica leg has two 6.3 um devices in series (four in the half leg) and each pull-up replica leg 11 um in two fingers (5.5 um in the half leg). The leg resistor stays at l = 4.9 um. The legs are then 1059 ohm (pull-down) and 1073 ohm (pull-up) at typical, and code 18 gives 44.1 ohm and 44.7 ohm, so calibration settles one code lower for the pull-down array than before.

Three attempts were run, each in its own copy of `spice/` and `benches/` under `build/crossed/trees/attemptN` with `.venv/bin/python char/crossed.py run --tree build/crossed/trees/attemptN --block output_stage --named` and `--block zq_replicas --named` (schematic, code 18). Their predriver sizes and pad figures are in Predriver: break before make and matched pad delays. The script `char/crossed.py` has since been removed, so you run a block at the crossed corners through sign-off as described in Crossed corners.

| Attempt | Pull-down switch (um) | Pull-up switch (um) | Resistor l (um) |
|---|---|---|---|
| before | 9.4 | 40 | 4.9 |
| 1 | 12.6 | 46 | 5.0 |
| 2 | 12.6 | 44 | 5.0 |
| 3 | 12.6 | 44 | 4.9 |

Switch share of a leg in percent, pull-up / pull-down, against 10%:

| Corner | Before | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| slow | 7.7 / 9.6 | 6.7 / 7.1 | 7.1 / 7.1 | 7.2 / 7.2 |
| slow_low_rc_cold | 10.9 / 8.9 | 9.3 / 6.5 | 9.8 / 6.5 | 9.9 / 6.6 |
| slow_low_rc_hot | 10.3 / 12.5 | 8.8 / 9.3 | 9.2 / 9.3 | 9.4 / 9.5 |
| fast_hot_low_supply | 8.5 / 11.8 | 7.3 / 8.5 | 7.6 / 8.5 | 7.7 / 8.7 |
| fs_hot | 7.7 / 10.2 | 6.5 / 7.6 | 6.8 / 7.6 | 6.9 / 7.7 |
| worst replica tracking, pull-up / pull-down (%) | 0.010 / 0.404 | 0.007 / 0.348 | 0.008 / 0.331 | 0.008 / 0.330 |

The figures before the change come from Crossed corners and Output stage (Results). The table of each attempt is written by the same script to `build/crossed/tree/attemptN/table.md`. Every attempt meets the 10% budget and the 0.5% tracking budget at every corner and crossing that was run. Attempt 3 has the least margin, 9.92% for the pull-up leg at ss, 1.71 V, -40 C with low resistors, because it keeps the 4.9 um resistor. A 5.0 um resistor slowed the falling pad edge at slow by 0.8 ps in a trial run of `benches/predriver.sp` (schematic), and that edge has no margin left. In attempt 3 the impedance at code 18 lies between 36.3 ohm (fast) and 53.2 ohm (slow, and ff, 1.89 V, 125 C with high resistors), inside the reach of the code range, and the nearest code is within 1.03% of 45 ohm at every corner and crossing. Tracking is worst for the pull-down replica at ff, 1.89 V, 125 C with high resistors (0.33%).

Every attempt meets the switch share, but attempt 3, the only one that also meets the predriver's budgets, narrows the lane's eye by its pad delay difference and fails the model_eye_width row (Predriver: break before make and matched pad delays, The lane with attempt 3). The blocks stay as they were, and the switch share stays open at 12.5%.

On the pad load of the lane (200 fF and a 45 ohm line, in place of the predriver bench's earlier 1.3 pF), the predrivers of all three attempts meet the predriver's own budgets at typical, slow and fast, with an overlap of at most 18.2 ps and pad edges of at most 59.0 ps at slow (Predriver: break before make and matched pad delays, On the lane's load). Attempts 2 and 3 still make the fall delay lag the rise delay by 17 to 30 ps. Attempt 1 keeps the delays within 11 ps but has not been run on the lane, so the switch share stays open. Attempt 4 of the predriver leaves the switches as they are.
