# Reference ladder switch drop

The ladder is opened at both ends when zq_en is low. With a 40 um PMOS and a 10 um NMOS the switches measured about 80 ohm each, and at the fast corner the PMOS drop exceeded the NMOS drop, so ref_lo came out 1.9 mV below VDDQ/2 - 9 mV. The switches are now 320 um and 80 um, about 10 ohm each, and the worst tap error is 0.63 mV at fast. Most of what is left comes from the ladder being a ratio, which gives 0.5% of VDDQ either side of the middle, 8.55 mV at 1.71 V and 9.45 mV at 1.89 V.
