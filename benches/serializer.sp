* Serializer bit order, latency and even and odd widths

.include ../spice/serializer.sp

vdd vdd 0 {vdd}

* clocks, 50 ohm and 50 ps edges, rising edges together at every 5 ns
vclk200 clk200_source 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
vclk400_t clk400_t_source 0 pulse(0 {vdd} 0 50p 50p 1.2n 2.5n)
vclk400_c clk400_c_source 0 pulse({vdd} 0 0 50p 50p 1.2n 2.5n)
vclk800_t clk800_t_source 0 pulse(0 {vdd} 0 50p 50p 575p 1.25n)
vclk800_c clk800_c_source 0 pulse({vdd} 0 0 50p 50p 575p 1.25n)
rclk200 clk200_source clk200 50
rclk400_t clk400_t_source clk400_t 50
rclk400_c clk400_c_source clk400_c 50
rclk800_t clk800_t_source clk800_t 50
rclk800_c clk800_c_source clk800_c 50

* words, d[7:0] changes 400 ps after each clk200 rising edge
* Words 0 to 5 are PRBS7 bits 17 to 64 (x^7 + x^6 + 1, seed all ones), d0
* first, then 0x55, 0x55, 0xaa, 0xaa for the widths. Word w is captured at
* 5 (w + 1) ns.
vd0 d0_source 0 pwl(0n 0 5.4n 0 5.45n {vdd} 10.4n {vdd} 10.45n 0 15.4n 0 15.45n {vdd} 20.4n {vdd} 20.45n 0 30.4n 0 30.45n {vdd} 40.4n {vdd} 40.45n 0)
rd0 d0_source d0 50
vd1 d1_source 0 pwl(0n 0 5.4n 0 5.45n {vdd} 10.4n {vdd} 10.45n 0 15.4n 0 15.45n {vdd} 25.4n {vdd} 25.45n 0 40.4n 0 40.45n {vdd})
rd1 d1_source d1 50
vd2 d2_source 0 pwl(0n {vdd} 25.4n {vdd} 25.45n 0 30.4n 0 30.45n {vdd} 40.4n {vdd} 40.45n 0)
rd2 d2_source d2 50
vd3 d3_source 0 pwl(0n 0 5.4n 0 5.45n {vdd} 10.4n {vdd} 10.45n 0 20.4n 0 20.45n {vdd} 25.4n {vdd} 25.45n 0 40.4n 0 40.45n {vdd})
rd3 d3_source d3 50
vd4 d4_source 0 pwl(0n {vdd} 5.4n {vdd} 5.45n 0 10.4n 0 10.45n {vdd} 40.4n {vdd} 40.45n 0)
rd4 d4_source d4 50
vd5 d5_source 0 pwl(0n 0 10.4n 0 10.45n {vdd} 15.4n {vdd} 15.45n 0 20.4n 0 20.45n {vdd} 30.4n {vdd} 30.45n 0 40.4n 0 40.45n {vdd})
rd5 d5_source d5 50
vd6 d6_source 0 pwl(0n 0 5.4n 0 5.45n {vdd} 10.4n {vdd} 10.45n 0 15.4n 0 15.45n {vdd} 20.4n {vdd} 20.45n 0 25.4n 0 25.45n {vdd} 40.4n {vdd} 40.45n 0)
rd6 d6_source d6 50
vd7 d7_source 0 pwl(0n 0 20.4n 0 20.45n {vdd} 25.4n {vdd} 25.45n 0 40.4n 0 40.45n {vdd})
rd7 d7_source d7 50

xserializer d0 d1 d2 d3 d4 d5 d6 d7 clk200 clk400_t clk400_c clk800_t clk800_c out vdd 0 serializer

* Load out with the predriver's input inverter and a fan-out of four behind it.
xload_n load out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_p load out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cload load 0 12f

.control
set num_threads=1
tran 2p 58n 0 2p
let vsupply = mean(v(vdd))
let failures = 0

* check every bit at 350 ps into its slot, word 0 d0 starting at 6.875 ns
compose expected values 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
let bit_errors = 0
let n = 0
while n < length(expected)
  let tsample = 6.875e-9 + n * 625e-12 + 350e-12
  let level = -1
  meas tran level find v(out) at=$&tsample
  if level lt 0
    let failures = failures + 1
  end
  let high = level gt 0.8 * vsupply
  let low = level lt 0.2 * vsupply
  if (high & expected[n] eq 0) | (low & expected[n] eq 1) | (~high & ~low)
    let bit_errors = bit_errors + 1
    let want = expected[n]
    echo "bit $&n wrong: expected $&want, out = $&level V"
  end
  let n = n + 1
end

* edges of word 7 (0x55) and word 9 (0xaa), from 300 ps before their d0 slot
let half = vsupply / 2
let rise55 = vector(4)
let fall55 = vector(4)
let riseaa = vector(4)
let fallaa = vector(4)
let k = 0
while k < 4
  let count = k + 1
  let edge = -1
  meas tran edge when v(out)=$&half rise=$&count from=41.575n
  let rise55[k] = edge
  let edge = -1
  meas tran edge when v(out)=$&half fall=$&count from=41.575n
  let fall55[k] = edge
  let edge = -1
  meas tran edge when v(out)=$&half rise=$&count from=51.575n
  let riseaa[k] = edge
  let edge = -1
  meas tran edge when v(out)=$&half fall=$&count from=51.575n
  let fallaa[k] = edge
  let k = k + 1
end
let capture = -1
meas tran capture when v(clk200)=$&half rise=1 from=39.8n
let edges = vecmin(rise55) gt 0 & vecmin(fall55) gt 0 & vecmin(riseaa) gt 0 & vecmin(fallaa) gt 0 & capture gt 0
if ~edges
  let failures = failures + 1
end

* even bits are high in 0x55 and low in 0xaa
let even = (mean(fall55 - rise55) + mean(riseaa - fallaa)) / 2
let odd = (mean(rise55[1,3] - fall55[0,2]) + mean(fallaa[1,3] - riseaa[0,2])) / 2
let even_width_ps = even * 1e12
let odd_width_ps = odd * 1e12
let width_difference_ps = abs(even - odd) * 1e12
let latency_ps = (rise55[0] - capture) * 1e12

if failures gt 0
  echo "error: $&failures measurements failed"
else
  echo "bit_errors = $&bit_errors"
  echo "latency_ps = $&latency_ps"
  echo "even_width_ps = $&even_width_ps"
  echo "odd_width_ps = $&odd_width_ps"
  echo "width_difference_ps = $&width_difference_ps"
end
.endc
.end
