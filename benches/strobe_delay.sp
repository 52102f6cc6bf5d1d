* Strobe delay, every code

.include ../spice/strobe_receiver.sp
.include ../spice/strobe_delay.sp

.param period=1.25n edge=80p swing=0.2 cm=1.4
.param release=6.1n

vdd vdd 0 {vdd}
vss vss 0 0
ven en vss {vdd}

* strobe pair through the pads' 45 ohm and 200 fF, 200 mV differential peak to peak
vp sp vss pulse({cm-swing/4} {cm+swing/4} 200p {edge} {edge} {period/2-edge} {period})
vn sn vss pulse({cm+swing/4} {cm-swing/4} 200p {edge} {edge} {period/2-edge} {period})
rp sp inp 45
rn sn inn 45
cpadp inp vss 200f
cpadn inn vss 200f

* both receivers, the c copy with its inputs swapped and loaded by a first tap
xrcv_t inp inn en strobe_t vdd vss strobe_receiver
xrcv_c inn inp en strobe_c vdd vss strobe_receiver
xload_c strobe_c load_c vdd vss strobe_delay_tap

* the t line
xdly strobe_t code0 code1 code2 code3 code4 code5 code6 code7 reset out vdd vss strobe_delay

* slicer clock and deserializer on the output
cslicer out vss 25f
cdeser out vss 20f

* reset, released once the line runs
vreset reset vss pwl(0 {vdd} {release} {vdd} {release+40p} 0)

* code counter, one step after every falling edge of out from the release on
* The register loads on the rising edge, so the counter steps half a period away from it and
* every code is loaded exactly once whatever the delay.
vone one vss {vdd}
aclock [out reset one] [rising hold high] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aflip rising clock flip
.model flip d_inverter(rise_delay=1p fall_delay=1p)
abit0 high clock null hold count0 countb0 toggle
abit1 high countb0 null hold count1 countb1 toggle
abit2 high countb1 null hold count2 countb2 toggle
abit3 high countb2 null hold count3 countb3 toggle
abit4 high countb3 null hold count4 countb4 toggle
abit5 high countb4 null hold count5 countb5 toggle
abit6 high countb5 null hold count6 countb6 toggle
abit7 high countb6 null hold count7 countb7 toggle
.model toggle d_tff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
acode [count0 count1 count2 count3 count4 count5 count6 count7]
+ [code0 code1 code2 code3 code4 code5 code6 code7] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
bvalue value vss v=u(v(code0)-vdd/2) + 2*u(v(code1)-vdd/2) + 4*u(v(code2)-vdd/2) + 8*u(v(code3)-vdd/2)
+ + 16*u(v(code4)-vdd/2) + 32*u(v(code5)-vdd/2) + 64*u(v(code6)-vdd/2) + 128*u(v(code7)-vdd/2)

.control
set num_threads=1
option noinit
option klu
let codes = 256
let period = 1.25e-9
let release = 6.1e-9
let stop = release + (codes + 5) * period
tran 20p $&stop

let half = vdd/2
let vdiff = v(inp) - v(inn)
let failures = 0

* find the input crossings, periodic after the first cycles
let in_rise = -1
let in_fall = -1
meas tran in_rise when vdiff=0 rise=3
meas tran in_fall when vdiff=0 fall=3
if in_rise < 0 or in_fall < 0
  let failures = failures + 1
end

* measure the receiver pair over four cycles
let pair_skew = 0
let cycle = 3
while cycle < 7
  let rise_t = -1
  let rise_c = -1
  meas tran rise_t when v(strobe_t)=half rise=$&cycle
  meas tran rise_c when v(strobe_c)=half rise=$&cycle
  if rise_t < 0 or rise_c < 0
    let failures = failures + 1
    break
  end
  let skew = abs(rise_c - rise_t - period / 2)
  if skew > pair_skew
    let pair_skew = skew
  end
  let cycle = cycle + 1
end

* take the code 0 delay absolutely from the first output edge after the start
let first_in = -1
let first_out = -1
meas tran first_in when vdiff=0 rise=1
meas tran first_out when v(out)=half rise=1
if first_in < 0 or first_out < 0
  let failures = failures + 1
end
let previous = first_out - first_in

