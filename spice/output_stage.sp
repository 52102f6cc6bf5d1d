* Output stage

* Pull-up leg, 1080 ohm at VDDQ/2
.subckt output_stage_pullup_leg pad gate vddq vss

* Resistor on the pad side, so the switch's drain capacitance sits behind 1 kohm.
* l = 4.9 gives 995 ohm with heads, 200 ohm heads + 162 ohm/um, char/tables/res_high_po_typical.csv
xr pad mid vss sky130_fd_pr__res_high_po w=2 l=4.9

* 86 ohm, 8% of the leg at typical and under 10% at slow, 3414 ohm*um at 88 mV, char/tables/switch_typical.csv
xm mid gate vddq vddq sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

.ends output_stage_pullup_leg

* Pull-up half leg, 2160 ohm
.subckt output_stage_pullup_half pad gate vddq vss

* Two leg resistors in series, so the half leg matches the unit resistor including its heads.
xr1 pad tap vss sky130_fd_pr__res_high_po w=2 l=4.9
xr2 tap mid vss sky130_fd_pr__res_high_po w=2 l=4.9

* half the leg switch, 172 ohm
xm mid gate vddq vddq sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

.ends output_stage_pullup_half

* Pull-down leg, 1080 ohm at VDDQ/2
.subckt output_stage_pulldown_leg pad gate vss

* same resistor as the pull-up leg
xr pad mid vss sky130_fd_pr__res_high_po w=2 l=4.9

* 86 ohm, 8% of the leg at typical and 9.5% at slow, 807 ohm*um at 90 mV, char/tables/switch_typical.csv
xm mid gate vss vss sky130_fd_pr__nfet_01v8 w=9.4 l=0.15 nf=2 ad=1.36 as=2.73 pd=9.98 ps=19.96

.ends output_stage_pulldown_leg

* Pull-down half leg, 2160 ohm
.subckt output_stage_pulldown_half pad gate vss

* two leg resistors in series
xr1 pad tap vss sky130_fd_pr__res_high_po w=2 l=4.9
xr2 tap mid vss sky130_fd_pr__res_high_po w=2 l=4.9

* half the leg switch, 172 ohm
xm mid gate vss vss sky130_fd_pr__nfet_01v8 w=4.7 l=0.15 ad=1.36 as=1.36 pd=9.98 ps=9.98

.ends output_stage_pulldown_half

.subckt output_stage pad gpu_f gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gpu7 gpu8 gpu9 gpu10 gpu11 gpu12 gpu13 gpu14 gpu15 gpu16 gpu17 gpd_f gpd0 gpd1 gpd2 gpd3 gpd4 gpd5 gpd6 gpd7 gpd8 gpd9 gpd10 gpd11 gpd12 gpd13 gpd14 gpd15 gpd16 gpd17 vddq vss

* pull-up, always-on legs
xpu_f1 pad gpu_f vddq vss output_stage_pullup_leg
xpu_f2 pad gpu_f vddq vss output_stage_pullup_leg
xpu_f3 pad gpu_f vddq vss output_stage_pullup_leg
xpu_f4 pad gpu_f vddq vss output_stage_pullup_leg
xpu_f5 pad gpu_f vddq vss output_stage_pullup_leg
xpu_f6 pad gpu_f vddq vss output_stage_pullup_leg
xpu_f7 pad gpu_f vddq vss output_stage_pullup_leg
xpu_f8 pad gpu_f vddq vss output_stage_pullup_leg
xpu_f9 pad gpu_f vddq vss output_stage_pullup_leg
xpu_f10 pad gpu_f vddq vss output_stage_pullup_leg
xpu_f11 pad gpu_f vddq vss output_stage_pullup_leg
xpu_f12 pad gpu_f vddq vss output_stage_pullup_leg
xpu_f13 pad gpu_f vddq vss output_stage_pullup_leg
xpu_f14 pad gpu_f vddq vss output_stage_pullup_leg
xpu_f15 pad gpu_f vddq vss output_stage_pullup_leg

