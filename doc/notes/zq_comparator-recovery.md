# Comparator recovery

The comparator has no clock, so after a step from 20 mV below the threshold to 2 mV above it the preamplifier nodes have to slew back linearly. The first version (22.5 kohm loads 2 um wide, 40 uA a side in both resistor-loaded stages, 2 kohm input gates) took 9.8 ns at typical, which leaves no margin in a 10 ns word clock. The first stage now runs 60 uA a side into 14 kohm loads 1 um wide, the second stage uses a 4 um by 0.5 um pair, and the input gates are twice as wide. The decision then takes 4.9 ns at typical, 6.1 ns at slow and 3.5 ns at fast in the development deck.
