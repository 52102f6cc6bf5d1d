# Slicer: systematic offset from the reference source

With the data input driven through 22.5 ohm and 200 fF and the reference through 2 kohm and 2 pF, the slicer showed 3.3 mV of offset with no mismatch. The clock edge kicks both gates through the input pair, and the reference side recovers far more slowly than the data side, so the two inputs differ at the sampling instant. The offset testbench now drives both inputs through the same 22.5 ohm and 200 fF, so that it measures the slicer alone. In the slice the same shift appears as part of the Vref kick, which the Vref DAC testbench bounds and Vref training absorbs.
