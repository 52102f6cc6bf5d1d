* Output stage impedance against code

.include ../spice/output_stage.sp

.param code_pu=18 code_pd=18
.func leg_on(k, code) {k < floor(code/2) ? 1 : 0}
.func half_on(code) {code - 2*floor(code/2)}

* supplies and pad at VDDQ/2
vvddq vddq 0 {vdd}
vvss vss 0 0
vpad pad 0 {vdd/2}

* pull-up gates, low = on
vgpu_f gpu_f 0 0
vgpu0 gpu0 0 {vdd*(1-leg_on(0, code_pu))}
vgpu1 gpu1 0 {vdd*(1-leg_on(1, code_pu))}
vgpu2 gpu2 0 {vdd*(1-leg_on(2, code_pu))}
vgpu3 gpu3 0 {vdd*(1-leg_on(3, code_pu))}
vgpu4 gpu4 0 {vdd*(1-leg_on(4, code_pu))}
vgpu5 gpu5 0 {vdd*(1-leg_on(5, code_pu))}
vgpu6 gpu6 0 {vdd*(1-leg_on(6, code_pu))}
vgpu7 gpu7 0 {vdd*(1-leg_on(7, code_pu))}
vgpu8 gpu8 0 {vdd*(1-leg_on(8, code_pu))}
vgpu9 gpu9 0 {vdd*(1-leg_on(9, code_pu))}
vgpu10 gpu10 0 {vdd*(1-leg_on(10, code_pu))}
vgpu11 gpu11 0 {vdd*(1-leg_on(11, code_pu))}
vgpu12 gpu12 0 {vdd*(1-leg_on(12, code_pu))}
vgpu13 gpu13 0 {vdd*(1-leg_on(13, code_pu))}
vgpu14 gpu14 0 {vdd*(1-leg_on(14, code_pu))}
vgpu15 gpu15 0 {vdd*(1-leg_on(15, code_pu))}
vgpu16 gpu16 0 {vdd*(1-leg_on(16, code_pu))}
vgpu17 gpu17 0 {vdd*(1-half_on(code_pu))}

* pull-down gates, high = on
vgpd_f gpd_f 0 {vdd}
vgpd0 gpd0 0 {vdd*leg_on(0, code_pd)}
vgpd1 gpd1 0 {vdd*leg_on(1, code_pd)}
vgpd2 gpd2 0 {vdd*leg_on(2, code_pd)}
vgpd3 gpd3 0 {vdd*leg_on(3, code_pd)}
vgpd4 gpd4 0 {vdd*leg_on(4, code_pd)}
vgpd5 gpd5 0 {vdd*leg_on(5, code_pd)}
vgpd6 gpd6 0 {vdd*leg_on(6, code_pd)}
vgpd7 gpd7 0 {vdd*leg_on(7, code_pd)}
vgpd8 gpd8 0 {vdd*leg_on(8, code_pd)}
vgpd9 gpd9 0 {vdd*leg_on(9, code_pd)}
vgpd10 gpd10 0 {vdd*leg_on(10, code_pd)}
vgpd11 gpd11 0 {vdd*leg_on(11, code_pd)}
vgpd12 gpd12 0 {vdd*leg_on(12, code_pd)}
vgpd13 gpd13 0 {vdd*leg_on(13, code_pd)}
vgpd14 gpd14 0 {vdd*leg_on(14, code_pd)}
vgpd15 gpd15 0 {vdd*leg_on(15, code_pd)}
vgpd16 gpd16 0 {vdd*leg_on(16, code_pd)}
vgpd17 gpd17 0 {vdd*half_on(code_pd)}

xdut pad gpu_f gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gpu7 gpu8 gpu9 gpu10 gpu11 gpu12 gpu13 gpu14 gpu15 gpu16 gpu17 gpd_f gpd0 gpd1 gpd2 gpd3 gpd4 gpd5 gpd6 gpd7 gpd8 gpd9 gpd10 gpd11 gpd12 gpd13 gpd14 gpd15 gpd16 gpd17 vddq vss output_stage

.control
set num_threads=1

* impedance at the parameter codes
op
let z_pu = (v(vddq) - v(pad)) / (-i(vvddq))
let z_pd = (v(pad) - v(vss)) / i(vvss)
echo "pullup_ohm = $&z_pu"
echo "pulldown_ohm = $&z_pd"

* switch share of a fixed leg
let share_pu = 100 * (v(vddq) - v(xdut.xpu_f1.mid)) / (v(vddq) - v(pad))
let share_pd = 100 * (v(xdut.xpd_f1.mid) - v(vss)) / (v(pad) - v(vss))
echo "pullup_switch_share_pct = $&share_pu"
echo "pulldown_switch_share_pct = $&share_pd"

* step both arrays through every code
let supply = @vvddq[dc]
set vsup = "$&supply"
set best_pu = 100
set best_pd = 100
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    if $k < floor($c/2)
      alter vgpu$k dc = 0
      alter vgpd$k dc = $vsup
    else
      alter vgpu$k dc = $vsup
      alter vgpd$k dc = 0
    end
  end
  if $c - 2*floor($c/2) > 0
    alter vgpu17 dc = 0
    alter vgpd17 dc = $vsup
  else
    alter vgpu17 dc = $vsup
    alter vgpd17 dc = 0
  end
  op
  let zu = (v(vddq) - v(pad)) / (-i(vvddq))
  let zd = (v(pad) - v(vss)) / i(vvss)
  echo "pullup_ohm_code$c = $&zu"
  echo "pulldown_ohm_code$c = $&zd"

  * closest code to 45 ohm
  let eu = 100 * abs(zu / 45 - 1)
  let ed = 100 * abs(zd / 45 - 1)
  if eu < $best_pu
    set best_pu = "$&eu"
  end
  if ed < $best_pd
    set best_pd = "$&ed"
  end
end

echo "pullup_best_error_pct = $best_pu"
echo "pulldown_best_error_pct = $best_pd"
.endc

.end
