# Lane simulation cost

The lane testbench runs two transistor lane decks at each corner (a 36 ns training run and the
110 ns lane) and about a dozen small block decks. Each lane deck holds about 3,200 MOSFETs once the
reader's predrivers are cut to their last stages, and spends most of its CPU time in the transient.
The budget is 20 CPU minutes a corner for the whole testbench.

## Settings of the lane

Every deck of the lane testbench, block decks included, now runs with these settings.

| Setting | Value | Reason |
|---|---|---|
| `.spiceinit` | `set ngbehavior=hsa`, `set skywaterpdk` | hsa shares the kit's binned models, skywaterpdk skips model checks and cuts the set-up by about 40% with identical edges |
| solver | `option klu` (lane decks) | five times faster factoring than the default solver (Lane matrix solver) |
| device bypass | `option bypass=1` (lane decks) | see the table below |
| maximum step | 8 ps | a 50 ps step leaves the strobe edges 18 ps late, 10 ps leaves them 3.6 ps late at fast, and 8 ps keeps them within 2.0 ps at every corner (see "An 8 ps step" below) |
| reader's predrivers | last stages only, inputs held (`dq_drivers_held` in `spice/lane.sp`) | with tx_en low and odt_en high every earlier stage holds still |

The reader's predrivers keep their last-stage inverters at full size, so each leg sees the same
gate drive and gate load as in the whole slice. Each last-stage input is tied to the level that the
earlier stages hold during a write. A pull-up input follows its code bit, and a pull-down input
stays high.

## Measuring a setting

`make lane-timing CORNER=typical` runs `model/lane_timing.py`, which builds the lane deck with the
testbench's own deck writer at one corner, runs the first 10 ns of data after the supply ramp and
start-up, and prints the CPU seconds (user and system) of the ngspice process split into set-up and transient,
and the edge times of clk_t, clk_c and the reader pad. The calibration and strobe codes of each
corner are those of the last full lane runs, and Vref, the transmit offset and the receive levels
come from the testbench's own block decks. Name any setting of `SETTINGS` on its command line, and
`--table` prints the table below from every run kept in `build/lane_timing`.

The reference at each corner is a tight run (`reltol=1e-4`, 10 ps step, no bypass, whole reader).
The edge error is the largest difference of any rising or falling crossing of clk_t, clk_c (at
VDD/2) and the reader pad (at the middle of its levels) against the reference. The lane must
stay within 3 ps of it.

The transient is timed over the 10 ns after the first word leaves the writer (7.3 to 7.5 ns), with
the run paused once at that instant to read its CPU time so far. The start-up before it costs
about half as much a nanosecond and is left out, because the full lane spends almost all its time
with data and strobe running.

## Results

Ten nanosecond runs at each corner, from `model/lane_timing.py` on the schematic with estimated
wire loads, on a shared machine with 10 to 14 simulations running on 8 cores, so differences
below about 10% are within the noise of the load. "Against first" is the largest edge difference against the
first lane's settings at the same corner. The first runs read their CPU split from ngspice's own
timers, which turned out to read the wall clock, so their split ("scaled") apportions the process's
user CPU by its share of the wall clock. Only the total user CPU of a scaled run is exact. Runs
marked "measured" read the CPU ticks of the ngspice process from `/proc` after the set-up, at the
start of the timed 10 ns and at the end.

| Setting | Corner | Set-up (s) | Transient (s/ns) | CPU split | Iterations | Edge error (ps) | Against first (ps) |
|---|---|---|---|---|---|---|---|
| lane_step_10ps | fast | 82 | 7.21 | scaled | 5623 | 3.6 | no run |
| lane_step_10ps_no_bypass | fast | 77 | 9.38 | scaled | 5617 | 3.6 | no run |
| lane_step_7ps | fast | 78 | 9.32 | scaled | 6525 | 1.5 | no run |
| tight | fast | 257 | 22.76 | scaled | 12351 | reference | no run |
| lane_step_10ps | slow | 77 | 6.57 | scaled | 4846 | 2.3 | no run |
| lane_step_7ps | slow | 82 | 8.94 | measured | 5943 | 2.0 | no run |
| tight | slow | 291 | 18.21 | scaled | 9430 | reference | no run |
| first | typical | 246 | 8.53 | scaled | 4320 | 18.2 |  |
| held_reader | typical | 169 | 7.32 | scaled | 4311 | 19.6 | 5.5 |
| lane_step_10ps | typical | 76 | 6.75 | scaled | 4976 | 2.8 | 16.3 |
| lane_step_7ps | typical | 78 | 8.54 | measured | 6246 | 1.8 | 18.7 |
| skywaterpdk | typical | 141 | 8.61 | scaled | 4320 | 18.2 | 0.0 |
| step_10ps | typical | 289 | 10.21 | scaled | 4989 | 2.5 | 16.1 |
| tight | typical | 257 | 20.48 | scaled | 10698 | reference | 18.2 |

