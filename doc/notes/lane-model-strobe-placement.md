# Lane: strobe codes trained on the model sample early

The typical lane with the codes that the logic trained on the model (pu/pd 18/18, vref_code 35, dqs_code_t and dqs_code_c 53) made 1 error in 128 bits. Read again with the eye search extended to 8 ns, its eye at the receiver pad is 313.7 mV high at the best instant but 86.9 mV at the strobe instants. Both clocks rise 0.089 UI (clk_t) and 0.083 UI (clk_c) into the bit window whose centre has the widest opening, about 256 ps before that centre.

The strobe path itself agrees with the model. From a DQS_t crossing at the reader's pad to clk_t the lane shows 1434.9 ps, and the model's table at code 53 less its sampling offset gives 1432.8 ps (1430.9 ps and 1428.5 ps for the c line). DQS_t crosses about 31 ps before the data crossings at the pad, where the model's `data_skew_ps` is +7.7 ps, so the skew accounts for about 38 ps.

The rest is the position of the eye. The model's window at the trained Vref runs from 28 ps to 375 ps after its bit start (the 50% crossing of the step response), with its centre at 201 ps. On transistors, at the DAC level of code 35 (1.384 V), the pad reads right from about 120 ps to 520 ps after the mean data crossing, and the height peaks about 410 ps after it. The transistor eye thus opens and peaks later in the bit than the model's peak-distortion eye. The cause is not found yet. Candidates are the loads at the two pads, which the model carries as 200 fF only, and the driver, which the model takes as a linear edge behind a fixed resistance.

This is open. Until the model places the eye within a few tens of picoseconds, the lane bench on `integrate` keeps its own stand-in codes, and the hand-off to the logic's training is kept on branch `lane-trained`.
