* Deserializer, behavioural development view

.subckt deserializer even odd clk_t clk_c rx_reset d0 d1 d2 d3 d4 d5 d6 d7 rx_clk vdd vss
.model deserializer_adc adc_bridge(in_low=0.9 in_high=0.9)
.model deserializer_dac dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.model deserializer_ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model deserializer_inv d_inverter(rise_delay=10p fall_delay=10p)
.model deserializer_xor d_xor(rise_delay=10p fall_delay=10p)
.model deserializer_and d_and(rise_delay=10p fall_delay=10p)
abridge [even odd clk_t clk_c rx_reset] [de do ct cc rr] deserializer_adc

* shift one even and one odd bit in at each clk_t rising edge
ae0 de ct null null e0 ne0 deserializer_ff
ae1 e0 ct null null e1 ne1 deserializer_ff
ae2 e1 ct null null e2 ne2 deserializer_ff
ae3 e2 ct null null e3 ne3 deserializer_ff
ao0 do ct null null o0 no0 deserializer_ff
ao1 o0 ct null null o1 no1 deserializer_ff
ao2 o1 ct null null o2 no2 deserializer_ff
ao3 o2 ct null null o3 no3 deserializer_ff

* divide by four, held in reset
aq0 nq0 ct null rr q0 nq0 deserializer_ff
aq1x [q1 q0] t1 deserializer_xor
aq1 t1 ct null rr q1 nq1 deserializer_ff

* load the word half a cycle after the count wraps
aload [cc nq0 nq1] load deserializer_and
aw0 e3 load null null w0 nw0 deserializer_ff
aw1 o3 load null null w1 nw1 deserializer_ff
aw2 e2 load null null w2 nw2 deserializer_ff
aw3 o2 load null null w3 nw3 deserializer_ff
aw4 e1 load null null w4 nw4 deserializer_ff
aw5 o1 load null null w5 nw5 deserializer_ff
aw6 e0 load null null w6 nw6 deserializer_ff
aw7 o0 load null null w7 nw7 deserializer_ff
aout [w0 w1 w2 w3 w4 w5 w6 w7 q1] [d0 d1 d2 d3 d4 d5 d6 d7 rx_clk] deserializer_dac
.ends deserializer
