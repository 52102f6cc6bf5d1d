* Strobe delay line

* inverter
.subckt strobe_delay_inverter a y vdd vss wn=0.42 wp=0.84
xm1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xm2 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends strobe_delay_inverter

* coarse tap, two equal inverters so a rising and a falling edge see the same pair of delays
* 0.42/1.0, the smallest tap, about 69 ps at typical with the next tap and one select leaf
* as load, char/tables/inverter_typical.csv; P/N 2.4 for equal rise and fall
.subckt strobe_delay_tap a y vdd vss
xm1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 y mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_mid mid vss 0.3f
cwire_y y vss 0.5f
.ends strobe_delay_tap

* 2:1 transmission-gate select, a while s is low
* 0.84/2, PMOS 2.4 times the NMOS for equal rising and falling resistance, 782 and 3402 ohm um,
* char/tables/switch_typical.csv, about 1 kohm a level for the two levels after the group inverters
.subckt strobe_delay_select a b s sb y vdd vss
xm1 y sb a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2 y s a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 y s b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm4 y sb b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_y y vss 0.5f
.ends strobe_delay_select

* small select for the first three levels
* NMOS at minimum to keep the load on a minimum tap small. The PMOS carries the rising edge,
* which the NMOS passes weakly, and at 1.4 um (3.3 times the NMOS) the three levels keep an
* 800 MHz strobe's duty within 1 ps at typical, where equal widths cut 180 ps from its high time.
.subckt strobe_delay_small a b s sb y vdd vss
xm1 y sb a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 y s a vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xm3 y s b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 y sb b vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
cwire_y y vss 0.5f
.ends strobe_delay_small

* 8:1 select, leaves in select-address order, inverted output
* The inverter splits the five pass-gate levels, whose delay grows as their number squared.
* 0.84/2 drives the next two levels, char/tables/inverter_typical.csv
.subckt strobe_delay_select8 i0 i1 i2 i3 i4 i5 i6 i7 s0 s0b s1 s1b s2 s2b yb vdd vss
x0 i0 i1 s0 s0b n0 vdd vss strobe_delay_small
x1 i2 i3 s0 s0b n1 vdd vss strobe_delay_small
x2 i4 i5 s0 s0b n2 vdd vss strobe_delay_small
x3 i6 i7 s0 s0b n3 vdd vss strobe_delay_small
x4 n0 n1 s1 s1b m0 vdd vss strobe_delay_small
x5 n2 n3 s1 s1b m1 vdd vss strobe_delay_small
x6 m0 m1 s2 s2b y vdd vss strobe_delay_small
xm1 yb y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2 yb y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends strobe_delay_select8

* latch, transparent while p is high, strong output qb
* Input gate 0.84/2 and keeper L = 2 um, so a write through the Gray gate completes within the
* 100 ps pulse at fast, char/tables/switch_fast.csv
.subckt strobe_delay_latch d p pb qb vdd vss
xm1 s p d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2 s pb d vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 qb s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm4 qb s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 s qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm6 s qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends strobe_delay_latch

* Gray bit, latched, with both polarities for one select level
* q inverter 1.26/3 drives the 16 leaf gates of one polarity (about 20 fF) in 50 ps at slow,
* char/tables/inverter_slow.csv
.subckt strobe_delay_gray a ab b bb p pb q qb vdd vss
xm1 x ab b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2 x a b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 x a bb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm4 x ab bb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch x p pb qb vdd vss strobe_delay_latch
xm5 q qb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm6 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwire_q q vss 2f
cwire_qb qb vss 2f
.ends strobe_delay_gray

* thermometer decoder from the inverted fine bits, t<k> high for fine codes above k
* minimum gates, each drives the bodies of two load devices
.subckt strobe_delay_decoder c0b c1b c2b t0 t1 t2 t3 t4 t5 t6 vdd vss
* t0 = nand(c0b, c1b, c2b)
xm1 t0 c0b n01 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 n01 c1b n02 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3 n02 c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 t0 c0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm5 t0 c1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm6 t0 c2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* t1 = nand(c1b, c2b)
xm7 t1 c1b n11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm8 n11 c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm9 t1 c1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm10 t1 c2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* t2 = not(c2b and (c1b or c0b))
xm11 t2 c2b n21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm12 n21 c1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm13 n21 c0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm14 t2 c2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm15 t2 c1b p21 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm16 p21 c0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* t3 = not c2b
xm17 t3 c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm18 t3 c2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* t4 = not(c2b or (c1b and c0b))
xm19 t4 c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm20 t4 c1b n41 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm21 n41 c0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm22 p41 c2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm23 t4 c1b p41 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm24 t4 c0b p41 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* t5 = nor(c1b, c2b)
xm25 t5 c1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm26 t5 c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm27 t5 c1b p51 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm28 p51 c2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* t6 = nor(c0b, c1b, c2b)
xm29 t6 c0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm30 t6 c1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm31 t6 c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm32 t6 c0b p61 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm33 p61 c1b p62 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm34 p62 c2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends strobe_delay_decoder

