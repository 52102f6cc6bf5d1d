* ZQ comparator, behavioural development view

.subckt zq_comparator zq_node pd_node select ref zq_en outp outn vdd vss
bp outp_i vss v = v(vdd)*0.5*(1+tanh((((v(select)>0.9) ? v(pd_node) : v(zq_node)) - v(ref))/0.001))
bn outn_i vss v = v(vdd) - v(outp_i)
rp outp_i outp 10k
cp outp vss 50f
rn outn_i outn 10k
cn outn vss 50f
.ends zq_comparator
