* Strobe receiver, duty and delay

.include ../spice/strobe_receiver.sp

.param period=1.25n edge=80p
.param small=0.1 large=0.4

vdd vdd 0 {vdd}
vss vss 0 0
ven en vss {vdd}
voff off vss 0

* drive each case through the pads' 45 ohm source and 200 fF
.subckt strobe_receiver_case inp inn en out vdd vss cm=1.4 swing=0.1
vp sp vss pulse({cm-swing/4} {cm+swing/4} 200p {edge} {edge} {period/2-edge} {period})
vn sn vss pulse({cm+swing/4} {cm-swing/4} 200p {edge} {edge} {period/2-edge} {period})
rp sp inp 45
rn sn inn 45
cpadp inp vss 200f
cpadn inn vss 200f
xdut inp inn en out vdd vss strobe_receiver
* first delay-line inverter
cload out vss 4f
.ends strobe_receiver_case

* cases: differential swing peak to peak at the receiver, common mode
x1 inp1 inn1 en out1 vdd vss strobe_receiver_case cm=1.3 swing={small}
x2 inp2 inn2 en out2 vdd vss strobe_receiver_case cm=1.5 swing={small}
x3 inp3 inn3 en out3 vdd vss strobe_receiver_case cm=1.3 swing={large}
x4 inp4 inn4 en out4 vdd vss strobe_receiver_case cm=1.5 swing={large}

* disabled, large swing, on its own supply to meter its current
vdd_off vdd_off 0 {vdd}
x5 inp5 inn5 off out5 vdd_off vss strobe_receiver_case cm=1.5 swing={large}

* input capacitance at 800 MHz
vacp acp vss dc 1.4 ac 1
vacn acn vss dc 1.4
xac acp acn en acout vdd vss strobe_receiver
cacload acout vss 4f

.control
set num_threads=1
option noinit
tran 1p 8n
let half = vdd/2
let worst_duty = 0
let worst_delay = 0
let least_delay = 1
let failures = 0

* measure edges 4 and 5 of every case, after the bias has settled
foreach case 1 2 3 4
  let vdiff = v(inp$case) - v(inn$case)
  let tin_rise = -1
  let tin_fall = -1
  let tout_rise = -1
  let tout_fall = -1
  meas tran tin_rise when vdiff=0 rise=4
  meas tran tin_fall when vdiff=0 fall=4
  meas tran tout_rise when v(out$case)=half rise=1 td=$&tin_rise
  meas tran tout_fall when v(out$case)=half fall=1 td=$&tin_fall
  if tin_rise < 0 or tin_fall < 0 or tout_rise < 0 or tout_fall < 0
    let failures = failures + 1
  end
  let rise = tout_rise - tin_rise
  let fall = tout_fall - tin_fall
  let duty = abs(rise - fall)
  echo "case $case: delay rise $&rise fall $&fall"
  if duty gt worst_duty
    let worst_duty = duty
  end
  if rise gt worst_delay
    let worst_delay = rise
  end
  if fall gt worst_delay
    let worst_delay = fall
  end
  if rise lt least_delay
    let least_delay = rise
  end
  if fall lt least_delay
    let least_delay = fall
  end
end

* disabled: supply current after the first edges, and out must stay below a tenth of vdd
let off_current = -1
let off_peak = -1
meas tran off_current avg i(vdd_off) from=2n to=8n
meas tran off_peak max v(out5) from=0.2n to=8n
if off_current = -1 or off_peak = -1
  let failures = failures + 1
end
let disabled_current_ua = abs(off_current) * 1e6
let disabled_out_low = 1
if off_peak > vdd/10
  let disabled_out_low = 0
end

let duty_error_ps = worst_duty * 1e12
let delay_ps = worst_delay * 1e12
let delay_spread_ps = (worst_delay - least_delay) * 1e12
echo "measure_failures = $&failures"
echo "duty_error_ps = $&duty_error_ps"
echo "delay_ps = $&delay_ps"
echo "delay_spread_ps = $&delay_spread_ps"
echo "disabled_current_ua = $&disabled_current_ua"
echo "disabled_out_low = $&disabled_out_low"

* gate load of one pad
ac lin 1 800meg 800meg
let cin = abs(imag(i(vacp))) / (2 * pi * 800e6)
let input_cap_ff = cin * 1e15
echo "input_cap_ff = $&input_cap_ff"
.endc

.end
