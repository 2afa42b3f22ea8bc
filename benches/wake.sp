boundswing wake bench
.include ip/boundswing.spice
.include benches/fixture.spice
.param first_edge=0.55u start_level=0

* Release PD with every node at zero, first clock edge at first_edge
vpd pd_src 0 pulse({vdd} 0 0.5u 2n 2n 1 1)
vclk clk_src 0 pulse(0 {vdd} {first_edge} 2n 2n 0.998u 2u)

* Input held at +0.2 V
vin_p inp_src 0 1.0
vin_n inn_src 0 0.8

* SAR switch in its window after each falling edge
vdac_on dac_on 0 pulse(0 {vdd} {first_edge + 1.02u} 2n 2n 0.968u 2u)
vdac_off dac_off 0 pulse({vdd} 0 {first_edge + 1.02u} 2n 2n 0.968u 2u)

* Outputs and DAC start at start_level times VDD
.ic v(OUTP)={start_level * vdd} v(OUTN)={start_level * vdd} v(DACP)={start_level * vdd} v(DACN)={start_level * vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(ready) v(outp) v(outn)

* Outputs at 0 V, first edge just after release
tran 1n 10.6u 0 2n uic
wrdata wake_low.dat v(clk) v(pd) v(ready) v(outp) v(outn)

* Outputs at VDD, first edge 2 us after release
alterparam start_level=1
alterparam first_edge=2.5u
reset
tran 1n 12.6u 0 2n uic
wrdata wake_high.dat v(clk) v(pd) v(ready) v(outp) v(outn)
.endc
.end
