* Output stage return loss, drawn

.include ../spice/output_stage.sp

* supplies and pad at VDDQ/2
vvddq vddq 0 {vdd}
vvss vss 0 0
vpad pad 0 dc {vdd/2} ac 1

* pad and ESD
cpad pad 0 200f

* pull-up gates, low = on, start with every coded leg off
vgpu_f gpu_f 0 0
vgpu0 gpu0 0 {vdd}
vgpu1 gpu1 0 {vdd}
vgpu2 gpu2 0 {vdd}
vgpu3 gpu3 0 {vdd}
vgpu4 gpu4 0 {vdd}
vgpu5 gpu5 0 {vdd}
vgpu6 gpu6 0 {vdd}
vgpu7 gpu7 0 {vdd}
vgpu8 gpu8 0 {vdd}
vgpu9 gpu9 0 {vdd}
vgpu10 gpu10 0 {vdd}
vgpu11 gpu11 0 {vdd}
vgpu12 gpu12 0 {vdd}
vgpu13 gpu13 0 {vdd}
vgpu14 gpu14 0 {vdd}
vgpu15 gpu15 0 {vdd}
vgpu16 gpu16 0 {vdd}
vgpu17 gpu17 0 {vdd}

* pull-down off
vgpd_f gpd_f 0 0
vgpd0 gpd0 0 0
vgpd1 gpd1 0 0
vgpd2 gpd2 0 0
vgpd3 gpd3 0 0
vgpd4 gpd4 0 0
vgpd5 gpd5 0 0
vgpd6 gpd6 0 0
vgpd7 gpd7 0 0
vgpd8 gpd8 0 0
vgpd9 gpd9 0 0
vgpd10 gpd10 0 0
vgpd11 gpd11 0 0
vgpd12 gpd12 0 0
vgpd13 gpd13 0 0
vgpd14 gpd14 0 0
vgpd15 gpd15 0 0
vgpd16 gpd16 0 0
vgpd17 gpd17 0 0

xdut pad gpu_f gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gpu7 gpu8 gpu9 gpu10 gpu11 gpu12 gpu13 gpu14 gpu15 gpu16 gpu17 gpd_f gpd0 gpd1 gpd2 gpd3 gpd4 gpd5 gpd6 gpd7 gpd8 gpd9 gpd10 gpd11 gpd12 gpd13 gpd14 gpd15 gpd16 gpd17 vddq vss output_stage

.control
set num_threads=1

let supply = @vvddq[dc]
set vsup = "$&supply"

* pull-up impedance at every code, and the one nearest 45 ohm
set best_code = -1
set best_error = 1e9
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    if $k < floor($c/2)
      alter vgpu$k dc = 0
    else
      alter vgpu$k dc = $vsup
    end
  end
  if $c - 2*floor($c/2) > 0
    alter vgpu17 dc = 0
  else
    alter vgpu17 dc = $vsup
  end
  op
  let z = (v(vddq) - v(pad)) / (-i(vvddq))
  echo "pullup_ohm_code$c = $&z"
  let error = abs(z - 45)
  if error < $best_error
    set best_error = "$&error"
    set best_code = $c
  end
end
if $best_code < 0
  echo "error: no code gave an impedance"
  quit 1
end

* termination at that code
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  if $k < floor($best_code/2)
    alter vgpu$k dc = 0
  else
    alter vgpu$k dc = $vsup
  end
end
if $best_code - 2*floor($best_code/2) > 0
  alter vgpu17 dc = 0
else
  alter vgpu17 dc = $vsup
end
op
let z_code = (v(vddq) - v(pad)) / (-i(vvddq))
set impedance = "$&z_code"

* return loss against 45 ohm
ac lin 80 10meg 800meg
let y = -i(vpad) / v(pad)
let s11 = (1 - 45 * y) / (1 + 45 * y)
let rl = -db(s11)
let worst = vecmin(rl)
let f_worst = 0
let n = length(rl)
let k = 0
while k < n
  if rl[k] = worst
    let f_worst = real(frequency[k]) / 1e6
  end
  let k = k + 1
end

echo "code = $best_code"
echo "impedance_ohm = $impedance"
echo "worst_frequency_mhz = $&f_worst"
echo "worst_db = $&worst"
.endc

.end
