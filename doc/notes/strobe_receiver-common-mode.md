# Strobe receiver: first-stage headroom

The first version loaded the NMOS input pair with PMOS diodes and fed a self-biased complementary second stage. The PMOS diodes needed about 1.2 V of gate drive at 70 uA, so the first stage's outputs sat near 0.6 V and the second stage's PMOS half was cut off, which left it starved (1 uA) and gave 2 ns of delay at 100 mV.

The loads are now res_high_po resistors of 8.2 kohm, biased from a resistor reference so that the drop tracks over corners, and the second stage is an NMOS pair with a PMOS mirror. With the first stage's drop at 0.8 V the input pair left saturation at a 1.5 V input common mode and the delay moved by 40 ps between 1.3 V and 1.5 V. A drop of 0.6 V keeps the pair saturated, and the spread between common modes fell to a few picoseconds.

The duty error is set by the ratio of the first output inverter, about 7 ps for each 0.2 um of PMOS width, and 1.4 um centres it at typical.
