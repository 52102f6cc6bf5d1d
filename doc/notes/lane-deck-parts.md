# Parts of the slices in the lane deck

The first lane deck held two whole slices, about 5,900 MOSFETs. ngspice's subcircuit and parameter
expansion alone took about 10 minutes, because the kit defines its binned models inside each
MOSFET's subcircuit, and the run held 6 GB. Two of three corners run side by side were killed for
memory.

During a write, a large part of the two slices holds still. The writer's receive path has its
strobe gated off by rx_en, both calibration parts sit on their own ZQ pin and supply, and the
reader's serializers feed drivers whose transmit enable is low, so the drivers ignore them. The
slice is now split into `dq_serializers`, `dq_drivers`, `dq_receive` and `dq_calibration`, which
`dq_slice` joins. The lane holds the writer's serializers and drivers, the reader's drivers and the
reader's receive path, about 4,000 MOSFETs.

On the first 5 ns of the typical lane the expansion then took 305 s and the run held 3.7 GB.
The parts left out still load the pads in a real slice. The writer's two slicer gates add a few
femtofarads to a pad that carries 200 fF, and the calibration parts sit on another pin.

The reader's three predrivers hold still as well during a write, because tx_en is low and odt_en
high. The lane now instantiates `dq_drivers_held` for the reader, which keeps each predriver's 38
last-stage inverters at full size with their inputs tied to the levels that the earlier stages
hold, and drops the rest, about 750 MOSFETs. The pad edges of the typical lane moved by at most
1.7 ps, and the clock edges by the time-step noise of the 50 ps step (Lane simulation cost).
