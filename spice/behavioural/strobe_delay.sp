* Strobe delay, behavioural development view

* The code inputs are ignored: a lossless line gives one fixed delay, td.
.subckt strobe_delay in code0 code1 code2 code3 code4 code5 code6 code7 out_t out_c vdd vss td=250p
bdrive launch vss v = (v(in)>0.9) ? 1 : 0
tline launch vss far vss z0=50 td={td}
rterm far vss 50
bt out_t_i vss v = (v(far)>0.25) ? v(vdd) : 0
bc out_c_i vss v = (v(far)>0.25) ? 0 : v(vdd)
rt out_t_i out_t 1k
ct out_t vss 20f
rc out_c_i out_c 1k
cc out_c vss 20f
.ends strobe_delay
