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
come from `model/lane_bench.py` at the corner named, the block figures from the block testbenches in
`benches/`. A lane run simulates 136 PRBS7 bits, which proves no low error rate.

| Figure | Typical | Slow | Fast | Run | Limit |
|---|---|---|---|---|---|
| PRBS7 errors, long channel | not recorded | no word compared, the delay line stalls | not completed | lane | 0 |
| bits compared | not recorded | | | lane | at least 127 |
| eye height at the strobe instants (mV) | not recorded | | | lane | at least 200 |
| eye width at the chosen Vref (UI) | not recorded | | | lane | |
| energy per data bit (pJ) | not recorded | | | lane | at most 40 |
| calibration codes (pull-up / pull-down) | 18 / 18 | 27 / 28 | 10 / 9 | lane, calibration step | |
| strobe delay range (ps) | 2449 | | 1914 | `benches/strobe_delay.sp` | at least 700 at fast |
| largest strobe delay step (ps) | 86.6 | | 53.7 | `benches/strobe_delay.sp` | at most 30 at slow (unmet) |
| output stage impedance at code 18, pull-up / pull-down (ohm) | 44.97 / 45.01 | 53.47 / 54.58 | 37.82 / 36.82 | `benches/output_stage_impedance.sp` | |
| pad edge 20-80%, rise / fall (ps) | 60.5 / 68.6 | 78.7 / 79.8 | 52.1 / 59.0 | `benches/predriver.sp` | at most 80 at slow |
| long channel loss at 800 MHz (dB) | 8.05 | | | `tests/test_channel.py` (ngspice AC) | 8.0 within 0.3 |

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
centre of the data eye at the receiver pad, and the bench moves the strobe code by that error before
the full run. It
releases the divide-by-4 one word into the preamble, once the strobe runs, and finds the word rotation
by comparing the received words with those sent. These are stand-ins for the logic's calibration, training and bit slip.

## Simulation cost

A lane run at one corner takes about 70 CPU minutes and 6 GB of memory. ngspice sets up the kit's
binned transistor models once for every MOSFET instance, which costs about 10 minutes for the two
slices, and the transient costs about 25 CPU seconds a nanosecond. `signoff run` runs the three
corners side by side, so CI needs about 20 GB of memory and a little over an hour.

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
