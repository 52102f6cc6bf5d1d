* Strobe receiver, behavioural development view

.subckt strobe_receiver inp inn out vdd vss
bcompare outi vss v = v(vdd)*0.5*(1+tanh((v(inp)-v(inn))/0.02))
rout outi out 1k
cout out vss 20f
.ends strobe_receiver
