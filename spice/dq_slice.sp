* DQ slice

* Every domain has its own supply port so that a testbench can meter it. On chip
* vddq_* and vdd_* are one 1.8 V rail.

* serializers of the data and strobe words
* A writing slice sends 1010 strobe words. A slice that stands in for the far end of a read
* sends the read burst's strobe, static before its toggling preamble.
.subckt dq_serializers tx0 tx1 tx2 tx3 tx4 tx5 tx6 tx7
+ strobe_t0 strobe_t1 strobe_t2 strobe_t3 strobe_t4 strobe_t5 strobe_t6 strobe_t7
+ strobe_c0 strobe_c1 strobe_c2 strobe_c3 strobe_c4 strobe_c5 strobe_c6 strobe_c7
+ clk800_t clk800_c clk400_t clk400_c clk200 ser_dq ser_st ser_sc vdd_tx vdd_stx vss
xser_dq tx0 tx1 tx2 tx3 tx4 tx5 tx6 tx7 clk200 clk400_t clk400_c clk800_t clk800_c ser_dq vdd_tx vss serializer
xser_st strobe_t0 strobe_t1 strobe_t2 strobe_t3 strobe_t4 strobe_t5 strobe_t6 strobe_t7 clk200 clk400_t clk400_c clk800_t clk800_c ser_st vdd_stx vss serializer
xser_sc strobe_c0 strobe_c1 strobe_c2 strobe_c3 strobe_c4 strobe_c5 strobe_c6 strobe_c7 clk200 clk400_t clk400_c clk800_t clk800_c ser_sc vdd_stx vss serializer
.ends dq_serializers

* drivers and termination of DQ and both strobe pads
.subckt dq_drivers dq dqs_t dqs_c ser_dq ser_st ser_sc tx_en odt_en pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7
+ pu8 pu9 pu10 pu11 pu12 pu13 pu14 pu15 pu16 pu17 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11
+ pd12 pd13 pd14 pd15 pd16 pd17 vddq_dq vddq_dqs vdd_tx vdd_stx vss
xpre_dq ser_dq tx_en odt_en pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 pu9 pu10 pu11 pu12 pu13 pu14 pu15
+ pu16 pu17 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pd16 pd17 dq_gpu_f
+ dq_gpu0 dq_gpu1 dq_gpu2 dq_gpu3 dq_gpu4 dq_gpu5 dq_gpu6 dq_gpu7 dq_gpu8 dq_gpu9 dq_gpu10 dq_gpu11
+ dq_gpu12 dq_gpu13 dq_gpu14 dq_gpu15 dq_gpu16 dq_gpu17 dq_gpd_f dq_gpd0 dq_gpd1 dq_gpd2 dq_gpd3
+ dq_gpd4 dq_gpd5 dq_gpd6 dq_gpd7 dq_gpd8 dq_gpd9 dq_gpd10 dq_gpd11 dq_gpd12 dq_gpd13 dq_gpd14
+ dq_gpd15 dq_gpd16 dq_gpd17 vdd_tx vss predriver
xout_dq dq dq_gpu_f dq_gpu0 dq_gpu1 dq_gpu2 dq_gpu3 dq_gpu4 dq_gpu5 dq_gpu6 dq_gpu7 dq_gpu8 dq_gpu9
+ dq_gpu10 dq_gpu11 dq_gpu12 dq_gpu13 dq_gpu14 dq_gpu15 dq_gpu16 dq_gpu17 dq_gpd_f dq_gpd0 dq_gpd1
+ dq_gpd2 dq_gpd3 dq_gpd4 dq_gpd5 dq_gpd6 dq_gpd7 dq_gpd8 dq_gpd9 dq_gpd10 dq_gpd11 dq_gpd12
+ dq_gpd13 dq_gpd14 dq_gpd15 dq_gpd16 dq_gpd17 vddq_dq vss output_stage
xpre_st ser_st tx_en odt_en pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 pu9 pu10 pu11 pu12 pu13 pu14 pu15
+ pu16 pu17 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pd16 pd17 st_gpu_f
+ st_gpu0 st_gpu1 st_gpu2 st_gpu3 st_gpu4 st_gpu5 st_gpu6 st_gpu7 st_gpu8 st_gpu9 st_gpu10 st_gpu11
+ st_gpu12 st_gpu13 st_gpu14 st_gpu15 st_gpu16 st_gpu17 st_gpd_f st_gpd0 st_gpd1 st_gpd2 st_gpd3
+ st_gpd4 st_gpd5 st_gpd6 st_gpd7 st_gpd8 st_gpd9 st_gpd10 st_gpd11 st_gpd12 st_gpd13 st_gpd14
+ st_gpd15 st_gpd16 st_gpd17 vdd_stx vss predriver
xout_st dqs_t st_gpu_f st_gpu0 st_gpu1 st_gpu2 st_gpu3 st_gpu4 st_gpu5 st_gpu6 st_gpu7 st_gpu8
+ st_gpu9 st_gpu10 st_gpu11 st_gpu12 st_gpu13 st_gpu14 st_gpu15 st_gpu16 st_gpu17 st_gpd_f st_gpd0
+ st_gpd1 st_gpd2 st_gpd3 st_gpd4 st_gpd5 st_gpd6 st_gpd7 st_gpd8 st_gpd9 st_gpd10 st_gpd11 st_gpd12
+ st_gpd13 st_gpd14 st_gpd15 st_gpd16 st_gpd17 vddq_dqs vss output_stage
xpre_sc ser_sc tx_en odt_en pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 pu9 pu10 pu11 pu12 pu13 pu14 pu15
+ pu16 pu17 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pd16 pd17 sc_gpu_f
+ sc_gpu0 sc_gpu1 sc_gpu2 sc_gpu3 sc_gpu4 sc_gpu5 sc_gpu6 sc_gpu7 sc_gpu8 sc_gpu9 sc_gpu10 sc_gpu11
+ sc_gpu12 sc_gpu13 sc_gpu14 sc_gpu15 sc_gpu16 sc_gpu17 sc_gpd_f sc_gpd0 sc_gpd1 sc_gpd2 sc_gpd3
+ sc_gpd4 sc_gpd5 sc_gpd6 sc_gpd7 sc_gpd8 sc_gpd9 sc_gpd10 sc_gpd11 sc_gpd12 sc_gpd13 sc_gpd14
+ sc_gpd15 sc_gpd16 sc_gpd17 vdd_stx vss predriver
xout_sc dqs_c sc_gpu_f sc_gpu0 sc_gpu1 sc_gpu2 sc_gpu3 sc_gpu4 sc_gpu5 sc_gpu6 sc_gpu7 sc_gpu8
+ sc_gpu9 sc_gpu10 sc_gpu11 sc_gpu12 sc_gpu13 sc_gpu14 sc_gpu15 sc_gpu16 sc_gpu17 sc_gpd_f sc_gpd0
+ sc_gpd1 sc_gpd2 sc_gpd3 sc_gpd4 sc_gpd5 sc_gpd6 sc_gpd7 sc_gpd8 sc_gpd9 sc_gpd10 sc_gpd11 sc_gpd12
+ sc_gpd13 sc_gpd14 sc_gpd15 sc_gpd16 sc_gpd17 vddq_dqs vss output_stage
.ends dq_drivers

