# Vref at the start of the lane

The slow-corner lane started from zero (`uic`) with the supplies ramped, and Vref at the receiver
stayed below 50 mV for the whole 118 ns run. The DAC's ladder draws about 19 uA and charges its
5.4 pF decoupling capacitor with a time constant near 100 ns, so Vref never reached its tap. The run
compared no word.

The lane deck now sets an initial condition on both slices' Vref nodes at the level that the DAC
table gave for the chosen code.
