boundswing gain change bench
.include ip/boundswing.spice
.include benches/fixture.spice

* Change GAIN from 4 to 1 late in the sample phase that ends at 10 us
* The hold from 10 us must still amplify by four, because the enables change only at the
* rising edge at 11 us, and the hold from 12 us by one.
.param gain_next=1 gain_at=9.9u

* Power-down released before the first clock edge
vpd pd_src 0 pulse({vdd} 0 0.5u 2n 2n 1 1)
vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n 0.998u 2u)

* Input of +0.2 V, full scale at gain 4, then +0.8 V for gain 1 from mid-hold at 10.5 us
vin_p inp_src 0 pwl(0 1.0 10.5u 1.0 10.502u 1.3)
vin_n inn_src 0 pwl(0 0.8 10.5u 0.8 10.502u 0.5)

* SAR switch window after each falling edge
vdac_on dac_on 0 pulse(0 {vdd} 2.02u 2n 2n 0.968u 2u)
vdac_off dac_off 0 pulse({vdd} 0 2.02u 2n 2n 0.968u 2u)

.control
set num_threads=1
save v(clk) v(ready) v(outp) v(outn) v(inp) v(inn) v(gain1) v(gain0)
tran 1n 13.1u 0 2n
set wr_singlescale
set wr_vecnames
wrdata gain_change.dat v(clk) v(ready) v(outp) v(outn) v(inp) v(inn) v(gain1) v(gain0)
.endc
.end
