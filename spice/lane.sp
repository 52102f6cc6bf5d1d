* Lane, two slices over the long channel

* The lane holds the parts of the two slices that move during a write: the writer's
* serializers and drivers, the reader's drivers holding its termination, and the reader's
* receive path. The writer's receive path (strobe gated off by rx_en) and both slices'
* calibration parts (own ZQ pin and supply) hold still for the whole write, and the reader's
* serializers only feed drivers whose transmit enable is low, so these are left out of the
* transient to keep two slices within one simulator's reach. The reader's predrivers hold
* still as well, so only their last stages are kept, in dq_drivers_held.

* predriver of an idle, terminating slice, last stages only
* With tx_en low and odt_en high every earlier stage holds still: each pull-up group's
* middle stage holds its code bit, and each pull-down nand holds its output high. The
* last stages keep the predriver's sizes, so the legs see the same gate drive and load.
.subckt predriver_held pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 pu9 pu10 pu11 pu12 pu13 pu14 pu15 pu16
+ pu17 gpu_f gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gpu7 gpu8 gpu9 gpu10 gpu11 gpu12 gpu13 gpu14 gpu15
+ gpu16 gpu17 gpd_f gpd0 gpd1 gpd2 gpd3 gpd4 gpd5 gpd6 gpd7 gpd8 gpd9 gpd10 gpd11 gpd12 gpd13 gpd14
+ gpd15 gpd16 gpd17 vdd vss
xpu_f vdd gpu_f vdd vss predriver_inv nwidth=130 pwidth=260
xpu0 pu0 gpu0 vdd vss predriver_inv nwidth=9 pwidth=22
xpu1 pu1 gpu1 vdd vss predriver_inv nwidth=9 pwidth=22
xpu2 pu2 gpu2 vdd vss predriver_inv nwidth=9 pwidth=22
xpu3 pu3 gpu3 vdd vss predriver_inv nwidth=9 pwidth=22
xpu4 pu4 gpu4 vdd vss predriver_inv nwidth=9 pwidth=22
xpu5 pu5 gpu5 vdd vss predriver_inv nwidth=9 pwidth=22
xpu6 pu6 gpu6 vdd vss predriver_inv nwidth=9 pwidth=22
xpu7 pu7 gpu7 vdd vss predriver_inv nwidth=9 pwidth=22
xpu8 pu8 gpu8 vdd vss predriver_inv nwidth=9 pwidth=22
xpu9 pu9 gpu9 vdd vss predriver_inv nwidth=9 pwidth=22
xpu10 pu10 gpu10 vdd vss predriver_inv nwidth=9 pwidth=22
xpu11 pu11 gpu11 vdd vss predriver_inv nwidth=9 pwidth=22
xpu12 pu12 gpu12 vdd vss predriver_inv nwidth=9 pwidth=22
xpu13 pu13 gpu13 vdd vss predriver_inv nwidth=9 pwidth=22
xpu14 pu14 gpu14 vdd vss predriver_inv nwidth=9 pwidth=22
xpu15 pu15 gpu15 vdd vss predriver_inv nwidth=9 pwidth=22
xpu16 pu16 gpu16 vdd vss predriver_inv nwidth=9 pwidth=22
xpu17 pu17 gpu17 vdd vss predriver_inv nwidth=2.5 pwidth=9
xpd_f vdd gpd_f vdd vss predriver_inv nwidth=34 pwidth=140
xpd0 vdd gpd0 vdd vss predriver_inv nwidth=4 pwidth=10
xpd1 vdd gpd1 vdd vss predriver_inv nwidth=4 pwidth=10
xpd2 vdd gpd2 vdd vss predriver_inv nwidth=4 pwidth=10
xpd3 vdd gpd3 vdd vss predriver_inv nwidth=4 pwidth=10
xpd4 vdd gpd4 vdd vss predriver_inv nwidth=4 pwidth=10
xpd5 vdd gpd5 vdd vss predriver_inv nwidth=4 pwidth=10
xpd6 vdd gpd6 vdd vss predriver_inv nwidth=4 pwidth=10
xpd7 vdd gpd7 vdd vss predriver_inv nwidth=4 pwidth=10
xpd8 vdd gpd8 vdd vss predriver_inv nwidth=4 pwidth=10
xpd9 vdd gpd9 vdd vss predriver_inv nwidth=4 pwidth=10
xpd10 vdd gpd10 vdd vss predriver_inv nwidth=4 pwidth=10
xpd11 vdd gpd11 vdd vss predriver_inv nwidth=4 pwidth=10
xpd12 vdd gpd12 vdd vss predriver_inv nwidth=4 pwidth=10
xpd13 vdd gpd13 vdd vss predriver_inv nwidth=4 pwidth=10
xpd14 vdd gpd14 vdd vss predriver_inv nwidth=4 pwidth=10
xpd15 vdd gpd15 vdd vss predriver_inv nwidth=4 pwidth=10
xpd16 vdd gpd16 vdd vss predriver_inv nwidth=4 pwidth=10
xpd17 vdd gpd17 vdd vss predriver_inv nwidth=2 pwidth=5
.ends predriver_held

