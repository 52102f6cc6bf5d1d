* Lane, two slices over the long channel

.subckt lane tx0 tx1 tx2 tx3 tx4 tx5 tx6 tx7 clk800_t clk800_c clk400_t clk400_c clk200
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 pu9 pu10 pu11 pu12 pu13 pu14 pu15 pu16 pu17
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pd16 pd17
+ vref0 vref1 vref2 vref3 vref4 vref5 dqs0 dqs1 dqs2 dqs3 dqs4 dqs5 dqs6 dqs7 rx_reset
+ rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 rx_clk
+ agg1 agg2 agg1_far agg2_far
+ a_vddq_dq a_vddq_dqs a_vdd_tx a_vdd_stx a_vdd_rx a_vdd_srx a_vdd_zq
+ b_vddq_dq b_vddq_dqs b_vdd_tx b_vdd_stx b_vdd_rx b_vdd_srx b_vdd_zq vss

* writer: drivers on, termination off, its own receiver gated off and held in reset
xa a_dq a_dqs_t a_dqs_c a_zq
+ tx0 tx1 tx2 tx3 tx4 tx5 tx6 tx7 clk800_t clk800_c clk400_t clk400_c clk200
+ a_vdd_tx vss
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 pu9 pu10 pu11 pu12 pu13 pu14 pu15 pu16 pu17
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pd16 pd17
+ vref0 vref1 vref2 vref3 vref4 vref5 dqs0 dqs1 dqs2 dqs3 dqs4 dqs5 dqs6 dqs7 vss a_vdd_rx
+ vss vss a_zq_high a_zq_low
+ a_rx0 a_rx1 a_rx2 a_rx3 a_rx4 a_rx5 a_rx6 a_rx7 a_rx_clk
+ a_vddq_dq a_vddq_dqs a_vdd_tx a_vdd_stx a_vdd_rx a_vdd_srx a_vdd_zq vss dq_slice

* reader: termination on, transmit clocks and data idle
xb b_dq b_dqs_t b_dqs_c b_zq
+ vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss b_vdd_tx
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 pu9 pu10 pu11 pu12 pu13 pu14 pu15 pu16 pu17
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pd16 pd17
+ vref0 vref1 vref2 vref3 vref4 vref5 dqs0 dqs1 dqs2 dqs3 dqs4 dqs5 dqs6 dqs7 b_vdd_srx rx_reset
+ vss vss b_zq_high b_zq_low
+ rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 rx_clk
+ b_vddq_dq b_vddq_dqs b_vdd_tx b_vdd_stx b_vdd_rx b_vdd_srx b_vdd_zq vss dq_slice

* channel, pads at both ends inside it
xchannel a_dq a_dqs_t a_dqs_c agg1 agg2 b_dq b_dqs_t b_dqs_c agg1_far agg2_far vss channel_long

* precision resistors on the idle calibration pins
rzq_a a_zq vss 180
rzq_b b_zq vss 180
.ends lane