The settings named in the table are:

| Name | Settings |
|---|---|
| first | hsa, KLU, 50 ps step, whole reader (the first lane) |
| tight | hsa, KLU, `reltol=1e-4`, 10 ps step, whole reader |
| skywaterpdk, held_reader, step_10ps | first with that one change |
| lane, lane_step_7ps | hsa and skywaterpdk, KLU, bypass, 7 ps step, held reader (the lane's settings) |
| lane_step_10ps | the same with a 10 ps step |
| lane_step_10ps_no_bypass | the same with a 10 ps step and no bypass |

Each change was judged on these runs:

- `set skywaterpdk` left every edge where it was (0.0 ps against first) and cut the set-up. It is kept.
- Holding the reader's predrivers cut the transient to about 0.86 of first. The reader pad's edges
  moved by at most 1.7 ps, and the clock edges by up to 5.5 ps in both directions, which is the
  time-step noise of the 50 ps step rather than a shift. With the lane's fine step the whole set of
  settings stays within 3 ps of the tight run, so the reduction is kept.
- A 10 ps step brought the edges within 2.5 ps at typical and 2.3 ps at slow, but left them 3.6 ps
  late at fast, with and without bypass, because the fast corner's edges are the steepest. A 7 ps
  step brought the fast edges within 1.5 ps at 1.16 times the iterations of the 10 ps step, so the
  lane runs with 7 ps.
- Device bypass moved no edge measurably at fast (3.6 ps against 3.6 ps without it) and cut the
  transient to about 0.77. It is kept.

With all of these, the lane's settings stay within 2.0 ps of the tight run at every corner. At
typical they cost 8.5 CPU s a simulated nanosecond, the same as the first lane's settings, with
edges 18 ps closer to the tight run, and the set-up takes about a third of the first lane's.

Saving fewer vectors and a finer print step (`fewer_vectors`, `print_step_1ps`) were not run here.

Settings that were measured on the first lane and not run again here: `reltol` of 3e-3 or 1e-2,
`trtol=20` and `chgtol=1e-13` save 15 to 50% of the transient but move edges by 30 to 80 ps and can
lose a clock edge. Gear integration costs 1.42 times the iterations, and the default sparse solver
1.6 times the transient. Saving fewer vectors changes the CPU time by about 5% at most.

## Full lane at typical

The whole typical lane testbench was run twice with `signoff sim signoff/cedova.toml lane --corner
typical`, on the schematic, with every setting above, first with a 10 ps maximum step and then with
the 7 ps step that the fast runs asked for. Both calibrated to codes 18 / 18 and picked strobe code
55 from the static runs. Training moved it to 67 with the 10 ps step and to 68 with 7 ps.

| Figure | 10 ps step | 7 ps step | First lane |
|---|---|---|---|
| PRBS7 errors | 0 | 0 | 0 |
| bits compared | 134 | 134 | 134 |
| eye height at the strobe instants (mV) | 198.0 | 192.0 | 210.0 |
| eye height at the best instant (mV) | 224.4 | 224.7 | 223.1 |
| eye width at the chosen Vref (UI) | 0.525 | 0.526 | 0.530 |
| energy per data bit (pJ) | 18.92 | 18.92 | 18.95 |
| writer pad, lowest / highest (V) | 0.619 / 2.183 | 0.619 / 2.188 | |
| reader pad, lowest / highest (V) | 0.936 / 1.815 | 0.936 / 1.814 | |
| driver energy (pJ/bit) | -0.502 | -0.503 | |
| CPU time of the testbench (s) | 1375 | 1640 | about 2700 |

The testbench now fails on the negative driver energy, which is the channel's fault found at the
review of the first lane (the writer's pad swings to 2.19 V and the pull-up legs return charge to
VDDQ). It will fail at every corner until the rebuilt channel is in.

The finer steps moved the trained strobe code and lowered the height at the strobe instants below
the 200 mV limit, while the best-instant height held (Eye height at the strobe instants with a fine
step).

At 1640 CPU s (27 minutes) the corner is still above the 20-minute budget. The 36 ns training run
is a quarter of the simulated time, so the corner would come to about 21 minutes once the logic's
training replaces it. The rest has to come from a shorter lane run (the PRBS starting at the reset
release) or a smaller deck.

## The lane on the logic's codes

Once the logic trains the codes on the model, the lane testbench runs no calibration steps, static
strobe runs or training run of its own. Its typical corner then took 1338 CPU s in all (`signoff sim
signoff/cedova.toml lane --corner typical` on commit d110a8c, with two other simulations on 8 cores):
1068 CPU s of ngspice analysis in a 109 ns lane deck, about 90 s of strobe decks, and the rest in the
other block decks, the transmit deck and the logic's training (about 9 s).

The read burst of the logic's protocol (a flush under reset, six static strobe bits for the release,
the toggling preamble, then 128 PRBS bits) and the strobe run that measures every coarse tap took it
back up. On commit 82b18d7 the lane decks ran 115.0, 116.4 and 114.3 ns, and the corners printed
1680, 1700 and 1820 CPU s at typical, slow and fast, with the three lanes and three model runs side
by side on 8 cores. That is above the 20-minute budget. The remaining cost is the lane deck itself,
whose transient runs at a 7 ps maximum step.

