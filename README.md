# Cedova

Cedova is the DQ slice of a DDR4-style memory interface for a controller chip, designed at transistor
level on SKY130 at 1.8 V. One slice carries one data bit (DQ) and its differential strobe (DQS_t,
DQS_c) at 1.6 Gb/s, and exchanges 16-bit words with the controller logic at 100 MHz. The link is
pseudo-open-drain with a 45 ohm driver and a 45 ohm termination to VDDQ, both set by leg-count
impedance calibration against a 180 ohm resistor on the ZQ pin.

## Block diagram

```
 tx_data[7:0] @200 MHz -> serializer -> predriver -> output_stage -> DQ ---------------+
 1010 word            -> serializer -> predriver -> output_stage -> DQS_t, DQS_c -----+ |
                                                                                       | |
                 channel: 45 ohm RLGC line, two aggressors on DQ, coupled DQS pair <---+-+
                                                                                       | |
 DQS_t, DQS_c -> strobe_receiver -> strobe_delay (dqs_code) -> clk_t, clk_c            | |
 DQ -> slicer (clk_t), slicer (clk_c) against vref_dac (vref_code) -> deserializer -> rx_data[7:0], rx_clk
 ZQ -> zq_pullup_replica x2, zq_pulldown_replica, zq_reference, zq_comparator x2 -> zq_high, zq_low
```

One slice (`spice/dq_slice.sp`) joins four parts: the serializers, the drivers of the three pads,
the receive path and the calibration part. The lane (`spice/lane.sp`) connects two slices through the
long channel. One writes, and the other receives with its termination on. The lane holds only the
parts that move during the write: the writer's serializers and drivers, and the reader's drivers and
receive path. The writer's gated receive path, both calibration parts and the reader's idle
serializers are left out of the transient, and the calibration part runs in its own decks first.

## Results

Figures from the schematic with estimated wire loads; nothing is extracted yet. The lane figures
come from `model/lane_bench.py` through `signoff run` in `.ci/run` on a clean clone, one run at each
corner, and the block figures from the block testbenches in `benches/` through `signoff sim`. A lane
run compares 134 to 136 PRBS7 bits, which proves no low error rate.

| Figure | Typical | Slow | Fast | Run | Limit |
|---|---|---|---|---|---|
| PRBS7 errors, long channel | 0 | 1 | 0 | lane | 0 |
| bits compared | 134 | 134 | 136 | lane | at least 127 |
| eye height at the strobe instants (mV) | 210.0 | 101.2 | 219.7 | lane | at least 200 |
| eye height at the best instant (mV) | 223.1 | 210.3 | 234.0 | lane | |
| eye width at the chosen Vref (UI) | 0.530 | 0.478 | 0.549 | lane | |
| energy per data bit (pJ) | 18.95 | 18.26 | 19.72 | lane | at most 40 at typical |
| calibration codes (pull-up / pull-down) | 18 / 18 | 27 / 28 | 10 / 9 | lane, calibration step | |
| strobe code, static pick / after training | 50 / 64 | 19 / 31 | 18 / 39 | lane, strobe runs and training run | |
| strobe delay range (ps) | 2827 | sweep stops at code 98 | 2166 | `benches/strobe_delay.sp` | at least 700 at fast |
| largest strobe delay step (ps) | 113.6 | sweep stops at code 98 | 65.8 | `benches/strobe_delay.sp` | at most 30 at slow (unmet) |
| output stage impedance at code 18, pull-up / pull-down (ohm) | 44.97 / 45.01 | 53.47 / 54.58 | 37.82 / 36.82 | `benches/output_stage_impedance.sp` | |
| pad edge 20-80%, rise / fall (ps) | 60.5 / 68.6 | 78.7 / 79.8 | 52.1 / 59.0 | `benches/predriver.sp` | at most 80 at slow |
| long channel loss at 800 MHz (dB) | 8.05 | | | `tests/test_channel.py` (ngspice AC) | 8.0 within 0.3 |

The typical eye at the slicer input, with the strobe instants, is in `doc/eye_typical.png`, made by
`make eye` from the typical lane run above.

The open items, with their reasons, are listed in `signoff/pending`, which CI prints.

## Using the project

You need these tools on the machine: ngspice 45, the SKY130 PDK under `$PDK_ROOT`, Python 3.11 and
`signoff`, the project's sign-off command. The Makefile installs the Python packages into `.venv`.

| Command | What it does |
|---|---|
| `make lane` | runs the transistor lane at the typical corner and prints its figures |
| `make test` | runs what CI runs: pytest, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make eye` | plots the eye of the last `make lane` run into `doc/eye_typical.png` |
| `make channel` | regenerates the channel netlists and their S21 plot from `model/channel.py` |
| `make char` | reruns the device tables in `char/tables/` |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the list of open items in `signoff/pending`.

## Calibration and training codes in the lane

Until the training logic exists, the lane testbench finds its own codes at each corner, and its output
says so. It steps the transistor replicas with the transistor comparators by the calibration rule
(pull-up from code 0, pull-down from code 35, each stopping at the first code that reaches or crosses
the lower threshold). It sets Vref to the DAC tap nearest the middle of the DC levels at the receiver
and the strobe code to the delay nearest the middle of a bit, from its own runs of those blocks. A
short training run of the lane (24 PRBS7 bits) then measures where clk_t and clk_c rise against the
centre of the data eye at the receiver pad, and the bench moves the strobe code by that error, on
delays measured at the candidate codes, before the full run. It releases the divide-by-4 one word
into the preamble, once the strobe runs, and finds the word rotation by comparing the received words
with those sent. These are stand-ins for the logic's calibration, training and bit slip.

## Simulation cost

A lane run at one corner takes about 45 CPU minutes and 3.8 GB of memory. It covers the calibration
and block runs, a 36 ns training run and the 110 ns lane. Each lane deck spends about 5 minutes
expanding the kit's model cards, which the kit defines inside every MOSFET's subcircuit, for its
4,000 MOSFETs, and the transient costs about 10 CPU seconds a nanosecond with the KLU solver.
`signoff run` runs the three corners side by side, so CI needs about 12 GB of memory and about an
hour. The fast lane is the longest.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one leaf block a file, the slice and the lane; `spice/behavioural/` holds the development views the lane first closed on |
| `char/` | gm/ID, inverter and switch sweeps, and their tables |
| `benches/` | block testbenches and the generated channel netlists |
| `model/` | the channel generator, the calibration stepping, the lane testbench and its measurements |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the open items |
| `doc/` | design review table, design notes and plots |
| `tests/` | pytest for the measurement code |
