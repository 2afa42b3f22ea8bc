boundswing offset bench
.include ip/boundswing.spice
.include benches/fixture.spice

* Run the forced periods fast, so the sample starts from the preset state
* The three forced edges come 200 ns apart, and preset ends 4.1 us after release, no
* earlier than with a 500 kHz clock whose first edge follows release at once. Ending it
* 2.6 us after release left 103 mV of common-mode error at ss_cold without mismatch,
* because the slowest reference lines of bias_ref had not settled there.
vpd pd_src 0 pulse({vdd} 0 0.1u 2n 2n 1 1)
vclk clk_src 0 pwl(0 0 3.8u 0 3.802u {vdd} 3.9u {vdd} 3.902u 0 4u 0 4.002u {vdd}
+ 4.1u {vdd} 4.102u 0 4.2u 0 4.202u {vdd} 5.2u {vdd} 5.202u 0 6.2u 0 6.202u {vdd}
+ 7.2u {vdd} 7.202u 0 8.2u 0 8.202u {vdd} 9.2u {vdd} 9.202u 0 10.2u 0 10.202u {vdd})

* Sample negative and positive full scale of the selected gain, then zero
.param side=0.4/gain
vin_p inp_src 0 pwl(0 {0.9 - side} 5.7u {0.9 - side} 5.702u {0.9 + side} 7.7u {0.9 + side} 7.702u 0.9)
vin_n inn_src 0 pwl(0 {0.9 + side} 5.7u {0.9 + side} 5.702u {0.9 - side} 7.7u {0.9 - side} 7.702u 0.9)

* SAR switch window after each normal falling edge
vdac_on dac_on 0 pulse(0 {vdd} 5.22u 2n 2n 0.968u 2u)
vdac_off dac_off 0 pulse({vdd} 0 5.22u 2n 2n 0.968u 2u)

.control
set num_threads=1
save v(clk) v(ready) v(outp) v(outn) v(inp) v(inn)
tran 5n 10.25u 0 5n
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(clk) v(ready) v(outp) v(outn) v(inp) v(inn)
.endc
.end
