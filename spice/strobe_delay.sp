* Strobe delay line

* inverter
.subckt strobe_delay_inverter a y vdd vss wn=0.42 wp=1
xm1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xm2 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends strobe_delay_inverter

* coarse tap
* Two equal 0.84/2 inverters, P/N 2.4 for equal rise and fall. Twice the minimum makes the fixed
* leaf and dummy load a smaller share of each node, which brings a tap to about 95 ps at slow
* (131 ps with minimum inverters) and keeps a fine step under 15 ps.
* The dummy inverter on mid is the leaf inverter's twin, and its off pass gates stand in for the
* first select level, so mid and y carry the same load and every tap the same load at every code.
.subckt strobe_delay_tap a y vdd vss
xm1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 y mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm4 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy mid spare vdd vss strobe_delay_leaf
xm5 spare vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm6 spare vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_mid mid vss 0.5f
cwire_y y vss 0.5f
cwire_spare spare vss 0.5f
.ends strobe_delay_tap

* leaf inverter, one a tap
* Minimum and balanced, so it adds one small gate to the tap. A 0.42 um PMOS delayed the line's
* falling edges by 244 ps at slow.
.subckt strobe_delay_leaf a y vdd vss
xm1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends strobe_delay_leaf

* 2:1 select of minimum pass gates, a while s is low
* PMOS 2.4 times the NMOS for equal rising and falling resistance (782 and 3402 ohm um,
* char/tables/switch_typical.csv), small so that a minimum leaf inverter drives two levels
.subckt strobe_delay_mux_small a b s sb y vdd vss
xm1 y sb a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 y s a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 y s b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 y sb b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_y y vss 0.5f
.ends strobe_delay_mux_small

* 2:1 select, a while s is low
* 0.84/2, about 1 kohm a level behind the 0.84/2 restoring inverters
.subckt strobe_delay_mux a b s sb y vdd vss
xm1 y sb a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2 y s a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 y s b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm4 y sb b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_y y vss 1f
.ends strobe_delay_mux

* code latch, transparent while p is high
* Minimum pass gates and inverter, because the logic loads a code at least 60 ns before the
* release, so the write time does not matter. The keeper's L = 2 um lets the pass gate overcome it
* even behind the Gray gates. st is the stored node and qb its complement.
.subckt strobe_delay_latch d p pb st qb vdd vss
xm1 st p d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 st pb d vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 qb st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 qb st vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5 st qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm6 st qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends strobe_delay_latch

* exclusive or of pass gates, y = a xor b
.subckt strobe_delay_xor a ab b bb y vdd vss
xm1 y ab b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2 y a b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 y a bb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm4 y ab bb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends strobe_delay_xor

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

* seven fine loads on one node
* Each load is a PMOS gate whose source and drain follow t<k>. With t<k> high its channel forms
* over the lower part of the swing and adds one step, and with t<k> low it never forms. A gate
* load tracks the taps' own gate loads over corners.
.subckt strobe_delay_fine node t0 t1 t2 t3 t4 t5 t6 vdd vss length=0.5
xm0 t0 node t0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1 t1 node t1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 t2 node t2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3 t3 node t3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 t4 node t4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm5 t5 node t5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm6 t6 node t6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends strobe_delay_fine

.subckt strobe_delay in code0 code1 code2 code3 code4 code5 code6 code7 reset out vdd vss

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

* leaf inverters
xleaf0 tap0 leaf0 vdd vss strobe_delay_leaf
xleaf1 tap1 leaf1 vdd vss strobe_delay_leaf
xleaf2 tap2 leaf2 vdd vss strobe_delay_leaf
xleaf3 tap3 leaf3 vdd vss strobe_delay_leaf
xleaf4 tap4 leaf4 vdd vss strobe_delay_leaf
xleaf5 tap5 leaf5 vdd vss strobe_delay_leaf
xleaf6 tap6 leaf6 vdd vss strobe_delay_leaf
xleaf7 tap7 leaf7 vdd vss strobe_delay_leaf
xleaf8 tap8 leaf8 vdd vss strobe_delay_leaf
xleaf9 tap9 leaf9 vdd vss strobe_delay_leaf
xleaf10 tap10 leaf10 vdd vss strobe_delay_leaf
xleaf11 tap11 leaf11 vdd vss strobe_delay_leaf
xleaf12 tap12 leaf12 vdd vss strobe_delay_leaf
xleaf13 tap13 leaf13 vdd vss strobe_delay_leaf
xleaf14 tap14 leaf14 vdd vss strobe_delay_leaf
xleaf15 tap15 leaf15 vdd vss strobe_delay_leaf
xleaf16 tap16 leaf16 vdd vss strobe_delay_leaf
xleaf17 tap17 leaf17 vdd vss strobe_delay_leaf
xleaf18 tap18 leaf18 vdd vss strobe_delay_leaf
xleaf19 tap19 leaf19 vdd vss strobe_delay_leaf
xleaf20 tap20 leaf20 vdd vss strobe_delay_leaf
xleaf21 tap21 leaf21 vdd vss strobe_delay_leaf
xleaf22 tap22 leaf22 vdd vss strobe_delay_leaf
xleaf23 tap23 leaf23 vdd vss strobe_delay_leaf
xleaf24 tap24 leaf24 vdd vss strobe_delay_leaf
xleaf25 tap25 leaf25 vdd vss strobe_delay_leaf
xleaf26 tap26 leaf26 vdd vss strobe_delay_leaf
xleaf27 tap27 leaf27 vdd vss strobe_delay_leaf
xleaf28 tap28 leaf28 vdd vss strobe_delay_leaf
xleaf29 tap29 leaf29 vdd vss strobe_delay_leaf
xleaf30 tap30 leaf30 vdd vss strobe_delay_leaf
xleaf31 tap31 leaf31 vdd vss strobe_delay_leaf