* always-on pass gate, matched to one inverter delay
.subckt strobe_delay_pass a y vdd vss
xm1 y vdd a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 y vss a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends strobe_delay_pass

* seven fine loads on one node
* Each load is a PMOS gate whose source and drain follow t<k>. With t<k> high its channel
* forms over the lower part of the swing and adds the step, with t<k> low it never forms.
* W*L sets about one eighth of a tap per load, char/tables/inverter_typical.csv
.subckt strobe_delay_fine node t0 t1 t2 t3 t4 t5 t6 vdd vss
xm0 t0 node t0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1 t1 node t1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 t2 node t2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3 t3 node t3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 t4 node t4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm5 t5 node t5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm6 t6 node t6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends strobe_delay_fine

.subckt strobe_delay in code0 code1 code2 code3 code4 code5 code6 code7 out_t out_c vdd vss

* tap chain
xtap0 in tap0 vdd vss strobe_delay_tap
xtap1 tap0 tap1 vdd vss strobe_delay_tap
xtap2 tap1 tap2 vdd vss strobe_delay_tap
xtap3 tap2 tap3 vdd vss strobe_delay_tap
xtap4 tap3 tap4 vdd vss strobe_delay_tap
xtap5 tap4 tap5 vdd vss strobe_delay_tap
xtap6 tap5 tap6 vdd vss strobe_delay_tap
xtap7 tap6 tap7 vdd vss strobe_delay_tap
xtap8 tap7 tap8 vdd vss strobe_delay_tap
xtap9 tap8 tap9 vdd vss strobe_delay_tap
xtap10 tap9 tap10 vdd vss strobe_delay_tap
xtap11 tap10 tap11 vdd vss strobe_delay_tap
xtap12 tap11 tap12 vdd vss strobe_delay_tap
xtap13 tap12 tap13 vdd vss strobe_delay_tap
xtap14 tap13 tap14 vdd vss strobe_delay_tap
xtap15 tap14 tap15 vdd vss strobe_delay_tap
xtap16 tap15 tap16 vdd vss strobe_delay_tap
xtap17 tap16 tap17 vdd vss strobe_delay_tap
xtap18 tap17 tap18 vdd vss strobe_delay_tap
xtap19 tap18 tap19 vdd vss strobe_delay_tap
xtap20 tap19 tap20 vdd vss strobe_delay_tap
xtap21 tap20 tap21 vdd vss strobe_delay_tap
xtap22 tap21 tap22 vdd vss strobe_delay_tap
xtap23 tap22 tap23 vdd vss strobe_delay_tap
xtap24 tap23 tap24 vdd vss strobe_delay_tap
xtap25 tap24 tap25 vdd vss strobe_delay_tap
xtap26 tap25 tap26 vdd vss strobe_delay_tap
xtap27 tap26 tap27 vdd vss strobe_delay_tap
xtap28 tap27 tap28 vdd vss strobe_delay_tap
xtap29 tap28 tap29 vdd vss strobe_delay_tap
xtap30 tap29 tap30 vdd vss strobe_delay_tap
xtap31 tap30 tap31 vdd vss strobe_delay_tap

* Load the last tap with a first inverter as every other tap is loaded, so its step matches.
xend tap31 end vdd vss strobe_delay_inverter wn=0.42 wp=1

