# Output stage layout

The output stage is drawn by `layout/output_stage.tcl`, which Magic runs in batch (`make layout`). Every device comes from the kit's own generators, and every wire is a rectangle that the script paints. The GDS goes to `build/gds/output_stage.gds` only, and `make layout-png` plots it into `doc/output_stage_layout.png`.

## Floorplan

The two arrays mirror each other about a horizontal pad strap. Each array is one row of 36 columns on a 7 um pitch, and column k of the pull-up array sits over column k of the pull-down array. From the pad strap outward a column holds its resistor, its switch, the supply strap over the switch and the gate riser, which ends in a port on the block's outer edge. The resistor's inner contact goes up to the pad strap and its outer contact goes to the switch drain, so the switch is behind the resistor as in the schematic.

| Columns | Contents |
|---|---|
| 0 and 35 | dummy resistors, both ends on their guard ring |
| 1 to 16 | t16 t14 f t12 f t10 f t8 f t6 f t4 f t2 f t0 |
| 17 and 18 | the half leg: one resistor in each column, joined on metal3, and the half switch in column 18 |
| 19 to 34 | t1 f t3 f t5 f t7 f t9 f t11 f t13 f t15 f |

Here tK is the thermometer leg on gate gpuK or gpdK, and f is an always-on leg. The thermometer legs alternate between the two sides of the half leg, so the legs that are on at any code stay centred within one and a half columns. The always-on legs are interleaved between them.

The block is 252 um by 50 um (12,600 um2).

## Devices and wiring

| Part | Generator | Drawn as |
|---|---|---|
| leg resistor | sky130_fd_pr__res_high_po_0p35 with wmax 2 | w = 2 um, l = 4.9 um, guard ring |
| pull-up leg switch | sky130_fd_pr__pfet_01v8 | 8 fingers of 5 um, guard ring |
| pull-up half switch | sky130_fd_pr__pfet_01v8 | 4 fingers of 5 um, guard ring |
| pull-down leg switch | sky130_fd_pr__nfet_01v8 | 2 fingers of 4.7 um, guard ring |
| pull-down half switch | sky130_fd_pr__nfet_01v8 | 1 finger of 4.7 um, guard ring |

Each switch has gate bars in metal1 at both ends of its fingers, because the generator alternates the gate contacts between the two ends. The bars join in a metal1 riser in the channel right of the switch. The drain stripes are strapped in metal2 on the half next to the resistor and the source stripes on the outer half, where via2 takes them up to the supply strap. The outer side of each switch's guard ring is tied to the same strap.

Every resistor guard ring is joined to its neighbours and across the pad strap in metal1, and each pull-down switch's ring is joined to its resistor's, so the substrate taps of both arrays reach vss in metal.

| Net | Layer | Width | Reason |
|---|---|---|---|
| pad | metal3 and metal4, stacked | 7.2 um each | Covers both rows of pad contacts. At 47 mohm/sq, 20 mA peak is 1.4 mA/um and the strap is 0.8 ohm end to end. |
| vddq, vss | metal3 and metal4, stacked | 11.7 um each | Covers the switches and gate risers, so it adds 0.5 ohm end to end for the same 20 mA. |
| gpu_f, gpd_f | metal2 | 0.5 um | Gate current only. |
| thermometer gates | metal1 riser | 0.5 um | Gate current only. |

The sheet resistance of 47 mohm/sq for metal3 and metal4 is the kit's Magic tech value. Ports are labelled in the top cell: pad, vddq and vss on metal4 at the west end, gpu_f and gpd_f on their metal2 buses, and every other gate on its riser at the edge.

## Results

`signoff run signoff/output_stage.toml` passes every check. DRC finds no error in the kit's KLayout deck or in Magic's full rules, and LVS matches 134 devices and 41 ports, with the four dummy resistors dropped as shorted. Magic's own DRC in the layout script also reports no error, and the script stops without writing the GDS when it finds one.

