boundswing sleep bench
.include ip/boundswing.spice
.include benches/fixture.spice

* Integrate with Gear, because trapezoidal steps ring by several uA on the supply once
* every node is static, which buries the nA of power-down leakage.
.option method=gear

* Run four periods, then assert PD with the clock held low
vpd pd_src 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0 9u 0 9.002u {vdd})
vclk clk_src 0 pwl(0 0 1u 0 1.002u {vdd} 2u {vdd} 2.002u 0 3u 0 3.002u {vdd} 4u {vdd} 4.002u 0
+ 5u 0 5.002u {vdd} 6u {vdd} 6.002u 0 7u 0 7.002u {vdd} 8u {vdd} 8.002u 0)

* Input held at +0.1 V
vin_p inp_src 0 0.95
vin_n inn_src 0 0.85

* SAR switch closed through the run
vdac_on dac_on 0 {vdd}
vdac_off dac_off 0 0

.control
set num_threads=1
save v(pd) i(vdd)
tran 2n 40u 0 20n
set wr_singlescale
set wr_vecnames
wrdata sleep.dat v(pd) i(vdd)
.endc
.end
