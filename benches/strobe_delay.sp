* Strobe delay, every code settled

.include ../spice/strobe_receiver.sp
.include ../spice/strobe_delay.sp

.param period=1.25n edge=80p swing=0.2 cm=1.4
.param hold={4*period} code_edge=40p reset_edge=40p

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

* code counter, one code every four strobe periods
* Code n is applied at n times hold, and each bit is a square wave of the counter.
vcode0 code0 vss pulse(0 {vdd} {hold} {code_edge} {code_edge} {hold-code_edge} {2*hold})
vcode1 code1 vss pulse(0 {vdd} {2*hold} {code_edge} {code_edge} {2*hold-code_edge} {4*hold})
vcode2 code2 vss pulse(0 {vdd} {4*hold} {code_edge} {code_edge} {4*hold-code_edge} {8*hold})
vcode3 code3 vss pulse(0 {vdd} {8*hold} {code_edge} {code_edge} {8*hold-code_edge} {16*hold})
vcode4 code4 vss pulse(0 {vdd} {16*hold} {code_edge} {code_edge} {16*hold-code_edge} {32*hold})
vcode5 code5 vss pulse(0 {vdd} {32*hold} {code_edge} {code_edge} {32*hold-code_edge} {64*hold})
vcode6 code6 vss pulse(0 {vdd} {64*hold} {code_edge} {code_edge} {64*hold-code_edge} {128*hold})
vcode7 code7 vss pulse(0 {vdd} {128*hold} {code_edge} {code_edge} {128*hold-code_edge} {256*hold})
bvalue value vss v=u(v(code0)-vdd/2) + 2*u(v(code1)-vdd/2) + 4*u(v(code2)-vdd/2) + 8*u(v(code3)-vdd/2)
+ + 16*u(v(code4)-vdd/2) + 32*u(v(code5)-vdd/2) + 64*u(v(code6)-vdd/2) + 128*u(v(code7)-vdd/2)

* reset, as the logic loads a code
* High from a quarter period before each code change to one period after it, so every code is
* loaded under reset and measured with the register holding.
vreset reset vss pulse({vdd} 0 {period} {reset_edge} {reset_edge} {hold-1.25*period-reset_edge} {hold})

.control
set num_threads=1
option noinit
option klu
* trtol 1 keeps a fine step within 1 ps, where the default of 7 moved one by 6 ps at typical.
option trtol=1
let codes = 256
let period = 1.25e-9
let hold = 4 * period
let stop = codes * hold + period
* keep only the measured nodes, because every node of a microsecond run takes gigabytes
save vdd inp inn strobe_t strobe_c out value
tran 20p $&stop

* vdd is the supply node here, so its first point gives the level
let half = vdd[0] / 2
let vdiff = v(inp) - v(inn)
let failures = 0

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

* read each code on the rising edges of its last two periods
* The edge read is the first one three periods after the code was applied, and the one before
* it, with the register already holding, shows that the code had settled. Each search starts a
* quarter period clear of any edge, because meas misses a crossing within one time step of td.
* Intervals are measured with trig and targ, because a meas result keeps seven digits, which is
* only 1 ps of an absolute time past 1 us. The falling edge and the high time are those of the
* pulse before the edge read, because the falling edge after it can meet the next load.
let delay_rise = vector(codes)
let delay_fall = vector(codes)
let high_width = vector(codes)
let low_width = vector(codes)
let missing_codes = 0
let settle = 0
let code = 0
while code < codes
  let applied = code * hold
  let window = applied + 3 * period
  let rise = -1
  let search = window - period / 4
  meas tran rise when v(out)=half rise=1 td=$&search
  if rise > 0 and rise < window
    let search = rise + period / 4
    let rise = -1
    meas tran rise when v(out)=half rise=1 td=$&search
  end
  if rise < 0
    let failures = failures + 1
    break
  end
  let at_rise = rise - period / 4
  let at_early = rise - 1.25 * period
  let at_low = rise - 0.75 * period
  let rise_delay = -1
  let fall_delay = -1
  let early_period = -1
  let high = -1
  let low = -1
  meas tran rise_delay trig vdiff val=0 rise=1 td=$&at_early targ v(out) val=$&half rise=1 td=$&at_rise
  meas tran fall_delay trig vdiff val=0 fall=1 td=$&at_early targ v(out) val=$&half fall=1 td=$&at_low
  meas tran early_period trig v(out) val=$&half rise=1 td=$&at_early targ v(out) val=$&half rise=1 td=$&at_rise
  meas tran high trig v(out) val=$&half rise=1 td=$&at_early targ v(out) val=$&half fall=1 td=$&at_low
  meas tran low trig v(out) val=$&half fall=1 td=$&at_low targ v(out) val=$&half rise=1 td=$&at_rise
  if early_period < 0 or high < 0 or low < 0 or rise_delay < -0.5 or fall_delay < -0.5
    let failures = failures + 1
    break
  end
  let code_now = -1
  meas tran code_now find v(value) at=$&rise
  if rise >= applied + hold or abs(code_now - code) > 0.5
    let missing_codes = missing_codes + 1
  end
  let high_width[code] = high
  let low_width[code] = low
  let settle_change = abs(early_period - period)
  if settle_change > settle
    let settle = settle_change
  end

  * unwrap the rising delay against the code before, and the falling delay against the rising one
  let raw_rise = rise_delay - period * floor(rise_delay / period)
  let raw_rise = raw_rise + period * floor((previous - raw_rise) / period + 0.5)
  let raw_fall = fall_delay - period * floor(fall_delay / period)
  let raw_fall = raw_fall + period * floor((raw_rise - raw_fall) / period + 0.5)
  let delay_rise[code] = raw_rise
  let delay_fall[code] = raw_fall
  let previous = raw_rise
  let code = code + 1
end
let missing_codes = missing_codes + codes - code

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
let code = 0
while code < codes
  if high_width[code] < period / 4
    let runts = runts + 1
  end
  if low_width[code] < period / 4
    let runts = runts + 1
  end
  let code = code + 1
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
let settle_change_ps = settle * 1e12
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
echo "settle_change_ps = $&settle_change_ps"
rusage everything
.endc

.end
