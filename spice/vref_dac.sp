* Vref DAC

* eight ladder units in series
.subckt vref_dac_r8 bottom top vss
xr1 bottom n1 vss sky130_fd_pr__res_high_po w=2 l=2
xr2 n1 n2 vss sky130_fd_pr__res_high_po w=2 l=2
xr3 n2 n3 vss sky130_fd_pr__res_high_po w=2 l=2
xr4 n3 n4 vss sky130_fd_pr__res_high_po w=2 l=2
xr5 n4 n5 vss sky130_fd_pr__res_high_po w=2 l=2
xr6 n5 n6 vss sky130_fd_pr__res_high_po w=2 l=2
xr7 n6 n7 vss sky130_fd_pr__res_high_po w=2 l=2
xr8 n7 top vss sky130_fd_pr__res_high_po w=2 l=2
.ends vref_dac_r8

* eight ladder units with every tap brought out
.subckt vref_dac_taps8 t0 t1 t2 t3 t4 t5 t6 t7 t8 vss
xr1 t0 t1 vss sky130_fd_pr__res_high_po w=2 l=2
xr2 t1 t2 vss sky130_fd_pr__res_high_po w=2 l=2
xr3 t2 t3 vss sky130_fd_pr__res_high_po w=2 l=2
xr4 t3 t4 vss sky130_fd_pr__res_high_po w=2 l=2
xr5 t4 t5 vss sky130_fd_pr__res_high_po w=2 l=2
xr6 t5 t6 vss sky130_fd_pr__res_high_po w=2 l=2
xr7 t6 t7 vss sky130_fd_pr__res_high_po w=2 l=2
xr8 t7 t8 vss sky130_fd_pr__res_high_po w=2 l=2
.ends vref_dac_taps8

* eight-to-one pmos pass tree
* Pmos alone passes every tap, because the lowest is 0.58 vdd and the gates swing to vss.
* Minimum width is enough, as the tree carries no dc current.
.subckt vref_dac_mux8 i0 i1 i2 i3 i4 i5 i6 i7 s0 s1 s2 s0b s1b s2b out vdd
xa0 i0 s0 a0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa1 i1 s0b a0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa2 i2 s0 a1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa3 i3 s0b a1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa4 i4 s0 a2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa5 i5 s0b a2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa6 i6 s0 a3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa7 i7 s0b a3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb0 a0 s1 b0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1 a1 s1b b0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb2 a2 s1 b1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb3 a3 s1b b1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc0 b0 s2 out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc1 b1 s2b out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends vref_dac_mux8

* minimum inverter for a select complement
.subckt vref_dac_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends vref_dac_inv

.subckt vref_dac code0 code1 code2 code3 code4 code5 vref vdd vss

* ladder
* 108 units below tap 0, 63 between taps 0 and 63 and 15 above, so tap k is
* (108 + k)/186 of vdd, within 1.1 mV of the target line at 1.8 V. Identical
* units of about 520 ohm keep every step equal and draw 19 uA.
xbottom0 vss m1 vss vref_dac_r8
xbottom1 m1 m2 vss vref_dac_r8
xbottom2 m2 m3 vss vref_dac_r8
xbottom3 m3 m4 vss vref_dac_r8
xbottom4 m4 m5 vss vref_dac_r8
xbottom5 m5 m6 vss vref_dac_r8
xbottom6 m6 m7 vss vref_dac_r8
xbottom7 m7 m8 vss vref_dac_r8
xbottom8 m8 m9 vss vref_dac_r8
xbottom9 m9 m10 vss vref_dac_r8
xbottom10 m10 m11 vss vref_dac_r8
xbottom11 m11 m12 vss vref_dac_r8
xbottom12 m12 m13 vss vref_dac_r8
xrb1 m13 m14 vss sky130_fd_pr__res_high_po w=2 l=2
xrb2 m14 m15 vss sky130_fd_pr__res_high_po w=2 l=2
xrb3 m15 m16 vss sky130_fd_pr__res_high_po w=2 l=2
xrb4 m16 tap0 vss sky130_fd_pr__res_high_po w=2 l=2
xtaps0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vss vref_dac_taps8
xtaps1 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vss vref_dac_taps8
xtaps2 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 vss vref_dac_taps8
xtaps3 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 vss vref_dac_taps8
xtaps4 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 vss vref_dac_taps8
xtaps5 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 vss vref_dac_taps8
xtaps6 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 vss vref_dac_taps8
xtaps7 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 m17 vss vref_dac_taps8
xtop0 m17 m18 vss vref_dac_r8
xrt1 m18 m19 vss sky130_fd_pr__res_high_po w=2 l=2
xrt2 m19 m20 vss sky130_fd_pr__res_high_po w=2 l=2
xrt3 m20 m21 vss sky130_fd_pr__res_high_po w=2 l=2
xrt4 m21 m22 vss sky130_fd_pr__res_high_po w=2 l=2
xrt5 m22 m23 vss sky130_fd_pr__res_high_po w=2 l=2
xrt6 m23 vdd vss sky130_fd_pr__res_high_po w=2 l=2

* select complements
xinv0 code0 code0b vdd vss vref_dac_inv
xinv1 code1 code1b vdd vss vref_dac_inv
xinv2 code2 code2b vdd vss vref_dac_inv
xinv3 code3 code3b vdd vss vref_dac_inv
xinv4 code4 code4b vdd vss vref_dac_inv
xinv5 code5 code5b vdd vss vref_dac_inv

* tap select, code2..code0 within a group of eight, code5..code3 between groups
xgroup0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 code0 code1 code2 code0b code1b code2b g0 vdd vref_dac_mux8
xgroup1 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 code0 code1 code2 code0b code1b code2b g1 vdd vref_dac_mux8
xgroup2 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 code0 code1 code2 code0b code1b code2b g2 vdd vref_dac_mux8
xgroup3 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 code0 code1 code2 code0b code1b code2b g3 vdd vref_dac_mux8
xgroup4 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 code0 code1 code2 code0b code1b code2b g4 vdd vref_dac_mux8
xgroup5 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 code0 code1 code2 code0b code1b code2b g5 vdd vref_dac_mux8
xgroup6 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 code0 code1 code2 code0b code1b code2b g6 vdd vref_dac_mux8
xgroup7 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 code0 code1 code2 code0b code1b code2b g7 vdd vref_dac_mux8
xselect g0 g1 g2 g3 g4 g5 g6 g7 code3 code4 code5 code3b code4b code5b vref vdd vref_dac_mux8

* decoupling
* Three 30 um squares, about 5.4 pF, as two gave 4.5 mV of kick from both slicers' input pairs.
xcap1 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap3 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire estimate
cwire_vref vref vss 20f

.ends vref_dac
