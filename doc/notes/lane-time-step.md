# Lane time step

The lane decks were first written as `tran 10p` and the transmit timing deck as `tran 5p`. ngspice
takes the print step as the largest internal step when none is given, so a 35 ns run of one transmit
path (serializer, predriver and output stage) took 116 CPU s.

The decks now give a largest step of 50 ps and leave the rest to the truncation-error control. The
same transmit run took 34 CPU s. A cap of 20 ps took 46 s and one of 100 ps 34 s. Tighter `reltol`,
`trtol`, Gear integration, device bypass and the KLU solver changed the time by less than 10%.
