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
The loss sets the number of loss sections, and the route's length sets only the T line's delay
and the length of the coupled section, so the 0.7 m netlist is smaller than the 100 mm ladder was. The strobe pair is coupled in the same way as the data line and its two aggressors.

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

The plot in `doc/channel_s21.png` is made by `make channel`. It shows S21 of the constants read as a
textbook line in scikit-rf and of the netlists from an ngspice AC run (see the note "Channel figures
through scikit-rf").

## Simulation cost

`python model/channel.py cost` runs a 10 ns transient of all five lines with PRBS7 on each, 50 ps
edges and a 5 ps step, five times, and prints the median. `python model/channel.py cost build/old`
runs the same deck on the netlists of the previous design (commit 98e2af9), copied to `build/old`.
The time points with the lane's 50 ps maximum step come from the same deck with `tran 10p 10n 0 50p`.
All ran on a shared, loaded host, so CPU times vary by about 20% between repeats.

| Netlist | Elements | CPU time, 10 ns, 5 ps step | Time points, 50 ps maximum step |
|---|---|---|---|
| long, rebuilt | 1189 | 0.23 to 0.27 s | 422 |
| long, previous 20-section ladder | 1975 | 0.43 to 0.55 s | 620 |
| short, rebuilt | 403 | 0.09 to 0.10 s | 428 |
| short, previous 8-section ladder | 823 | 0.16 to 0.26 s | 599 |

The lane deck was timed the same way. The typical training deck written by the lane testbench was cut
to a 10 ns transient with `rusage all` and run once with each long channel, with the kit's model
set-up unchanged (450 to 595 CPU seconds of expansion and parsing in each run).

| Long channel in the typical lane deck, 10 ns | Accepted time points | Iterations | Transient CPU time |
|---|---|---|---|
| previous 20-section ladder | 599 | 2866 | 73.7 s |
| rebuilt, coupled section at the driven end (commit cfb024c) | 1133 | 4806 | 128.7 s |
| rebuilt, coupled section after the loss (committed) | 454 | 2190 | 57.9 s |

With the coupled section at the driven end, its lossless LC ladder rang at its cutoff on the driver's
edges, and the time step control followed the ringing. Behind the loss sections the ladder sees only
slow edges. With `rel=10` the T line adds no time points. In the channel deck with the ladder still
at the driven end, it took 1183 points with the T line, 1196 with the T line replaced by a short and
2391 with `rel=1`.

## Typical lane with the rebuilt channel

`signoff sim signoff/cedova.toml lane --corner typical` was run on the committed netlists. It
calibrated (codes 18 and 18), measured the receive levels (0.9643 V and 1.8000 V at the reader's pad),
chose Vref code 35 (1.3839 V) and strobe code 50, and ran the 36 ns training deck. It then stopped
with "the data eye at the receiver pad is closed", because the lane testbench looks for the eye
centre only up to 4 ns after launch, and the 0.7 m route puts it at 4.70 ns. No PRBS run was made,
so the lane printed no errors, bits, eye height, eye width or energy (see the note "Lane eye search
on the long route").

The pads of the training deck were read against a linear reference: the committed long channel with a
45 ohm writer switching between 0 and 1.8 V with 60 ps edges at the lane's own bit times, a 45 ohm
termination to VDDQ, and the lane's aggressor patterns. The reference deck was run in `build/` and is
not kept in the repository.

| Pad, training deck, typical | Lane | Linear reference |
|---|---|---|
| writer's pad a_dq, range after the first bit | 0.759 to 1.935 V | 0.753 to 1.809 V |
| a_dq in long runs of zeros, of ones | 0.85 to 0.87 V, 1.77 to 1.78 V | 0.84 to 0.87 V, 1.77 to 1.78 V |
| a_dq above 1.82 V at rising edges | 9 spikes, 13 to 50 ps wide | none |
| reader's pad b_dq, range after the first bit arrives | 1.009 to 1.797 V | 1.009 to 1.789 V |
| b_dq difference from 18 ns, rms and largest (reference 18 ps earlier) | 20 mV, 65 mV | |
| b_dq difference from 24 ns, rms and largest | 10 mV, 37 mV | |
| opening at the best instant, 22 bits, eye centre 4.70 ns after launch | 328 mV | |

Both pads stay inside the levels that the resistances set. The writer's pad holds its incident level
(a 45 ohm driver into a 45 ohm line) with no visible reflection from the far end, and it shows neither
the 0.62 to 2.18 V swing nor the slow creep of the earlier channel. Its spikes at rising edges are
the driver's own: the lane testbench's transmit deck, with the same driver into 45 ohm and 200 fF and
no channel, reaches 1.921 V. The reader's pad never exceeds VDDQ and settles along the route's long
loss tail as the reference does (10 mV rms from 24 ns on). The early part differs because the
writer started up with a different history before the first bit.

## Typical lane with the eye search stretched

The typical lane was run once more outside `signoff`, as `python3 model/lane_bench.py --corner
typical` through a script that applied the changes of the note "Lane eye search on the long route" in
memory (eye search to 8 ns, both decks 5 ns longer) and left `model/lane_bench.py` as committed. The
script was run in `build/` and is not kept in the repository. The figures below come from that run,
on the schematic with the committed channel, and are not a sign-off result.

| Figure, typical, 136 PRBS7 bits | Rebuilt channel | 100 mm ladder (README) |
|---|---|---|
| errors | 0 | 0 |
| eye height at the strobe instants | 289.6 mV | 210.0 mV |
| eye height at the best instant | 309.7 mV | 223.1 mV |
| eye width at the chosen Vref | 0.608 UI | 0.530 UI |
| delay from launch to the eye centre's bit window | 4675 ps | |
| strobe code, static pick and after training | 50, 65 | 50, 64 |
| energy, driver | 0.535 pJ/bit | |
| energy, termination | 9.369 pJ/bit | |
| energy, serializer and predriver | 4.058 pJ/bit | |
| energy, receiver | 0.507 pJ/bit | |
| energy, strobe path at one eighth | 4.749 pJ/bit | |
| energy per data bit | 19.218 pJ | 18.95 pJ |

Every energy part is positive, where the driver read -0.5 pJ/bit on the earlier channel. Read
against the linear reference over the PRBS deck, the writer's pad stays within 0.759 to 1.954 V, with
39 spikes above 1.82 V at rising edges, each 12 to 56 ps wide (the driver's own, as above). The
reader's pad stays within 0.967 to 1.798 V, which reaches the 0.965 V zero level in long runs and never
exceeds VDDQ, and it follows the reference within 14 mV rms from 24 ns on. The run took 1788 CPU
seconds and 3.8 GB on the loaded host.
