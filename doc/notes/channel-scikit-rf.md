# Channel figures through scikit-rf

The channel code takes its S-parameters, cascades and pulse check from scikit-rf. Each line is a
`DistributedCircuit` medium built from per-metre R, L, G and C between 45 ohm ports. The model of
the netlist is a cascade (`**` and `cascade_list`) of the two DC resistors, the T line, the
bridged-T loss sections and the coupled LC sections, and each loss section is a `Circuit` of the
elements that the writer places. The pulse check compares the ngspice transient with
`Network.impulse_response` of S21 times the spectrum of the pulse. The ngspice AC run returns the
two-port S-parameters of the committed line as a `Network`.

The causal fits of the skin and dielectric terms and the least-squares fit of the loss network are
kept, and their target S21 now comes from scikit-rf. `python model/channel.py write` still gives
the committed netlists byte for byte.

## Three readings of one channel

Each reading of the channel has its own figures under its own name.

| Prefix | Describes |
|---|---|
| `netlist_` | the committed netlist, simulated in ngspice AC |
| `constants_` | the constants in `model/channel.py` read as a textbook line: DC resistance plus a skin resistance that grows with the square root of frequency and brings an equal internal reactance, L and C from 45 ohm and the delay, and G from the loss tangent |
| `fitted_` | the line of the causal skin and dielectric branches, which the loss network is fitted to |

The netlist's impedance (`netlist_zc_ohm`) is its image impedance at both ends, the square root of
the product of the open- and short-circuit input impedances. It is taken over the T line, loss
sections and coupled section, with the two DC resistors de-embedded, because they are the route's
resistance lumped in series. The input impedance with the far end matched (`netlist_zin_ohm`)
includes them.

## Results

Every figure below comes from the channel model (the netlist in ngspice, or a line in scikit-rf),
made by `python model/channel.py report` on commit ca273fd. `tests/test_channel.py` prints the same
figures as it checks them.

| Figure | Long | Short | Limit |
|---|---|---|---|
| loss at 800 MHz, netlist in ngspice AC (`netlist_loss_800mhz_db`) | 8.013 dB | 3.001 dB | 8.0 or 3.0 within 0.3 |
| image impedance of the netlist, 100 MHz to 1.6 GHz (`netlist_zc_ohm_min`, `netlist_zc_ohm_max`) | 44.97 to 45.15 ohm | 44.92 to 45.41 ohm | within 10% of 45 |
| input impedance of the netlist with the far end matched (`netlist_zin_ohm_min`, `netlist_zin_ohm_max`) | 46.87 to 50.49 ohm | 45.33 to 47.60 ohm | |
| loss at 800 MHz, constants as a textbook line (`constants_loss_800mhz_db`) | 8.396 dB | 3.129 dB | 8.0 or 3.0 within 0.3 |
| magnitude of Zc, constants as a textbook line (`constants_zc_ohm_min`, `constants_zc_ohm_max`) | 46.02 to 49.37 ohm | 45.82 to 48.53 ohm | within 10% of 45 |
| loss at 800 MHz, fitted line (`fitted_loss_800mhz_db`) | 8.000 dB | 3.000 dB | within 0.05 of the target |
| magnitude of Zc, fitted line (`fitted_zc_ohm_min`, `fitted_zc_ohm_max`) | 44.98 to 47.66 ohm | 44.79 to 46.81 ohm | within 10% of 45 |
| largest S-parameter difference of the scikit-rf netlist cascade from ngspice | 4.6e-6 | 3.4e-5 | at most 1e-3 |
| pulse peak, ngspice transient against S21 in scikit-rf | 0.2988 / 0.2989 V | 0.4213 / 0.4218 V | within 3% |
| pulse centre, ngspice transient against S21 in scikit-rf | 4993.3 / 4995.4 ps | 2355.9 / 2356.7 ps | within 12 ps |

The plot in `doc/channel_s21.png` (`make channel`) shows S21 of the constants as a textbook line and
of the netlists in ngspice.

## Constants against the netlist

The long channel's constants, read as a textbook line, lose 8.40 dB and miss 8.0 within 0.3 dB. At
800 MHz the skin fit carries 88.4 ohm/m of series resistance where the closed form gives 98.6 ohm/m,
and the dielectric fit adds about 6% of capacitance. The stated skin resistance of 99.05 ohm/m at
1 GHz is therefore the fit's target, not the resistance of the line that the netlist follows.
`tests/test_channel.py` holds this case as a strict expected failure, so it fails once the figure
meets the limit. Bringing the constants onto the netlist needs a new fit and new netlists.

The long netlist's input impedance with the far end matched rises above 49.5 ohm (10% over 45) from
100 to 115 MHz and in narrow bands up to 435 MHz, with 50.49 ohm at 100 MHz. The 3.5 ohm resistor
at the driven end is in series with a 45 ohm structure, and at low frequency the far-end resistor's
reflection comes back with little loss. Its largest S11 up to 1.6 GHz is still -24.8 dB, against
-17.7 dB for the fitted line.
