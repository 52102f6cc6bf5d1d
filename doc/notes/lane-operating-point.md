# Lane operating point

The first transistor lane decks started with a DC operating point. For two slices (about 5,900
MOSFETs and 1,800 poly resistors) the operating point alone ran for more than 10 CPU minutes without
finishing, in gmin and source stepping through the latches of both slices.

Every lane deck now starts from zero with `uic`, and every supply and logic level ramps from 0 V to
its value over the first nanosecond. The serializer captures its first word at 5 ns and the receiver
is held in reset until the preamble, so nothing measured depends on the start-up state.
