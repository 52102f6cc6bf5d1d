* Vref DAC levels, steps, settling and slicer kickback

.include ../spice/vref_dac.sp
.include ../spice/slicer.sp

* supply
vdd vdd 0 {vdd}

* code bits from the register file, 100 ohm drivers with 100 ps edges
vcode0 c0s 0 dc 0 pwl(0 0 1 0)
vcode1 c1s 0 dc 0 pwl(0 0 1 0)
vcode2 c2s 0 dc 0 pwl(0 0 1 0)
vcode3 c3s 0 dc 0 pwl(0 0 1 0)
vcode4 c4s 0 dc 0 pwl(0 0 1 0)
vcode5 c5s 0 dc 0 pwl(0 0 1 0)
rcode0 c0s code0 100
rcode1 c1s code1 100
rcode2 c2s code2 100
rcode3 c3s code3 100
rcode4 c4s code4 100
rcode5 c5s code5 100

xdut code0 code1 code2 code3 code4 code5 vref vdd 0 vref_dac

* data at the pad, a 1100 pattern across the eye, 45 ohm parallel 45 ohm and 200 fF
vdata dsrc 0 pulse({0.75*vdd-0.2} {0.75*vdd+0.2} 0.3n 80p 80p 1.17n 2.5n)
rdata dsrc dq 22.5
cpad dq 0 200f

* even and odd strobes, 800 MHz, 50 ps edges through 200 ohm
vclkt ckts 0 pulse(0 {vdd} 0.6n 50p 50p 575p 1.25n)
vclkc ckcs 0 pulse({vdd} 0 0.6n 50p 50p 575p 1.25n)
rclkt ckts clk_t 200
rclkc ckcs clk_c 200

* both slicers on vref, each output loaded by a flip-flop input
xeven dq vref clk_t 0 0 0 0 0 0 vdd even even_n vdd 0 slicer
xodd dq vref clk_c 0 0 0 0 0 0 vdd odd odd_n vdd 0 slicer
xload1 even 0 vdd loadinv
xload2 odd 0 vdd loadinv

.subckt loadinv a vss vdd
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends loadinv

.control
set num_threads=1
let ok = 1
let vsup = @vdd[dc]

* level at every code
let level = vector(64)
let code = 0
while code lt 64
  let bits = code
  foreach b 0 1 2 3 4 5
    let bit = bits - 2*floor(bits/2)
    let bits = floor(bits/2)
    let volts = bit*vsup
    alter vcode$b dc = $&volts
  end
  op
  let v_mv = v(vref)*1e3
  set value = "$&v_mv"
  destroy all
  let level[code] = $value
  echo "vref_mv_code$&code = $value"
  let code = code + 1
end

* steps
let step = level[1,63] - level[0,62]
let max_step = vecmax(step)
let min_step = vecmin(step)
echo "max_step_mv = $&max_step"
echo "min_step_mv = $&min_step"
let full_scale = level[63] - level[0]
echo "full_scale_mv = $&full_scale"

* kickback at mid code, both slicers clocked
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
alter vcode5 dc = $&vsup
alter @vcode5[pwl] = [ 0 $&vsup 1 $&vsup ]
op
let v_dc = v(vref)
set dc_value = "$&v_dc"
destroy all
tran 2p 30n
let vmax = -1
let vmin = -1
meas tran vmax max v(vref) from=10n to=30n
meas tran vmin min v(vref) from=10n to=30n
let swing = 0
meas tran swing pp v(even) from=10n to=30n
set up = "$&vmax"
set down = "$&vmin"
set toggled = "$&swing"
destroy all
if $up lt 0
  echo "error: vref maximum not measured"
  let ok = 0
end
if $down lt 0
  echo "error: vref minimum not measured"
  let ok = 0
end
if $toggled lt 1
  echo "error: the even slicer did not toggle with the data"
  let ok = 0
end
let kick_up = ($up - $dc_value)*1e3
let kick_down = ($dc_value - $down)*1e3
let kickback = kick_up
if kick_down gt kick_up
  let kickback = kick_down
end

* one-code steps with both slicers clocked
* Each run holds code "from" for 80 ns and then steps. Vref must stay within half a step of
* the new code's dc level, kick of every clock edge included.
let half_step = min_step/2000
set half_step = "$&half_step"
let settle_worst = 0
let from_codes = vector(3)
let to_codes = vector(3)
let from_codes[1] = 31
let to_codes[0] = 1
let to_codes[1] = 32
let from_codes[2] = 32
let to_codes[2] = 31
let pair = 0
while pair lt 3
  let from_code = from_codes[pair]
  let to_code = to_codes[pair]
  let final = level[to_code]/1000
  set from_code = "$&from_code"
  set to_code = "$&to_code"
  set final_value = "$&final"
  let run = pair + 1
  echo "settling run $&run: code $from_code to $to_code"
  foreach b 0 1 2 3 4 5
    let from_bit = floor($from_code/2^$b) - 2*floor($from_code/2^($b+1))
    let to_bit = floor($to_code/2^$b) - 2*floor($to_code/2^($b+1))
    let from_v = from_bit*vsup
    let to_v = to_bit*vsup
    set from_v$b = "$&from_v"
    set to_v$b = "$&to_v"
  end
  alter @vcode0[pwl] = [ 0 $from_v0 80n $from_v0 80.1n $to_v0 200n $to_v0 ]
  alter @vcode1[pwl] = [ 0 $from_v1 80n $from_v1 80.1n $to_v1 200n $to_v1 ]
  alter @vcode2[pwl] = [ 0 $from_v2 80n $from_v2 80.1n $to_v2 200n $to_v2 ]
  alter @vcode3[pwl] = [ 0 $from_v3 80n $from_v3 80.1n $to_v3 200n $to_v3 ]
  alter @vcode4[pwl] = [ 0 $from_v4 80n $from_v4 80.1n $to_v4 200n $to_v4 ]
  alter @vcode5[pwl] = [ 0 $from_v5 80n $from_v5 80.1n $to_v5 200n $to_v5 ]
  tran 10p 200n
  let settled = -1
  meas tran settled avg v(vref) from=160e-9 to=200e-9
  set settled_value = "$&settled"
  let outside = (abs(v(vref) - $final_value) gt $half_step)*(time gt 80e-9)
  let index = outside*vector(length(time))
  let last = vecmax(index)
  let settle_ns = (time[last] - 80e-9)*1e9
  let residual_mv = 1e3*($settled_value - $final_value)
  set last_value = "$&last"
  set settle_value = "$&settle_ns"
  set residual_value = "$&residual_mv"
  destroy all
  if $settled_value lt 0
    echo "error: level after the step not measured"
    let ok = 0
  end
  if $last_value = 0
    echo "error: vref never left the half-step band after the step"
    let ok = 0
  end
  echo "settle_ns_run$&run = $settle_value"
  echo "residual_mv_run$&run = $residual_value"
  if $settle_value gt settle_worst
    let settle_worst = $settle_value
  end
  let pair = pair + 1
end

* figures
if ok = 1
  echo "kickback_mv = $&kickback"
  echo "settle_ns = $&settle_worst"
else
  echo "error: a kickback or settling run failed, no figure printed"
end
.endc

.end
