* Slicer offset trim, resolve time and aperture

.include ../spice/slicer.sp

.param vcm={0.75*vdd}

* supply
vdd vdd 0 {vdd}

* data at the pad, 45 ohm termination in parallel with the 45 ohm line, 200 fF pad
* vstep is the data edge, vdiff the static difference that the searches move
vcm cm 0 {vcm}
vdiff cmd cm dc 0
vstep src cmd pulse(0 0 10n 10p 10p 5n 10n)
rsrc src in 22.5
cpad in 0 200f

* vref from a ladder tap with its decoupling capacitor
vvref vref_src 0 {vcm}
rvref vref_src vref 22.5
cvref vref 0 200f

* strobe, 800 MHz, 50 ps edges through the delay line's output resistance
vclk clk_src 0 pulse(0 {vdd} 0.6n 50p 50p 575p 1.25n)
rclk clk_src clk 200

* select and trim code, pad selected at the middle code
vsel sel 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 {vdd}

* device under test, loaded by a deserializer input on outp
xdut in vref clk sel trim0 trim1 trim2 trim3 trim4 trim5 outp outn vdd 0 slicer
xload1 outp 0 vdd loadinv
xload2 outn 0 vdd loadinv

.subckt loadinv a vss vdd
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends loadinv

.control
set num_threads=1
let ok = 1

* Clock edges are at 0.625 ns and 1.875 ns (50 %). The decision of the second
* edge is read from the latch nodes 325 ps after it, where its sign is already
* set even when the input is microvolts from the threshold. Scalars leave each
* run's plot through a variable, so that the plot can be destroyed.
let tedge = 1.875e-9

* threshold at each trim code through the pad, bisection on the static difference in - vref
* Each code's search starts from a window about the last code's threshold, and falls back to
* the whole span when the window does not hold the threshold. A 2 ps step halves the sweep's cost,
* and at typical it moved the thresholds by at most 0.01 mV and the largest step by 0.015 mV.
let vdd_level = @vtrim5[dc]
let threshold = vector(64)
let code = 0
while code lt 64
  let rest = code
  let k = 0
  while k lt 6
    let level = (rest - 2*floor(rest/2))*vdd_level
    alter vtrim$&k dc = $&level
    let rest = floor(rest/2)
    let k = k + 1
  end
  let lo = -100m
  let hi = 100m
  let count = 19
  if code gt 0
    let lo = threshold[code-1] - 0.5m
    let hi = threshold[code-1] + 2.5m
    let count = 7
    alter vdiff dc = $&lo
    tran 2p 2.2n
    let d = v(xdut.xp)[length(time)-1] - v(xdut.xn)[length(time)-1]
    set value = "$&d"
    destroy all
    let held = 1
    if $value gt 0
      let held = 0
    end
    alter vdiff dc = $&hi
    tran 2p 2.2n
    let d = v(xdut.xp)[length(time)-1] - v(xdut.xn)[length(time)-1]
    set value = "$&d"
    destroy all
    if $value le 0
      let held = 0
    end
    if held = 0
      let lo = -100m
      let hi = 100m
      let count = 19
    end
  end
  let n = 0
  while n lt count
    let mid = (lo + hi)/2
    alter vdiff dc = $&mid
    tran 2p 2.2n
    let d = v(xdut.xp)[length(time)-1] - v(xdut.xn)[length(time)-1]
    set value = "$&d"
    destroy all
    if $value gt 0
      let hi = mid
    else
      let lo = mid
    end
    let n = n + 1
  end
  if hi ge 99m
    echo "error: no threshold below 100 mV at trim code $&code"
    let ok = 0
  end
  if lo le -99m
    echo "error: no threshold above -100 mV at trim code $&code"
    let ok = 0
  end
  let threshold[code] = (lo + hi)/2
  let code = code + 1
end
let step_max = threshold[1] - threshold[0]
let step_min = step_max
let code = 1
while code lt 63
  let step = threshold[code+1] - threshold[code]
  if step gt step_max
    let step_max = step
  end
  if step lt step_min
    let step_min = step
  end
  let code = code + 1
end

* landing of the logic's search, both inputs at Vref through the select
* From the middle code the search steps toward balance while the decision stays, and lands on
* the first code that flips it.
alter vdiff dc = 0
alter vsel dc = $&vdd_level
let code = 32
let first = -1
let landed = -1
let n = 0
while n lt 33
  let rest = code
  let k = 0
  while k lt 6
    let level = (rest - 2*floor(rest/2))*vdd_level
    alter vtrim$&k dc = $&level
    let rest = floor(rest/2)
    let k = k + 1
  end
  tran 2p 2.2n
  let d = v(xdut.xp)[length(time)-1] - v(xdut.xn)[length(time)-1]
  set value = "$&d"
  destroy all
  let decision = 0
  if $value gt 0
    let decision = 1
  end
  if first lt 0
    let first = decision
  end
  if decision ne first
    let landed = code
    let n = 33
  else
    let code = code + 2*first - 1
    if code lt 0
      let n = 33
    end
    if code gt 63
      let n = 33
    end
  end
  let n = n + 1
