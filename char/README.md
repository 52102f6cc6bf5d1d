# Device characterisation

The scripts in this folder simulate SKY130 devices at each corner and write the tables in `char/tables/` that block sizes are taken from. Each script takes corner names as arguments (all three when none is given), prints its progress and finishes in a few seconds a corner:

```
.venv/bin/python char/gmid.py typical
.venv/bin/python char/inverter.py slow fast
.venv/bin/python char/switch.py
```

The model header of each corner comes from `char/corner.py`, and decks, logs and waveforms are left in `runs/char/<corner>/`. The tables are generated files, so you rerun the script rather than edit them. The extraction functions live in `char/sweep.py`, and `tests/test_char.py` checks them.

## gm/ID tables

`gmid_<device>_<corner>.csv` covers nfet_01v8, pfet_01v8 and nfet_01v8_lvt at W = 5 um and |Vds| = 0.9 V, for L = 0.15, 0.25, 0.5, 1 and 2 um (0.5 um and above for the LVT device, whose shortest length is 0.35 um). The gate is swept from 0 to the corner's supply in 2 mV steps, gm/ID is taken from the I-V curve, and the other columns are interpolated at gm/ID = 4, 6, ..., 24 on the strong-inversion side of the gm/ID peak. A gm/ID that a length can't reach at a corner has no row.

| Column | Meaning |
|---|---|
| l_um | channel length |
| gm_id_per_v | gm/ID (1/V) |
| id_per_w_ua_um | drain current density (uA/um) |
| vgs_v | magnitude of Vgs |
| gm_gds | intrinsic gain, from the model's operating-point gm and gds |
| ft_ghz | gm / (2 pi Cgg), Cgg including the overlap capacitances |

Note that the model's `cgg` leaves out the overlap capacitances, so `cgso`, `cgdo` and `cgbo` are added to it. The sum matches the gate capacitance from an AC run. Below about 0.1 uA/um the rows describe weak inversion, and the short PMOS at the slow corner has a soft subthreshold slope there.

## Inverter table

`inverter_<corner>.csv` describes an inverter with Wn = 1 um, Wp = 2 um and L = 0.15 um. Its input comes from two inverters of the same size, each loaded to a fan-out of four, so every edge is a real gate edge. Delays are measured at half the supply.

| Column | Meaning |
|---|---|
| fo4_rise_ps, fo4_fall_ps | output rising and falling delay with four such inverters as load |
| intrinsic_ps | mean of rise and fall with no load beyond the inverter's own drains |
| load_ps_per_ff | added delay per fF, fitted from 5 to 40 fF |
| load_ps_um_per_ff | the same times the total width (3 um), so an inverter of total width W adds this divided by W per fF |
| cin_ff, cin_ff_per_um | input capacitance while switching under FO4 load (Miller charge included), and per um of total gate width |

## Switch and resistor tables

`switch_<corner>.csv` gives the on-resistance times width of nfet_01v8 and pfet_01v8 at L = 0.15 um with the gate at the full rail. The first figure is at Vds = 50 mV. The second is at the operating point of an output-stage leg, where the switch sits in series with 1 kohm with half the supply across the pair, and its width (leg_w_um) is set to take 108 ohm, a tenth of a 1080 ohm leg. The gate capacitance per um is that of the on switch.

`res_high_po_<corner>.csv` gives the total resistance of sky130_fd_pr__res_high_po at w = 2 um, heads included, for l = 2 to 10 um. The last two columns are a straight-line fit over all lengths, the resistance per um of l and the resistance of both heads together. A length for a target resistance R is (R - fit_heads_ohm) / fit_ohm_per_um.

## Receive testbenches at the strobe high times

`char/high_time.toml` is a sign-off configuration of kind models, not a device sweep. It runs `benches/slicer_duty.sp` and `benches/deserializer_duty.sp` at the locked corners and at each strobe high time of the delay line, and sign-off judges their rows. You run it with `make high-time`, outside CI. Its high times, its verdict and its results are in Deserializer: strobe high times from the delay line.