* pull-up, thermometer legs
xpu0 pad gpu0 vddq vss output_stage_pullup_leg
xpu1 pad gpu1 vddq vss output_stage_pullup_leg
xpu2 pad gpu2 vddq vss output_stage_pullup_leg
xpu3 pad gpu3 vddq vss output_stage_pullup_leg
xpu4 pad gpu4 vddq vss output_stage_pullup_leg
xpu5 pad gpu5 vddq vss output_stage_pullup_leg
xpu6 pad gpu6 vddq vss output_stage_pullup_leg
xpu7 pad gpu7 vddq vss output_stage_pullup_leg
xpu8 pad gpu8 vddq vss output_stage_pullup_leg
xpu9 pad gpu9 vddq vss output_stage_pullup_leg
xpu10 pad gpu10 vddq vss output_stage_pullup_leg
xpu11 pad gpu11 vddq vss output_stage_pullup_leg
xpu12 pad gpu12 vddq vss output_stage_pullup_leg
xpu13 pad gpu13 vddq vss output_stage_pullup_leg
xpu14 pad gpu14 vddq vss output_stage_pullup_leg
xpu15 pad gpu15 vddq vss output_stage_pullup_leg
xpu16 pad gpu16 vddq vss output_stage_pullup_leg

* pull-up, half leg
xpu17 pad gpu17 vddq vss output_stage_pullup_half

* pull-down, always-on legs
xpd_f1 pad gpd_f vss output_stage_pulldown_leg
xpd_f2 pad gpd_f vss output_stage_pulldown_leg
xpd_f3 pad gpd_f vss output_stage_pulldown_leg
xpd_f4 pad gpd_f vss output_stage_pulldown_leg
xpd_f5 pad gpd_f vss output_stage_pulldown_leg
xpd_f6 pad gpd_f vss output_stage_pulldown_leg
xpd_f7 pad gpd_f vss output_stage_pulldown_leg
xpd_f8 pad gpd_f vss output_stage_pulldown_leg
xpd_f9 pad gpd_f vss output_stage_pulldown_leg
xpd_f10 pad gpd_f vss output_stage_pulldown_leg
xpd_f11 pad gpd_f vss output_stage_pulldown_leg
xpd_f12 pad gpd_f vss output_stage_pulldown_leg
xpd_f13 pad gpd_f vss output_stage_pulldown_leg
xpd_f14 pad gpd_f vss output_stage_pulldown_leg
xpd_f15 pad gpd_f vss output_stage_pulldown_leg

* pull-down, thermometer legs
xpd0 pad gpd0 vss output_stage_pulldown_leg
xpd1 pad gpd1 vss output_stage_pulldown_leg
xpd2 pad gpd2 vss output_stage_pulldown_leg
xpd3 pad gpd3 vss output_stage_pulldown_leg
xpd4 pad gpd4 vss output_stage_pulldown_leg
xpd5 pad gpd5 vss output_stage_pulldown_leg
xpd6 pad gpd6 vss output_stage_pulldown_leg
xpd7 pad gpd7 vss output_stage_pulldown_leg
xpd8 pad gpd8 vss output_stage_pulldown_leg
xpd9 pad gpd9 vss output_stage_pulldown_leg
xpd10 pad gpd10 vss output_stage_pulldown_leg
xpd11 pad gpd11 vss output_stage_pulldown_leg
xpd12 pad gpd12 vss output_stage_pulldown_leg
xpd13 pad gpd13 vss output_stage_pulldown_leg
xpd14 pad gpd14 vss output_stage_pulldown_leg
xpd15 pad gpd15 vss output_stage_pulldown_leg
xpd16 pad gpd16 vss output_stage_pulldown_leg

* pull-down, half leg
xpd17 pad gpd17 vss output_stage_pulldown_half

.ends output_stage
