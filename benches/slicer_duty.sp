* Slicer at a set strobe high time

.param high_time=625p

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
vclk clk_src 0 pulse(0 {vdd} 0.6n 50p 50p {high_time-50p} 1.25n)
rclk clk_src clk 200

* device under test, loaded by a deserializer input on outp
xdut in vref clk 0 0 0 0 0 0 vdd outp outn vdd 0 slicer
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

* offset, bisection on the static difference in - vref
alter @vstep[pulse] = [ 0 0 10n 10p 10p 5n 10n ]
let lo = -30m
let hi = 30m
alter vdiff dc = $&lo
tran 1p 2.2n
let d = v(xdut.xp)[length(time)-1] - v(xdut.xn)[length(time)-1]
set value = "$&d"
destroy all
if $value ge 0
  echo "error: decision high at the low end of the offset search"
  let ok = 0
end
alter vdiff dc = $&hi
tran 1p 2.2n
let d = v(xdut.xp)[length(time)-1] - v(xdut.xn)[length(time)-1]
set value = "$&d"
destroy all
if $value le 0
  echo "error: decision low at the high end of the offset search"
  let ok = 0
end
let n = 0
while n lt 16
  let mid = (lo + hi)/2
  alter vdiff dc = $&mid
  tran 1p 2.2n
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
let offset = (lo + hi)/2
alter vdiff dc = $&offset

* resolve time, 5 mV below the threshold at the first edge and 5 mV above at
* the second, then the reverse
* Each run goes on to the third edge, so the reset after the first decision and the
* hold of the second are read from the same waveform. The clock starts to rise at 1.85 ns.
let shortfall = 0
let imbalance = 0
let held = 0
alter @vstep[pulse] = [ -5m 5m 1.0e-9 50p 50p 5n 10n ]
tran 1p 3.09n
let trise = -1
meas tran trise when v(outp)={vdd/2} rise=1 from=1.875n
set value = "$&trise"
let vsup = v(vdd)[0]
let reset_xn = -1
let reset_xp = -1
let reset_dn = -1
let reset_dp = -1
meas tran reset_xn find v(xdut.xn) at=1.85n
meas tran reset_xp find v(xdut.xp) at=1.85n
meas tran reset_dn find v(xdut.dn) at=1.85n
meas tran reset_dp find v(xdut.dp) at=1.85n
let low_node = vsup
foreach node xn xp dn dp
  if reset_$node lt low_node
    let low_node = reset_$node
  end
end
let spread = abs(reset_dp - reset_dn)
if abs(reset_xp - reset_xn) gt spread
  let spread = abs(reset_xp - reset_xn)
end
let last = v(outp)[length(time)-1]
set shortfall_now = "$&low_node"
set spread_now = "$&spread"
set last_now = "$&last"
set supply_now = "$&vsup"
destroy all
if ($supply_now - $shortfall_now) gt shortfall
  let shortfall = $supply_now - $shortfall_now
end
if $spread_now gt imbalance
  let imbalance = $spread_now
end
if $last_now gt (0.9*$supply_now)
  let held = held + 1
end
let rise_ps = ($value - tedge)*1e12
if $value lt 0
  echo "error: outp did not rise for +5 mV"
  let ok = 0
end
alter @vstep[pulse] = [ 5m -5m 1.0e-9 50p 50p 5n 10n ]
tran 1p 3.09n
let tfall = -1
meas tran tfall when v(outp)={vdd/2} fall=1 from=1.875n
set value = "$&tfall"
let vsup = v(vdd)[0]
let reset_xn = -1
let reset_xp = -1
let reset_dn = -1
let reset_dp = -1
meas tran reset_xn find v(xdut.xn) at=1.85n
meas tran reset_xp find v(xdut.xp) at=1.85n
meas tran reset_dn find v(xdut.dn) at=1.85n
meas tran reset_dp find v(xdut.dp) at=1.85n
let low_node = vsup
foreach node xn xp dn dp
  if reset_$node lt low_node
    let low_node = reset_$node
  end
end
let spread = abs(reset_dp - reset_dn)
if abs(reset_xp - reset_xn) gt spread
  let spread = abs(reset_xp - reset_xn)
end
let last = v(outp)[length(time)-1]
set shortfall_now = "$&low_node"
set spread_now = "$&spread"
set last_now = "$&last"
set supply_now = "$&vsup"
destroy all
if ($supply_now - $shortfall_now) gt shortfall
  let shortfall = $supply_now - $shortfall_now
end
if $spread_now gt imbalance
  let imbalance = $spread_now
end
if $last_now lt (0.1*$supply_now)
  let held = held + 1
end
let fall_ps = ($value - tedge)*1e12
if $value lt 0
  echo "error: outp did not fall for -5 mV"
  let ok = 0
end
let resolve = rise_ps
if fall_ps gt rise_ps
  let resolve = fall_ps
end
let shortfall_mv = shortfall*1e3
let imbalance_mv = imbalance*1e3
echo "precharge_shortfall_mv = $&shortfall_mv"
echo "precharge_imbalance_mv = $&imbalance_mv"
echo "held_decisions = $&held"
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
  echo "resolve_ps_5mv = $&resolve"
  echo "aperture_ps = $&aperture"
  echo "offset_mv = $&offset_mv"
else
  echo "error: slicer bench failed, no figures printed"
end
.endc

.end
