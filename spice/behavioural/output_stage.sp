* Output stage, behavioural development view

.subckt output_stage pad gpu_f gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gpu7 gpu8 gpu9 gpu10 gpu11 gpu12 gpu13 gpu14 gpu15 gpu16 gpu17 gpd_f gpd0 gpd1 gpd2 gpd3 gpd4 gpd5 gpd6 gpd7 gpd8 gpd9 gpd10 gpd11 gpd12 gpd13 gpd14 gpd15 gpd16 gpd17 vddq vss

* legs as conductances of 1/1080 ohm each, half leg 1/2160
bpullup vddq pad i = (v(vddq)-v(pad))/1080 * (15/(1+exp((v(gpu_f)-0.9)/0.05))  + 1/(1+exp((v(gpu0)-0.9)/0.05)) + 1/(1+exp((v(gpu1)-0.9)/0.05)) + 1/(1+exp((v(gpu2)-0.9)/0.05)) + 1/(1+exp((v(gpu3)-0.9)/0.05)) + 1/(1+exp((v(gpu4)-0.9)/0.05)) + 1/(1+exp((v(gpu5)-0.9)/0.05)) + 1/(1+exp((v(gpu6)-0.9)/0.05)) + 1/(1+exp((v(gpu7)-0.9)/0.05)) + 1/(1+exp((v(gpu8)-0.9)/0.05)) + 1/(1+exp((v(gpu9)-0.9)/0.05)) + 1/(1+exp((v(gpu10)-0.9)/0.05)) + 1/(1+exp((v(gpu11)-0.9)/0.05)) + 1/(1+exp((v(gpu12)-0.9)/0.05)) + 1/(1+exp((v(gpu13)-0.9)/0.05)) + 1/(1+exp((v(gpu14)-0.9)/0.05)) + 1/(1+exp((v(gpu15)-0.9)/0.05)) + 1/(1+exp((v(gpu16)-0.9)/0.05)) + 0.5/(1+exp((v(gpu17)-0.9)/0.05)))
bpulldown pad vss i = v(pad)/1080 * (15/(1+exp((0.9-v(gpd_f))/0.05))  + 1/(1+exp((0.9-v(gpd0))/0.05)) + 1/(1+exp((0.9-v(gpd1))/0.05)) + 1/(1+exp((0.9-v(gpd2))/0.05)) + 1/(1+exp((0.9-v(gpd3))/0.05)) + 1/(1+exp((0.9-v(gpd4))/0.05)) + 1/(1+exp((0.9-v(gpd5))/0.05)) + 1/(1+exp((0.9-v(gpd6))/0.05)) + 1/(1+exp((0.9-v(gpd7))/0.05)) + 1/(1+exp((0.9-v(gpd8))/0.05)) + 1/(1+exp((0.9-v(gpd9))/0.05)) + 1/(1+exp((0.9-v(gpd10))/0.05)) + 1/(1+exp((0.9-v(gpd11))/0.05)) + 1/(1+exp((0.9-v(gpd12))/0.05)) + 1/(1+exp((0.9-v(gpd13))/0.05)) + 1/(1+exp((0.9-v(gpd14))/0.05)) + 1/(1+exp((0.9-v(gpd15))/0.05)) + 1/(1+exp((0.9-v(gpd16))/0.05)) + 0.5/(1+exp((0.9-v(gpd17))/0.05)))
cpad pad vss 800f
.ends output_stage
