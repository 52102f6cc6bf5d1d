* ZQ reference taps

.include ../spice/zq_reference.sp
.include ../spice/zq_comparator.sp

* supplies and enable, 1 kohm source
vdd vdd 0 {vdd}
vss vss 0 0
ven en_src 0 dc {vdd} pwl(0 0 10n 0 10.1n {vdd})
ren en_src zq_en 1k

* the two comparators as load
vsel select 0 0
vnode node 0 {vdd/2}
xref zq_en ref_hi ref_lo vdd vss zq_reference
xhigh node node select ref_hi zq_en high_p high_n vdd vss zq_comparator
xlow node node select ref_lo zq_en low_p low_n vdd vss zq_comparator

.control
set num_threads=1

* taps against vdd/2 and 9 mV, and against the ratio 0.5 +- 0.005
op
let half = v(vdd)/2
let ref_hi_error_mv = 1000*(v(ref_hi)-half-0.009)
let ref_lo_error_mv = 1000*(v(ref_lo)-half+0.009)
let ratio_hi_error_mv = 1000*(v(ref_hi)-v(vdd)*0.505)
let ratio_lo_error_mv = 1000*(v(ref_lo)-v(vdd)*0.495)
let tap_error_mv = max(abs(ref_hi_error_mv), abs(ref_lo_error_mv))
let band_mv = 1000*(v(ref_hi)-v(ref_lo))
let ladder_ua = -1e6*i(vdd)
echo "ref_hi_v = $&v(ref_hi)"
echo "ref_lo_v = $&v(ref_lo)"
echo "ref_hi_error_mv = $&ref_hi_error_mv"
echo "ref_lo_error_mv = $&ref_lo_error_mv"
echo "ratio_hi_error_mv = $&ratio_hi_error_mv"
echo "ratio_lo_error_mv = $&ratio_lo_error_mv"
echo "tap_error_mv = $&tap_error_mv"
echo "band_mv = $&band_mv"
echo "on_current_ua = $&ladder_ua"

* settling after zq_en rises, to 0.2 mV of the final tap
let target = v(ref_lo)+0.0002
set target = "$&target"
tran 0.1n 200n
meas tran settle_at when v(ref_lo)=$target fall=last
let settle_ns = (settle_at-10e-9)*1e9
echo "settle_ns = $&settle_ns"

* disabled
alter ven dc=0
op
let off_ua = -1e6*i(vdd)
echo "off_current_ua = $&off_ua"
.endc
.end
