# Lane time step

The lane decks were first written as `tran 10p` and the transmit timing deck as `tran 5p`. ngspice
takes the print step as the largest internal step when none is given, so a 35 ns run of one transmit
path (serializer, predriver and output stage) took 116 CPU s.

The decks then gave a largest step of 50 ps and left the rest to the truncation-error control. The
same transmit run took 34 CPU s. A cap of 20 ps took 46 s and one of 100 ps 34 s.

On the lane a 50 ps cap proved too coarse. Against a tight run of the typical lane (reltol 1e-4,
10 ps cap) the strobe edges came 18 ps late in the first 10 ns of data, so every deck of the lane
testbench, block decks included, now caps the step at 10 ps. The figures and the runs that made
them are in Lane simulation cost.