* receive path, strobe gated off while the slice writes
* Each sampling clock is the rising edge of its own receiver and line, one from each DQS crossing.
.subckt dq_receive dq dqs_t dqs_c vref0 vref1 vref2 vref3 vref4 vref5
+ dqs_code_t0 dqs_code_t1 dqs_code_t2 dqs_code_t3 dqs_code_t4 dqs_code_t5 dqs_code_t6 dqs_code_t7
+ dqs_code_c0 dqs_code_c1 dqs_code_c2 dqs_code_c3 dqs_code_c4 dqs_code_c5 dqs_code_c6 dqs_code_c7
+ rx_en rx_reset rx_select trim_t0 trim_t1 trim_t2 trim_t3 trim_t4 trim_t5
+ trim_c0 trim_c1 trim_c2 trim_c3 trim_c4 trim_c5 rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 rx_clk vdd_rx vdd_srx vss
xrcv_t dqs_t dqs_c rx_en strobe_t vdd_srx vss strobe_receiver
xrcv_c dqs_c dqs_t rx_en strobe_c vdd_srx vss strobe_receiver
xdly_t strobe_t dqs_code_t0 dqs_code_t1 dqs_code_t2 dqs_code_t3 dqs_code_t4 dqs_code_t5 dqs_code_t6 dqs_code_t7 rx_reset clk_t vdd_srx vss strobe_delay
xdly_c strobe_c dqs_code_c0 dqs_code_c1 dqs_code_c2 dqs_code_c3 dqs_code_c4 dqs_code_c5 dqs_code_c6 dqs_code_c7 rx_reset clk_c vdd_srx vss strobe_delay
xvref vref0 vref1 vref2 vref3 vref4 vref5 vref vdd_rx vss vref_dac
xeven dq vref clk_t rx_select trim_t0 trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 even even_n vdd_rx vss slicer
xodd dq vref clk_c rx_select trim_c0 trim_c1 trim_c2 trim_c3 trim_c4 trim_c5 odd odd_n vdd_rx vss slicer
xdes even odd clk_t clk_c rx_reset rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 rx_clk vdd_rx vss deserializer
.ends dq_receive

