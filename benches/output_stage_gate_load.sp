* Output stage gate load

.include ../spice/output_stage.sp

* supplies and pad at VDDQ/2
vvddq vddq 0 {vdd}
vvss vss 0 0
vpad pad 0 {vdd/2}

* measured gates, switched on at 1 ns and off at 3 ns with 50 ps edges
vgpu_f gpu_f 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd})
vgpu0 gpu0 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd})
vgpu17 gpu17 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd})
vgpd_f gpd_f 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
vgpd0 gpd0 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
vgpd17 gpd17 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)

* other gates off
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

xdut pad gpu_f gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gpu7 gpu8 gpu9 gpu10 gpu11 gpu12 gpu13 gpu14 gpu15 gpu16 gpu17 gpd_f gpd0 gpd1 gpd2 gpd3 gpd4 gpd5 gpd6 gpd7 gpd8 gpd9 gpd10 gpd11 gpd12 gpd13 gpd14 gpd15 gpd16 gpd17 vddq vss output_stage

.control
set num_threads=1
tran 1p 5n
let supply = @vvddq[dc]

* charge on each edge over the supply
* A failed integ returns zero, and the two edges must move the same charge, so the check
* asks for equal and opposite charges within 5%.
foreach net gpu_f gpu0 gpu17 gpd_f gpd0 gpd17
  let q_on = 0
  let q_off = 0
  meas tran q_on integ i(v$net) from=0.9n to=2.9n
  meas tran q_off integ i(v$net) from=2.9n to=4.9n
  let balance = abs(q_on + q_off) / (abs(q_on) + abs(q_off) + 1e-30)
  if abs(q_on) < 1e-16 | balance > 0.025
    echo "error: gate charge of $net not measured"
  else
    let c_gate = 1e15 * max(abs(q_on), abs(q_off)) / supply
    echo "gate_cap_ff_$net = $&c_gate"
  end
end
.endc

.end
