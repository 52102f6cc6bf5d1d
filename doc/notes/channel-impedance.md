# Channel impedance under heavy loss

The long channel was first drawn at 80 mm (490 ps). Reaching 8 dB at 800 MHz over that length needs about 1.7 kohm/m of skin resistance at 1 GHz, and the causal skin branches bring an equal internal reactance with it. Holding the real part of Zc at 45 ohm at 800 MHz then left the external inductance at 15% of Z0^2 C, so the line fell far below 45 ohm at the edge frequencies.

The long channel is now 100 mm (615 ps), and Z0 is the lossless impedance sqrt(L/C) = 45 ohm. The skin branches still raise Zc to 57.8 - j11.3 ohm at 800 MHz, which the 45 ohm ports see as a mismatch. That mismatch is part of the 8.0 dB and 3.0 dB figures, because the loss is specified between 45 ohm ports. The per-length loss is several times a bare board trace's, because the line also stands for connector and via loss.

## Fix

Loss alone at 800 MHz did not show the fault. Computed from the committed parameters, the 100 mm
line's characteristic impedance was 87 ohm at 10 MHz, 75 ohm at 200 MHz and 58 ohm at 800 MHz,
because its skin branches carried about 850 nH/m of internal inductance against 277 nH/m of external
inductance. In the typical lane the writer's pad swung from 0.62 V to 2.18 V.

The channels have since been rebuilt on 0.7 m and 0.3 m routes, where the skin resistance needed for
8.0 and 3.0 dB is 99 and 80 ohm/m at 1 GHz and the internal inductance is 6.0% and 4.8% of the
external at 800 MHz. The magnitude of Zc stays within 45.0 to 47.7 ohm from 100 MHz to 1.6 GHz, and
`tests/test_channel.py` holds it within 10% of 45 ohm. The note "Channels from physical parameters"
describes the new lines.