## An 8 ps step

The lane's 10 ns timing runs were made again on the current lane deck (the deserializer with its own
clock complement, the logic's read burst), at the codes that the logic trained for the lane (`CODES`
in `model/lane_timing.py`), with `model/lane_timing.py --corner CORNER SETTING`. They ran with four to
nine other simulations on the 8 cores, so the CPU seconds move with the load, and the iteration
counts are the steadier measure of cost.

| Setting | Corner | Set-up (s) | Transient (s/ns) | CPU split | Iterations | Edge error (ps) | Against first (ps) |
|---|---|---|---|---|---|---|---|
| lane_step_7ps | fast | 98 | 11.28 | measured | 6506 | 1.1 | no run |
| lane_step_8ps | fast | 117 | 9.69 | measured | 6009 | 2.0 | no run |
| lane_step_9ps | fast | 119 | 8.74 | measured | 5633 | 2.6 | no run |
| tight | fast | 344 | 21.77 | measured | 9087 | reference | no run |
| lane_step_7ps | slow | 124 | 10.91 | measured | 5842 | 2.0 | no run |
| lane_step_8ps | slow | 134 | 10.35 | measured | 5352 | 1.7 | no run |
| tight | slow | 405 | 18.51 | measured | 6952 | reference | no run |
| lane_step_7ps | typical | 123 | 11.21 | measured | 5936 | 2.0 | no run |
| lane_step_8ps | typical | 133 | 9.77 | measured | 5421 | 1.1 | no run |
| lane_step_9ps | typical | 122 | 8.41 | measured | 5178 | 1.7 | no run |
| tight | typical | 379 | 22.26 | measured | 7749 | reference | no run |

A 9 ps step came within 2.6 ps of the tight run at fast, which leaves too little room under the 3 ps
that the lane must keep. An 8 ps step stays within 2.0 ps at every corner (1.1 ps at typical, 1.7 ps at slow and 2.0 ps at fast)
and takes 7.6 to 8.7% fewer iterations than 7 ps, so the lane now runs with 8 ps. Only three or four
edges of each clock and one reader pad edge fall in the 10 ns window, so the edge error is
read on few edges.

## The latch register in the strobe lines

The strobe delay lines' code register was changed from flip-flops clocked by every selected edge to
latches that are open under rx_reset, which takes 60 MOSFETs out of each line (688 to 628) and
leaves none of the register switching between loads. The 10 ns timing run was made at each corner
before and after the change with `model/lane_timing.py --corner CORNER lane` (what `make
lane-timing` runs, without its tight reference), on the schematic, the "before" runs in a copy of
the tree with the flip-flop register. The tight reference costs about 2.5 times the lane setting
and is not needed to compare two lines, so it was not run.

| Corner | Register | CPU (s) | Set-up (s) | Transient (s/ns) | Iterations |
|---|---|---|---|---|---|
| typical | flip-flops | 204.9 | 93.2 | 8.26 | 5424 |
| typical | latches | 235.8 | 109.4 | 9.18 | 5415 |
| slow | flip-flops | 239.8 | 102.5 | 10.17 | 5272 |
| slow | latches | 296.6 | 167.4 | 9.55 | 5261 |
| fast | flip-flops | 268.2 | 118.8 | 10.95 | 6070 |
| fast | latches | 271.2 | 113.5 | 11.87 | 6038 |

The machine's load average was about 1 to 10 during the "before" runs and 11 to 18 during the
"after" runs, so the CPU seconds above differ mostly by the load. The iteration counts fell by
0.2 to 0.5%, and 120 MOSFETs are about 3% of the lane's 4284, so the change saves a few percent at
most, which these runs cannot resolve.

A shorter delay line was not tried. The register change showed no clear gain, and a shorter line
would save about as little: eight taps fewer take out about 110 MOSFETs a line (the taps, their
leaves and a select level's gates), about 5% of the lane, and need a select tree of 24 leaves,
while the range at fast would fall from about 1.8 ns to about 1.35 ns against the 1.1 ns needed.
