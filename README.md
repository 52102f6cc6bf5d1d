# Cedova

Cedova is the DQ slice of a DDR4-style memory interface for a controller chip, designed at transistor
level on SKY130 at 1.8 V. One slice carries one data bit (DQ) and its differential strobe (DQS_t,
DQS_c) at 1.6 Gb/s, and exchanges 16-bit words with the controller logic at 100 MHz. The link is
pseudo-open-drain with a 45 ohm driver and a 45 ohm termination to VDDQ, both set by leg-count
impedance calibration against a 180 ohm resistor on the ZQ pin.

## Block diagram

```
 tx_data[7:0] @200 MHz -> serializer -> predriver -> output_stage -> DQ ---------------+
 strobe words x2      -> serializer -> predriver -> output_stage -> DQS_t, DQS_c -----+ |
                                                                                       | |
       channel: 45 ohm route, 0.7 m long or 0.3 m short, two aggressors on DQ, coupled DQS pair
                                                                                       | |
 DQS_t, DQS_c -> strobe_receiver -> strobe_delay (dqs_code_t) -> clk_t                 | |
 DQS_c, DQS_t -> strobe_receiver -> strobe_delay (dqs_code_c) -> clk_c                 | |
 DQ -> slicer (clk_t, trim_t), slicer (clk_c, trim_c) against vref_dac (vref_code) -> deserializer -> rx_data[7:0], rx_clk
 ZQ -> zq_pullup_replica x2, zq_pulldown_replica, zq_reference, zq_comparator x2 -> zq_high, zq_low
```

One slice (`spice/dq_slice.sp`) joins four parts: the serializers, the drivers of the three pads,
the receive path and the calibration part. The receive path has two matched strobe paths, one from
each DQS crossing, and each sampling clock is the rising edge of its own line. The lane
(`spice/lane.sp`) connects two slices through the long channel. One writes, and the other receives
with its termination on. The writing slice sends the far end's read burst: DQS static at the reset
release, eight toggling cycles with DQ high, then 128 bits of PRBS7 from the seed 0x3F, and the
reader's words are compared at the bit slip that the logic trained. The `lane` bench then runs the same
lane over the short channel, on the same run of the model's block decks and the codes that the logic stores for channel 1 after it has trained
channel 0 over the long channel, switched, and trained channel 1. The lane holds only the parts that move during the write: the writer's
serializers and drivers, and the reader's drivers and receive path, with the reader's predrivers cut
to their held last stages. The writer's gated receive path, both calibration parts and the reader's
idle serializers are left out of the transient, and the calibration part runs in its own decks first.

Each slicer has an input select that puts Vref on its data input, and a signed 6-bit offset trim of
capacitors on its first-stage nodes. The logic trims both slicers by loopback of the slice's own
strobe, at each channel's trained Vref, and stores the codes per channel.

The logic (`rtl/`, user guide in `doc/logic.md`) runs calibration, strobe and Vref training, the
slicers' offset trim, word alignment and the channel-select registers. The link model (`model/link.py`, `model/model_bench.py`)
takes its parameters from block decks at each corner and gives the peak-distortion eye, the bathtub
and the timing margin.

## Results

The user's guide to the slice, with its ports, registers, operating conditions, training sequence and
results at every corner, is the datasheet (`doc/datasheet.md`), and the table below is its summary.
`make datasheet-plots RUNS=build/signoff/cedova/spec` redraws its plots from a CI run.

The output stage is drawn, and every lane, model, impedance and return-loss figure below simulates its
extracted netlist (capacitance only, the fingers of each switch merged into one device), with every
other block from its schematic with estimated wire loads. The impedance and return-loss rows add the
drawn straps' resistance (`doc/notes/impedance-bench.md`). The lane, model, impedance and return-loss
figures come from `signoff run` in the clean-clone `.ci/run` of commit df946c1, one run at each corner, on the slicers with their
offset trim. That run ended in SIGNOFF FAIL (see the CI time below); the plots are still those of commit 8e02734, before the
trim.
The block figures come from the block testbenches in `benches/` through `signoff sim`, on the schematic
unless the row says otherwise. The lane runs on the codes that the logic trained in Icarus on the model
at the same corner, and compares 128 PRBS7 bits at the logic's bit slip, which proves no low error
rate. The model is evaluated at the same codes and Vref on the lane's own burst. The timing margin is
twice the smaller distance from the trained sampling instant to the two points where the estimated
BER reaches 1e-12, for the worse slicer at the trained Vref, so it reads as a centred eye width; the
one-sided figure is half of it. It is the model's estimate with 4 ps rms random jitter and the ISI
and crosstalk that the model computes, with no other noise.

