# Strobe delay: simulation cost of the sweep

The rebuilt line is about 690 MOSFETs, and the every-code testbench adds two receivers. The XSPICE counter of the every-code testbench makes ngspice lower trtol to 1 for the whole run, which keeps the edges accurate and costs more time points.

The first runs of the rebuilt line used ngspice's default sparse solver and timed out at all three corners. `signoff` counts its time-out in wall-clock minutes, and on a machine with a load of about 15 on 8 cores each run got about 9 CPU minutes in its 20 minutes. Both strobe benches now select KLU in their control block, which gave the same delays on a short typical run, and their `minutes` is 45.

A short typical run (24 codes) with trtol left at 7 for the XSPICE devices saved a quarter of the CPU time but moved the absolute delays by 4 to 7 ps and single steps by up to 1.5 ps, so it is not used.

With KLU the every-code testbench took 509, 399 and 621 CPU seconds at typical, slow and fast, and the step testbench 212, 215 and 269 seconds, each run on its own under `signoff sim` while the machine was shared. The wall-clock time was 7 to 19 minutes.
