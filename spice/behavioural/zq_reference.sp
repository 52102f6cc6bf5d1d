* ZQ reference, behavioural development view

.subckt zq_reference zq_en ref_hi ref_lo vdd vss
bhi ref_hi vss v = v(vdd)/2 + 0.009
blo ref_lo vss v = v(vdd)/2 - 0.009
.ends zq_reference