* walk every rising edge of out from the release on
* The code read 150 ps before one rising edge is loaded by that edge and sets the next one.
let delay_rise = vector(codes)
let delay_fall = vector(codes)
let seen = 0 * vector(codes)
let high_width = vector(codes)
let low_width = vector(codes)
* start from the last rising edge before the first step, which loads code 0
let last_fall = -1
meas tran last_fall when v(out)=half fall=1 td=$&release
let before = last_fall - period
let rise = -1
meas tran rise when v(out)=half rise=1 td=$&before
if rise < 0 or last_fall < 0 or last_fall < rise
  let failures = failures + 1
end
let code = -1
let count = 0
while count < codes
  let probe = rise - 150e-12
  let code_now = -1
  meas tran code_now find v(value) at=$&probe
  let next_rise = -1
  let next_fall = -1
  meas tran next_rise when v(out)=half rise=1 td=$&last_fall
  meas tran next_fall when v(out)=half fall=1 td=$&next_rise
  if code_now < 0 or next_rise < 0 or next_fall < 0
    let failures = failures + 1
    break
  end
  let code = code_now
  let seen[code] = seen[code] + 1
  let low_width[count] = next_rise - last_fall
  let high_width[count] = next_fall - next_rise

  * unwrap the rising delay against the code before, and the falling delay against the rising one
  let raw_rise = next_rise - in_rise - period * floor((next_rise - in_rise) / period)
  let raw_rise = raw_rise + period * floor((previous - raw_rise) / period + 0.5)
  let raw_fall = next_fall - in_fall - period * floor((next_fall - in_fall) / period)
  let raw_fall = raw_fall + period * floor((raw_rise - raw_fall) / period + 0.5)
  let delay_rise[code] = raw_rise
  let delay_fall[code] = raw_fall
  let previous = raw_rise
  let rise = next_rise
  let last_fall = next_fall
  let count = count + 1
end

* count codes not loaded exactly once
let missing_codes = 0
let code = 0
while code < codes
  if seen[code] ne 1
    let missing_codes = missing_codes + 1
  end
  let code = code + 1
end

* steps of the rising delay
let max_step = 0
let min_step = 1
let monotonic = 1
let worst_rise_fall = 0
let code = 0
while code < codes
  let value_ps = delay_rise[code] * 1e12
  echo "delay_ps_code$&code = $&value_ps"
  let difference = abs(delay_rise[code] - delay_fall[code])
  if difference > worst_rise_fall
    let worst_rise_fall = difference
  end
  if code > 0
    let step = delay_rise[code] - delay_rise[code - 1]
    if step <= 0
      let monotonic = 0
    end
    if abs(step) > max_step
      let max_step = abs(step)
    end
    if step < min_step
      let min_step = step
    end
  end
  let code = code + 1
end

* count runts, pulses under a quarter period
let runts = 0
let count = 0
while count < codes
  if high_width[count] < period / 4
    let runts = runts + 1
  end
  if low_width[count] < period / 4
    let runts = runts + 1
  end
  let count = count + 1
end
let min_pulse = vecmin(high_width)
if vecmin(low_width) < min_pulse
  let min_pulse = vecmin(low_width)
end

let range_ps = (delay_rise[codes - 1] - delay_rise[0]) * 1e12
let max_step_ps = max_step * 1e12
let min_step_ps = min_step * 1e12
let rise_fall_difference_ps = worst_rise_fall * 1e12
let min_pulse_ps = min_pulse * 1e12
let high_min_ps = vecmin(high_width) * 1e12
let high_max_ps = vecmax(high_width) * 1e12
let receiver_pair_skew_ps = pair_skew * 1e12
echo "measure_failures = $&failures"
echo "missing_codes = $&missing_codes"
echo "range_ps = $&range_ps"
echo "max_step_ps = $&max_step_ps"
echo "min_step_ps = $&min_step_ps"
echo "monotonic = $&monotonic"
echo "rise_fall_difference_ps = $&rise_fall_difference_ps"
echo "runt_pulses = $&runts"
echo "min_pulse_ps = $&min_pulse_ps"
echo "high_min_ps = $&high_min_ps"
echo "high_max_ps = $&high_max_ps"
echo "receiver_pair_skew_ps = $&receiver_pair_skew_ps"
rusage everything
.endc

.end