| Figure | Typical | Slow | Fast | Run | Limit |
|---|---|---|---|---|---|
| PRBS7 errors, long channel | 0 | 0 | 0 | lane | 0 |
| bits compared | 128 | 128 | 128 | lane | at least 127 |
| eye height at the slicers' sampling instants (mV) | 234.1 | 217.0 | 244.1 | lane | at least 200 |
| eye width at the reader's Vref (UI) | 0.539 | 0.534 | 0.557 | lane |  |
| energy per data bit (pJ) | 20.49 | 19.78 | 21.44 | lane | at most 40 at typical |
| model eye height on the lane's burst at the logic's codes and Vref (mV) | 236.5 | 209.0 | 247.5 | model, in the lane bench |  |
| model eye width on the lane's burst at the logic's Vref (UI) | 0.592 | 0.590 | 0.595 | model, in the lane bench |  |
| model against the lane, height / width, signed (%) | 0.99 / 9.79 | -3.70 / 10.48 | 1.40 / 6.90 | lane | magnitude at most 20, signed -20 to 20 |
| sampling instant from the eye's middle at Vref, lane minus model (ps) | -3.4 | 10.4 | -1.5 | lane | -50 to 50 |
| calibration codes (pull-up / pull-down) | 18 / 18 | 27 / 29 | 10 / 9 | logic on the model, in the lane bench | |
| Vref code | 35 | 35 | 35 | logic on the model, in the lane bench | |
| strobe codes dqs_code_t / dqs_code_c | 72 / 72 | 24 / 24 | 37 / 36 |
| slicer trim codes trim_t / trim_c | 31 / 31 | 31 / 31 | 31 / 31 | logic on the model, in the lane bench | | logic on the model, in the lane bench | |
| bit slip | 0 | 0 | 1 | logic on the model, in the lane bench | |
| PRBS7 errors / bits compared, short channel | 0 / 128 | 0 / 128 | 0 / 128 | lane, short channel | 0 in at least 127 |
| eye height at the slicers' sampling instants, short channel (mV) | 578.3 | 557.5 | 603.4 | lane, short channel | at least 200 |
| eye width at the reader's Vref, short channel (UI) | 0.877 | 0.874 | 0.890 | lane, short channel |  |
| model against the lane, short channel, height / width, signed (%) | 2.09 / 4.20 | 2.54 / 4.40 | 2.23 / 3.24 | lane, short channel | magnitude at most 20, signed -20 to 20 |
| sampling instant from the eye's middle at Vref, lane minus model, short channel (ps) | -10.6 | -20.3 | -11.8 | lane, short channel | -50 to 50 |
| codes of channel 1: Vref, dqs_code_t / dqs_code_c, bit slip | 33, 68 / 67, 0 | 33, 76 / 75, 15 | 33, 120 / 120, 0 | logic on the model, in the lane bench, short channel | |
| timing margin at an estimated 1e-12, long channel, centred eye width (UI) | 0.460 | 0.383 | 0.464 | model | at least 0.2 |
| the same, one-sided (UI / ps) | 0.230 / 143.6 | 0.191 / 119.6 | 0.232 / 144.9 | model | |
| timing margin over eight mismatch samples, on the offsets left after trim, centred eye width (UI) | 0.387 to 0.443, one-sided 0.193 to 0.222 (120.8 to 138.6 ps) | | | model | at least 0.2 |
| timing margin, short channel, centred eye width (UI) | 0.799 | 0.733 | 0.796 | model | stretch, at least 0.3 |
| the same, one-sided (UI / ps) | 0.400 / 249.8 | 0.366 / 228.9 | 0.398 / 248.9 | model | |
| ZQ convergence (word clocks) | 222 | 210 | 228 | model | stretch, at most 256 |
| pad delay from the bit start, rising / falling, into 45 ohm and 200 fF (ps) | 504.9 / 519.5 | 643.9 / 661.7 | 387.3 / 399.3 | model, transmit timing decks |  |
| even / odd bit width at the pad (ps) | 625.2 / 624.8 | 625.3 / 624.7 | 625.1 / 624.9 | model, transmit timing decks |  |
| DQS duty | 0.5004 | 0.5006 | 0.5002 | model, transmit timing decks |  |
| DQ to DQS launch skew (ps) | -0.3 | -2.0 | 0.3 | model, transmit timing decks |  |
| slicer aperture at the landed trim code, select in place (ps) | 56.2 | 70.4 | 43.1 | `benches/slicer.sp`, commit a057041 | at most 30 (block budget, not met, `signoff/pending`) |
| slicer resolve time at 5 mV (ps) | 305.6 | 400.7 | 240.1 | `benches/slicer.sp`, commit a057041 | at most 500 at slow (block budget) |
| slicer offset trim, threshold at code 0 / 63 (mV) | -22.60 / +23.54 | -19.81 / +20.58 | -26.35 / +27.59 | `benches/slicer.sp`, commit a057041 | beyond -20 / +20 (not met at slow, `signoff/pending`) |
| slicer offset trim, largest / smallest step (mV) | 0.848 / 0.660 | 0.684 / 0.543 | 1.012 / 0.754 | `benches/slicer.sp`, all 64 codes, commit a057041 | at most 1 (not met at fast, `signoff/pending`) |
| slicer offset trim, landed code and residual (mV) | 31, 0.33 | 31, 0.17 | 31, 0.35 | `benches/slicer.sp`, both inputs at Vref, commit a057041 | residual at most 1 |
| slicer sensitivity, mask half-height about Vref (mV) | below 0.01 | 0.09 | below 0.01 | model, slicer deck at the middle trim code | resolves 5 mV within 500 ps at slow (block budget) |
| strobe delay range (ps) | 2279.7 | 3006.0 | 1799.7 | `benches/strobe_delay.sp`, codes loaded under reset, commit 8930d7c | at least 700 at fast |
| largest strobe delay step (ps) | 11.81 | 14.68 | 9.39 | `benches/strobe_delay.sp`, commit 8930d7c | at most 30 at slow, 15 as the design target |
| monotonic codes | yes | yes | yes | `benches/strobe_delay.sp`, commit 8930d7c | |
| lost / runt / extra pulses over the loads under rx_reset | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | `benches/strobe_delay_step.sp`, commit 8930d7c | none |
| first edge after the release against the settled edge (ps) | -2.3 | -4.2 | -27.3 | `benches/strobe_delay_step.sp`, commit 8930d7c | |
| fine-step departure over the first three taps (`fine_dnl`) | 0.145 | 0.106 | 0.113 | `benches/strobe_delay_fine.sp`, commit 8930d7c | at most 0.25 |
| Vref one-code settling, worst step (ns) | 52.6 | 55.1 | 54.4 | `benches/vref_dac.sp` | at most 100 at slow (design target) |
| ZQ comparator decision at 1 mV (ns) | 10.2 | 12.5 | 8.1 | `benches/zq_comparator.sp` | at most 20 (design target) |
| output stage impedance at code 18, pull-up / pull-down (ohm) | 44.97 / 45.01 | 53.47 / 54.58 | 37.82 / 36.82 | `benches/output_stage_impedance.sp` | |
| drawn output stage, worst return loss from 10 to 800 MHz with 200 fF at the pad (dB) | 18.97 | 19.72 | 18.45 | `benches/output_stage_return_loss.sp`, extracted, codes 18, 27 and 10 | at least 12 |
| impedance after calibration by the logic, pull-down / pull-up, with the drawn straps (ohm) | 45.45 / 45.52 | 45.07 / 45.79 | 45.82 / 45.79 | impedance, codes 18 / 18, 27 / 29 and 10 / 9 | 41.85 to 48.15 |
| the same over eight mismatch samples (ohm) | 45.32 to 45.56 / 45.46 to 45.70 | | | impedance | 41.85 to 48.15 |
| return loss at the terminated pad after calibration, with the slicers and 200 fF (dB) | 17.55 | 18.12 | 17.08 | return_loss, pad from VDDQ/2 to VDDQ | at least 12 |
| codes that the logic lands on through the slice's calibration part, pull-up / pull-down | 18 / 18 | 27 / 29 | 10 / 9 | slice_calibration | |
| impedance at those codes, pull-down / pull-up, with the drawn straps (ohm) | 45.45 / 45.52 | 45.07 / 45.79 | 45.82 / 45.79 | slice_calibration | 41.85 to 48.15 |
| return loss at the terminated pad at that pull-up code, with the slicers and 200 fF (dB) | 17.55 | 18.12 | 17.08 | slice_calibration | at least 12 |
| ZQ pin shorted to VSS through the slice's calibration part, pull-up code and pu_fail | 35, raised | 35, raised | 35, raised | slice_calibration | 35, raised |
| pad edge 20-80% on the 45 ohm line with 200 fF, rise / fall (ps) | 39.3 / 36.7 | 59.1 / 46.2 | 24.7 / 30.8 | `benches/predriver.sp`, commit 6800608 | at most 80 at slow |
| pull-up and pull-down overlap (ps) | 5.1 | 0 | 17.5 | `benches/predriver.sp`, commit 6800608 | at most 20 |
| long channel loss at 800 MHz, the netlist as simulated in ngspice AC / the constants as a textbook line (dB) | 8.01 / 8.40 | | | `python3 model/channel.py report` (netlist_loss_800mhz_db, constants_loss_800mhz_db), commit ca273fd | 8.0 within 0.3 (the constants' 8.40 does not meet it, `signoff/pending`) |
| long channel impedance, 100 MHz to 1.6 GHz, the netlist's image impedance in ngspice AC / the constants' Zc as a textbook line (ohm) | 44.97 to 45.15 / 46.02 to 49.37 | | | `python3 model/channel.py report` (netlist_zc_ohm, constants_zc_ohm), commit ca273fd | within 10% of 45 |

The routed logic with the offset trim (`signoff sim signoff/cedova.toml flow`, the stock OpenROAD flow
on sky130hd, in the CI run of commit df946c1) has 0.31 ns of setup and 0.19 ns of hold slack at the slow
Liberty (ss_100C_1v60) and 2.20 ns and 0.15 ns at the fast one (ff_n40C_1v95), with a 5% early and late
derate and no route or antenna violation.
Those libraries are the kit's nearest to the specification's corners (`doc/logic.md`, Physical flow).

The logic bench (`signoff sim signoff/cedova.toml logic`, no corners) passes 42 of 42 cases with no
unknown output after reset, around the plant model in `model/plant.py` at the typical, slow and fast
parameters that the model bench measured on the schematic block decks (`tb/corners/`, written by
`make corners`). The planted logic fault (the pull-down code stepped the wrong way) is caught by it.
The planted slicer fault (the input pair at a quarter of its width) is aimed at the slicer bench's
residual at the landed trim code, because the pair's smaller drains leave the trim capacitors more
weight: on a patched copy of commit 9ff4c52 at fast (`signoff sim`), the residual read 1.35 mV against
at most 1 (0.35 mV clean) and the largest step 2.58 mV. The fault's run through sign-off at every
corner has not been made on this aim. The planted Vref ladder fault (its eight-unit blocks
drawn 2 um by 8 um instead of 8 um by 2 um, which puts every tap above the long channel's eye) takes the
model's margin to -1.0 UI at every corner. The planted strobe delay fault (two loads of the second
fine node on the thermometer bits below their own) is caught by the fine-stage bench's `fine_dnl` row,
0.409, 0.462 and 0.356 against at most 0.25 (0.145, 0.106 and 0.113 clean). The planted output stage fault (a pull-down leg resistor
14.9 um long in the schematic) no longer reaches the slice, which simulates the drawn stage: signoff
refuses the extraction that the patched schematic no longer matches, and LVS of the drawn block
catches it. The planted layout fault (a pull-down leg strapped to the pad on its switch side) is
caught by LVS of the drawn block, and, because signoff simulates no layout that fails LVS, by a second
fault entry whose command is the project's own extraction and impedance check
(`layout/stage_impedance.py`): it reads the pull-down at code 18 at typical at 38.43 ohm against 44.99
ohm drawn (`doc/notes/faults-on-the-drawn-output-stage.md`).

The eyes at the three corners for both channels are in `doc/eye_long.png` and `doc/eye_short.png`,
the bathtub in `doc/bathtub.png` and the model's training trace in `doc/training_trace.png` (all from
the CI run of commit 8e02734, `make datasheet-plots`), and the channel loss in `doc/channel_s21.png`.
The crossed-corner runs of every block are in `doc/notes/crossed-corners.md`, and the receive
testbenches at the strobe high times in `doc/notes/deserializer-strobe-high-time.md`.

