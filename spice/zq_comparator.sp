* ZQ comparator

.subckt zq_comparator zq_node pd_node select ref zq_en outp outn vdd vss

* enable and select inverters
xmen_p en_b zq_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmen_n en_b zq_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmsel_p sel_b select vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmsel_n sel_b select vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum

* input select
* Transmission gates of about 500 ohm at mid-rail, so the 0.5 pF pair settles in 0.3 ns.
xmtz_n zq_node sel_b in vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Ron about 1 kohm at 0.9 V
xmtz_p zq_node select in vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ Ron about 1 kohm at 0.9 V
xmtd_n pd_node select in vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Ron about 1 kohm at 0.9 V
xmtd_p pd_node sel_b in vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ Ron about 1 kohm at 0.9 V

* bias, 10 uA from a poly resistor
xmb_en rb_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, 10 mV drop
xrb rb_top nbias vss sky130_fd_pr__res_high_po w=0.35 l=105 $ 105 kohm, (vdd - Vgs)/R = 10 uA
xmb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror reference, 2.6 uA/um, gm/ID 12, char/tables/gmid_nfet_01v8_typical.csv
xmb_off nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the tails off

* first stage, offset set here
* W*L = 80 um2 a side, 0.53 mV offset sigma from the kit's 3.36 mV*um Pelgrom constant.
* 1.5 uA/um at L = 2 gives gm/ID 13 (char/tables/gmid_nfet_01v8_typical.csv), a gain of 12.
xm1 a_n in tail_a vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2 a_p ref tail_a vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xra_n vdd a_n vss sky130_fd_pr__res_high_po w=1 l=45 $ 15 kohm, 0.9 V drop keeps the next pair at mid-rail
xra_p vdd a_p vss sky130_fd_pr__res_high_po w=1 l=45 $ 0.25% match, 0.1 mV at the input
xmta tail_a nbias vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 120 uA, 12x the reference

* second stage
xm3 b_n a_p tail_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3.4 mV sigma, 0.3 mV at the input, gm/ID 9.5
xm4 b_p a_n tail_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3.4 mV sigma, 0.3 mV at the input, gm/ID 9.5
xrb_n vdd b_n vss sky130_fd_pr__res_high_po w=1 l=68 $ 22 kohm, 0.9 V drop
xrb_p vdd b_p vss sky130_fd_pr__res_high_po w=1 l=68 $ 22 kohm, 0.9 V drop
xmtb tail_b nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 80 uA, 8x the reference

* third stage, to single ended
xm5 c_d b_p tail_c vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ offset divided by about 100, the gain ahead
xm6 oc b_n tail_c vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ offset divided by about 100, the gain ahead
xm7 c_d c_d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror, 20 uA a side
xm8 oc c_d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror, 20 uA a side
xmtc tail_c nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 40 uA, 4x the reference
* Pull the mirror up, not oc down, when off. With the resistor loads at vdd both pair devices
* conduct, and a pull-down on oc would draw 120 uA through the mirror.
xmc_off c_d zq_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum

* output gates, outp low when off
* The third stage swings only down to its tail (about 0.35 V), so the NAND uses a long NMOS on oc.
xmi1_p x oc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on oc
xmi1_q x zq_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmi1_n x oc x_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ threshold above the tail level
xmi1_m x_s zq_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmi2_p outp x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the logic input
xmi2_n outp x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the logic input
xmi3_p outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the logic input
xmi3_n outn outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the logic input

* wire estimates
cwire_in in vss 5f
cwire_a_n a_n vss 3f
cwire_a_p a_p vss 3f
cwire_b_n b_n vss 2f
cwire_b_p b_p vss 2f
cwire_oc oc vss 2f
cwire_outp outp vss 5f
cwire_outn outn vss 5f

.ends zq_comparator