* drivers of the reading slice, ports as dq_drivers
.subckt dq_drivers_held dq dqs_t dqs_c ser_dq ser_st ser_sc tx_en odt_en pu0 pu1 pu2 pu3 pu4 pu5 pu6
+ pu7 pu8 pu9 pu10 pu11 pu12 pu13 pu14 pu15 pu16 pu17 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10
+ pd11 pd12 pd13 pd14 pd15 pd16 pd17 vddq_dq vddq_dqs vdd_tx vdd_stx vss
xpre_dq pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 pu9 pu10 pu11 pu12 pu13 pu14 pu15 pu16 pu17 dq_gpu_f
+ dq_gpu0 dq_gpu1 dq_gpu2 dq_gpu3 dq_gpu4 dq_gpu5 dq_gpu6 dq_gpu7 dq_gpu8 dq_gpu9 dq_gpu10 dq_gpu11
+ dq_gpu12 dq_gpu13 dq_gpu14 dq_gpu15 dq_gpu16 dq_gpu17 dq_gpd_f dq_gpd0 dq_gpd1 dq_gpd2 dq_gpd3
+ dq_gpd4 dq_gpd5 dq_gpd6 dq_gpd7 dq_gpd8 dq_gpd9 dq_gpd10 dq_gpd11 dq_gpd12 dq_gpd13 dq_gpd14
+ dq_gpd15 dq_gpd16 dq_gpd17 vdd_tx vss predriver_held
xout_dq dq dq_gpu_f dq_gpu0 dq_gpu1 dq_gpu2 dq_gpu3 dq_gpu4 dq_gpu5 dq_gpu6 dq_gpu7 dq_gpu8 dq_gpu9
+ dq_gpu10 dq_gpu11 dq_gpu12 dq_gpu13 dq_gpu14 dq_gpu15 dq_gpu16 dq_gpu17 dq_gpd_f dq_gpd0 dq_gpd1
+ dq_gpd2 dq_gpd3 dq_gpd4 dq_gpd5 dq_gpd6 dq_gpd7 dq_gpd8 dq_gpd9 dq_gpd10 dq_gpd11 dq_gpd12
+ dq_gpd13 dq_gpd14 dq_gpd15 dq_gpd16 dq_gpd17 vddq_dq vss output_stage
xpre_st pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 pu9 pu10 pu11 pu12 pu13 pu14 pu15 pu16 pu17 st_gpu_f
+ st_gpu0 st_gpu1 st_gpu2 st_gpu3 st_gpu4 st_gpu5 st_gpu6 st_gpu7 st_gpu8 st_gpu9 st_gpu10 st_gpu11
+ st_gpu12 st_gpu13 st_gpu14 st_gpu15 st_gpu16 st_gpu17 st_gpd_f st_gpd0 st_gpd1 st_gpd2 st_gpd3
+ st_gpd4 st_gpd5 st_gpd6 st_gpd7 st_gpd8 st_gpd9 st_gpd10 st_gpd11 st_gpd12 st_gpd13 st_gpd14
+ st_gpd15 st_gpd16 st_gpd17 vdd_stx vss predriver_held
xout_st dqs_t st_gpu_f st_gpu0 st_gpu1 st_gpu2 st_gpu3 st_gpu4 st_gpu5 st_gpu6 st_gpu7 st_gpu8
+ st_gpu9 st_gpu10 st_gpu11 st_gpu12 st_gpu13 st_gpu14 st_gpu15 st_gpu16 st_gpu17 st_gpd_f st_gpd0
+ st_gpd1 st_gpd2 st_gpd3 st_gpd4 st_gpd5 st_gpd6 st_gpd7 st_gpd8 st_gpd9 st_gpd10 st_gpd11 st_gpd12
+ st_gpd13 st_gpd14 st_gpd15 st_gpd16 st_gpd17 vddq_dqs vss output_stage
xpre_sc pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 pu9 pu10 pu11 pu12 pu13 pu14 pu15 pu16 pu17 sc_gpu_f
+ sc_gpu0 sc_gpu1 sc_gpu2 sc_gpu3 sc_gpu4 sc_gpu5 sc_gpu6 sc_gpu7 sc_gpu8 sc_gpu9 sc_gpu10 sc_gpu11
+ sc_gpu12 sc_gpu13 sc_gpu14 sc_gpu15 sc_gpu16 sc_gpu17 sc_gpd_f sc_gpd0 sc_gpd1 sc_gpd2 sc_gpd3
+ sc_gpd4 sc_gpd5 sc_gpd6 sc_gpd7 sc_gpd8 sc_gpd9 sc_gpd10 sc_gpd11 sc_gpd12 sc_gpd13 sc_gpd14
+ sc_gpd15 sc_gpd16 sc_gpd17 vdd_stx vss predriver_held
xout_sc dqs_c sc_gpu_f sc_gpu0 sc_gpu1 sc_gpu2 sc_gpu3 sc_gpu4 sc_gpu5 sc_gpu6 sc_gpu7 sc_gpu8
+ sc_gpu9 sc_gpu10 sc_gpu11 sc_gpu12 sc_gpu13 sc_gpu14 sc_gpu15 sc_gpu16 sc_gpu17 sc_gpd_f sc_gpd0
+ sc_gpd1 sc_gpd2 sc_gpd3 sc_gpd4 sc_gpd5 sc_gpd6 sc_gpd7 sc_gpd8 sc_gpd9 sc_gpd10 sc_gpd11 sc_gpd12
+ sc_gpd13 sc_gpd14 sc_gpd15 sc_gpd16 sc_gpd17 vddq_dqs vss output_stage
.ends dq_drivers_held

