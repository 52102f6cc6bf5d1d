* Predriver

* inverter
.subckt predriver_inv a y vdd vss nwidth=0.42 pwidth=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={nwidth} l=0.15 ad={nwidth*0.29} as={nwidth*0.29} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={pwidth} l=0.15 ad={pwidth*0.29} as={pwidth*0.29} pd={2*(pwidth+0.29)} ps={2*(pwidth+0.29)}
.ends predriver_inv

* 2-input nand, input a next to the output
.subckt predriver_nand a b y vdd vss nwidth=0.42 pwidth=0.42
xna y a mid vss sky130_fd_pr__nfet_01v8 w={nwidth} l=0.15 ad={nwidth*0.29} as={nwidth*0.29} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={nwidth} l=0.15 ad={nwidth*0.29} as={nwidth*0.29} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={pwidth} l=0.15 ad={pwidth*0.29} as={pwidth*0.29} pd={2*(pwidth+0.29)} ps={2*(pwidth+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={pwidth} l=0.15 ad={pwidth*0.29} as={pwidth*0.29} pd={2*(pwidth+0.29)} ps={2*(pwidth+0.29)}
.ends predriver_nand

* 2-input nor, input a next to the output
.subckt predriver_nor a b y vdd vss nwidth=0.42 pwidth=0.84
xna y a vss vss sky130_fd_pr__nfet_01v8 w={nwidth} l=0.15 ad={nwidth*0.29} as={nwidth*0.29} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={nwidth} l=0.15 ad={nwidth*0.29} as={nwidth*0.29} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}
xpa y a mid vdd sky130_fd_pr__pfet_01v8 w={pwidth} l=0.15 ad={pwidth*0.29} as={pwidth*0.29} pd={2*(pwidth+0.29)} ps={2*(pwidth+0.29)}
xpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w={pwidth} l=0.15 ad={pwidth*0.29} as={pwidth*0.29} pd={2*(pwidth+0.29)} ps={2*(pwidth+0.29)}
.ends predriver_nor

* Pull-up group, gate low while send and the group's select are high
* Code and enable are decoded ahead into select, which is static, so data passes
* a two-high nand as in the pull-down groups and both arrays track across corners.
* Every data stage is skewed towards the off edge of the leg (nand pull-up, mid
* pull-down, last pull-up), so the pull-up array breaks before the pull-down
* array makes, and makes after it breaks.
.subckt predriver_pullup send code enable gate vdd vss nandn=1 nandp=1 midn=1 midp=1 lastn=4 lastp=10 selectn=0.42 selectp=0.84

* select decode, static, minimum size
xcode code enable select_b vdd vss predriver_nand
xselect select_b select vdd vss predriver_inv nwidth={selectn} pwidth={selectp}

* data stages, select on the input next to ground
xnand send select gate_b2 vdd vss predriver_nand nwidth={nandn} pwidth={nandp}
xmid gate_b2 gate_b vdd vss predriver_inv nwidth={midn} pwidth={midp}
xlast gate_b gate vdd vss predriver_inv nwidth={lastn} pwidth={lastp}
.ends predriver_pullup

* Pull-down group, gate high while hold_b and code are high
* The nand pull-up and the last pull-down carry the off edge of the leg.
.subckt predriver_pulldown hold_b code gate vdd vss nandn=1 nandp=1 lastn=4 lastp=4
xnand hold_b code gate_b vdd vss predriver_nand nwidth={nandn} pwidth={nandp}
xlast gate_b gate vdd vss predriver_inv nwidth={lastn} pwidth={lastp}
.ends predriver_pulldown

.subckt predriver data tx_en odt_en pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 pu9 pu10 pu11 pu12 pu13 pu14 pu15 pu16 pu17 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pd16 pd17 gpu_f gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gpu7 gpu8 gpu9 gpu10 gpu11 gpu12 gpu13 gpu14 gpu15 gpu16 gpu17 gpd_f gpd0 gpd1 gpd2 gpd3 gpd4 gpd5 gpd6 gpd7 gpd8 gpd9 gpd10 gpd11 gpd12 gpd13 gpd14 gpd15 gpd16 gpd17 vdd vss

* static enables, minimum size
xtx_en tx_en tx_en_b vdd vss predriver_inv
xoff tx_en odt_en off vdd vss predriver_nor nwidth=0.42 pwidth=0.84
xenable off enable vdd vss predriver_inv nwidth=0.84 pwidth=1.68

* shared data path
* Both arrays take their edges from send (data while transmitting, high
* otherwise), so the pad's rise and fall delays share every stage up to it.
* Each stage is a fan-out near 3 (cin 1.27 fF/um, char/tables/inverter_typical.csv).
* The input is 4.6 fF for the serializer. The wider input PMOS and the weaker
* send_b pull-down balance the NMOS and PMOS share of the rise and fall paths,
* so their difference holds across corners.
xdata data data_b vdd vss predriver_inv nwidth=1 pwidth=2.6
xdata_buffer data_b data_buf vdd vss predriver_inv nwidth=2.4 pwidth=6
xsend_b data_buf tx_en_b send_b vdd vss predriver_nor nwidth=5 pwidth=20
xsend send_b send vdd vss predriver_inv nwidth=13 pwidth=34
xhold send hold_b vdd vss predriver_inv nwidth=11 pwidth=18

* pull-up groups
* Last stages drive 668 fF, 47 fF and 25 fF at slow with an on edge near 25 ps
* (9.6 ps um/fF, char/tables/inverter_slow.csv). The PMOS, which turns the
* leg off, is 2 to 2.5 times the NMOS width. Earlier stages taper by 3 to 4.
* The nand NMOS sets the pull-up array's on edge against the pull-down array's
* off edge. At 0.9 um in a leg group the overlap at the rising pad edge is 5 ps
* at typical, 17.5 ps at fast and a 3 ps gap at slow. At 0.95 um it reaches 20 ps
* at fast, and at 0.8 um the gap at slow grows to 17 ps.
* Group f's select inverter is 2 / 4 um to hold select against the nand's
* 11.4 / 30 um gate while send switches.
xpu_f send vdd enable gpu_f vdd vss predriver_pullup nandn=11.4 nandp=30 midn=50 midp=66 lastn=130 lastp=260 selectn=2 selectp=4
xpu0 send pu0 enable gpu0 vdd vss predriver_pullup nandn=0.9 nandp=2 midn=3.5 midp=4.3 lastn=9 lastp=22
xpu1 send pu1 enable gpu1 vdd vss predriver_pullup nandn=0.9 nandp=2 midn=3.5 midp=4.3 lastn=9 lastp=22
xpu2 send pu2 enable gpu2 vdd vss predriver_pullup nandn=0.9 nandp=2 midn=3.5 midp=4.3 lastn=9 lastp=22
xpu3 send pu3 enable gpu3 vdd vss predriver_pullup nandn=0.9 nandp=2 midn=3.5 midp=4.3 lastn=9 lastp=22
xpu4 send pu4 enable gpu4 vdd vss predriver_pullup nandn=0.9 nandp=2 midn=3.5 midp=4.3 lastn=9 lastp=22
xpu5 send pu5 enable gpu5 vdd vss predriver_pullup nandn=0.9 nandp=2 midn=3.5 midp=4.3 lastn=9 lastp=22
xpu6 send pu6 enable gpu6 vdd vss predriver_pullup nandn=0.9 nandp=2 midn=3.5 midp=4.3 lastn=9 lastp=22
xpu7 send pu7 enable gpu7 vdd vss predriver_pullup nandn=0.9 nandp=2 midn=3.5 midp=4.3 lastn=9 lastp=22
xpu8 send pu8 enable gpu8 vdd vss predriver_pullup nandn=0.9 nandp=2 midn=3.5 midp=4.3 lastn=9 lastp=22
xpu9 send pu9 enable gpu9 vdd vss predriver_pullup nandn=0.9 nandp=2 midn=3.5 midp=4.3 lastn=9 lastp=22
xpu10 send pu10 enable gpu10 vdd vss predriver_pullup nandn=0.9 nandp=2 midn=3.5 midp=4.3 lastn=9 lastp=22
xpu11 send pu11 enable gpu11 vdd vss predriver_pullup nandn=0.9 nandp=2 midn=3.5 midp=4.3 lastn=9 lastp=22
xpu12 send pu12 enable gpu12 vdd vss predriver_pullup nandn=0.9 nandp=2 midn=3.5 midp=4.3 lastn=9 lastp=22
xpu13 send pu13 enable gpu13 vdd vss predriver_pullup nandn=0.9 nandp=2 midn=3.5 midp=4.3 lastn=9 lastp=22
xpu14 send pu14 enable gpu14 vdd vss predriver_pullup nandn=0.9 nandp=2 midn=3.5 midp=4.3 lastn=9 lastp=22
xpu15 send pu15 enable gpu15 vdd vss predriver_pullup nandn=0.9 nandp=2 midn=3.5 midp=4.3 lastn=9 lastp=22
xpu16 send pu16 enable gpu16 vdd vss predriver_pullup nandn=0.9 nandp=2 midn=3.5 midp=4.3 lastn=9 lastp=22
xpu17 send pu17 enable gpu17 vdd vss predriver_pullup nandn=0.5 nandp=0.84 midn=1.8 midp=2 lastn=2.5 lastp=9

* pull-down groups
* Last stages drive 209 fF, 16 fF and 10 fF at slow with an on edge near 25 ps
* (9.6 ps um/fF, char/tables/inverter_slow.csv), the NMOS sized for an equally
* early off edge. The nand drives the last stage at a fan-out near 4.
xpd_f hold_b vdd gpd_f vdd vss predriver_pulldown nandn=20 nandp=30 lastn=34 lastp=140
xpd0 hold_b pd0 gpd0 vdd vss predriver_pulldown nandn=1.5 nandp=2 lastn=4 lastp=10
xpd1 hold_b pd1 gpd1 vdd vss predriver_pulldown nandn=1.5 nandp=2 lastn=4 lastp=10
xpd2 hold_b pd2 gpd2 vdd vss predriver_pulldown nandn=1.5 nandp=2 lastn=4 lastp=10
xpd3 hold_b pd3 gpd3 vdd vss predriver_pulldown nandn=1.5 nandp=2 lastn=4 lastp=10
xpd4 hold_b pd4 gpd4 vdd vss predriver_pulldown nandn=1.5 nandp=2 lastn=4 lastp=10
xpd5 hold_b pd5 gpd5 vdd vss predriver_pulldown nandn=1.5 nandp=2 lastn=4 lastp=10
xpd6 hold_b pd6 gpd6 vdd vss predriver_pulldown nandn=1.5 nandp=2 lastn=4 lastp=10
xpd7 hold_b pd7 gpd7 vdd vss predriver_pulldown nandn=1.5 nandp=2 lastn=4 lastp=10
xpd8 hold_b pd8 gpd8 vdd vss predriver_pulldown nandn=1.5 nandp=2 lastn=4 lastp=10
xpd9 hold_b pd9 gpd9 vdd vss predriver_pulldown nandn=1.5 nandp=2 lastn=4 lastp=10
xpd10 hold_b pd10 gpd10 vdd vss predriver_pulldown nandn=1.5 nandp=2 lastn=4 lastp=10
xpd11 hold_b pd11 gpd11 vdd vss predriver_pulldown nandn=1.5 nandp=2 lastn=4 lastp=10
xpd12 hold_b pd12 gpd12 vdd vss predriver_pulldown nandn=1.5 nandp=2 lastn=4 lastp=10
xpd13 hold_b pd13 gpd13 vdd vss predriver_pulldown nandn=1.5 nandp=2 lastn=4 lastp=10
xpd14 hold_b pd14 gpd14 vdd vss predriver_pulldown nandn=1.5 nandp=2 lastn=4 lastp=10
xpd15 hold_b pd15 gpd15 vdd vss predriver_pulldown nandn=1.5 nandp=2 lastn=4 lastp=10
xpd16 hold_b pd16 gpd16 vdd vss predriver_pulldown nandn=1.5 nandp=2 lastn=4 lastp=10
xpd17 hold_b pd17 gpd17 vdd vss predriver_pulldown nandn=1 nandp=1 lastn=2 lastp=5

* wire estimates, send and hold_b along 19 groups each
cwire_send send vss 10f
cwire_hold_b hold_b vss 10f
cwire_data_b data_b vss 2f

.ends predriver
