# Channels from physical parameters

Both channels are now built from per-unit-length parameters of a real route. The earlier model reached
8 dB on 100 mm with skin branches that carried about three times the external inductance, so its
characteristic impedance was 87 ohm at 10 MHz and 58 ohm at 800 MHz, and the lane's pads swung far
outside the link's levels. The rebuilt line is 45 ohm in the band that matters, and its length and
delay are those of a route.

## Cross-section

The external inductance and capacitance come from 45 ohm and the delay of a route with an effective
permittivity of 3.4. Skin loss is a set of causal R-L branches fitted to a resistance that grows with
the square root of frequency, and dielectric loss is a set of R-C branches fitted to a loss tangent.
`model/channel.py` holds these parameters, and both the S21 and the netlists are derived from them.

| Parameter | Long channel | Short channel |
|---|---|---|
| route length | 0.7 m | 0.3 m |
| delay (external L and C) | 4305 ps | 1845 ps |
| external inductance, capacitance | 276.8 nH/m, 136.7 pF/m | same |
| DC resistance | 10 ohm/m | same |
| skin resistance at 1 GHz | 99.05 ohm/m | 80.02 ohm/m |
| loss tangent | 0.02 | same |
| internal inductance at 100 MHz, 800 MHz, 1.6 GHz (of the external) | 18.8%, 6.0%, 4.5% | 15.2%, 4.8%, 3.6% |
| magnitude of Zc from 100 MHz to 1.6 GHz | 45.0 to 47.7 ohm | 44.8 to 46.8 ohm |

The skin resistance of each channel is solved so that the line alone loses 8.0 or 3.0 dB at 800 MHz
between 45 ohm ports. The long route needs more per metre than the short one, because it also carries
a connector and the module's vias. Note that the internal inductance grows towards low frequency and
stops growing below the lowest skin corner (50 MHz), as a real trace's does once the skin depth
exceeds the copper thickness.

## Netlist

Each line of a generated netlist is a cascade of these parts, from the driven end:

| Part | Long | Short | Purpose |
|---|---|---|---|
| half the DC resistance | 3.5 ohm | 1.5 ohm | DC level at both ends |
| T line, `rel=10` | 3997 ps | 1713 ps | the route's delay, less the coupled section's |
| constant-resistance bridged-T loss sections | 6, 5 R-L branches each | 2, 4 R-L branches each | the loss and dispersion of the whole route |
| lossless LC sections, coupled to the neighbours | 16 of 19 ps (50 mm) | 7 of 19 ps (21 mm) | crosstalk |
| half the DC resistance | 3.5 ohm | 1.5 ohm | |

Each loss section has a bridging arm of one inductor and several parallel R-L branches, and a shunt
arm that is its exact dual for 45 ohm (a capacitor and series R-C branches). Its input is 45 ohm at
every frequency when it is terminated in 45 ohm, so the sections can be cascaded and split without
reflections. Their arm is fitted by non-negative least squares to the line's S21 with the route's
delay taken out, weighted three times below 2 GHz, and then scaled to meet the loss at 800 MHz.
The route length changes only the T line's delay and the values in the loss sections, so it adds
no sections. The strobe pair is coupled in the same way as the data line and its two aggressors.

The coupling is lumped over the last fourteenth of the route, with inductive coupling K_L = 0.1164
and capacitive coupling of half that, fitted with `python model/channel.py coupling` to a 2.00%
far-end crosstalk peak at the long channel's receiver. The short channel's coupled section is the
same fraction of its own route. Every line has the same loss sections, so the far-end crosstalk does
not depend on where the coupled section sits. It is placed after the loss because a lossless LC
ladder at the driven end rang on the driver's edges and nearly doubled the time points of the lane
(see Simulation cost).

Note that the near-end crosstalk at the writer's pad comes back through the whole route's loss. It
peaks at 1.4% of the aggressor's near-end swing, 9 ns after the aggressor's edge (the crosstalk deck
of the long channel with the victim's near end saved). A real route couples along its whole length,
so its near-end crosstalk starts at once and lasts twice the delay. The lane's receiver sees only the
far-end crosstalk, which is modelled as specified.

## Results

These figures come from the model and from ngspice on the committed netlists, made by
`python model/channel.py report` and by `tests/test_channel.py`.

| Figure | Long | Short |
|---|---|---|
| loss at 800 MHz, RLGC line | 8.000 dB | 3.000 dB |
| loss at 800 MHz, netlist in ngspice AC | 8.013 dB | 3.001 dB |
| largest S21 error of the netlist below 4 GHz (model) | 0.0086 | 0.016 |
| largest S11 of the netlist up to 1.6 GHz (ngspice), RLGC line | -24.8 dB, -17.7 dB | -31.0 dB, -22.1 dB |
| pulse peak, netlist in ngspice against an FFT of S21 | 0.2988 / 0.2990 V | 0.4213 / 0.4218 V |
| pulse centre, netlist in ngspice against an FFT of S21 | 4993.3 / 4995.4 ps | 2355.9 / 2356.7 ps |
| far-end crosstalk from agg1 and from agg2 | -2.00%, -2.00% | -2.49%, -2.49% |

The short channel's crosstalk is higher than the long one's because less of the aggressor's edge is
lost on the way. The specification sets the 2% peak on the long channel only.

The plot in `doc/channel_s21.png` is made by `make channel`. It shows S21 of the RLGC line from the
model and of the netlists from an ngspice AC run.

## Simulation cost

`python model/channel.py cost` runs a 10 ns transient of all five lines with PRBS7 on each, 50 ps
edges and a 5 ps step, five times, and prints the median. `python model/channel.py cost build/old`
runs the same deck on the netlists of the previous commit, copied to `build/old`. Both ran on a
shared, loaded host.

| Netlist | Elements | CPU time, 10 ns (median of 5) | Time points |
|---|---|---|---|
| long, rebuilt | 1189 | 0.25 to 0.27 s | 2099 |
| long, previous 20-section ladder | 1975 | 0.46 to 0.55 s | 2099 |
| short, rebuilt | 403 | 0.09 to 0.10 s | 2099 |
| short, previous 8-section ladder | 823 | 0.18 to 0.26 s | 2099 |

With the lane's 50 ps maximum step instead of a 5 ps step, the same long-channel deck took 1183
time points against 620 for the previous ladder, because the T line places breakpoints at its
delayed input edges (2391 points with `rel=1`). In a lane deck the transistors set the step, and
the cost of the channel itself is small beside 10 to 13 CPU seconds a nanosecond.
