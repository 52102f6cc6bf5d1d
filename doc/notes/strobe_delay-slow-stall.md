# Strobe delay stalls at the slow corner

At the slow corner the delay line's output stops toggling about 13 ns into the every-code sweep,
after six codes, while its input keeps running. The slow-corner lane shows the same thing: the
receiving slice's delayed strobe rose three times after the preamble arrived and then stayed low,
so the divide-by-4 never produced rx_clk and no word was compared.

The cause is not found yet. The likely place is the code register, which is clocked from the select
output: if a select change cuts the edge that clocks it, the register and the select can hold each
other in a state where no edge reaches the output. The strobe delay rows and the slow lane stay open
until the register timing is reworked.
