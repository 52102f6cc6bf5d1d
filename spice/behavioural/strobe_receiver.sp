* Strobe receiver, behavioural development view

.subckt strobe_receiver inp inn en out vdd vss
bcompare outi vss v = (v(en)>0.9) ? v(vdd)*0.5*(1+tanh((v(inp)-v(inn))/0.02)) : 0
rout outi out 1k
cout out vss 20f
.ends strobe_receiver