.subckt lane tx0 tx1 tx2 tx3 tx4 tx5 tx6 tx7
+ strobe_t0 strobe_t1 strobe_t2 strobe_t3 strobe_t4 strobe_t5 strobe_t6 strobe_t7
+ strobe_c0 strobe_c1 strobe_c2 strobe_c3 strobe_c4 strobe_c5 strobe_c6 strobe_c7
+ clk800_t clk800_c clk400_t clk400_c clk200
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 pu9 pu10 pu11 pu12 pu13 pu14 pu15 pu16 pu17
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pd16 pd17
+ vref0 vref1 vref2 vref3 vref4 vref5
+ dqs_code_t0 dqs_code_t1 dqs_code_t2 dqs_code_t3 dqs_code_t4 dqs_code_t5 dqs_code_t6 dqs_code_t7
+ dqs_code_c0 dqs_code_c1 dqs_code_c2 dqs_code_c3 dqs_code_c4 dqs_code_c5 dqs_code_c6 dqs_code_c7
+ trim_t0 trim_t1 trim_t2 trim_t3 trim_t4 trim_t5
+ trim_c0 trim_c1 trim_c2 trim_c3 trim_c4 trim_c5
+ rx_reset
+ rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 rx_clk
+ agg1 agg2 agg1_far agg2_far
+ a_vddq_dq a_vddq_dqs a_vdd_tx a_vdd_stx
+ b_vddq_dq b_vddq_dqs b_vdd_tx b_vdd_stx b_vdd_rx b_vdd_srx vss

* writer, drivers on and termination off, sending the far end's read burst
xa_ser tx0 tx1 tx2 tx3 tx4 tx5 tx6 tx7
+ strobe_t0 strobe_t1 strobe_t2 strobe_t3 strobe_t4 strobe_t5 strobe_t6 strobe_t7
+ strobe_c0 strobe_c1 strobe_c2 strobe_c3 strobe_c4 strobe_c5 strobe_c6 strobe_c7
+ clk800_t clk800_c clk400_t clk400_c clk200 a_ser_dq a_ser_st a_ser_sc a_vdd_tx a_vdd_stx vss dq_serializers
xa_drv a_dq a_dqs_t a_dqs_c a_ser_dq a_ser_st a_ser_sc a_vdd_tx vss
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 pu9 pu10 pu11 pu12 pu13 pu14 pu15 pu16 pu17
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pd16 pd17
+ a_vddq_dq a_vddq_dqs a_vdd_tx a_vdd_stx vss dq_drivers

* reader, termination on, transmit data held low as its idle serializers would hold it
xb_drv b_dq b_dqs_t b_dqs_c vss vss vss vss b_vdd_tx
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 pu9 pu10 pu11 pu12 pu13 pu14 pu15 pu16 pu17
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pd16 pd17
+ b_vddq_dq b_vddq_dqs b_vdd_tx b_vdd_stx vss dq_drivers_held
xb_rx b_dq b_dqs_t b_dqs_c vref0 vref1 vref2 vref3 vref4 vref5
+ dqs_code_t0 dqs_code_t1 dqs_code_t2 dqs_code_t3 dqs_code_t4 dqs_code_t5 dqs_code_t6 dqs_code_t7
+ dqs_code_c0 dqs_code_c1 dqs_code_c2 dqs_code_c3 dqs_code_c4 dqs_code_c5 dqs_code_c6 dqs_code_c7
+ b_vdd_srx rx_reset vss trim_t0 trim_t1 trim_t2 trim_t3 trim_t4 trim_t5
+ trim_c0 trim_c1 trim_c2 trim_c3 trim_c4 trim_c5
+ rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 rx_clk b_vdd_rx b_vdd_srx vss dq_receive

xchannel a_dq a_dqs_t a_dqs_c agg1 agg2 b_dq b_dqs_t b_dqs_c agg1_far agg2_far vss channel_long
.ends lane
