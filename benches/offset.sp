boundswing offset bench
.include ip/boundswing.spice
.include benches/fixture.spice

* Run the forced periods fast, so the sample starts from the preset state
* The three forced edges come 200 ns apart, once bias_ref has settled (its slowest line
* is within 1 mV 1.9 us after release at tt), so preset sees settled references.
vpd pd_src 0 pulse({vdd} 0 0.1u 2n 2n 1 1)
vclk clk_src 0 pwl(0 0 2.3u 0 2.302u {vdd} 2.4u {vdd} 2.402u 0 2.5u 0 2.502u {vdd}
+ 2.6u {vdd} 2.602u 0 2.7u 0 2.702u {vdd} 3.7u {vdd} 3.702u 0 4.7u 0 4.702u {vdd}
+ 5.7u {vdd} 5.702u 0 6.7u 0 6.702u {vdd} 7.7u {vdd} 7.702u 0 8.7u 0 8.702u {vdd})

* Sample -0.2 V, +0.2 V and zero
vin_p inp_src 0 pwl(0 0.8 4.2u 0.8 4.202u 1.0 6.2u 1.0 6.202u 0.9)
vin_n inn_src 0 pwl(0 1.0 4.2u 1.0 4.202u 0.8 6.2u 0.8 6.202u 0.9)

* SAR switch window after each normal falling edge
vdac_on dac_on 0 pulse(0 {vdd} 3.72u 2n 2n 0.968u 2u)
vdac_off dac_off 0 pulse({vdd} 0 3.72u 2n 2n 0.968u 2u)

.control
set num_threads=1
save v(clk) v(ready) v(outp) v(outn) v(inp) v(inn)
tran 5n 8.75u 0 5n
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(clk) v(ready) v(outp) v(outn) v(inp) v(inn)
.endc
.end
