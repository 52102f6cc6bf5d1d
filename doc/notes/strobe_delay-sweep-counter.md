# Strobe delay: one code per strobe period

The sweep holds each code for exactly one strobe period. An 8-bit counter in the testbench (XSPICE toggle flip-flops behind an analog-to-digital bridge) steps on every falling edge of the line's output, so each code change lands half a period away from the register's clock, which is the rising edge, whatever the delay. Codes driven by sources at fixed times drift across the register's clock as the delay grows by more than a period over the sweep, and one code is then skipped or caught during its change.

The testbench reads the counter back through a sum of the code pins 150 ps before each rising edge of the output and counts how often it sees each code, so a skipped or repeated code is a measure failure. The code read before one rising edge is loaded by that edge and sets the next rising edge, whose delay is taken modulo the strobe period and unwrapped against the code before it. The sweep is 256 periods (320 ns) after a 6.1 ns start with the counter in reset.

Run through `signoff` at the fast corner, the sweep ended before the rising edge of code 255, so its
measure failed and the whole table was void. At the slow corner the longest delay is about four
strobe periods, so the run now lasts six and a half periods past the last code.
