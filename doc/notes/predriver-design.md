# Predriver

The predriver turns data, tx_en, odt_en and the two 18-bit codes into the gate signals of the output stage's leg switches. A static enable gates the pull-up groups only, and every data edge passes through one shared node, send, which is data while tx_en is high and stays high otherwise. Its complement hold_b is low outside transmit, so the pull-down array is off there.

| Group | Stages after send | Gate on |
|---|---|---|
| pull-up (gpu_f, gpu0 to gpu17) | nand3 of send, code bit and enable, then two inverters | low while send, code bit and enable (tx_en or odt_en) are high |
| pull-down (gpd_f, gpd0 to gpd17) | inverter to hold_b (shared), nand2 with the code bit, then one inverter | high while hold_b and code bit are high |

Both arrays therefore see three stages after send. Every pull-up stage is skewed towards the edge that turns its leg off, and the pull-down nand and last stage are skewed towards their own off edge, so each array breaks before the other makes. A group whose code bit is low holds its gate at the off rail and does not toggle. The block has 324 MOSFETs.

## Results

Schematic, benches/predriver.sp at code 18 into spice/output_stage.sp, with the pad loaded by 45 ohm to VDDQ and 1.3 pF. Data is 12 preamble bits and 40 bits of PRBS7, and each delay is the mean over the pattern's 8 rising or 8 falling edges.

| Corner | pad_edge_rise_ps | pad_edge_fall_ps | overlap_ps | pad_delay_rise_ps | pad_delay_fall_ps | pad_delay_difference_ps | pad_delay_spread_ps | predriver_current_ma |
|---|---|---|---|---|---|---|---|---|
| typical | 60.5 | 68.6 | 10.4 | 415.9 | 416.9 | -1.0 | 0.05 | 2.00 |
| slow | 78.7 | 79.8 | 4.8 | 528.5 | 523.0 | 5.5 | 0.14 | 1.97 |
| fast | 52.1 | 59.0 | 24.5 | 316.2 | 322.7 | -6.6 | 0.03 | 2.07 |

The pad delays agree within 7 ps at every corner, and their spread over the pattern stays below 0.2 ps. At the fast corner the overlap at the rising pad edge is above the specification's 20 ps. The separation of the two gate edges grows from fast to slow, and reducing it at fast opens a gap at slow, where the rising edge is already at 79 ps.

In receive (tx_en low, odt_en high, code 18, data toggling) gpu_f and gpu0 to gpu8 sit at 0 V, gpu9 to gpu17 at VDD and every gpd at 0 V, so the pad holds 0.900 V against 45 ohm to ground at typical. With tx_en and odt_en both low every leg is off.
