boundswing settle bench
.include ip/boundswing.spice
.include benches/fixture.spice
.param input_cm=0.9

* Power-down released before the first clock edge
vpd pd_src 0 pulse({vdd} 0 0.5u 2n 2n 1 1)
vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n 0.998u 2u)

* Input of -0.2 V then +0.2 V, changed in mid-hold
vin_p inp_src 0 pwl(0 {input_cm - 0.1} 6.5u {input_cm - 0.1} 6.502u {input_cm + 0.1}
+ 8.5u {input_cm + 0.1} 8.502u {input_cm - 0.1} 10.5u {input_cm - 0.1} 10.502u {input_cm + 0.1})
vin_n inn_src 0 pwl(0 {input_cm + 0.1} 6.5u {input_cm + 0.1} 6.502u {input_cm - 0.1}
+ 8.5u {input_cm - 0.1} 8.502u {input_cm + 0.1} 10.5u {input_cm + 0.1} 10.502u {input_cm - 0.1})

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