* tap select
* Leaves follow the Gray code of code7..code3, so a step of one changes one select level,
* between two adjacent taps.
xsel0 tap0 tap1 tap3 tap2 tap7 tap6 tap4 tap5 g0 g0b g1 g1b g2 g2b group0 vdd vss strobe_delay_select8
xsel1 tap15 tap14 tap12 tap13 tap8 tap9 tap11 tap10 g0 g0b g1 g1b g2 g2b group1 vdd vss strobe_delay_select8
xsel2 tap31 tap30 tap28 tap29 tap24 tap25 tap27 tap26 g0 g0b g1 g1b g2 g2b group2 vdd vss strobe_delay_select8
xsel3 tap16 tap17 tap19 tap18 tap23 tap22 tap20 tap21 g0 g0b g1 g1b g2 g2b group3 vdd vss strobe_delay_select8
xsel4 group0 group1 g3 g3b half0 vdd vss strobe_delay_select
xsel5 group2 group3 g3 g3b half1 vdd vss strobe_delay_select
xsel6 half0 half1 g4 g4b selected vdd vss strobe_delay_select

* fine nodes, one falling and one rising for each edge so the loads add equally to rise and fall
* The select's output is inverted, so fine1 follows in and fine2 is its complement.
* 0.84/2 drivers set the load sensitivity near 3 ps/fF, char/tables/inverter_typical.csv
xfine1 selected fine1 vdd vss strobe_delay_inverter wn=0.84 wp=2
xfine2 fine1 fine2 vdd vss strobe_delay_inverter wn=0.84 wp=2
xload1 fine1 t0 t1 t2 t3 t4 t5 t6 vdd vss strobe_delay_fine
xload2 fine2 t0 t1 t2 t3 t4 t5 t6 vdd vss strobe_delay_fine

* complementary outputs
* Three inverters to out_t against a pass gate and two inverters to out_c, so both cross together.
* 3/7 drivers for 45 fF each, char/tables/inverter_typical.csv, tapered by about 3
xt1 fine2 true1 vdd vss strobe_delay_inverter wn=0.42 wp=1
xt2 true1 true2 vdd vss strobe_delay_inverter wn=1 wp=2.4
xt3 true2 out_t vdd vss strobe_delay_inverter wn=3 wp=7
xpass fine2 passed vdd vss strobe_delay_pass
xc1 passed comp1 vdd vss strobe_delay_inverter wn=1 wp=2.4
xc2 comp1 out_c vdd vss strobe_delay_inverter wn=3 wp=7

* register pulse
* The latches open from the fall of fine1 to the rise of out_c, a few stages after each
* falling edge leaves the select, when the old and the new tap agree.
* NOR with 2 um series PMOS drives the eight latch gates (about 10 fF) within 40 ps at slow,
* char/tables/inverter_slow.csv
xm1 pulse fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 pulse out_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3 pulse fine1 pulse_pull vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 pulse_pull out_c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpulseb pulse pulseb vdd vss strobe_delay_inverter wn=0.84 wp=2

* code inputs
* 0.84/2, as strong as the Gray gates they feed
xi3 code3 code3b vdd vss strobe_delay_inverter wn=0.84 wp=2
xi4 code4 code4b vdd vss strobe_delay_inverter wn=0.84 wp=2
xi5 code5 code5b vdd vss strobe_delay_inverter wn=0.84 wp=2
xi6 code6 code6b vdd vss strobe_delay_inverter wn=0.84 wp=2
xi7 code7 code7b vdd vss strobe_delay_inverter wn=0.84 wp=2

* code register, coarse bits in Gray code
xg0 code4 code4b code3 code3b pulse pulseb g0 g0b vdd vss strobe_delay_gray
xg1 code5 code5b code4 code4b pulse pulseb g1 g1b vdd vss strobe_delay_gray
xg2 code6 code6b code5 code5b pulse pulseb g2 g2b vdd vss strobe_delay_gray
xg3 code7 code7b code6 code6b pulse pulseb g3 g3b vdd vss strobe_delay_gray
xg4 code7 pulse pulseb g4b vdd vss strobe_delay_latch
xg4q g4b g4 vdd vss strobe_delay_inverter

* code register, fine bits
xf0 code0 pulse pulseb code0b_reg vdd vss strobe_delay_latch
xf1 code1 pulse pulseb code1b_reg vdd vss strobe_delay_latch
xf2 code2 pulse pulseb code2b_reg vdd vss strobe_delay_latch
xdecode code0b_reg code1b_reg code2b_reg t0 t1 t2 t3 t4 t5 t6 vdd vss strobe_delay_decoder

* wire estimates
cwire_selected selected vss 2f
cwire_fine1 fine1 vss 2f
cwire_fine2 fine2 vss 2f
cwire_out_t out_t vss 5f
cwire_out_c out_c vss 5f
cwire_pulse pulse vss 3f
cwire_pulseb pulseb vss 3f

.ends strobe_delay
