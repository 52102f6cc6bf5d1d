# Logic: register writes reached the pins during a command

Every register write went through while the logic was busy. With channel 0 at Vref 20 and channel 1 at Vref 44, a CONTROL write of 1 during strobe training on channel 0 moved `vref_code` from 20 to 44 in the middle of the sweep, dropped the switch pulse (no slip search, no `slip_moved`), and stored the results under channel 1. A VREF write during strobe training moved the pins the same way. Because `busy` rises a clock after the command bits, even a write on the clock after a command (a read check, then a channel switch) went through with nothing refused: the switch pulse arrived in VERIFY and was dropped, and the strobe pins kept channel 0's codes while `vref_code` carried channel 1's.

CONTROL and the selected channel's VREF, DQS_T, DQS_C and SLIP now hold from the command's own write, while any command bit is pending or `busy` is high, and a write to them in that time is refused and sets the `refused` status bit, which a write to STATUS clears. The case `writes_refused_during_training` makes a channel switch on entering each of the five training phases and a Vref write in both strobe phases, and compares the pins clock by clock with an undisturbed training. `back_to_back_writes` writes a read check and then a channel switch or a second command on the next clock. With the refusal taken out of a copy of the logic, the first case read channel 0's results as Vref 20 and strobe codes 0, and the second let the switch through.