* first two levels, leaves in the Gray order of the coarse code
xl0_0 leaf0 leaf1 g0 g0b l0_0 vdd vss strobe_delay_mux_small
xl0_1 leaf3 leaf2 g0 g0b l0_1 vdd vss strobe_delay_mux_small
xl0_2 leaf7 leaf6 g0 g0b l0_2 vdd vss strobe_delay_mux_small
xl0_3 leaf4 leaf5 g0 g0b l0_3 vdd vss strobe_delay_mux_small
xl0_4 leaf15 leaf14 g0 g0b l0_4 vdd vss strobe_delay_mux_small
xl0_5 leaf12 leaf13 g0 g0b l0_5 vdd vss strobe_delay_mux_small
xl0_6 leaf8 leaf9 g0 g0b l0_6 vdd vss strobe_delay_mux_small
xl0_7 leaf11 leaf10 g0 g0b l0_7 vdd vss strobe_delay_mux_small
xl0_8 leaf31 leaf30 g0 g0b l0_8 vdd vss strobe_delay_mux_small
xl0_9 leaf28 leaf29 g0 g0b l0_9 vdd vss strobe_delay_mux_small
xl0_10 leaf24 leaf25 g0 g0b l0_10 vdd vss strobe_delay_mux_small
xl0_11 leaf27 leaf26 g0 g0b l0_11 vdd vss strobe_delay_mux_small
xl0_12 leaf16 leaf17 g0 g0b l0_12 vdd vss strobe_delay_mux_small
xl0_13 leaf19 leaf18 g0 g0b l0_13 vdd vss strobe_delay_mux_small
xl0_14 leaf23 leaf22 g0 g0b l0_14 vdd vss strobe_delay_mux_small
xl0_15 leaf20 leaf21 g0 g0b l0_15 vdd vss strobe_delay_mux_small
xl1_0 l0_0 l0_1 g1 g1b l1_0 vdd vss strobe_delay_mux_small
xl1_1 l0_2 l0_3 g1 g1b l1_1 vdd vss strobe_delay_mux_small
xl1_2 l0_4 l0_5 g1 g1b l1_2 vdd vss strobe_delay_mux_small
xl1_3 l0_6 l0_7 g1 g1b l1_3 vdd vss strobe_delay_mux_small
xl1_4 l0_8 l0_9 g1 g1b l1_4 vdd vss strobe_delay_mux_small
xl1_5 l0_10 l0_11 g1 g1b l1_5 vdd vss strobe_delay_mux_small
xl1_6 l0_12 l0_13 g1 g1b l1_6 vdd vss strobe_delay_mux_small
xl1_7 l0_14 l0_15 g1 g1b l1_7 vdd vss strobe_delay_mux_small

* restoring inverters, third and fourth levels
* 0.84/2, each drives two levels of 0.84/2 gates
xb1_0 l1_0 b1_0 vdd vss strobe_delay_inverter wn=0.84 wp=2
xb1_1 l1_1 b1_1 vdd vss strobe_delay_inverter wn=0.84 wp=2
xb1_2 l1_2 b1_2 vdd vss strobe_delay_inverter wn=0.84 wp=2
xb1_3 l1_3 b1_3 vdd vss strobe_delay_inverter wn=0.84 wp=2
xb1_4 l1_4 b1_4 vdd vss strobe_delay_inverter wn=0.84 wp=2
xb1_5 l1_5 b1_5 vdd vss strobe_delay_inverter wn=0.84 wp=2
xb1_6 l1_6 b1_6 vdd vss strobe_delay_inverter wn=0.84 wp=2
xb1_7 l1_7 b1_7 vdd vss strobe_delay_inverter wn=0.84 wp=2

xl2_0 b1_0 b1_1 g2 g2b l2_0 vdd vss strobe_delay_mux
xl2_1 b1_2 b1_3 g2 g2b l2_1 vdd vss strobe_delay_mux
xl2_2 b1_4 b1_5 g2 g2b l2_2 vdd vss strobe_delay_mux
xl2_3 b1_6 b1_7 g2 g2b l2_3 vdd vss strobe_delay_mux
xl3_0 l2_0 l2_1 g3 g3b l3_0 vdd vss strobe_delay_mux
xl3_1 l2_2 l2_3 g3 g3b l3_1 vdd vss strobe_delay_mux

