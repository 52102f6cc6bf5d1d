# Predriver

The predriver turns data, tx_en, odt_en and the two 18-bit codes into the gate signals of the output stage's leg switches. Each pull-up group decodes its code bit and the static enable (tx_en or odt_en) ahead into one static select bit, and every data edge passes through one shared node, send, which is data while tx_en is high and stays high otherwise. Its complement hold_b is low outside transmit, so the pull-down array is off there.

| Group | Stages after send | Gate on |
|---|---|---|
| pull-up (gpu_f, gpu0 to gpu17) | nand2 of send and select, then two inverters | low while send and select (code bit and enable) are high |
| pull-down (gpd_f, gpd0 to gpd17) | inverter to hold_b (shared), nand2 with the code bit, then one inverter | high while hold_b and code bit are high |

Both arrays therefore see three stages after send, each with one two-high nand. Every pull-up stage is skewed towards the edge that turns its leg off, and the pull-down nand and last stage are skewed towards their own off edge, so each array breaks before the other makes. A group whose code bit is low holds its gate at the off rail and does not toggle. The block has 400 MOSFETs.

## Results

Schematic, benches/predriver.sp at code 18 into spice/output_stage.sp, with the pad loaded as in the lane by 200 fF and a 45 ohm line to 45 ohm at VDDQ and 200 fF at the far end. Data is 12 preamble bits and 40 bits of PRBS7, and each delay is the mean over the pattern's 8 rising or 8 falling edges.

| Corner | pad_edge_rise_ps | pad_edge_fall_ps | overlap_ps | pad_delay_rise_ps | pad_delay_fall_ps | pad_delay_difference_ps | pad_delay_spread_ps | predriver_current_ma |
|---|---|---|---|---|---|---|---|---|
| typical | 39.3 | 36.7 | 5.1 | 392.5 | 387.3 | 5.1 | 0.38 | 1.95 |
| slow | 59.1 | 46.2 | 0 | 496.8 | 490.1 | 6.7 | 1.28 | 1.92 |
| fast | 24.7 | 30.8 | 17.5 | 295.7 | 297.5 | -1.8 | 0.11 | 2.01 |

The pad delays agree within 7 ps at every corner, and their spread over the pattern stays below 1.3 ps. The overlap is largest at the rising pad edge at fast (17.5 ps against the specification's 20 ps), and at slow the two arrays leave a gap of 2.8 ps there. Predriver: break before make and matched pad delays has the figures of the earlier design on this load and on the 1.3 pF load that the bench used before.

In receive (tx_en low, odt_en high, code 18, data toggling) gpu_f and gpu0 to gpu8 sit at 0 V, gpu9 to gpu17 at VDD and every gpd at 0 V, so the pad holds 0.899 V against 45 ohm to ground at typical and does not move while data toggles. With tx_en and odt_en both low every leg is off.
