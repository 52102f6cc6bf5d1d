* ZQ comparator offset and decision time

.include ../spice/zq_comparator.sp
.include ../spice/zq_reference.sp

* supplies, enable and select, 1 kohm sources
vdd vdd 0 {vdd}
vss vss 0 0
ven en_src 0 {vdd}
ren en_src zq_en 1k
vsel sel_src 0 0
rsel sel_src select 1k

* ZQ and pull-down nodes, 90 ohm like the replica divider
vzq zq_src 0 dc {vdd/2} pwl(0 0.88 40n 0.88 40.1n 0.89 80n 0.89 80.1n 0.9 120n 0.9 120.1n 0.89 160n 0.89)
rzq zq_src zq_node 90
vpd pd_src 0 {vdd/2}
rpd pd_src pd_node 90

* threshold from the ladder, logic input as load
xref zq_en ref_hi ref_lo vdd vss zq_reference
xlow zq_node pd_node select ref_lo zq_en outp outn vdd vss zq_comparator
cload_p outp 0 5f
cload_n outn 0 5f

.control
set num_threads=1
op
let ref = v(ref_lo)
let start = ref-0.02
let stop = ref+0.02
set ref = "$&ref"
set supply = "$&v(vdd)"
set start = "$&start"
set stop = "$&stop"

* offset on the ZQ input, 20 uV steps
dc vzq $start $stop 20u
meas dc trip_zq when v(outp)=0.9 rise=1
let offset_mv = 1000*(trip_zq-$ref)
let low_in = trip_zq-0.02
let high_in = trip_zq+0.001
let low_back = trip_zq+0.02
let high_back = trip_zq-0.001
set low_in = "$&low_in"
set high_in = "$&high_in"
set low_back = "$&low_back"
set high_back = "$&high_back"
echo "offset_mv = $&offset_mv"

* offset on the pull-down input
alter vsel dc=$supply
alter vzq dc=$ref
dc vpd $start $stop 20u
meas dc trip_pd when v(outp)=0.9 rise=1
let offset_pd_mv = 1000*(trip_pd-$ref)
echo "offset_pd_mv = $&offset_pd_mv"

* decision after a 20 mV step the other way, 1 mV overdrive
alter vsel dc=0
alter @vzq[pwl] = [ 0 $low_in 40n $low_in 40.1n $high_in 80n $high_in 80.1n $low_back 120n $low_back 120.1n $high_back 160n $high_back ]
tran 0.1n 160n
meas tran rise_at when v(outp)=0.9 rise=1 from=40n
meas tran fall_at when v(outp)=0.9 fall=1 from=120n
let decision_rise_ns = (rise_at-40n)*1e9
let decision_fall_ns = (fall_at-120n)*1e9
let decision_ns = max(decision_rise_ns, decision_fall_ns)
echo "decision_rise_ns = $&decision_rise_ns"
echo "decision_fall_ns = $&decision_fall_ns"
echo "decision_ns = $&decision_ns"

* disabled
alter ven dc=0
op
let off_ua = -1e6*i(vdd)
echo "off_current_ua = $&off_ua"
echo "off_outp_v = $&v(outp)"
.endc
.end
