* ZQ reference ladder

.subckt zq_reference zq_en ref_hi ref_lo vdd vss

* enable inverter
xmen_p en_b zq_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmen_n en_b zq_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum

* supply switches
* Both ends open when zq_en is low, and the two switches are sized to equal resistance so that
* their drops shift neither tap.
xmsw_p top_0 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.15 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ about 10 ohm, matched to the NMOS
xmsw_n bot_0 zq_en vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ about 10 ohm, 1 mV drop

* upper string, 49.5 units
* Every resistor is the same unit, so the tap ratio holds over corners whatever the head
* and body spreads. The half unit is two units in parallel. Each unit is 18 um by 8.1 um,
* five times the area of an 8 um by 3.6 um unit, whose mismatch gave 0.6 mV tap sigma.
xrt1 top_0 top_1 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt2 top_1 top_2 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt3 top_2 top_3 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt4 top_3 top_4 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt5 top_4 top_5 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt6 top_5 top_6 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt7 top_6 top_7 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt8 top_7 top_8 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt9 top_8 top_9 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt10 top_9 top_10 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt11 top_10 top_11 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt12 top_11 top_12 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt13 top_12 top_13 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt14 top_13 top_14 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt15 top_14 top_15 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt16 top_15 top_16 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt17 top_16 top_17 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt18 top_17 top_18 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt19 top_18 top_19 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt20 top_19 top_20 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt21 top_20 top_21 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt22 top_21 top_22 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt23 top_22 top_23 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt24 top_23 top_24 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt25 top_24 top_25 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt26 top_25 top_26 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt27 top_26 top_27 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt28 top_27 top_28 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt29 top_28 top_29 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt30 top_29 top_30 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt31 top_30 top_31 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt32 top_31 top_32 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt33 top_32 top_33 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt34 top_33 top_34 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt35 top_34 top_35 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt36 top_35 top_36 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt37 top_36 top_37 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt38 top_37 top_38 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt39 top_38 top_39 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt40 top_39 top_40 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt41 top_40 top_41 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt42 top_41 top_42 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt43 top_42 top_43 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt44 top_43 top_44 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt45 top_44 top_45 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt46 top_45 top_46 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt47 top_46 top_47 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt48 top_47 top_48 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt49 top_48 top_49 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt50 top_49 ref_hi vss sky130_fd_pr__res_high_po w=18 l=8.1
xrt51 top_49 ref_hi vss sky130_fd_pr__res_high_po w=18 l=8.1

* middle unit, 1% of the ladder, 18 mV at 1.8 V
xrm ref_hi ref_lo vss sky130_fd_pr__res_high_po w=18 l=8.1

* lower string, 49.5 units
xrb50 ref_lo bot_49 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb51 ref_lo bot_49 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb49 bot_49 bot_48 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb48 bot_48 bot_47 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb47 bot_47 bot_46 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb46 bot_46 bot_45 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb45 bot_45 bot_44 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb44 bot_44 bot_43 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb43 bot_43 bot_42 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb42 bot_42 bot_41 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb41 bot_41 bot_40 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb40 bot_40 bot_39 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb39 bot_39 bot_38 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb38 bot_38 bot_37 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb37 bot_37 bot_36 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb36 bot_36 bot_35 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb35 bot_35 bot_34 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb34 bot_34 bot_33 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb33 bot_33 bot_32 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb32 bot_32 bot_31 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb31 bot_31 bot_30 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb30 bot_30 bot_29 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb29 bot_29 bot_28 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb28 bot_28 bot_27 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb27 bot_27 bot_26 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb26 bot_26 bot_25 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb25 bot_25 bot_24 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb24 bot_24 bot_23 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb23 bot_23 bot_22 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb22 bot_22 bot_21 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb21 bot_21 bot_20 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb20 bot_20 bot_19 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb19 bot_19 bot_18 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb18 bot_18 bot_17 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb17 bot_17 bot_16 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb16 bot_16 bot_15 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb15 bot_15 bot_14 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb14 bot_14 bot_13 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb13 bot_13 bot_12 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb12 bot_12 bot_11 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb11 bot_11 bot_10 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb10 bot_10 bot_9 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb9 bot_9 bot_8 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb8 bot_8 bot_7 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb7 bot_7 bot_6 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb6 bot_6 bot_5 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb5 bot_5 bot_4 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb4 bot_4 bot_3 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb3 bot_3 bot_2 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb2 bot_2 bot_1 vss sky130_fd_pr__res_high_po w=18 l=8.1
xrb1 bot_1 bot_0 vss sky130_fd_pr__res_high_po w=18 l=8.1

* wire estimates
cwire_ref_hi ref_hi vss 20f
cwire_ref_lo ref_lo vss 20f

.ends zq_reference
