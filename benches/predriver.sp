* Predriver and output stage, pad edges, overlap and delays at code 18

.include ../spice/predriver.sp
.include ../spice/output_stage.sp

* supplies, metered apart
vdd vdd 0 {vdd}
vddq vddq 0 {vdd}
vterm term 0 {vdd}

* Data comes from an inverter of the serializer's output size, driven from 50 ohm
* with 50 ps edges. Bits 0000 1111 0000 and then 40 bits of PRBS7 (x^7 + x^6 + 1,
* seed all ones) start at 1 ns, 625 ps each, and the source carries their complement.
vsource source 0 pwl(0n {vdd} 3.475n {vdd} 3.525n 0 5.975n 0 6.025n {vdd} 8.475n {vdd} 8.525n 0 12.85n 0 12.9n {vdd} 16.6n {vdd} 16.65n 0 17.225n 0 17.275n {vdd} 20.35n {vdd} 20.4n 0 21.6n 0 21.65n {vdd} 24.1n {vdd} 24.15n 0 24.725n 0 24.775n {vdd} 25.35n {vdd} 25.4n 0 25.975n 0 26.025n {vdd} 27.85n {vdd} 27.9n 0 30.35n 0 30.4n {vdd} 31.6n {vdd} 31.65n 0 32.225n 0 32.275n {vdd})
rsource source source_r 50
xsource_n data source_r 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsource_p data source_r vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* transmit, code 18 in both arrays (thermometer legs 0 to 8, half leg off)
vtx_en tx_en 0 {vdd}
vodt_en odt_en 0 0
vpu0 pu0 0 {vdd}
vpu1 pu1 0 {vdd}
vpu2 pu2 0 {vdd}
vpu3 pu3 0 {vdd}
vpu4 pu4 0 {vdd}
vpu5 pu5 0 {vdd}
vpu6 pu6 0 {vdd}
vpu7 pu7 0 {vdd}
vpu8 pu8 0 {vdd}
vpu9 pu9 0 0
vpu10 pu10 0 0
vpu11 pu11 0 0
vpu12 pu12 0 0
vpu13 pu13 0 0
vpu14 pu14 0 0
vpu15 pu15 0 0
vpu16 pu16 0 0
vpu17 pu17 0 0
vpd0 pd0 0 {vdd}
vpd1 pd1 0 {vdd}
vpd2 pd2 0 {vdd}
vpd3 pd3 0 {vdd}
vpd4 pd4 0 {vdd}
vpd5 pd5 0 {vdd}
vpd6 pd6 0 {vdd}
vpd7 pd7 0 {vdd}
vpd8 pd8 0 {vdd}
vpd9 pd9 0 0
vpd10 pd10 0 0
vpd11 pd11 0 0
vpd12 pd12 0 0
vpd13 pd13 0 0
vpd14 pd14 0 0
vpd15 pd15 0 0
vpd16 pd16 0 0
vpd17 pd17 0 0

xpredriver data tx_en odt_en pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 pu9 pu10 pu11 pu12 pu13 pu14 pu15 pu16 pu17 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pd16 pd17 gpu_f gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gpu7 gpu8 gpu9 gpu10 gpu11 gpu12 gpu13 gpu14 gpu15 gpu16 gpu17 gpd_f gpd0 gpd1 gpd2 gpd3 gpd4 gpd5 gpd6 gpd7 gpd8 gpd9 gpd10 gpd11 gpd12 gpd13 gpd14 gpd15 gpd16 gpd17 vdd 0 predriver
xoutput pad gpu_f gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gpu7 gpu8 gpu9 gpu10 gpu11 gpu12 gpu13 gpu14 gpu15 gpu16 gpu17 gpd_f gpd0 gpd1 gpd2 gpd3 gpd4 gpd5 gpd6 gpd7 gpd8 gpd9 gpd10 gpd11 gpd12 gpd13 gpd14 gpd15 gpd16 gpd17 vddq 0 output_stage

* pad and ESD capacitance, then the line to the reader's termination and pad
* The line has the long channel's delay, so the far end's reflection of the first
* rise returns after the levels and edges below are read. Keep the delay off the
* source's 25 ps grid, because at exactly 4 ns a breakpoint that the line carries
* over meets a source breakpoint and the transient stops (time step too small).
cpad pad 0 200f
tline pad 0 far 0 z0=45 td=3.9979n rel=10
rterm far term 45
cfar far 0 200f

.control
set num_threads=1
tran 1p 34n 0 1p
let failures = 0
let vsupply = mean(v(vdd))

* settled pad levels before the first rise and the first fall
let low = -1
let high = -1
meas tran low find v(pad) at=3.5n
meas tran high find v(pad) at=6n
if (low lt 0) | (high lt 0)
  let failures = failures + 1
end
let p20 = low + 0.2 * (high - low)
let p80 = low + 0.8 * (high - low)

* 20-80% edges, first rise and first fall
let rise20 = -1
let rise80 = -1
let fall80 = -1
let fall20 = -1
meas tran rise20 when v(pad)=$&p20 rise=1 from=3.5n
meas tran rise80 when v(pad)=$&p80 rise=1 from=3.5n
meas tran fall80 when v(pad)=$&p80 fall=1 from=6n
meas tran fall20 when v(pad)=$&p20 fall=1 from=6n
if (rise20 lt 0) | (rise80 lt 0) | (fall80 lt 0) | (fall20 lt 0)
  let failures = failures + 1
end
let pad_edge_rise_ps = (rise80 - rise20) * 1e12
let pad_edge_fall_ps = (fall20 - fall80) * 1e12

