# Lane: Vref droop at the start of the run

With the Vref DAC of one-hot tap selects and the lower-resistance ladder, the reader's Vref no longer holds the level of its initial condition. In the typical lane at vref_code 35 it starts at 1.383 V, falls to 1.114 V within the first nanosecond, while the supplies ramp, and climbs back to 1.262 V at 20 ns, 1.346 V at 60 ns and 1.375 V at 110 ns. Over the compared bits it therefore sits 10 to 120 mV below the DAC level that training chose, and the lane's mean Vref reads 1.317 V.

The cause is not confirmed. The likely path is the select decoder during the supply ramp, whose outputs start low and turn on every PMOS select at once, which shares the decoupling capacitor's charge with the lower taps. The capacitor then recovers through one select with a time constant of a few tens of nanoseconds.

This is open. The lane needs either initial conditions on the DAC's internal nodes as well, or a start in which the decoder outputs are settled before the ladder is connected.
