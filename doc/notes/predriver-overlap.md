# Predriver: edge rate against overlap

The predriver decodes data, tx_en and odt_en into one pull-up select and one pull-down select, and each leg group gates its select with its code bit. A pull-up group is a nand and two inverters, and a pull-down group is a nor on the inverted code bit and two inverters, so both arrays see the same number of stages.

The first version had a pull-down path one stage shorter than the pull-up path. The pull-down array then turned on about 80 ps before the pull-up array turned off, and the overlap at a falling pad edge was 146 ps at typical. Equal stage counts and skewed select buffers (strong on the off edge, weak on the on edge) were added next.

Sizes that give 58 ps and 77 ps pad edges at typical overlap by 62 ps. Skews strong enough to remove the overlap open a gap at the rising edge, where the pad is left to the 45 ohm termination, and the rising edge grows past 100 ps. The off edge of the pull-up gate must reach vdd - 0.4 V across 668 fF, which is most of its swing. The skew also moves the pad's rising and falling delays apart by about 100 ps, because each pad edge follows the on edge of its own array.

## Results

Schematic, benches/predriver.sp at code 18 into spice/output_stage.sp, pad loaded by 45 ohm to VDDQ and 1.3 pF.

| Corner | pad_edge_rise_ps | pad_edge_fall_ps | overlap_ps | delay_rise_ps | delay_fall_ps | predriver_current_ma |
|---|---|---|---|---|---|---|
| typical | 111 | 73 | 37 | 419 | 518 | 2.36 |
| slow | 134 | 87 | 49 | 520 | 661 | 2.31 |
| fast | 89 | 60 | 18 | 346 | 419 | 2.45 |

The rising edge and the overlap are above the specification's limits of 80 ps and 20 ps. A way forward is to time the on edges of both arrays from one shared point and to delay them by a fixed chain, so that the rising and falling pad delays match, and to judge turn-off at the switch threshold rather than at 0.4 V from the rail.
