# Lane: strobe codes trained on the model sample early

The typical lane with the codes that the logic trained on the model (pu/pd 18/18, vref_code 35, dqs_code_t and dqs_code_c 53) made 1 error in 128 bits. Its eye at the receiver pad was 313.7 mV high at the best instant but 86.9 mV at the strobe instants, because both clocks rose about 256 ps before the centre of the eye.

## Cause

The model placed the strobe with the crossing of a strobe step from rest, while the lane's DQS and the model's own strobe deck run a strobe that toggles every UI. On the 0.7 m route a running strobe crosses its middle well before a step from rest does, because the line does not settle to either rail between edges. The model's strobe tables count from the running crossing at the pad, so every sampling instant landed early by the difference.

From the channel step responses of the clean-clone run of commit 00c0e5f (model, typical) the two crossings differ by 153 ps. The model's data skew moves from +7.7 ps to +160.5 ps. The running strobe then crosses 29 ps before the mean data crossing of the lane's PRBS7 in the model, against about 31 ps on transistors, and the model's mean data crossing lies 132 ps before its step crossing. The window that the model's peak-distortion eye leaves open at the trained Vref (28 to 375 ps after the step crossing) lies within 40 ps of the window that the transistor pad reads right, once both are counted from the same crossing.

## Fix

`link.running_strobe` folds the strobe's differential responses to its rising and falling edges into one strobe period and takes the middle crossings of that steady waveform, and `pulses_from_edges` uses it for the strobe. A pytest case checks it against a square wave through one pole (172.8 ps for a 300 ps time constant, against 207.9 ps for the step). An earlier `toggle_crossing` did the same from one step response and is gone.

Retrained on the same corner parameter files with the running crossing, the model picks dqs codes 70/70 at typical, 76/76 at slow and 35/35 at fast (53/53, 63/63 and 101/102 before), with timing margins of 0.453, 0.440 and 0.459 UI on the long channel.