end
alter vsel dc = 0
if landed lt 0
  echo "error: the select search ran out of trim codes"
  let ok = 0
  let landed = 32
end
let rest = landed
let k = 0
while k lt 6
  let level = (rest - 2*floor(rest/2))*vdd_level
  alter vtrim$&k dc = $&level
  let rest = floor(rest/2)
  let k = k + 1
end
let offset = threshold[landed]
let residual = abs(offset)
alter vdiff dc = $&offset

* resolve time, 5 mV below the threshold at the first edge and 5 mV above at
* the second, then the reverse
alter @vstep[pulse] = [ -5m 5m 1.0e-9 50p 50p 5n 10n ]
tran 1p 2.6n
let trise = -1
meas tran trise when v(outp)={vdd/2} rise=1 from=1.875n
set value = "$&trise"
destroy all
let rise_ps = ($value - tedge)*1e12
if $value lt 0
  echo "error: outp did not rise for +5 mV"
  let ok = 0
end
alter @vstep[pulse] = [ 5m -5m 1.0e-9 50p 50p 5n 10n ]
tran 1p 2.6n
let tfall = -1
meas tran tfall when v(outp)={vdd/2} fall=1 from=1.875n
set value = "$&tfall"
destroy all
let fall_ps = ($value - tedge)*1e12
if $value lt 0
  echo "error: outp did not fall for -5 mV"
  let ok = 0
end
let resolve = rise_ps
if fall_ps gt rise_ps
  let resolve = fall_ps
end
echo "resolve_rise_ps_5mv = $&rise_ps"
echo "resolve_fall_ps_5mv = $&fall_ps"

* aperture, a 20 mV step across the threshold moved in time
* The decision flips where a share b/(a+b) of the sampling weight lies before
* the step, so steps from -18 to +2 mV and from -2 to +18 mV about the offset
* give the 10 % and 90 % instants of the sampling function.
let share = vector(2)
let below = vector(2)
let below[0] = 18m
let below[1] = 2m
let k = 0
while k lt 2
  let va = 0 - below[k]
  let vb = 20m - below[k]
  let tlo = tedge - 250p
  let thi = tedge + 250p
  alter @vstep[pulse] = [ $&va $&vb $&tlo 10p 10p 5n 10n ]
  tran 1p 2.2n
  let d = v(xdut.xp)[length(time)-1] - v(xdut.xn)[length(time)-1]
  set value = "$&d"
  destroy all
  if $value le 0
    echo "error: an early step was not seen in the aperture search"
    let ok = 0
  end
  alter @vstep[pulse] = [ $&va $&vb $&thi 10p 10p 5n 10n ]
  tran 1p 2.2n
  let d = v(xdut.xp)[length(time)-1] - v(xdut.xn)[length(time)-1]
  set value = "$&d"
  destroy all
  if $value ge 0
    echo "error: a late step was seen in the aperture search"
    let ok = 0
  end
  let n = 0
  while n lt 12
    let tmid = (tlo + thi)/2
    alter @vstep[pulse] = [ $&va $&vb $&tmid 10p 10p 5n 10n ]
    tran 1p 2.2n
    let d = v(xdut.xp)[length(time)-1] - v(xdut.xn)[length(time)-1]
    set value = "$&d"
    destroy all
    if $value gt 0
      let tlo = tmid
    else
      let thi = tmid
    end
    let n = n + 1
  end
  let share[k] = (tlo + thi)/2
  let k = k + 1
end
let aperture = (share[1] - share[0])*1e12
let t10 = (share[0] - tedge)*1e12
let t90 = (share[1] - tedge)*1e12
echo "aperture_start_ps = $&t10"
echo "aperture_end_ps = $&t90"

* figures, printed only when every search and measure held
if ok = 1
  let offset_mv = offset*1e3
  let residual_mv = residual*1e3
  let low_mv = threshold[0]*1e3
  let middle_mv = threshold[32]*1e3
  let high_mv = threshold[63]*1e3
  let step_max_mv = step_max*1e3
  let step_min_mv = step_min*1e3
  echo "resolve_ps_5mv = $&resolve"
  echo "aperture_ps = $&aperture"
  echo "offset_mv = $&offset_mv"
  echo "trim_low_mv = $&low_mv"
  echo "trim_middle_mv = $&middle_mv"
  echo "trim_high_mv = $&high_mv"
  echo "trim_step_max_mv = $&step_max_mv"
  echo "trim_step_min_mv = $&step_min_mv"
  echo "trim_code = $&landed"
  echo "trim_residual_mv = $&residual_mv"
else
  echo "error: slicer bench failed, no figures printed"
end
.endc

.end
