# Slicer: first cut of the input select and offset trim

The first cut of the slicer with its input select and offset trim (commit 7735b1a, not merged) put a pass-gate pair on the data input (pad or Vref), a matching pair on the reference input, and a signed 6-bit offset-binary capacitive trim on dp and dn. Each trim bit switches a wide MOS capacitor onto one side and a 0.42 um one onto the other, and the reverse when the bit is clear, so only the difference between dp and dn moves with the code. The input pair kept its 20 um.

The slicer bench at typical (schematic, `signoff sim signoff/cedova.toml slicer --corner typical`) read these figures.

| Figure | First cut | Target |
|---|---|---|
| offset at code 32 | 0.20 mV | within one step |
| offset at code 0 / 63 | -8.08 / +8.93 mV | at most -20 / at least +20 mV |
| aperture | 72.5 ps | at most 30 ps |
| resolve time at 5 mV | 304 ps | at most 500 ps at slow |

## Aperture

The pass gates (2 um NMOS and 8 um PMOS) sit in series with the 20 um input pair's gate capacitance, so the data and the reference reach the pair through an RC of tens of picoseconds. The aperture rose from 24.9 ps to 72.5 ps. With 1 um and 2 um pass gates and the reference input without a matching pass gate that was off, the run read an offset of -19.6 mV and an aperture of 169 ps, because the two inputs then saw different junction capacitance and resistance during the clock's kickback.

Fix, not yet made: shrink the input pair now that the trim carries the offset, so that its gate capacitance falls, and size the pass gates against it, with both inputs seeing the same on and off devices.

## Range

A bit-0 width difference of 0.05 um gives about 0.27 mV a code at typical, so the range is about a third of the 20 mV needed each side.

Fix, not yet made: about 2.4 times the width difference (0.12 um for bit 0). The weight in millivolts a code rises further as the input pair shrinks, because dp and dn then carry less capacitance. The step must stay at most 1 mV at every corner.

The trim is therefore not in the product, and `signoff/pending` lists it under `slicer_offset_trim`.
