* Lane, two slices over the long channel

* The lane holds the parts of the two slices that move during a write: the writer's
* serializers and drivers, the reader's drivers holding its termination, and the reader's
* receive path. The writer's receive path (strobe gated off by rx_en) and both slices'
* calibration parts (own ZQ pin and supply) hold still for the whole write, and the reader's
* serializers only feed drivers whose transmit enable is low, so these are left out of the
* transient to keep two slices within one simulator's reach.

.subckt lane tx0 tx1 tx2 tx3 tx4 tx5 tx6 tx7 clk800_t clk800_c clk400_t clk400_c clk200
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 pu9 pu10 pu11 pu12 pu13 pu14 pu15 pu16 pu17
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pd16 pd17
+ vref0 vref1 vref2 vref3 vref4 vref5
+ dqs_code_t0 dqs_code_t1 dqs_code_t2 dqs_code_t3 dqs_code_t4 dqs_code_t5 dqs_code_t6 dqs_code_t7
+ dqs_code_c0 dqs_code_c1 dqs_code_c2 dqs_code_c3 dqs_code_c4 dqs_code_c5 dqs_code_c6 dqs_code_c7
+ rx_reset
+ rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 rx_clk
+ agg1 agg2 agg1_far agg2_far
+ a_vddq_dq a_vddq_dqs a_vdd_tx a_vdd_stx
+ b_vddq_dq b_vddq_dqs b_vdd_tx b_vdd_stx b_vdd_rx b_vdd_srx vss

* writer, drivers on and termination off
xa_ser tx0 tx1 tx2 tx3 tx4 tx5 tx6 tx7 clk800_t clk800_c clk400_t clk400_c clk200
+ a_ser_dq a_ser_st a_ser_sc a_vdd_tx a_vdd_stx vss dq_serializers
xa_drv a_dq a_dqs_t a_dqs_c a_ser_dq a_ser_st a_ser_sc a_vdd_tx vss
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 pu9 pu10 pu11 pu12 pu13 pu14 pu15 pu16 pu17
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pd16 pd17
+ a_vddq_dq a_vddq_dqs a_vdd_tx a_vdd_stx vss dq_drivers

* reader, termination on, transmit data held low as its idle serializers would hold it
xb_drv b_dq b_dqs_t b_dqs_c vss vss vss vss b_vdd_tx
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 pu9 pu10 pu11 pu12 pu13 pu14 pu15 pu16 pu17
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pd16 pd17
+ b_vddq_dq b_vddq_dqs b_vdd_tx b_vdd_stx vss dq_drivers
xb_rx b_dq b_dqs_t b_dqs_c vref0 vref1 vref2 vref3 vref4 vref5
+ dqs_code_t0 dqs_code_t1 dqs_code_t2 dqs_code_t3 dqs_code_t4 dqs_code_t5 dqs_code_t6 dqs_code_t7
+ dqs_code_c0 dqs_code_c1 dqs_code_c2 dqs_code_c3 dqs_code_c4 dqs_code_c5 dqs_code_c6 dqs_code_c7
+ b_vdd_srx rx_reset
+ rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 rx_clk b_vdd_rx b_vdd_srx vss dq_receive

xchannel a_dq a_dqs_t a_dqs_c agg1 agg2 b_dq b_dqs_t b_dqs_c agg1_far agg2_far vss channel_long
.ends lane