* restoring inverters, fifth level
xb3_0 l3_0 b3_0 vdd vss strobe_delay_inverter wn=0.84 wp=2
xb3_1 l3_1 b3_1 vdd vss strobe_delay_inverter wn=0.84 wp=2
xl4 b3_0 b3_1 g4 g4b selected vdd vss strobe_delay_mux

* Load the last tap as every other tap is loaded, so its step matches.
xend tap31 end vdd vss strobe_delay_inverter wn=0.84 wp=2

* fine stage
* Loads sit on two nodes of opposite polarity so that both edges move by the same step.
* 0.84/2 drivers and L = 0.84 um loads give 0.9 of a tap over seven steps (0.96 at L = 0.9 um at
* every corner in a probe run)
xfine1 selected fine1 vdd vss strobe_delay_inverter wn=0.84 wp=2
xfine2 fine1 fine2 vdd vss strobe_delay_inverter wn=0.84 wp=2
xload1 fine1 t0 t1 t2 t3 t4 t5 t6 vdd vss strobe_delay_fine length=0.84
xload2 fine2 t0 t1 t2 t3 t4 t5 t6 vdd vss strobe_delay_fine length=0.84

* output driver
* tapered by about 3 from a minimum stage to 3/7 for the slicer and deserializer (about 50 fF)
xo1 fine2 o1 vdd vss strobe_delay_inverter
xo2 o1 o2 vdd vss strobe_delay_inverter wn=1 wp=2.4
xo3 o2 out vdd vss strobe_delay_inverter wn=3 wp=7

* register enables, open while reset is high
* 0.84/2, each enable drives eight minimum pass gates
xresetb reset resetb vdd vss strobe_delay_inverter wn=0.84 wp=2
xopen resetb open vdd vss strobe_delay_inverter wn=0.84 wp=2

* code inputs
xi0 code0 code0b vdd vss strobe_delay_inverter
xi1 code1 code1b vdd vss strobe_delay_inverter
xi2 code2 code2b vdd vss strobe_delay_inverter
* 0.84/2, as strong as the Gray gates they feed
xi3 code3 code3b vdd vss strobe_delay_inverter wn=0.84 wp=2
xi4 code4 code4b vdd vss strobe_delay_inverter wn=0.84 wp=2
xi5 code5 code5b vdd vss strobe_delay_inverter wn=0.84 wp=2
xi6 code6 code6b vdd vss strobe_delay_inverter wn=0.84 wp=2
xi7 code7 code7b vdd vss strobe_delay_inverter wn=0.84 wp=2

* convert the coarse code to Gray
* The leaves sit in Gray order, so the conversion stays ahead of the register. Its gates move
* only while a code is loaded.
xx0 code4 code4b code3 code3b gray0 vdd vss strobe_delay_xor
xx1 code5 code5b code4 code4b gray1 vdd vss strobe_delay_xor
xx2 code6 code6b code5 code5b gray2 vdd vss strobe_delay_xor
xx3 code7 code7b code6 code6b gray3 vdd vss strobe_delay_xor

* code register
xr0 gray0 open resetb st0 qb0 vdd vss strobe_delay_latch
xr1 gray1 open resetb st1 qb1 vdd vss strobe_delay_latch
xr2 gray2 open resetb st2 qb2 vdd vss strobe_delay_latch
xr3 gray3 open resetb st3 qb3 vdd vss strobe_delay_latch
xr4 code7 open resetb st4 qb4 vdd vss strobe_delay_latch
xr5 code0b open resetb st5 qb5 vdd vss strobe_delay_latch
xr6 code1b open resetb st6 qb6 vdd vss strobe_delay_latch
xr7 code2b open resetb st7 qb7 vdd vss strobe_delay_latch

* select drivers
* 1.26/3 for the 16 first-level selects (about 30 fF a line), 0.84/2 for the others
xd0 qb0 g0 vdd vss strobe_delay_inverter wn=1.26 wp=3
xd0b st0 g0b vdd vss strobe_delay_inverter wn=1.26 wp=3
xd1 qb1 g1 vdd vss strobe_delay_inverter wn=0.84 wp=2
xd1b st1 g1b vdd vss strobe_delay_inverter wn=0.84 wp=2
xd2 qb2 g2 vdd vss strobe_delay_inverter wn=0.84 wp=2
xd2b st2 g2b vdd vss strobe_delay_inverter wn=0.84 wp=2
xd3 qb3 g3 vdd vss strobe_delay_inverter wn=0.84 wp=2
xd3b st3 g3b vdd vss strobe_delay_inverter wn=0.84 wp=2
xd4 qb4 g4 vdd vss strobe_delay_inverter wn=0.84 wp=2
xd4b st4 g4b vdd vss strobe_delay_inverter wn=0.84 wp=2

* thermometer loads
xdecode st5 st6 st7 t0 t1 t2 t3 t4 t5 t6 vdd vss strobe_delay_decoder

* wire estimates
cwire_selected selected vss 1f
cwire_fine1 fine1 vss 2f
cwire_fine2 fine2 vss 2f
cwire_out out vss 5f
cwire_g0 g0 vss 5f
cwire_g0b g0b vss 5f
cwire_open open vss 3f
cwire_resetb resetb vss 3f

.ends strobe_delay
