* Vref DAC, behavioural development view

.subckt vref_dac code0 code1 code2 code3 code4 code5 vref vdd vss
blevel vref_i vss v = v(vdd)*(0.58 + 0.34/63*((v(code0)>0.9) + 2*(v(code1)>0.9) + 4*(v(code2)>0.9) + 8*(v(code3)>0.9) + 16*(v(code4)>0.9) + 32*(v(code5)>0.9)))
rout vref_i vref 1k
cdecouple vref vss 2p
.ends vref_dac
