* Output stage pad capacitance

.include ../spice/output_stage.sp

.param code_pu=18
.param term=1
.func leg_on(k, code) {k < floor(code/2) ? 1 : 0}
.func half_on(code) {code - 2*floor(code/2)}

* supplies and pad at VDDQ/2
vvddq vddq 0 {vdd}
vvss vss 0 0
vpad pad 0 dc {vdd/2} ac 1

* termination at code_pu when term is 1, pull-down off
vgpu_f gpu_f 0 {vdd*(1-term)}
vgpu0 gpu0 0 {vdd*(1-term*leg_on(0, code_pu))}
vgpu1 gpu1 0 {vdd*(1-term*leg_on(1, code_pu))}
vgpu2 gpu2 0 {vdd*(1-term*leg_on(2, code_pu))}
vgpu3 gpu3 0 {vdd*(1-term*leg_on(3, code_pu))}
vgpu4 gpu4 0 {vdd*(1-term*leg_on(4, code_pu))}
vgpu5 gpu5 0 {vdd*(1-term*leg_on(5, code_pu))}
vgpu6 gpu6 0 {vdd*(1-term*leg_on(6, code_pu))}
vgpu7 gpu7 0 {vdd*(1-term*leg_on(7, code_pu))}
vgpu8 gpu8 0 {vdd*(1-term*leg_on(8, code_pu))}
vgpu9 gpu9 0 {vdd*(1-term*leg_on(9, code_pu))}
vgpu10 gpu10 0 {vdd*(1-term*leg_on(10, code_pu))}
vgpu11 gpu11 0 {vdd*(1-term*leg_on(11, code_pu))}
vgpu12 gpu12 0 {vdd*(1-term*leg_on(12, code_pu))}
vgpu13 gpu13 0 {vdd*(1-term*leg_on(13, code_pu))}
vgpu14 gpu14 0 {vdd*(1-term*leg_on(14, code_pu))}
vgpu15 gpu15 0 {vdd*(1-term*leg_on(15, code_pu))}
vgpu16 gpu16 0 {vdd*(1-term*leg_on(16, code_pu))}
vgpu17 gpu17 0 {vdd*(1-term*half_on(code_pu))}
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

* termination on
ac lin 80 10meg 800meg
let y_on = -i(vpad) / v(pad)
let c_on = 1e15 * imag(y_on) / (2 * pi * real(frequency))
let s11 = (1 - 45 * y_on) / (1 + 45 * y_on)
let rl = -db(s11)
let cap_on = vecmax(c_on)
let worst_rl = vecmin(rl)
set cap_on = "$&cap_on"
set worst_rl = "$&worst_rl"

* same with the 200 fF of pad and ESD that the channel model carries
let y_pad = y_on + j(2 * pi * real(frequency) * 200e-15)
let s11_pad = (1 - 45 * y_pad) / (1 + 45 * y_pad)
let worst_rl_pad = vecmin(-db(s11_pad))
set worst_rl_pad = "$&worst_rl_pad"

* everything off
let supply = @vvddq[dc]
set vsup = "$&supply"
foreach net gpu_f gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gpu7 gpu8 gpu9 gpu10 gpu11 gpu12 gpu13 gpu14 gpu15 gpu16 gpu17
  alter v$net dc = $vsup
end
ac lin 80 10meg 800meg
let y_off = -i(vpad) / v(pad)
let c_off = 1e15 * imag(y_off) / (2 * pi * real(frequency))
let cap_off = vecmax(c_off)
set cap_off = "$&cap_off"

* everything off with the pad at VDDQ, where the PMOS drain junctions are at zero bias
alter vpad dc = $vsup
ac lin 80 10meg 800meg
let y_high = -i(vpad) / v(pad)
let c_high = 1e15 * imag(y_high) / (2 * pi * real(frequency))
let cap_high = vecmax(c_high)

echo "pad_cap_on_ff = $cap_on"
echo "pad_cap_off_ff = $cap_off"
echo "pad_cap_off_vddq_ff = $&cap_high"
if $cap_off > $cap_on
  echo "pad_cap_ff = $cap_off"
else
  echo "pad_cap_ff = $cap_on"
end
echo "worst_return_loss_db = $worst_rl"
echo "worst_return_loss_with_pad_db = $worst_rl_pad"
.endc

.end
