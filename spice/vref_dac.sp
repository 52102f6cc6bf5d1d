* Vref DAC

* eight ladder units in series
.subckt vref_dac_r8 bottom top vss
xr1 bottom n1 vss sky130_fd_pr__res_high_po w=8 l=2
xr2 n1 n2 vss sky130_fd_pr__res_high_po w=8 l=2
xr3 n2 n3 vss sky130_fd_pr__res_high_po w=8 l=2
xr4 n3 n4 vss sky130_fd_pr__res_high_po w=8 l=2
xr5 n4 n5 vss sky130_fd_pr__res_high_po w=8 l=2
xr6 n5 n6 vss sky130_fd_pr__res_high_po w=8 l=2
xr7 n6 n7 vss sky130_fd_pr__res_high_po w=8 l=2
xr8 n7 top vss sky130_fd_pr__res_high_po w=8 l=2
.ends vref_dac_r8

* eight ladder units with every tap brought out
.subckt vref_dac_taps8 t0 t1 t2 t3 t4 t5 t6 t7 t8 vss
xr1 t0 t1 vss sky130_fd_pr__res_high_po w=8 l=2
xr2 t1 t2 vss sky130_fd_pr__res_high_po w=8 l=2
xr3 t2 t3 vss sky130_fd_pr__res_high_po w=8 l=2
xr4 t3 t4 vss sky130_fd_pr__res_high_po w=8 l=2
xr5 t4 t5 vss sky130_fd_pr__res_high_po w=8 l=2
xr6 t5 t6 vss sky130_fd_pr__res_high_po w=8 l=2
xr7 t6 t7 vss sky130_fd_pr__res_high_po w=8 l=2
xr8 t7 t8 vss sky130_fd_pr__res_high_po w=8 l=2
.ends vref_dac_taps8

* eight-to-one pmos select, one-hot and active low
* Pmos alone passes every tap, because the lowest is 0.58 vdd and the gates swing to vss.
* 16 um each, because at the lowest tap at slow the source sits 0.7 V below the well. Two in
* series then add less than the ladder's own 7 kohm there, and a one-code step settles in 55 ns.
.subckt vref_dac_mux8 i0 i1 i2 i3 i4 i5 i6 i7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 out vdd
xs0 i0 sel0 out vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xs1 i1 sel1 out vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xs2 i2 sel2 out vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xs3 i3 sel3 out vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xs4 i4 sel4 out vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xs5 i5 sel5 out vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xs6 i6 sel6 out vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xs7 i7 sel7 out vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends vref_dac_mux8

* 3-input nand for a select line
* 2 um nmos stack and 1 um pmos drive the eight 16 um gates of a tap line (about 0.2 pF) in about 1 ns.
.subckt vref_dac_nand3 a b c y vdd vss
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vref_dac_nand3

* select complement
* 1 um and 2 um drive four nand inputs and the wire.
.subckt vref_dac_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vref_dac_inv

.subckt vref_dac code0 code1 code2 code3 code4 code5 vref vdd vss

* ladder
* 108 units below tap 0, 63 between taps 0 and 63 and 15 above, so tap k is
* (108 + k)/186 of vdd, within 1.1 mV of the target line at 1.8 V. Identical
* units keep every step equal. Each is 8 um by 2 um, about 130 ohm with its heads, so the
* ladder draws 73 uA at typical and is 6 kohm at the lowest tap.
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
xrb1 m13 m14 vss sky130_fd_pr__res_high_po w=8 l=2
xrb2 m14 m15 vss sky130_fd_pr__res_high_po w=8 l=2
xrb3 m15 m16 vss sky130_fd_pr__res_high_po w=8 l=2
xrb4 m16 tap0 vss sky130_fd_pr__res_high_po w=8 l=2
xtaps0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vss vref_dac_taps8
xtaps1 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vss vref_dac_taps8
xtaps2 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 vss vref_dac_taps8
xtaps3 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 vss vref_dac_taps8
xtaps4 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 vss vref_dac_taps8
xtaps5 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 vss vref_dac_taps8
xtaps6 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 vss vref_dac_taps8
xtaps7 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 m17 vss vref_dac_taps8
xtop0 m17 m18 vss vref_dac_r8
xrt1 m18 m19 vss sky130_fd_pr__res_high_po w=8 l=2
xrt2 m19 m20 vss sky130_fd_pr__res_high_po w=8 l=2
xrt3 m20 m21 vss sky130_fd_pr__res_high_po w=8 l=2
xrt4 m21 m22 vss sky130_fd_pr__res_high_po w=8 l=2
xrt5 m22 m23 vss sky130_fd_pr__res_high_po w=8 l=2
xrt6 m23 vdd vss sky130_fd_pr__res_high_po w=8 l=2

