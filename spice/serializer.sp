* Serializer, 8:1

* inverter
.subckt serializer_inv a y vdd vss nwidth=0.42 pwidth=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={nwidth} l=0.15 ad={nwidth*0.29} as={nwidth*0.29} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={pwidth} l=0.15 ad={pwidth*0.29} as={pwidth*0.29} pd={2*(pwidth+0.29)} ps={2*(pwidth+0.29)}
.ends serializer_inv

* Static latch, transparent while en is high, output inverted
.subckt serializer_latch d q en enb vdd vss nwidth=0.42 pwidth=0.84
* input switch
xtn d en x vss sky130_fd_pr__nfet_01v8 w={nwidth} l=0.15 ad={nwidth*0.29} as={nwidth*0.29} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}
xtp d enb x vdd sky130_fd_pr__pfet_01v8 w={nwidth} l=0.15 ad={nwidth*0.29} as={nwidth*0.29} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}

* output inverter
xon q x vss vss sky130_fd_pr__nfet_01v8 w={nwidth} l=0.15 ad={nwidth*0.29} as={nwidth*0.29} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}
xop q x vdd vdd sky130_fd_pr__pfet_01v8 w={pwidth} l=0.15 ad={pwidth*0.29} as={pwidth*0.29} pd={2*(pwidth+0.29)} ps={2*(pwidth+0.29)}

* Keep the feedback inverter at minimum width so the input switch overrides it without a fight.
xfn1 fn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfn2 x enb fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfp1 fp q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfp2 x en fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends serializer_latch

* Static mux, y = not (sel ? a : b)
.subckt serializer_mux a b sel selb y vdd vss nwidth=0.42 pwidth=0.84
xan a sel m vss sky130_fd_pr__nfet_01v8 w={nwidth} l=0.15 ad={nwidth*0.29} as={nwidth*0.29} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}
xap a selb m vdd sky130_fd_pr__pfet_01v8 w={nwidth} l=0.15 ad={nwidth*0.29} as={nwidth*0.29} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}
xbn b selb m vss sky130_fd_pr__nfet_01v8 w={nwidth} l=0.15 ad={nwidth*0.29} as={nwidth*0.29} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}
xbp b sel m vdd sky130_fd_pr__pfet_01v8 w={nwidth} l=0.15 ad={nwidth*0.29} as={nwidth*0.29} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}
xinv m y vdd vss serializer_inv nwidth={nwidth} pwidth={pwidth}
.ends serializer_mux

* 2:1 stage, y = first while ck is high, second while ck is low
* Both bits are sampled on the rising edge of ck. The first goes through a
* latch that closes on that edge and the second through a flip-flop, so each
* mux input is stable for the whole half period in which it is selected.
.subckt serializer_stage first second ck ckb y vdd vss nwidth=0.42 pwidth=0.84
* first bit, latch open while ck is low
xhold first first_b ckb ck vdd vss serializer_latch nwidth={nwidth} pwidth={pwidth}

* second bit, flip-flop on the rising edge of ck
xmaster second master_b ckb ck vdd vss serializer_latch nwidth=0.42 pwidth=0.84
xslave master_b slave ck ckb vdd vss serializer_latch nwidth={nwidth} pwidth={pwidth}
xinv slave second_b vdd vss serializer_inv nwidth={nwidth} pwidth={pwidth}

* select
xmux first_b second_b ck ckb y vdd vss serializer_mux nwidth={nwidth} pwidth={pwidth}
.ends serializer_stage

.subckt serializer d0 d1 d2 d3 d4 d5 d6 d7 clk200 clk400_t clk400_c clk800_t clk800_c out vdd vss

* word clock phases
* clk200 has no complement at the port, so both phases are made here. The
* one-inverter skew between them is harmless at 5 ns.
xck200a clk200 ck200_b vdd vss serializer_inv nwidth=0.84 pwidth=1.68
xck200b ck200_b ck200 vdd vss serializer_inv nwidth=0.84 pwidth=1.68

* 200 MHz stage, minimum devices with 2.5 ns to settle
xs04 d0 d4 ck200 ck200_b s04 vdd vss serializer_stage
xs26 d2 d6 ck200 ck200_b s26 vdd vss serializer_stage
xs15 d1 d5 ck200 ck200_b s15 vdd vss serializer_stage
xs37 d3 d7 ck200 ck200_b s37 vdd vss serializer_stage

* 400 MHz stage, sampled at clk400_c rising in the middle of each 200 MHz bit
xeven s04 s26 clk400_c clk400_t even vdd vss serializer_stage
xodd s15 s37 clk400_c clk400_t odd vdd vss serializer_stage

* 800 MHz stage
* Twice the minimum width in the last stage, so its 625 ps halves are set by
* the clock edges and not by the mux input slopes.
xlast even odd clk800_c clk800_t out vdd vss serializer_stage nwidth=0.84 pwidth=1.68

* wire estimates
cwire_s04 s04 vss 2f
cwire_s26 s26 vss 2f
cwire_s15 s15 vss 2f
cwire_s37 s37 vss 2f
cwire_even even vss 3f
cwire_odd odd vss 3f
cwire_out out vss 5f
cwire_ck200 ck200 vss 6f
cwire_ck200_b ck200_b vss 6f

.ends serializer
