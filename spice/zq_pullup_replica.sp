* ZQ pull-up replica

* Replica leg, 4320 ohm at VDDQ/2
.subckt zq_pullup_replica_leg node gate vddq vss

* Four of the array's leg resistors in series, resistor on the node side as in the array.
xr1 node tap1 vss sky130_fd_pr__res_high_po w=2 l=4.9
xr2 tap1 tap2 vss sky130_fd_pr__res_high_po w=2 l=4.9
xr3 tap2 tap3 vss sky130_fd_pr__res_high_po w=2 l=4.9
xr4 tap3 mid vss sky130_fd_pr__res_high_po w=2 l=4.9

* A quarter of the array's 40 um switch, in 5 um fingers like the array, so it sees the same
* drop at a quarter of the current.
xm mid gate vddq vddq sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

cwire_mid mid vss 1f

.ends zq_pullup_replica_leg

* Replica half leg, 8640 ohm
.subckt zq_pullup_replica_half node gate vddq vss

* eight leg resistors in series
xr1 node tap1 vss sky130_fd_pr__res_high_po w=2 l=4.9
xr2 tap1 tap2 vss sky130_fd_pr__res_high_po w=2 l=4.9
xr3 tap2 tap3 vss sky130_fd_pr__res_high_po w=2 l=4.9
xr4 tap3 tap4 vss sky130_fd_pr__res_high_po w=2 l=4.9
xr5 tap4 tap5 vss sky130_fd_pr__res_high_po w=2 l=4.9
xr6 tap5 tap6 vss sky130_fd_pr__res_high_po w=2 l=4.9
xr7 tap6 tap7 vss sky130_fd_pr__res_high_po w=2 l=4.9
xr8 tap7 mid vss sky130_fd_pr__res_high_po w=2 l=4.9

xm mid gate vddq vddq sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a quarter of the array's 20 um half-leg switch

cwire_mid mid vss 1f

.ends zq_pullup_replica_half

.subckt zq_pullup_replica node pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 pu9 pu10 pu11 pu12 pu13 pu14 pu15 pu16 pu17 zq_en vddq vss

* enable inverter, gate of the fixed legs
xmen_p en_b zq_en vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, drives 15 gates
xmen_n en_b zq_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, drives 15 gates

* code gates, leg on when zq_en and its bit
xmnp0 g0 zq_en vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnq0 g0 pu0 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmna0 g0 zq_en s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnb0 s0 pu0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnp1 g1 zq_en vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnq1 g1 pu1 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmna1 g1 zq_en s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnb1 s1 pu1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnp2 g2 zq_en vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnq2 g2 pu2 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmna2 g2 zq_en s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnb2 s2 pu2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnp3 g3 zq_en vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnq3 g3 pu3 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmna3 g3 zq_en s3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnb3 s3 pu3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnp4 g4 zq_en vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnq4 g4 pu4 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmna4 g4 zq_en s4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnb4 s4 pu4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnp5 g5 zq_en vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnq5 g5 pu5 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmna5 g5 zq_en s5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnb5 s5 pu5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnp6 g6 zq_en vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnq6 g6 pu6 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmna6 g6 zq_en s6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnb6 s6 pu6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnp7 g7 zq_en vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnq7 g7 pu7 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmna7 g7 zq_en s7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnb7 s7 pu7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnp8 g8 zq_en vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnq8 g8 pu8 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmna8 g8 zq_en s8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnb8 s8 pu8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnp9 g9 zq_en vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnq9 g9 pu9 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmna9 g9 zq_en s9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnb9 s9 pu9 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnp10 g10 zq_en vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnq10 g10 pu10 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmna10 g10 zq_en s10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnb10 s10 pu10 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnp11 g11 zq_en vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnq11 g11 pu11 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmna11 g11 zq_en s11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnb11 s11 pu11 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnp12 g12 zq_en vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnq12 g12 pu12 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmna12 g12 zq_en s12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnb12 s12 pu12 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnp13 g13 zq_en vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnq13 g13 pu13 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmna13 g13 zq_en s13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnb13 s13 pu13 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnp14 g14 zq_en vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnq14 g14 pu14 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmna14 g14 zq_en s14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnb14 s14 pu14 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnp15 g15 zq_en vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnq15 g15 pu15 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmna15 g15 zq_en s15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnb15 s15 pu15 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnp16 g16 zq_en vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnq16 g16 pu16 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmna16 g16 zq_en s16 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnb16 s16 pu16 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnp17 g17 zq_en vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnq17 g17 pu17 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmna17 g17 zq_en s17 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmnb17 s17 pu17 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum

* always-on legs
xleg_f1 node en_b vddq vss zq_pullup_replica_leg
xleg_f2 node en_b vddq vss zq_pullup_replica_leg
xleg_f3 node en_b vddq vss zq_pullup_replica_leg
xleg_f4 node en_b vddq vss zq_pullup_replica_leg
xleg_f5 node en_b vddq vss zq_pullup_replica_leg
xleg_f6 node en_b vddq vss zq_pullup_replica_leg
xleg_f7 node en_b vddq vss zq_pullup_replica_leg
xleg_f8 node en_b vddq vss zq_pullup_replica_leg
xleg_f9 node en_b vddq vss zq_pullup_replica_leg
xleg_f10 node en_b vddq vss zq_pullup_replica_leg
xleg_f11 node en_b vddq vss zq_pullup_replica_leg
xleg_f12 node en_b vddq vss zq_pullup_replica_leg
xleg_f13 node en_b vddq vss zq_pullup_replica_leg
xleg_f14 node en_b vddq vss zq_pullup_replica_leg
xleg_f15 node en_b vddq vss zq_pullup_replica_leg

* thermometer legs
xleg0 node g0 vddq vss zq_pullup_replica_leg
xleg1 node g1 vddq vss zq_pullup_replica_leg
xleg2 node g2 vddq vss zq_pullup_replica_leg
xleg3 node g3 vddq vss zq_pullup_replica_leg
xleg4 node g4 vddq vss zq_pullup_replica_leg
xleg5 node g5 vddq vss zq_pullup_replica_leg
xleg6 node g6 vddq vss zq_pullup_replica_leg
xleg7 node g7 vddq vss zq_pullup_replica_leg
xleg8 node g8 vddq vss zq_pullup_replica_leg
xleg9 node g9 vddq vss zq_pullup_replica_leg
xleg10 node g10 vddq vss zq_pullup_replica_leg
xleg11 node g11 vddq vss zq_pullup_replica_leg
xleg12 node g12 vddq vss zq_pullup_replica_leg
xleg13 node g13 vddq vss zq_pullup_replica_leg
xleg14 node g14 vddq vss zq_pullup_replica_leg
xleg15 node g15 vddq vss zq_pullup_replica_leg
xleg16 node g16 vddq vss zq_pullup_replica_leg

* half leg
xleg17 node g17 vddq vss zq_pullup_replica_half

* wire estimates
cwire_node node vss 40f
cwire_en_b en_b vss 10f
.ends zq_pullup_replica
