* Pull-up replica, behavioural development view

.subckt zq_pullup_replica node pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 pu9 pu10 pu11 pu12 pu13 pu14 pu15 pu16 pu17 zq_en vddq vss
bleg vddq node i = (v(zq_en)>0.9) * (v(vddq)-v(node))/4320 * (15  + (v(pu0)>0.9) + (v(pu1)>0.9) + (v(pu2)>0.9) + (v(pu3)>0.9) + (v(pu4)>0.9) + (v(pu5)>0.9) + (v(pu6)>0.9) + (v(pu7)>0.9) + (v(pu8)>0.9) + (v(pu9)>0.9) + (v(pu10)>0.9) + (v(pu11)>0.9) + (v(pu12)>0.9) + (v(pu13)>0.9) + (v(pu14)>0.9) + (v(pu15)>0.9) + (v(pu16)>0.9) + 0.5*(v(pu17)>0.9))
.ends zq_pullup_replica
