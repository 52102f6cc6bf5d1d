# Faults on the drawn output stage

Once the output stage is drawn, the slice's configuration simulates the netlist extracted from its
layout, and signoff checks before every run that this netlist matches the schematic. A run whose
extraction does not match stops with "not an extraction of this cell" and gives no figure.

## Schematic slips of the output stage

The planted fault `pulldown_leg_resistor_length` patches the schematic (the pull-down leg resistor
14.9 um long instead of 4.9 um). On the schematic it moved the model's timing margin at slow to
-1.0 UI and was caught. With the layout in place the patched schematic no longer matches the layout,
so every run of the timing margin row stops before the model:

    error timing_margin: 3 of 3 runs gave no value: at typical, build/extracted/output_stage_fingers.spice
    is not an extraction of this cell: xpd_f1/xr is res_high_po W=2 L=14.9 in the schematic and W=2 L=4.9
    in the layout

signoff counts a run that gives no value as no catch, so the entry stays in `signoff/cedova.toml` as a
listed miss. The same patch is aimed at LVS in `signoff/output_stage.toml`, which catches it, because a
slip in the schematic of a drawn block now shows as a mismatch with its layout.

## The layout fault and the impedance row

The planted layout fault `leg_strapped_to_pad` joins the switch side of the first always-on pull-down
leg to the pad strap as well. LVS of the drawn block catches it (65 resistors in the layout against 66,
and the pad net carries a switch drain). signoff simulates no extraction that fails LVS, so the fault
cannot reach the slice's driver impedance row, and its effect on the impedance is judged by the
project's own check instead.

`make stage-impedance` draws the GDS and runs `layout/stage_impedance.py` on it. The script extracts
build/gds/output_stage.gds with Magic (`extract all`, `ext2spice lvs`, capacitance only), lifts the
devices of the top cell to the top level, and runs the pull-down array at code 18, the code that
calibration lands on at typical, with the pad at VDDQ/2 at the typical corner and the same
`.spiceinit` as the other benches. It prints `pulldown_ohm` and judges it against the window of the
driver impedance row (41.85 to 48.15 ohm), which it reads from the slice's limits.

| Result | Last line printed | Exit code |
|---|---|---|
| pull-down inside the window | `pull-down inside its window` | 0 |
| pull-down outside the window | `pull-down out of its window` | 1 |
| missing GDS, failed Magic or ngspice run, unread result | `stage impedance failed: ...` (stderr) | 2 |

The entry `leg_strapped_to_pad_impedance` in `signoff/output_stage.toml` plants the same patch, remakes
the GDS with `make gds` and runs the script, which must print the second line. signoff also runs the
script on a clean copy, where it must pass. That copy is not rebuilt and reads the GDS already in
build/gds, so run `make gds` (or `make layout`) before `signoff run`.

A run of `signoff run signoff/output_stage.toml` ended in SIGNOFF PASS after 40 s, with its three
faults caught in 29 s. The clean copy read 44.991 ohm, as the impedance bench's transistor figure does,
and the patched one 38.425 ohm, below the row's 41.85 ohm. The strapped switch then carries the whole
0.9 V and sits in saturation, so it adds about 210 ohm in parallel rather than its 86 ohm.

## A model fault in a block that stays schematic

The Vref DAC is not drawn, so a slip in its schematic still reaches the model. The planted fault
`vref_ladder_width_length` draws the eight-unit blocks of the Vref ladder 2 um wide and 8 um long
instead of 8 um by 2 um. Each of their units is then about 1.48 kohm against the 130 ohm of a tap unit,
and the 104 of them below tap 0 hold every tap above 0.88 of VDDQ, above the eye received over the
long channel. It is aimed at the model's timing margin row, which is that channel's. On a patched copy
(`signoff sim signoff/cedova.toml model --corner CORNER --samples 0`, schematic Vref DAC, drawn output
stage) the model's training found no window on the long channel and the margin read -1.0 UI at
typical, slow and fast, against 0.456, 0.449 and 0.448 UI clean. The short channel's taller eye still
reaches the top taps, and its margin read 0.396, 0.381 and 0.384 UI.
