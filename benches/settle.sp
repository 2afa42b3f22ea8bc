boundswing settle bench
.include ip/boundswing.spice
.include benches/fixture.spice
.param input_cm=0.9

* Power-down released before the first clock edge
vpd pd_src 0 pulse({vdd} 0 0.5u 2n 2n 1 1)
vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n 0.998u 2u)

* Full-scale input of the selected gain, negative then positive, changed in mid-hold
* At gain 4 that is -0.2 V then +0.2 V, at gain 1 -0.8 V then +0.8 V.
.param side=0.4/gain
vin_p inp_src 0 pwl(0 {input_cm - side} 6.5u {input_cm - side} 6.502u {input_cm + side}
+ 8.5u {input_cm + side} 8.502u {input_cm - side} 10.5u {input_cm - side} 10.502u {input_cm + side})
vin_n inn_src 0 pwl(0 {input_cm + side} 6.5u {input_cm + side} 6.502u {input_cm - side}
+ 8.5u {input_cm - side} 8.502u {input_cm + side} 10.5u {input_cm + side} 10.502u {input_cm - side})

* SAR switch window after each falling edge
vdac_on dac_on 0 pulse(0 {vdd} 2.02u 2n 2n 0.968u 2u)
vdac_off dac_off 0 pulse({vdd} 0 2.02u 2n 2n 0.968u 2u)

.control
set num_threads=1
save v(clk) v(ready) v(outp) v(outn) v(inp) v(inn) v(dacp) v(dacn) i(vdd)
tran 1n 13.1u 0 2n
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(clk) v(ready) v(outp) v(outn) v(inp) v(inn) v(dacp) v(dacn) i(vdd)
.endc
.end
