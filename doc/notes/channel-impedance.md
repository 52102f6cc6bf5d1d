# Channel impedance under heavy loss

The long channel was first drawn at 80 mm (490 ps). Reaching 8 dB at 800 MHz over that length needs about 1.7 kohm/m of skin resistance at 1 GHz, and the causal skin branches bring an equal internal reactance with it. Holding the real part of Zc at 45 ohm at 800 MHz then left the external inductance at 15% of Z0^2 C, so the line fell far below 45 ohm at the edge frequencies.

The long channel is now 100 mm (615 ps), and Z0 is the lossless impedance sqrt(L/C) = 45 ohm. The skin branches still raise Zc to 57.8 - j11.3 ohm at 800 MHz, which the 45 ohm ports see as a mismatch. That mismatch is part of the 8.0 dB and 3.0 dB figures, because the loss is specified between 45 ohm ports. The per-length loss is several times a bare board trace's, because the line also stands for connector and via loss.
