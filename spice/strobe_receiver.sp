* Strobe receiver

.subckt strobe_receiver inp inn en out vdd vss

* enable
xm30 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm31 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tail bias reference
* about 90 uA, tracking the load resistors so the first stage's drop holds over corners
* The bias switch is 8 um, 425 ohm at 3402 ohm um, char/tables/switch_typical.csv, and the
* resistor is 0.45 um shorter to keep the current, char/tables/res_high_po_typical.csv.
xm32 rtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrbias rtop nbias vss sky130_fd_pr__res_high_po w=0.35 l=4.75
xm9 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* off state
* Pull the mirror gate to vss and the mirror load to vdd so both tails and the load are cut.
* The second stage's output then floats high, and the enable gate in the buffer holds out low.
xm33 nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm35 l2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first stage, input pair
* W = 5 um gives 10 fF at each pad, gm/ID about 12 at 70 uA, char/tables/gmid_nfet_01v8_typical.csv
xm1 o1n inp tail1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2 o1p inn tail1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* first stage, tail mirror
* L = 0.5 um so the tail stays a source down to a 1.3 V common mode at 1.71 V
xm3 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first stage, resistor loads
* 8.2 kohm at 72 uA puts the output common mode near 1.2 V, which keeps the pair saturated at a 1.5 V input
* common mode and leaves the second pair's tail 0.15 V
xr1 vdd o1n vss sky130_fd_pr__res_high_po w=0.35 l=7.9
xr2 vdd o1p vss sky130_fd_pr__res_high_po w=0.35 l=7.9

* second stage, pair with mirror load
* 2 um devices at about 70 uA each, gm/ID near 10, char/tables/gmid_nfet_01v8_typical.csv; the tail copies the first
xm10 l2 o1p tail2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm11 o2 o1n tail2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm12 l2 l2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm13 o2 l2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm14 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output buffer, first stage gated by en
* P/N of the first stage trimmed in simulation to centre the duty, about 7 ps per 0.2 um of PMOS,
* and the series NMOS pair is twice the 0.6 um of a plain inverter
xm20 o3 o2 ngate vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm24 ngate en vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm25 o3 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm21 o3 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm22 out o3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm23 out o3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire estimates
cwire_inp inp vss 3f
cwire_inn inn vss 3f
cwire_o1n o1n vss 1f
cwire_o1p o1p vss 1f
cwire_o2 o2 vss 1f
cwire_out out vss 2f

.ends strobe_receiver
