* Slicer

.subckt slicer pad vref clk sel trim0 trim1 trim2 trim3 trim4 trim5 outp outn vdd vss

* input select
* sel high puts Vref on the data input for the offset trim. Both inputs pass through the same
* transmission gates, one on and one off, so that the clock's kickback and the junctions match.
* Every gate of them is driven by an equal inverter, because a 16 um gate on a weak select line
* bounced with the kickback and moved the threshold by over 30 mV with the select on.
* The 16 um PMOS carries the signal near Vref, where the NMOS has under 0.5 V of overdrive, and
* sets the aperture with the pair's gate: a wider one adds as much junction as it takes off its
* resistance. The 0.42 um NMOS only helps below about 1 V.
xsel_b sel selb vdd vss slicer_driver
xsel_d selb seld vdd vss slicer_driver
xon_n vss on_n vdd vss slicer_driver
xon_p vdd on_p vdd vss slicer_driver
xoff_n vdd off_n vdd vss slicer_driver
xoff_p vss off_p vdd vss slicer_driver
xm30 in selb pad vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm31 in seld pad vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm32 in seld vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm33 in selb vref vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm34 ref on_n vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm35 ref on_p vref vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm36 ref off_n pad vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm37 ref off_p pad vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* input pair
* 10 um by 0.15 um, 5.5 mV sigma of the pair's threshold difference, which the trim takes out.
* A 6 um pair left the aperture where it was and raised the trim's weight a code by 60%.
xm1 dp in tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 dn ref tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* offset trim
* Each element puts its wide capacitor on dp and its narrow one on dn when on, and the reverse
* when off, so the load common to both sides stays the same. Every capacitor lies in the kit's
* 1 to 3 um width bin, where its capacitance is linear in width: a binary 6-bit set crossed four
* bins and stepped back at the middle code. Bit 5 therefore drives two elements of 16 steps.
* One step is about 0.074 um of width difference, 0.6 to 1 mV at slow to fast, so that no step
* passes 1 mV at fast. Bit 3 and the 16-step elements are 2% wider than binary, which the sweep of
* all codes showed short.
xtrim0 dp dn trim0 vdd vss slicer_trim_element wide=1.075
xtrim1 dp dn trim1 vdd vss slicer_trim_element wide=1.15
xtrim2 dp dn trim2 vdd vss slicer_trim_element wide=1.295
xtrim3 dp dn trim3 vdd vss slicer_trim_element wide=1.6
xtrim4 dp dn trim4 vdd vss slicer_trim_element wide=2.24
xtrim5a dp dn trim5 vdd vss slicer_trim_element wide=2.24
xtrim5b dp dn trim5 vdd vss slicer_trim_element wide=2.24

* clocked tail
* 20 um, 2.5 ps of aperture less than 12 um for about 13 fF more clock load
xm3 tail clk vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cross-coupled pairs
* Minimum length, as L 0.3 cost 100 ps of regeneration at 5 mV
xm4 xn xp dp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm5 xp xn dn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm6 xn xp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm7 xp xn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* precharge
* The input pair's drains are precharged too, so no charge from the last decision biases the next.
* 2 um each, as 1 um left tens of mV on dp and dn after 575 ps at slow, a memory of the last decision.
xm8 xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm9 xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm10 dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm11 dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* buffers
* Two inverters keep the latch's state-dependent input capacitance off xn and
* xp, which otherwise made the slicer favour its last decision. Both sides dip
* to about 1 V during evaluation, so the first inverter must switch well below that.
xm12 xnb xn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm13 xnb xn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm14 xpb xp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm15 xpb xp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm16 setb xnb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm17 setb xnb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm18 resetb xpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm19 resetb xpb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* set-reset latch, nand pair
* xn falls when in > vref, so setb sets outp. Unit nand, one flip-flop input and wire.
xm20 outp setb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm21 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm22 outp setb sp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm23 sp outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm24 outn resetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm25 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm26 outn resetb sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm27 sn outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cwire_xn xn vss 1f
cwire_xp xp vss 1f
cwire_tail tail vss 1f
cwire_outp outp vss 2f
cwire_outn outn vss 2f

.ends slicer

* Each element drives its own capacitors through two equal inverters. Elements driven through
* gates of unequal strength differed by up to 2 mV, as dp's fall couples into their lines.
.subckt slicer_trim_element dp dn on vdd vss wide=1
xinv1 on onb vdd vss slicer_driver
xinv2 onb ond vdd vss slicer_driver
xm1 onb dp onb vss sky130_fd_pr__nfet_01v8 w={wide} l=0.15 ad={wide*0.29} as={wide*0.29} pd={2*wide+0.58} ps={2*wide+0.58}
xm2 ond dp ond vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 onb dn onb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 ond dn ond vss sky130_fd_pr__nfet_01v8 w={wide} l=0.15 ad={wide*0.29} as={wide*0.29} pd={2*wide+0.58} ps={2*wide+0.58}
.ends slicer_trim_element

.subckt slicer_driver a y vdd vss
xm1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends slicer_driver