* select complements
xinv0 code0 code0b vdd vss vref_dac_inv
xinv1 code1 code1b vdd vss vref_dac_inv
xinv2 code2 code2b vdd vss vref_dac_inv
xinv3 code3 code3b vdd vss vref_dac_inv
xinv4 code4 code4b vdd vss vref_dac_inv
xinv5 code5 code5b vdd vss vref_dac_inv

* tap lines, low for the selected tap within a group
xtap_line0 code0b code1b code2b tap_b0 vdd vss vref_dac_nand3
xtap_line1 code0 code1b code2b tap_b1 vdd vss vref_dac_nand3
xtap_line2 code0b code1 code2b tap_b2 vdd vss vref_dac_nand3
xtap_line3 code0 code1 code2b tap_b3 vdd vss vref_dac_nand3
xtap_line4 code0b code1b code2 tap_b4 vdd vss vref_dac_nand3
xtap_line5 code0 code1b code2 tap_b5 vdd vss vref_dac_nand3
xtap_line6 code0b code1 code2 tap_b6 vdd vss vref_dac_nand3
xtap_line7 code0 code1 code2 tap_b7 vdd vss vref_dac_nand3

* group lines, low for the selected group
xgroup_line0 code3b code4b code5b group_b0 vdd vss vref_dac_nand3
xgroup_line1 code3 code4b code5b group_b1 vdd vss vref_dac_nand3
xgroup_line2 code3b code4 code5b group_b2 vdd vss vref_dac_nand3
xgroup_line3 code3 code4 code5b group_b3 vdd vss vref_dac_nand3
xgroup_line4 code3b code4b code5 group_b4 vdd vss vref_dac_nand3
xgroup_line5 code3 code4b code5 group_b5 vdd vss vref_dac_nand3
xgroup_line6 code3b code4 code5 group_b6 vdd vss vref_dac_nand3
xgroup_line7 code3 code4 code5 group_b7 vdd vss vref_dac_nand3

* tap select within each group, then between groups
xgroup0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap_b0 tap_b1 tap_b2 tap_b3 tap_b4 tap_b5 tap_b6 tap_b7 g0 vdd vref_dac_mux8
xgroup1 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap_b0 tap_b1 tap_b2 tap_b3 tap_b4 tap_b5 tap_b6 tap_b7 g1 vdd vref_dac_mux8
xgroup2 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap_b0 tap_b1 tap_b2 tap_b3 tap_b4 tap_b5 tap_b6 tap_b7 g2 vdd vref_dac_mux8
xgroup3 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap_b0 tap_b1 tap_b2 tap_b3 tap_b4 tap_b5 tap_b6 tap_b7 g3 vdd vref_dac_mux8
xgroup4 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap_b0 tap_b1 tap_b2 tap_b3 tap_b4 tap_b5 tap_b6 tap_b7 g4 vdd vref_dac_mux8
xgroup5 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap_b0 tap_b1 tap_b2 tap_b3 tap_b4 tap_b5 tap_b6 tap_b7 g5 vdd vref_dac_mux8
xgroup6 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap_b0 tap_b1 tap_b2 tap_b3 tap_b4 tap_b5 tap_b6 tap_b7 g6 vdd vref_dac_mux8
xgroup7 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 tap_b0 tap_b1 tap_b2 tap_b3 tap_b4 tap_b5 tap_b6 tap_b7 g7 vdd vref_dac_mux8
xselect g0 g1 g2 g3 g4 g5 g6 g7 group_b0 group_b1 group_b2 group_b3 group_b4 group_b5 group_b6 group_b7 vref vdd vref_dac_mux8

* decoupling
* Three 30 um squares, about 5.4 pF, as two gave 4.5 mV of kick from both slicers' input pairs.
xcap1 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap3 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire estimate
cwire_vref vref vss 20f

.ends vref_dac
