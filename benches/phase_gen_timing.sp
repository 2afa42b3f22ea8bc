phase_gen timing, forced reset, supply current and power-down leakage
.include ip/phase_gen.spice

* supplies
vvdd vdd 0 {vdd}

* pins behind 1 kohm with 2 ns edges
* PD is released at 2 us and CLK rises at 3, 5, 7 ... us
vclk clk_src 0 pulse(0 {vdd} 3u 2n 2n 998n 2u)
rclk clk_src clk 1k
vpd pd_src 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rpd pd_src pd_pin 1k

* sequencer outputs behind 1 kohm
* force falls 2 ns after the third rising edge, preset spans the second to the third
vforce force_in 0 pwl(0 {vdd} 7.0015u {vdd} 7.0017u 0)
rforce force_in force 1k
vpreset preset_in 0 pwl(0 0 5.0015u 0 5.0017u {vdd} 7.0015u {vdd} 7.0017u 0)
rpreset preset_in preset 1k

* every group enabled, as at gain 4
xdut vdd 0 clk pd_pin force preset vdd vdd clk_buf pd_buf pd_b p1 p1_b p1e p1e_b p2 p2_b q1 q1_b
+ q2 q2_b pre pre_b q1b q1b_b q1c q1c_b tieb tieb_b tiec tiec_b phase_gen

* switch gate loads estimated from the block plans
cl_clk_buf clk_buf 0 20f
cl_pd pd_buf 0 100f
cl_pd_b pd_b 0 100f
cl_p1 p1 0 60f
cl_p1_b p1_b 0 80f
cl_p1e p1e 0 60f
cl_p1e_b p1e_b 0 60f
cl_p2 p2 0 20f
cl_p2_b p2_b 0 20f
cl_q1 q1 0 60f
cl_q1_b q1_b 0 80f
cl_q2 q2 0 40f
cl_q2_b q2_b 0 60f
cl_pre pre 0 40f
cl_pre_b pre_b 0 40f
cl_q1b q1b 0 10f
cl_q1b_b q1b_b 0 10f
cl_q1c q1c 0 10f
cl_q1c_b q1c_b 0 10f

.control
set num_threads=1
save vdd clk p1 p1e p2 q1 q2 p1_b p2_b q1_b q2_b pd_buf pd_b pre clk_buf q1c i(vvdd)
tran 10p 15u 0 1n
let vh = 0.5*v(vdd)[0]

* static power-down state: PD high, CLK low, force high
let ipd = 1
meas tran ipd avg i(vvdd) from=1.5u to=1.95u
let ipd_na = -ipd*1e9

* forced reset, 3 to 7 us
let p1_min = 0
let p2_max = 1
meas tran p1_min min v(p1) from=3.2u to=7.5u
meas tran p2_max max v(p2) from=3.2u to=7.5u
let q1_lo = 1
let q1_hi = 0
let q2_lo = 1
let q2_hi = 0
meas tran q1_lo find v(q1) at=4.5u
meas tran q1_hi find v(q1) at=5.5u
meas tran q2_lo find v(q2) at=5.5u
meas tran q2_hi find v(q2) at=4.5u

* CLK falling at 12 us
let t_clk_f = 0
let t_p1e_f = 0
let t_p1_f = 0
let t_q1_f = 0
let t_q1c_f = 0
let t_p2_r = 0
let t_q2_r = 0
meas tran t_clk_f when v(clk)=$&vh fall=1 td=11.9u
meas tran t_p1e_f when v(p1e)=$&vh fall=1 td=11.9u
meas tran t_p1_f when v(p1)=$&vh fall=1 td=11.9u
meas tran t_q1_f when v(q1)=$&vh fall=1 td=11.9u
meas tran t_q1c_f when v(q1c)=$&vh fall=1 td=11.9u
meas tran t_p2_r when v(p2)=$&vh rise=1 td=11.9u
meas tran t_q2_r when v(q2)=$&vh rise=1 td=11.9u

* CLK rising at 13 us
let t_clk_r = 0
let t_p2_f = 0
let t_q2_f = 0
let t_p1_r = 0
let t_p1e_r = 0
let t_q1_r = 0
meas tran t_clk_r when v(clk)=$&vh rise=1 td=12.9u
meas tran t_p2_f when v(p2)=$&vh fall=1 td=12.9u
meas tran t_q2_f when v(q2)=$&vh fall=1 td=12.9u
meas tran t_p1_r when v(p1)=$&vh rise=1 td=12.9u
meas tran t_p1e_r when v(p1e)=$&vh rise=1 td=12.9u
meas tran t_q1_r when v(q1)=$&vh rise=1 td=12.9u

* edges of the most loaded lines, 10 to 90 %
let vlo = 0.1*v(vdd)[0]
let vhi = 0.9*v(vdd)[0]
let t_a = 0
let t_b = 0
meas tran t_a when v(q1_b)=$&vlo cross=1 td=11.9u
meas tran t_b when v(q1_b)=$&vhi cross=1 td=11.9u
let q1_b_rise_ns = (t_b - t_a)*1e9
meas tran t_a when v(p1)=$&vhi cross=1 td=11.9u
meas tran t_b when v(p1)=$&vlo cross=1 td=11.9u
let p1_fall_ns = (t_b - t_a)*1e9

* supply current over two normal periods
let idd = 0
meas tran idd avg i(vvdd) from=11u to=15u
let idd_ua = -idd*1e6

echo "ipd_na = $&ipd_na"
echo "forced_p1_min_v = $&p1_min"
echo "forced_p2_max_v = $&p2_max"
echo "forced_q1_low_v = $&q1_lo"
echo "forced_q1_high_v = $&q1_hi"
echo "forced_q2_low_v = $&q2_lo"
echo "forced_q2_high_v = $&q2_hi"
let d = (t_p2_r - t_clk_f)*1e9
echo "clk_fall_to_p2_ns = $&d"
let d = (t_p1_f - t_p1e_f)*1e9
echo "p1e_lead_ns = $&d"
let d = (t_q1_f - t_p1_f)*1e9
echo "q1_after_p1_fall_ns = $&d"
let d = (t_p2_r - t_p1_f)*1e9
echo "nonoverlap_p1_p2_ns = $&d"
let d = (t_p2_r - t_q1_f)*1e9
echo "nonoverlap_q1_p2_ns = $&d"
let d = (t_p2_r - t_q1c_f)*1e9
echo "nonoverlap_q1c_p2_ns = $&d"
let d = (t_q2_r - t_q1_f)*1e9
echo "nonoverlap_q1_q2_ns = $&d"
let d = (t_p1_r - t_p2_f)*1e9
echo "nonoverlap_p2_p1_ns = $&d"
let d = (t_q1_r - t_p2_f)*1e9
echo "nonoverlap_p2_q1_ns = $&d"
let d = (t_q1_r - t_q2_f)*1e9
echo "nonoverlap_q2_q1_ns = $&d"
let d = (t_p1e_r - t_p1_r)*1e9
echo "p1e_rise_after_p1_ns = $&d"
let d = (t_p1_r - t_clk_r)*1e9
echo "clk_rise_to_p1_ns = $&d"
echo "q1_b_rise_ns = $&q1_b_rise_ns"
echo "p1_fall_ns = $&p1_fall_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
