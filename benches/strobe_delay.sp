* Strobe delay, every code

.include ../spice/strobe_receiver.sp
.include ../spice/strobe_delay.sp

.param period=1.25n edge=80p swing=0.2 cm=1.4
.param release=6.1n

vdd vdd 0 {vdd}
vss vss 0 0

* strobe pair through the pads' 45 ohm and 200 fF, 200 mV differential peak to peak
vp sp vss pulse({cm-swing/4} {cm+swing/4} 200p {edge} {edge} {period/2-edge} {period})
vn sn vss pulse({cm+swing/4} {cm-swing/4} 200p {edge} {edge} {period/2-edge} {period})
rp sp inp 45
rn sn inn 45
cpadp inp vss 200f
cpadn inn vss 200f

xrcv inp inn vdd strobe vdd vss strobe_receiver
xdly strobe code0 code1 code2 code3 code4 code5 code6 code7 out_t out_c vdd vss strobe_delay

* even slicer clock and deserializer on out_t, odd slicer clock and deserializer on out_c
cslicer_t out_t vss 25f
cdeser_t out_t vss 20f
cslicer_c out_c vss 25f
cdeser_c out_c vss 20f

* code counter, one step after every rising edge of out_t from the release on
* Counting on the line's own output keeps each code change half a period clear of the
* register pulse, which follows the falling edge, so every code holds for one strobe period.
vrelease hold vss pwl(0 {vdd} {release} {vdd} {release+10p} 0)
vone one vss {vdd}
aclock [out_t hold one] [clock reset high] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
abit0 high clock null reset count0 countb0 toggle
abit1 high countb0 null reset count1 countb1 toggle
abit2 high countb1 null reset count2 countb2 toggle
abit3 high countb2 null reset count3 countb3 toggle
abit4 high countb3 null reset count4 countb4 toggle
abit5 high countb4 null reset count5 countb5 toggle
abit6 high countb5 null reset count6 countb6 toggle
abit7 high countb6 null reset count7 countb7 toggle
.model toggle d_tff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
acode [count0 count1 count2 count3 count4 count5 count6 count7]
+ [code0 code1 code2 code3 code4 code5 code6 code7] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
bvalue value vss v=u(v(code0)-vdd/2) + 2*u(v(code1)-vdd/2) + 4*u(v(code2)-vdd/2) + 8*u(v(code3)-vdd/2)
+ + 16*u(v(code4)-vdd/2) + 32*u(v(code5)-vdd/2) + 64*u(v(code6)-vdd/2) + 128*u(v(code7)-vdd/2)

.control
set num_threads=1
option noinit
let codes = 256
let period = 1.25e-9
let release = 6.1e-9
let stop = release + (codes + 6.5) * period
tran 20p $&stop

let half = vdd/2
let vdiff = v(inp) - v(inn)
let failures = 0

* input crossings, periodic after the first few cycles
let in_rise = -1
let in_fall = -1
meas tran in_rise when vdiff=0 rise=3
meas tran in_fall when vdiff=0 fall=3
if in_rise < 0 or in_fall < 0
  let failures = failures + 1
end

* code 0 before the release: one rising and one falling edge, taken absolutely
let before = release - period
let first_rise = -1
let first_fall = -1
meas tran first_rise when v(out_t)=half rise=1 td=$&before
meas tran first_fall when v(out_t)=half fall=1 td=$&before
if first_rise < 0 or first_fall < 0
  let failures = failures + 1
end
let start_rise = first_rise - in_rise - period * floor((first_rise - in_rise) / period)
let start_fall = first_fall - in_fall - period * floor((first_fall - in_fall) / period)

* every out_t edge from the release on: the code read just before a rising edge holds
* for that edge and the next falling edge
let delay_rise = vector(codes)
let delay_fall = vector(codes)
let seen = 0 * vector(codes)
let high_width = vector(codes)
let low_width = vector(codes)
let last_fall = release
let previous_rise = start_rise
let previous_fall = start_fall
let count = 0
while count < codes
  let rise = -1
  let fall = -1
  let code_now = -1
  meas tran rise when v(out_t)=half rise=1 td=$&last_fall
  meas tran fall when v(out_t)=half fall=1 td=$&rise
  let probe = rise - 100e-12
  meas tran code_now find v(value) at=$&probe
  if rise < 0 or fall < 0 or code_now < 0
    let failures = failures + 1
    break
  end
  let code = code_now
  let seen[code] = seen[code] + 1
  let low_width[count] = rise - last_fall
  let high_width[count] = fall - rise

  * delay modulo the period, unwrapped against the previous code
  let raw_rise = rise - in_rise - period * floor((rise - in_rise) / period)
  let raw_fall = fall - in_fall - period * floor((fall - in_fall) / period)
  let raw_rise = raw_rise + period * floor((previous_rise - raw_rise) / period + 0.5)
  let raw_fall = raw_fall + period * floor((previous_fall - raw_fall) / period + 0.5)
  let delay_rise[code] = raw_rise
  let delay_fall[code] = raw_fall
  let previous_rise = raw_rise
  let previous_fall = raw_fall
  let last_fall = fall
  let count = count + 1
end

* every code exactly once
let code = 0
while code < codes
  if seen[code] ne 1
    let failures = failures + 1
  end
  let code = code + 1
end

* table, steps, rise and fall
let delay = (delay_rise + delay_fall) / 2
let max_step = 0
let monotonic = 1
let worst_rise_fall = 0
let code = 0
while code < codes
  let value_ps = delay[code] * 1e12
  echo "delay_ps_code$&code = $&value_ps"
  let difference = abs(delay_rise[code] - delay_fall[code])
  if difference > worst_rise_fall
    let worst_rise_fall = difference
  end
  if code > 0
    let step_rise = delay_rise[code] - delay_rise[code - 1]
    let step_fall = delay_fall[code] - delay_fall[code - 1]
    if step_rise < 0 or step_fall < 0
      let monotonic = 0
    end
    if abs(step_rise) > max_step
      let max_step = abs(step_rise)
    end
    if abs(step_fall) > max_step
      let max_step = abs(step_fall)
    end
  end
  let code = code + 1
end

* pulses around every code change; a runt is under a quarter period
let min_pulse = vecmin(high_width)
if vecmin(low_width) < min_pulse
  let min_pulse = vecmin(low_width)
end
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

* out_c against out_t at the last code
let skew_t = -1
let skew_c = -1
let after = stop - period
meas tran skew_t when v(out_t)=half rise=1 td=$&after
meas tran skew_c when v(out_c)=half fall=1 td=$&after
if skew_t < 0 or skew_c < 0
  let failures = failures + 1
end
let complement_skew_ps = (skew_c - skew_t) * 1e12

let range_ps = (delay[codes - 1] - delay[0]) * 1e12
let max_step_ps = max_step * 1e12
let rise_fall_difference_ps = worst_rise_fall * 1e12
let min_pulse_ps = min_pulse * 1e12
echo "measure_failures = $&failures"
echo "range_ps = $&range_ps"
echo "max_step_ps = $&max_step_ps"
echo "monotonic = $&monotonic"
echo "rise_fall_difference_ps = $&rise_fall_difference_ps"
echo "runt_pulses = $&runts"
echo "min_pulse_ps = $&min_pulse_ps"
echo "complement_skew_ps = $&complement_skew_ps"
.endc

.end
