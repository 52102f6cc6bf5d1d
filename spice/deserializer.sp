* Deserializer

* static master-slave flip-flop, rising edge of ck, ckb its complement
* Unit devices throughout, as every load is one or two gates and a short wire.
.subckt deserializer_dff d q qb ck ckb vdd vss
xm1 d ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm2 d ck m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm3 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm4 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm5 m ck f1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm6 f1 mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm7 m ckb f2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm8 f2 mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm9 mb ck qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm10 mb ckb qb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm11 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm12 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm13 qb ckb f3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm14 f3 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm15 qb ck f4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm16 f4 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends deserializer_dff

* latch, transparent while ck is low, ckb its complement
* The master half of the flip-flop with an output inverter.
.subckt deserializer_latch d q ck ckb vdd vss
xm1 d ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm2 d ck m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm3 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm4 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm5 m ck f1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm6 f1 mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm7 m ckb f2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm8 f2 mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm9 q mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm10 q mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends deserializer_latch

* two-input nor
.subckt deserializer_nor2 a b y vdd vss
xm1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm3 p a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xm4 y b p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends deserializer_nor2

* clock inverter
.subckt deserializer_inv a y vdd vss
xm1 y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends deserializer_inv

* small clock inverter, for the two capture latches
.subckt deserializer_inv_small a y vdd vss
xm1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm2 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends deserializer_inv_small

* clock gate, a three-input nand and its inverter
* The inverter is sized per load: 2 um nmos drives the eight capture flip-flops.
.subckt deserializer_gate a b c ck ckb vdd vss wn=1 wp=2
xm1 ckb a n1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2 n1 b n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3 n2 c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm4 ckb a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5 ckb b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 ckb c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7 ck ckb vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xm8 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends deserializer_gate

.subckt deserializer even odd clk_t clk_c rx_reset d0 d1 d2 d3 d4 d5 d6 d7 rx_clk vdd vss

* complement of clk_c
* clk_t is no complement, because the delay line's high time moves with the code (401 to 865 ps
* against 625 ps), and both clocks high together let e2's master take e1's next bit. 2 um nmos, as
* the capture gate's inverter, drives the eight flip-flops below.
xclk_cb clk_c clk_cb vdd vss deserializer_inv

* reset synchroniser on the strobe
* rx_reset comes from the 100 MHz logic, so it is retimed twice before it reaches the divider.
xsync1 rx_reset sync1 sync1b clk_c clk_cb vdd vss deserializer_dff
xsync2 sync1 rst rstb clk_c clk_cb vdd vss deserializer_dff

* divide by four, a two-stage johnson counter on clk_c held at 00 in reset
xnext_a count_b rst next_a vdd vss deserializer_nor2
xnext_b count_ab rst next_b vdd vss deserializer_nor2
xcount_a next_a count_a count_ab clk_c clk_cb vdd vss deserializer_dff
xcount_b next_b count_b count_bb clk_c clk_cb vdd vss deserializer_dff

* even bits, sampled at clk_c, half a strobe period after their own edge
xeven1 even e1 e1b clk_c clk_cb vdd vss deserializer_dff
xeven2 e1 e2 e2b clk_c clk_cb vdd vss deserializer_dff
xeven3 e2 e3 e3b clk_c clk_cb vdd vss deserializer_dff
xeven4 e3 e4 e4b clk_c clk_cb vdd vss deserializer_dff

* odd bits, sampled at clk_t through a gate that matches the capture clock's
* The capture flip-flops read this chain on the same edge, so both clocks pass
* through the same gate and the chain's clock must not arrive after the capture clock.
xodd_clock clk_t vdd vdd ock ockb vdd vss deserializer_gate wn=0.84 wp=1.68
xodd1 odd o1 o1b ock ockb vdd vss deserializer_dff
xodd2 o1 o2 o2b ock ockb vdd vss deserializer_dff
xodd3 o2 o3 o3b ock ockb vdd vss deserializer_dff

* capture, once per word at the clk_t edge of state 10
* count_a and count_bb change just after clk_c rises, and with the delay line's longest high time
* clk_t is then still high, so the state passes latches that are open only while clk_t is low.
xclk_tb clk_t clk_tb vdd vss deserializer_inv_small
xhold_a count_a held_a clk_t clk_tb vdd vss deserializer_latch
xhold_bb count_bb held_bb clk_t clk_tb vdd vss deserializer_latch
xcapture_clock clk_t held_a held_bb gck gckb vdd vss deserializer_gate wn=2 wp=4
xword0 e4 d0 w0b gck gckb vdd vss deserializer_dff
xword1 o3 d1 w1b gck gckb vdd vss deserializer_dff
xword2 e3 d2 w2b gck gckb vdd vss deserializer_dff
xword3 o2 d3 w3b gck gckb vdd vss deserializer_dff
xword4 e2 d4 w4b gck gckb vdd vss deserializer_dff
xword5 o1 d5 w5b gck gckb vdd vss deserializer_dff
xword6 e1 d6 w6b gck gckb vdd vss deserializer_dff
xword7 odd d7 w7b gck gckb vdd vss deserializer_dff

* word clock
* rx_clk rises as the counter enters 00, 3.1 ns after the capture edge and 1.9 ns before the next.
xm1 rx_clk count_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 rx_clk count_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
cwire_ock ock vss 3f
cwire_gck gck vss 6f
cwire_rx_clk rx_clk vss 5f
cwire_clk_t clk_t vss 8f
cwire_clk_c clk_c vss 8f
cwire_clk_cb clk_cb vss 6f

.ends deserializer
