* Pull-down replica, behavioural development view

.subckt zq_pulldown_replica node pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pd16 pd17 zq_en vdd vss
bleg node vss i = (v(zq_en)>0.9) * v(node)/4320 * (15  + (v(pd0)>0.9) + (v(pd1)>0.9) + (v(pd2)>0.9) + (v(pd3)>0.9) + (v(pd4)>0.9) + (v(pd5)>0.9) + (v(pd6)>0.9) + (v(pd7)>0.9) + (v(pd8)>0.9) + (v(pd9)>0.9) + (v(pd10)>0.9) + (v(pd11)>0.9) + (v(pd12)>0.9) + (v(pd13)>0.9) + (v(pd14)>0.9) + (v(pd15)>0.9) + (v(pd16)>0.9) + 0.5*(v(pd17)>0.9))
.ends zq_pulldown_replica
