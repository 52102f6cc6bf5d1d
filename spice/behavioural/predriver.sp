* Predriver, behavioural development view

.subckt predriver data tx_en odt_en pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 pu9 pu10 pu11 pu12 pu13 pu14 pu15 pu16 pu17 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pd16 pd17 gpu_f gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gpu7 gpu8 gpu9 gpu10 gpu11 gpu12 gpu13 gpu14 gpu15 gpu16 gpu17 gpd_f gpd0 gpd1 gpd2 gpd3 gpd4 gpd5 gpd6 gpd7 gpd8 gpd9 gpd10 gpd11 gpd12 gpd13 gpd14 gpd15 gpd16 gpd17 vdd vss

* leg enables
bup up vss v = ((v(tx_en)>0.9) ? (v(data)>0.9) : (v(odt_en)>0.9)) ? 1 : 0
bdown down vss v = ((v(tx_en)>0.9) && (v(data)<0.9)) ? 1 : 0

* gate drives, 30 ohm so that the real switch arrays still see fast edges
bgpu_f gpu_f_i vss v = (v(up)>0.5) ? 0 : v(vdd)
rgpu_f gpu_f_i gpu_f 30
cgpu_f gpu_f vss 20f
bgpd_f gpd_f_i vss v = (v(down)>0.5) ? v(vdd) : 0
rgpd_f gpd_f_i gpd_f 30
cgpd_f gpd_f vss 20f
bgpu0 gpu0_i vss v = (v(up)>0.5 && v(pu0)>0.9) ? 0 : v(vdd)
rgpu0 gpu0_i gpu0 30
cgpu0 gpu0 vss 20f
bgpd0 gpd0_i vss v = (v(down)>0.5 && v(pd0)>0.9) ? v(vdd) : 0
rgpd0 gpd0_i gpd0 30
cgpd0 gpd0 vss 20f
bgpu1 gpu1_i vss v = (v(up)>0.5 && v(pu1)>0.9) ? 0 : v(vdd)
rgpu1 gpu1_i gpu1 30
cgpu1 gpu1 vss 20f
bgpd1 gpd1_i vss v = (v(down)>0.5 && v(pd1)>0.9) ? v(vdd) : 0
rgpd1 gpd1_i gpd1 30
cgpd1 gpd1 vss 20f
bgpu2 gpu2_i vss v = (v(up)>0.5 && v(pu2)>0.9) ? 0 : v(vdd)
rgpu2 gpu2_i gpu2 30
cgpu2 gpu2 vss 20f
bgpd2 gpd2_i vss v = (v(down)>0.5 && v(pd2)>0.9) ? v(vdd) : 0
rgpd2 gpd2_i gpd2 30
cgpd2 gpd2 vss 20f
bgpu3 gpu3_i vss v = (v(up)>0.5 && v(pu3)>0.9) ? 0 : v(vdd)
rgpu3 gpu3_i gpu3 30
cgpu3 gpu3 vss 20f
bgpd3 gpd3_i vss v = (v(down)>0.5 && v(pd3)>0.9) ? v(vdd) : 0
rgpd3 gpd3_i gpd3 30
cgpd3 gpd3 vss 20f
bgpu4 gpu4_i vss v = (v(up)>0.5 && v(pu4)>0.9) ? 0 : v(vdd)
rgpu4 gpu4_i gpu4 30
cgpu4 gpu4 vss 20f
bgpd4 gpd4_i vss v = (v(down)>0.5 && v(pd4)>0.9) ? v(vdd) : 0
rgpd4 gpd4_i gpd4 30
cgpd4 gpd4 vss 20f
bgpu5 gpu5_i vss v = (v(up)>0.5 && v(pu5)>0.9) ? 0 : v(vdd)
rgpu5 gpu5_i gpu5 30
cgpu5 gpu5 vss 20f
bgpd5 gpd5_i vss v = (v(down)>0.5 && v(pd5)>0.9) ? v(vdd) : 0
rgpd5 gpd5_i gpd5 30
cgpd5 gpd5 vss 20f
bgpu6 gpu6_i vss v = (v(up)>0.5 && v(pu6)>0.9) ? 0 : v(vdd)
rgpu6 gpu6_i gpu6 30
cgpu6 gpu6 vss 20f
bgpd6 gpd6_i vss v = (v(down)>0.5 && v(pd6)>0.9) ? v(vdd) : 0
rgpd6 gpd6_i gpd6 30
cgpd6 gpd6 vss 20f
bgpu7 gpu7_i vss v = (v(up)>0.5 && v(pu7)>0.9) ? 0 : v(vdd)
rgpu7 gpu7_i gpu7 30
cgpu7 gpu7 vss 20f
bgpd7 gpd7_i vss v = (v(down)>0.5 && v(pd7)>0.9) ? v(vdd) : 0
rgpd7 gpd7_i gpd7 30
cgpd7 gpd7 vss 20f
bgpu8 gpu8_i vss v = (v(up)>0.5 && v(pu8)>0.9) ? 0 : v(vdd)
rgpu8 gpu8_i gpu8 30
cgpu8 gpu8 vss 20f
bgpd8 gpd8_i vss v = (v(down)>0.5 && v(pd8)>0.9) ? v(vdd) : 0
rgpd8 gpd8_i gpd8 30
cgpd8 gpd8 vss 20f
bgpu9 gpu9_i vss v = (v(up)>0.5 && v(pu9)>0.9) ? 0 : v(vdd)
rgpu9 gpu9_i gpu9 30
cgpu9 gpu9 vss 20f
bgpd9 gpd9_i vss v = (v(down)>0.5 && v(pd9)>0.9) ? v(vdd) : 0
rgpd9 gpd9_i gpd9 30
cgpd9 gpd9 vss 20f
bgpu10 gpu10_i vss v = (v(up)>0.5 && v(pu10)>0.9) ? 0 : v(vdd)
rgpu10 gpu10_i gpu10 30
cgpu10 gpu10 vss 20f
bgpd10 gpd10_i vss v = (v(down)>0.5 && v(pd10)>0.9) ? v(vdd) : 0
rgpd10 gpd10_i gpd10 30
cgpd10 gpd10 vss 20f
bgpu11 gpu11_i vss v = (v(up)>0.5 && v(pu11)>0.9) ? 0 : v(vdd)
rgpu11 gpu11_i gpu11 30
cgpu11 gpu11 vss 20f
bgpd11 gpd11_i vss v = (v(down)>0.5 && v(pd11)>0.9) ? v(vdd) : 0
rgpd11 gpd11_i gpd11 30
cgpd11 gpd11 vss 20f
bgpu12 gpu12_i vss v = (v(up)>0.5 && v(pu12)>0.9) ? 0 : v(vdd)
rgpu12 gpu12_i gpu12 30
cgpu12 gpu12 vss 20f
bgpd12 gpd12_i vss v = (v(down)>0.5 && v(pd12)>0.9) ? v(vdd) : 0
rgpd12 gpd12_i gpd12 30
cgpd12 gpd12 vss 20f
bgpu13 gpu13_i vss v = (v(up)>0.5 && v(pu13)>0.9) ? 0 : v(vdd)
rgpu13 gpu13_i gpu13 30
cgpu13 gpu13 vss 20f
bgpd13 gpd13_i vss v = (v(down)>0.5 && v(pd13)>0.9) ? v(vdd) : 0
rgpd13 gpd13_i gpd13 30
cgpd13 gpd13 vss 20f
bgpu14 gpu14_i vss v = (v(up)>0.5 && v(pu14)>0.9) ? 0 : v(vdd)
rgpu14 gpu14_i gpu14 30
cgpu14 gpu14 vss 20f
bgpd14 gpd14_i vss v = (v(down)>0.5 && v(pd14)>0.9) ? v(vdd) : 0
rgpd14 gpd14_i gpd14 30
cgpd14 gpd14 vss 20f
bgpu15 gpu15_i vss v = (v(up)>0.5 && v(pu15)>0.9) ? 0 : v(vdd)
rgpu15 gpu15_i gpu15 30
cgpu15 gpu15 vss 20f
bgpd15 gpd15_i vss v = (v(down)>0.5 && v(pd15)>0.9) ? v(vdd) : 0
rgpd15 gpd15_i gpd15 30
cgpd15 gpd15 vss 20f
bgpu16 gpu16_i vss v = (v(up)>0.5 && v(pu16)>0.9) ? 0 : v(vdd)
rgpu16 gpu16_i gpu16 30
cgpu16 gpu16 vss 20f
bgpd16 gpd16_i vss v = (v(down)>0.5 && v(pd16)>0.9) ? v(vdd) : 0
rgpd16 gpd16_i gpd16 30
cgpd16 gpd16 vss 20f
bgpu17 gpu17_i vss v = (v(up)>0.5 && v(pu17)>0.9) ? 0 : v(vdd)
rgpu17 gpu17_i gpu17 30
cgpu17 gpu17 vss 20f
bgpd17 gpd17_i vss v = (v(down)>0.5 && v(pd17)>0.9) ? v(vdd) : 0
rgpd17 gpd17_i gpd17 30
cgpd17 gpd17 vss 20f
.ends predriver