* impedance calibration
.subckt dq_calibration zq pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 pu9 pu10 pu11 pu12 pu13 pu14 pu15 pu16
+ pu17 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pd16 pd17 zq_en
+ zq_select zq_high zq_low vdd_zq vss
xzq_up zq pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 pu9 pu10 pu11 pu12 pu13 pu14 pu15 pu16 pu17 zq_en
+ vdd_zq vss zq_pullup_replica
xzq_up2 pd_node pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 pu9 pu10 pu11 pu12 pu13 pu14 pu15 pu16 pu17
+ zq_en vdd_zq vss zq_pullup_replica
xzq_down pd_node pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pd16 pd17
+ zq_en vdd_zq vss zq_pulldown_replica
xzq_ref zq_en ref_hi ref_lo vdd_zq vss zq_reference
* comparators, each port high at or above its threshold
xzq_high zq pd_node zq_select ref_hi zq_en zq_high zq_high_n vdd_zq vss zq_comparator
xzq_low zq pd_node zq_select ref_lo zq_en zq_low zq_low_n vdd_zq vss zq_comparator
.ends dq_calibration

.subckt dq_slice dq dqs_t dqs_c zq tx0 tx1 tx2 tx3 tx4 tx5 tx6 tx7
+ strobe_t0 strobe_t1 strobe_t2 strobe_t3 strobe_t4 strobe_t5 strobe_t6 strobe_t7
+ strobe_c0 strobe_c1 strobe_c2 strobe_c3 strobe_c4 strobe_c5 strobe_c6 strobe_c7
+ clk800_t clk800_c clk400_t clk400_c clk200 tx_en odt_en pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 pu9 pu10 pu11 pu12 pu13 pu14 pu15
+ pu16 pu17 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pd16 pd17 vref0
+ vref1 vref2 vref3 vref4 vref5
+ dqs_code_t0 dqs_code_t1 dqs_code_t2 dqs_code_t3 dqs_code_t4 dqs_code_t5 dqs_code_t6 dqs_code_t7
+ dqs_code_c0 dqs_code_c1 dqs_code_c2 dqs_code_c3 dqs_code_c4 dqs_code_c5 dqs_code_c6 dqs_code_c7
+ rx_en rx_reset rx_select trim_t0 trim_t1 trim_t2 trim_t3 trim_t4 trim_t5
+ trim_c0 trim_c1 trim_c2 trim_c3 trim_c4 trim_c5 zq_en
+ zq_select zq_high zq_low rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 rx_clk vddq_dq vddq_dqs vdd_tx vdd_stx
+ vdd_rx vdd_srx vdd_zq vss
xser tx0 tx1 tx2 tx3 tx4 tx5 tx6 tx7
+ strobe_t0 strobe_t1 strobe_t2 strobe_t3 strobe_t4 strobe_t5 strobe_t6 strobe_t7
+ strobe_c0 strobe_c1 strobe_c2 strobe_c3 strobe_c4 strobe_c5 strobe_c6 strobe_c7
+ clk800_t clk800_c clk400_t clk400_c clk200 ser_dq ser_st ser_sc vdd_tx vdd_stx vss dq_serializers
xdrv dq dqs_t dqs_c ser_dq ser_st ser_sc tx_en odt_en pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 pu9 pu10
+ pu11 pu12 pu13 pu14 pu15 pu16 pu17 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13
+ pd14 pd15 pd16 pd17 vddq_dq vddq_dqs vdd_tx vdd_stx vss dq_drivers
xrx dq dqs_t dqs_c vref0 vref1 vref2 vref3 vref4 vref5
+ dqs_code_t0 dqs_code_t1 dqs_code_t2 dqs_code_t3 dqs_code_t4 dqs_code_t5 dqs_code_t6 dqs_code_t7
+ dqs_code_c0 dqs_code_c1 dqs_code_c2 dqs_code_c3 dqs_code_c4 dqs_code_c5 dqs_code_c6 dqs_code_c7
+ rx_en
+ rx_reset rx_select trim_t0 trim_t1 trim_t2 trim_t3 trim_t4 trim_t5
+ trim_c0 trim_c1 trim_c2 trim_c3 trim_c4 trim_c5 rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 rx_clk vdd_rx vdd_srx vss dq_receive
xcal zq pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 pu9 pu10 pu11 pu12 pu13 pu14 pu15 pu16 pu17 pd0 pd1 pd2
+ pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pd16 pd17 zq_en zq_select zq_high zq_low
+ vdd_zq vss dq_calibration
.ends dq_slice
