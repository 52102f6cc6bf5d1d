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

The transmit and receive halves form one slice (`spice/dq_slice.sp`). The lane (`spice/lane.sp`)
connects two slices through the long channel. One writes, and the other receives with its termination
on.

## Results

RESULTS_TABLE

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
and the strobe code to the delay nearest the middle of a bit, from its own runs of those blocks. It
releases the divide-by-4 after the preamble and finds the word rotation by comparing the received
words with those sent. These are stand-ins for the logic's calibration, training and bit slip.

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