* Overlap: an array conducts while any enabled group's switch gate is more
* than 0.4 V past its off rail (gpu below vdd - 0.4 V, gpd above 0.4 V), which
* is below the switch thresholds at every corner. At each transition the
* overlap runs from the first gate of the new array turning on to the last gate
* of the old array turning off, negative for a gap. overlap_ps is the larger of
* the first rise and the first fall, floored at 0.
let pu_level = vsupply - 0.4
let pd_level = 0.4
let pu_f_on = -1
let pu_0_on = -1
let pd_f_off = -1
let pd_0_off = -1
let pu_f_off = -1
let pu_0_off = -1
let pd_f_on = -1
let pd_0_on = -1
meas tran pu_f_on when v(gpu_f)=$&pu_level fall=1 from=3.5n
meas tran pu_0_on when v(gpu0)=$&pu_level fall=1 from=3.5n
meas tran pd_f_off when v(gpd_f)=$&pd_level fall=1 from=3.5n
meas tran pd_0_off when v(gpd0)=$&pd_level fall=1 from=3.5n
meas tran pu_f_off when v(gpu_f)=$&pu_level rise=1 from=6n
meas tran pu_0_off when v(gpu0)=$&pu_level rise=1 from=6n
meas tran pd_f_on when v(gpd_f)=$&pd_level rise=1 from=6n
meas tran pd_0_on when v(gpd0)=$&pd_level rise=1 from=6n
let gates = vector(8)
let gates[0] = pu_f_on
let gates[1] = pu_0_on
let gates[2] = pd_f_off
let gates[3] = pd_0_off
let gates[4] = pu_f_off
let gates[5] = pu_0_off
let gates[6] = pd_f_on
let gates[7] = pd_0_on
if vecmin(gates) lt 0
  let failures = failures + 1
end
let overlap_rise_ps = (vecmax(gates[2,3]) - vecmin(gates[0,1])) * 1e12
let overlap_fall_ps = (vecmax(gates[4,5]) - vecmin(gates[6,7])) * 1e12
let overlap_ps = vecmax(overlap_rise_ps)
if overlap_fall_ps gt overlap_ps
  let overlap_ps = overlap_fall_ps
end
if overlap_ps lt 0
  let overlap_ps = 0
end

* Delays from data at half the supply to the pad at its midpoint, for each of
* the 8 rising and 8 falling edges of the pattern. The spread over the pattern
* shows any delay that depends on the bits before an edge.
let middle = (low + high) / 2
let half = vsupply / 2
let edges = 8
let delays_rise = vector(edges)
let delays_fall = vector(edges)
let k = 1
while k le edges
  let data_at = -1
  let pad_at = -1
  meas tran data_at when v(data)=$&half rise=$&k from=2n
  meas tran pad_at when v(pad)=$&middle rise=$&k from=2n
  if (data_at lt 0) | (pad_at lt 0) | (pad_at lt data_at)
    let failures = failures + 1
  end
  let delays_rise[k - 1] = (pad_at - data_at) * 1e12
  let data_at = -1
  let pad_at = -1
  meas tran data_at when v(data)=$&half fall=$&k from=2n
  meas tran pad_at when v(pad)=$&middle fall=$&k from=2n
  if (data_at lt 0) | (pad_at lt 0) | (pad_at lt data_at)
    let failures = failures + 1
  end
  let delays_fall[k - 1] = (pad_at - data_at) * 1e12
  let k = k + 1
end
let pad_delay_rise_ps = mean(delays_rise)
let pad_delay_fall_ps = mean(delays_fall)
let pad_delay_difference_ps = pad_delay_rise_ps - pad_delay_fall_ps
let spread_rise_ps = vecmax(delays_rise) - vecmin(delays_rise)
let spread_fall_ps = vecmax(delays_fall) - vecmin(delays_fall)
let pad_delay_spread_ps = spread_rise_ps
if spread_fall_ps gt pad_delay_spread_ps
  let pad_delay_spread_ps = spread_fall_ps
end

* supply currents over the 52 bits, 1 ns to 33.5 ns
let predriver = -1
let stage = -1
meas tran predriver avg i(vdd) from=1n to=33.5n
meas tran stage avg i(vddq) from=1n to=33.5n
if (predriver eq -1) | (stage eq -1)
  let failures = failures + 1
end
let predriver_current_ma = -predriver * 1e3
let output_stage_current_ma = -stage * 1e3
let predriver_energy_pj_per_bit = predriver_current_ma * 1e-3 * vsupply * 625e-12 * 1e12

if failures gt 0
  echo "error: $&failures measurement groups failed"
else
  let k = 0
  while k lt edges
    let rise_at = delays_rise[k]
    let fall_at = delays_fall[k]
    echo "edge $&k, delay rise $&rise_at ps, fall $&fall_at ps"
    let k = k + 1
  end
  echo "pad_low_v = $&low"
  echo "pad_high_v = $&high"
  echo "pad_edge_rise_ps = $&pad_edge_rise_ps"
  echo "pad_edge_fall_ps = $&pad_edge_fall_ps"
  echo "overlap_rise_ps = $&overlap_rise_ps"
  echo "overlap_fall_ps = $&overlap_fall_ps"
  echo "overlap_ps = $&overlap_ps"
  echo "pad_delay_rise_ps = $&pad_delay_rise_ps"
  echo "pad_delay_fall_ps = $&pad_delay_fall_ps"
  echo "pad_delay_difference_ps = $&pad_delay_difference_ps"
  echo "pad_delay_spread_ps = $&pad_delay_spread_ps"
  echo "predriver_current_ma = $&predriver_current_ma"
  echo "output_stage_current_ma = $&output_stage_current_ma"
  echo "predriver_energy_pj_per_bit = $&predriver_energy_pj_per_bit"
end
.endc
.end
