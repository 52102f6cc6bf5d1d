# Slicer: offset trim and input select

Each slicer has a pass-gate select on its data input (pad or Vref) with a matching pair on its reference input, and a signed 6-bit offset-binary trim of MOS capacitors on dp and dn. Four failures were met on the way to it, and one budget is not met.

## First cut

The first cut kept the 20 um input pair, put a 2 um NMOS and 8 um PMOS transmission gate on each input, and gave each trim bit a wide capacitor on one side and a 0.42 um one on the other, the bit-0 pair 0.05 um apart. At typical it read 0.20 mV at code 32, -8.08 and +8.93 mV at codes 0 and 63 and an aperture of 72.5 ps. Without a matching gate on the reference input it read -19.6 mV and 169 ps, because the two inputs then saw different junctions during the clock's kickback.

## Trim widths across the kit's width bins

With the bit pairs 2^k steps apart from a 0.42 um narrow device, bit 5 reached 4.26 um while bit 0 stayed at 0.54 um, across four of the kit's width bins. The threshold then stepped back from code 31 to code 32 by 5 mV. Every trim capacitor now lies between 1 and 3 um, inside one bin, where the model's capacitance is linear in width. Bit 5 drives two equal elements of 16 steps, so that no element needs more than 16 steps of width difference. A sweep of all 64 codes still read bit 3 and the 16-step elements 2 to 4% short, so they are 2% wider than binary.

## Trim element drivers

With bit 4 and the upper elements driven through a NOR, a NAND and the bit's own inverter, three equal 16-step elements read 11.4, 11.7 and 13.4 times a step. The falling dp and dn couple into each element's bit lines through its capacitors, and a line held by a weaker gate bounced further. Each element now drives its capacitors from two inverters of its own, all of one size.

## Select gates

With the select's PMOS gates driven by a small inverter on one input and by the supply on the other, the slicer decided one at every trim code once the select put Vref on both inputs, over 30 mV of offset that the pad path did not show. The 16 um PMOS gate bounced on the weak line with the clock's kickback. Every gate of the eight select devices is now driven by an equal inverter, including the reference side's devices that are always on or always off.

## Bench code order

The slicer bench first set the trim code through an ngspice function written with `^`. The function returned 10 for code 32, because `^` does not bind as a power of two there, so the first sweep measured the codes in a scrambled order. The bench now peels the bits off one by one with `floor`, and the model's trim deck writes each bit's level from Python.

## Range against step over the corners

The trim's weight a code is about 1.35 times larger at fast than at slow, and within a corner it rises by about 10% from code 0 to code 63, because the weight grows with the threshold. A step of at most 1 mV at fast and a range of at least 20 mV each side at slow then need a spread of at most 1.6 between the largest step at fast and the mean step of the weaker half at slow, and the slicer has about 1.7. Three sizings were run through the slicer bench (schematic):

| Sizing | Largest step at fast (mV) | Range at slow (mV) |
|---|---|---|
| 0.084 um a step | 1.114 | -22.01 / +22.96 |
| 0.075 um a step, half a step held low | 1.015 | -19.16 / +19.52 |
| 0.074 um a step | 1.012 | -19.81 / +20.58 |

The last misses both by about 1%: its largest step at fast lies at the high codes, where the weight a code is largest, and removing the half step held low raised those codes' thresholds. Both misses are listed in `signoff/pending`. A trim whose weight varies less over the corners, for example capacitors whose on-state capacitance follows the pair's overdrive, is not built.

## Aperture with the select

The select's PMOS sits in series with the pair's gate, and its own junctions grow with its width as fast as its resistance falls. Without the select and with the trim at its smallest, the slicer read 23 to 26 ps at typical; the select added about 19 ps whatever its width from 10 to 32 um, and the trim's 1 um capacitors about 12 ps more. Input pairs of 4 to 10 um and tails of 12 to 30 um moved the sum by 2 to 4 ps. A low-threshold PMOS is not available at 0.15 um in the kit. The aperture therefore stays above its 30 ps budget and is listed in `signoff/pending`.