The clean-clone `.ci/run` of commit df946c1, the first on the trimmed slicers, took 6374 s (106 minutes) with an
empty HOME, against the 60 minutes that CI may take: 4224 s for the slice's 52 rows and 2024 s for its five faults. It
ended in SIGNOFF FAIL on the residual after trim at one mismatch seed, three `out_of_reach` entries that signoff reads
as file names, and the slicer fault aimed at a row that the clean slicer already missed; the commits after it list
the first, drop the second and aim the fault at the residual row, and have not been through a clean-clone run. The lane corners
printed 1809 to 1991 CPU s, against 1119 to 1261 CPU s before the trim, because the model inside each lane
run trims both channels' slicers and the logic's training adds the trim and a second Vref and strobe pass.
The whole `.ci/run` of commit 8e02734 took 3212 s (53 minutes 32 seconds) on 8 cores with an empty
HOME, within the 60 minutes that CI may take but above the plan's 45 and the specification's 30: 40
minutes for the slice's 44 rows, 11 minutes for its five planted faults, and under a minute for the
drawn output stage's configuration and its three faults. A lane deck holds 4.1 GB, so no more than
three of the six run at once on the 24 GB machine, and the long and short lanes run in two waves
(`doc/notes/lane-memory.md`). The lane corners printed 1152, 1146 and 1261 CPU s over the long
channel and 1119, 1136 and 1221 CPU s over the short one, and each model run 212 to 230 CPU s.
The run of commit f9f5ad5, whose only change to a bench is the slicer deck's stop instant, gave every
figure of the table unchanged and took 3292 s (rows 2537 s, faults 623 s), with two lanes at a crossed
corner holding two of the three lane slots in its first 11 minutes. Earlier runs took 3619 s (commit
91e6347), 2973 s (commit f8fac62, with the logic's flow) and 2408 s (commit 29637d0, before the flow).

The open items, with their reasons, are listed in `signoff/pending`, which CI prints.

## Calibration error

The calibrated impedance can move from 45 ohm by the terms below (Cedova architecture, Calibration),
and by the pad and supply straps, which calibration does not see because the replicas have their own
wiring. The strap term is the impedance bench's, from the drawn geometry and the kit's metal sheet
resistance at slow, where it is largest (`doc/notes/impedance-bench.md`).

| Error in the calibrated impedance | Pull-up | Pull-down |
|---|---|---|
| landing above the lower threshold, within one step | -1.2% to +2.0% | |
| landing relative to the pull-up, two landings each within one step | | 3.2% |
| comparator offset, 3 sigma | 0.7% | cancels |
| ladder tap error | 0.2% | cancels |
| second pull-up replica against the first, 3 sigma | | 0.5% |
| replica to array, systematic plus 3 sigma mismatch | 1.1% | 1.1% |
| pad and supply straps at slow | +1.5% | +1.6% |
| worst sum against the 7% limit | 5.5% | 6.4% |


## Using the project

You need these tools on the machine: ngspice 45, the SKY130 PDK under `$PDK_ROOT`, Icarus Verilog,
Magic, KLayout, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3.11 and
`signoff`, the project's sign-off command. The Makefile installs the Python packages
(numpy, scipy, scikit-rf, matplotlib, cocotb, pytest, klayout) into `.venv`.

| Command | What it does |
|---|---|
| `make lane` | runs the transistor lane over the long and then the short channel at the typical corner and prints their figures, the short channel's as `short_NAME` |
| `make test` | runs what CI runs: pytest, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make model` | runs the link model at the typical corner |
| `make corners` | runs the model bench at typical, slow and fast (6 to 7.5 CPU minutes a corner) and writes the logic bench's corner files `tb/corners/corner_<corner>.json`; commit them with any change to a block that the model measures |
| `make model-plots` | plots `doc/bathtub.png` and `doc/training_trace.png` from the last `make model` run |
| `make datasheet-plots RUNS=...` | draws the datasheet's eyes at three corners for both channels, bathtub and training trace from a CI run's `build/signoff/cedova/spec` folder |
| `python3 tb/logic_bench.py` | runs the Icarus reset test and the cocotb cases of the logic around the plant model, and prints failures, cases and unknown_outputs |
| `python3 tb/train.py PARAMS.json CODES.json [short]` | trains the logic on one corner parameter file and writes its codes, for channel 1 over the short channel with `short` |
| `signoff sim signoff/cedova.toml slicer --corner typical` | runs the slicer bench: the trim's threshold at all 64 codes, the code that the logic's search lands on with both inputs at Vref and its residual, then the aperture and resolve time there |
| `python3 tb/trained_table.py` | trains the logic on each corner file over both channels and rewrites the logic guide's table of trained codes |
| `make eye` | plots the eye of the last `make lane` run into `build/eye_typical.png` |
| `make channel` | regenerates the channel netlists and their S21 plot from `model/channel.py` |
| `make flow` | runs the logic through the stock OpenROAD flow into `build/flow/` and prints its slacks (about 9 minutes on two cores) |
| `make flow-png` | draws the routed logic from that run into `doc/logic_layout.png` |
| `make stage-impedance` | extracts the drawn output stage with Magic and judges its pull-down at code 18 at typical |
| `make lane-timing CORNER=typical` | times 10 ns of the lane deck at one corner against a tight reference run |
| `make crossed` | runs each block testbench at the crossed corners with `signoff run crossed/crossed.toml --only spec`, outside CI; its verdict is PARTIAL, because that configuration has no locked limits |
| `make high-time` | runs the slicer and deserializer testbenches at the strobe high times of the delay line with `signoff run char/high_time.toml --only spec`, outside CI; its verdict is PARTIAL, because that configuration has no locked limits |
| `make char` | reruns the device tables in `char/tables/` |
| `make gds` | draws the output stage with Magic into `build/gds/output_stage.gds` |
| `make layout` | draws it, extracts it (`signoff extract` on `signoff/output_stage.toml`) and merges the fingers of each switch into `build/extracted/output_stage_fingers.spice`, which the slice simulates (`make test` runs it first) |
| `make layout-png` | plots that GDS with KLayout into `doc/output_stage_layout.png` |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the list of open items in `signoff/pending`.

## Calibration and training codes in the lane

The lane testbench trains the slice the way the product does. At its corner it runs the model's block
decks, writes the corner parameter file, and runs the logic in Icarus on the plant model with that
file (`tb/train.py`). The logic calibrates the pull-up and pull-down codes against the replica curves
and comparator trip voltages that the block decks measured, sweeps both strobe codes together on whole
words, trims each line on its own slicer's bits, and trains Vref. The transistor lane then runs on the
codes that the logic wrote, and the lane prints the model's eye on the same PRBS7 pattern at the same
codes and Vref beside its own, with each slicer's sampling instant placed in each side's eye
(doc/notes/model-lane-like-terms.md). The model places the strobe with the crossing of a running
strobe built from its rising and falling responses, and launches every DQ edge at the instant that the
transmit timing decks give its kind and parity (doc/notes/model-transmit-timing.md). The reader's Vref
DAC starts from its own operating point at the corner and code (doc/notes/lane-vref-initial-conditions.md).
The received words are compared at the bit slip that the logic trained, and the lane prints the
transistor deserializer's capture cycles beside the plant's (doc/notes/lane-bit-slip.md).

## Simulation cost

Every deck of the lane testbench runs with `ngbehavior=hsa` and `skywaterpdk`, and the lane decks
with KLU, device bypass and an 8 ps maximum step, which keeps the strobe edges within 2 ps of a tight
run at every corner (doc/notes/lane-cost.md). The model's strobe tables come from one strobe run that
measures every coarse tap's own path and the fine steps, and a small sampling-instant deck, with device
bypass in the strobe run, 200 to 290 CPU seconds a corner (doc/notes/model-strobe-deck-cost.md). The model bench runs the slicer deck beside the chain of decks from the replicas to the strobe lines, and the two channels' trims side by side, so each deck is unchanged and the bench's wall time is about half its CPU time (doc/notes/ci-time-limit.md). The lane, model and logic benches print
their own CPU time in their logs (`cpu_s`, `cpu_total_s`, `cpu_seconds`), and the strobe delay decks
print ngspice's own timing in their run logs. `signoff run` runs the benches side by side on every
core, and the lane bench runs the short channel after the long one on the same model, so that the three corners' lanes hold the three lane slots from the start. The CPU time of the last CI run is given with its results above.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one leaf block a file, the slice and the lane; `spice/behavioural/` holds the development views the lane first closed on |
| `char/` | gm/ID, inverter and switch sweeps and their tables, and the configuration of the receive testbenches at the strobe high times, which CI does not run |
| `crossed/` | the configuration of the block testbenches at the crossed corners, which CI does not run |
| `benches/` | block testbenches and the generated channel netlists |
| `layout/` | the output stage layout script, its plot script and the finger merge of its extraction |
| `model/` | the channel generator, the link model and its bench, the plant model of the logic bench, the calibration stepping, the lane testbench and its measurements |
| `rtl/`, `tb/` | the slice logic in SystemVerilog, its cocotb bench, reset test and training script |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the open items |
| `doc/` | datasheet, logic guide, design review table, design notes and plots |
| `tests/` | pytest for the measurement code, with `cases/` and the planted faults in `faults/` |
