* Slicer

.subckt slicer pad vref clk sel trim0 trim1 trim2 trim3 trim4 trim5 outp outn vdd vss

* input select
* sel high puts Vref on the data input for the offset trim. Both inputs pass through the same
* transmission gates, one on and one off, so that the clock's kickback and the junctions match.
* The PMOS carries the signal near Vref, where the NMOS has under 0.5 V of overdrive.
xsel_inv sel selb vdd vss slicer_inv
xm30 in selb pad vss sky130_fd_pr__nfet_01v8 w={wsn} l=0.15 ad={wsn*0.29} as={wsn*0.29} pd={2*wsn+0.58} ps={2*wsn+0.58}
xm31 in sel pad vdd sky130_fd_pr__pfet_01v8 w={wsp} l=0.15 ad={wsp*0.29} as={wsp*0.29} pd={2*wsp+0.58} ps={2*wsp+0.58}
xm32 in sel vref vss sky130_fd_pr__nfet_01v8 w={wsn} l=0.15 ad={wsn*0.29} as={wsn*0.29} pd={2*wsn+0.58} ps={2*wsn+0.58}
xm33 in selb vref vdd sky130_fd_pr__pfet_01v8 w={wsp} l=0.15 ad={wsp*0.29} as={wsp*0.29} pd={2*wsp+0.58} ps={2*wsp+0.58}
xm34 ref vdd vref vss sky130_fd_pr__nfet_01v8 w={wsn} l=0.15 ad={wsn*0.29} as={wsn*0.29} pd={2*wsn+0.58} ps={2*wsn+0.58}
xm35 ref vss vref vdd sky130_fd_pr__pfet_01v8 w={wsp} l=0.15 ad={wsp*0.29} as={wsp*0.29} pd={2*wsp+0.58} ps={2*wsp+0.58}
xm36 ref vss pad vss sky130_fd_pr__nfet_01v8 w={wsn} l=0.15 ad={wsn*0.29} as={wsn*0.29} pd={2*wsn+0.58} ps={2*wsn+0.58}
xm37 ref vdd pad vdd sky130_fd_pr__pfet_01v8 w={wsp} l=0.15 ad={wsp*0.29} as={wsp*0.29} pd={2*wsp+0.58} ps={2*wsp+0.58}

* input pair
xm1 dp in tail vss sky130_fd_pr__nfet_01v8 w={wpair} l=0.15 ad={wpair*0.29} as={wpair*0.29} pd={2*wpair+0.58} ps={2*wpair+0.58}
xm2 dn ref tail vss sky130_fd_pr__nfet_01v8 w={wpair} l=0.15 ad={wpair*0.29} as={wpair*0.29} pd={2*wpair+0.58} ps={2*wpair+0.58}

* offset trim
* Each element puts its wide capacitor on dp and its narrow one on dn when on, and the reverse
* when off, so the load common to both sides stays the same. Every capacitor lies in the kit's
* 1 to 3 um width bin, where its capacitance is linear in width: a binary 6-bit set crossed four
* bins and stepped back at the middle code. Bit 5 therefore drives two elements of 16 steps.
xtrim0 dp dn trim0 vdd vss slicer_trim_element wide={wcap+1*dcap}
xtrim1 dp dn trim1 vdd vss slicer_trim_element wide={wcap+2*dcap}
xtrim2 dp dn trim2 vdd vss slicer_trim_element wide={wcap+4*dcap}
xtrim3 dp dn trim3 vdd vss slicer_trim_element wide={wcap+m3*dcap}
xtrim4 dp dn trim4 vdd vss slicer_trim_element wide={wcap+m4*dcap}
xtrim5a dp dn trim5 vdd vss slicer_trim_element wide={wcap+m4*dcap}
xtrim5b dp dn trim5 vdd vss slicer_trim_element wide={wcap+m4*dcap}

* clocked tail
* 12 um holds the aperture under 30 ps at slow, about 19 fF of the clock load
xm3 tail clk vss vss sky130_fd_pr__nfet_01v8 w={wtail} l=0.15 ad={wtail*0.29} as={wtail*0.29} pd={2*wtail+0.58} ps={2*wtail+0.58}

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

.subckt slicer_trim_element dp dn on vdd vss wide=1
xinv1 on onb vdd vss slicer_driver
xinv2 onb ond vdd vss slicer_driver
xm1 onb dp onb vss sky130_fd_pr__nfet_01v8 w={wide} l=0.15 ad={wide*0.29} as={wide*0.29} pd={2*wide+0.58} ps={2*wide+0.58}
xm2 ond dp ond vss sky130_fd_pr__nfet_01v8 w={wcap} l=0.15 ad={wcap*0.29} as={wcap*0.29} pd={2*wcap+0.58} ps={2*wcap+0.58}
xm3 onb dn onb vss sky130_fd_pr__nfet_01v8 w={wcap} l=0.15 ad={wcap*0.29} as={wcap*0.29} pd={2*wcap+0.58} ps={2*wcap+0.58}
xm4 ond dn ond vss sky130_fd_pr__nfet_01v8 w={wide} l=0.15 ad={wide*0.29} as={wide*0.29} pd={2*wide+0.58} ps={2*wide+0.58}
.ends slicer_trim_element

.subckt slicer_driver a y vdd vss
xm1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wdrv*2} l=0.15 ad={wdrv*2*0.29} as={wdrv*2*0.29} pd={2*wdrv*2+0.58} ps={2*wdrv*2+0.58}
xm2 y a vss vss sky130_fd_pr__nfet_01v8 w={wdrv} l=0.15 ad={wdrv*0.29} as={wdrv*0.29} pd={2*wdrv+0.58} ps={2*wdrv+0.58}
.ends slicer_driver

.subckt slicer_inv a y vdd vss
xm1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={1} l=0.15 ad={1*0.29} as={1*0.29} pd={2*1+0.58} ps={2*1+0.58}
xm2 y a vss vss sky130_fd_pr__nfet_01v8 w={0.5} l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*0.5+0.58} ps={2*0.5+0.58}
.ends slicer_inv