The return loss comes from `benches/output_stage_return_loss.sp`, on the extracted layout with capacitance only. The bench steps the pull-up code from 0 to 35 at VDDQ/2, takes the code nearest 45 ohm, and runs an AC analysis from 10 to 800 MHz with 200 fF of pad and ESD at the pad. The schematic column is the same bench on `spice/output_stage.sp` without wire estimates.

| Corner | Code | Pull-up at that code (ohm) | Extracted (dB) | Schematic (dB) |
|---|---|---|---|---|
| typical | 18 | 45.05 | 18.97 | 24.07 |
| slow | 27 | 45.11 | 19.72 | 24.49 |
| fast | 10 | 45.48 | 18.45 | 23.84 |

The worst point is at 800 MHz at every corner. Magic extracts 157 fF of wiring from pad to vss and 1327 fF of wiring in all, against the 30 fF pad estimate that the schematic carried.

## What went wrong

The first run of the script failed inside the device generator with "wrong # args" for snap. The script had defined its own proc named `snap`, which replaced Magic's command of that name, and the generator calls Magic's. The proc is now called `grid`.

The resistor generator for res_high_po has one variant for each standard width, and it cuts w back to that variant's wmax. Asking for the 0p35 variant with w = 2 gave a 0.35 um resistor. The script passes wmax 2, and Magic then extracts the device as sky130_fd_pr__res_high_po with w = 2 and l = 4.9, as in the schematic.

Magic's DRC first reported 4,238 errors, all of the form "Metal2 overlap of Via1 < 0.03um in one direction". Magic draws a via as an area that both metals share, but it wants each metal to reach 0.03 um past that area on two opposite sides, and the straps had been drawn to end exactly at their vias. Every via now gets both metals 0.07 um past it on all sides. One notch between the via1 and via2 of the guard ring tie then broke the metal2 spacing, and those two vias were pulled 0.05 um inside their metal2.

The first pad strap added an 18 um metal4 strap to the metal3 one, for a lower current density. It put 190 fF of wiring from pad to vss, and narrowing the metal4 to the metal3 strap's 7.2 um brought that to 157 fF. The return loss at typical rose from 18.62 to 18.97 dB. The strap is now no wider than the two rows of pad contacts that it covers.

The first return-loss bench failed at its echo with "no such variable", because the impedance at the chosen code was a vector of the `op` plot and the AC analysis had made a new current plot. The value is now kept in a `set` variable before the AC run (Bench vectors across analyses).

## Metal resistance

The configuration extracts capacitance only. One trial of the same configuration with parasitics = "rc", in a scratch copy, read 48.44 ohm at code 18 at typical against 45.05 ohm with capacitance only. The bench then chose code 22 (44.84 ohm) and read 19.67 dB. That netlist holds pieces of up to 3.1 kohm on the pad net and up to 2.8e11 ohm on vddq, which no strap can have, so the 3.4 ohm is not taken as the straps' share and the extraction was not used further. The impedance and return-loss benches add the straps' resistance, computed from the drawn geometry instead (Impedance and return-loss benches), and the README's calibration error table carries it.

## The extracted stage in the slice

Magic extracts every finger of a switch as a device of its own, so one output stage comes out as 325 MOSFETs where the schematic has 66 (eight fingers of each pull-up switch, two of each pull-down switch). The lane holds six output stages, and its deck already has about 3,200 MOSFETs, so the extracted netlist would have added about 1,550 devices to every lane corner. `make layout` therefore runs `signoff extract` on the analog configuration and then `layout/merge_fingers.py`, which merges the fingers that share model, gate, bulk, length, finger width and the pair of source and drain nets into one device with `nf` set, and sums each net's junction areas and perimeters over the fingers that touch it. A finger line with `m` counts as that many fingers, and the merge stops at the first line with a repeated or unknown parameter or a size that is not finite and positive. The capacitors and resistors stay as extracted. The slice's configuration names the merged file under `extracted`, so signoff checks that it matches the schematic before every run, and the analog configuration keeps Magic's own extraction.
