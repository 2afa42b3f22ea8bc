sc_network device voltages in the settle stimulus
.include ip/boundswing.spice
.include benches/fixture.spice

* Power-down released before the first clock edge
vpd pd_src 0 pulse({vdd} 0 0.5u 2n 2n 1 1)
vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n 0.998u 2u)

* Full-scale steps at both ends of the input common-mode range
* Each input reaches 0.75 and 1.05 V, the extremes that the bootstrapped switches must pass.
vin_p inp_src 0 pwl(0 0.85 6.5u 0.85 6.502u 1.05 8.5u 1.05 8.502u 0.85 10.5u 0.85 10.502u 0.95
+ 12.5u 0.95 12.502u 0.75 14.5u 0.75 14.502u 0.95)
vin_n inn_src 0 pwl(0 1.05 6.5u 1.05 6.502u 0.85 8.5u 0.85 8.502u 1.05 10.5u 1.05 10.502u 0.75
+ 12.5u 0.75 12.502u 0.95 14.5u 0.95 14.502u 0.75)

* SAR switch window after each falling edge
vdac_on dac_on 0 pulse(0 {vdd} 2.02u 2n 2n 0.968u 2u)
vdac_off dac_off 0 pulse({vdd} 0 2.02u 2n 2n 0.968u 2u)

.control
set num_threads=1

* save every net of sc_network
save vdd inp inn vcm outp outn
+ xdut.vgp xdut.vgn xdut.q1 xdut.q1_b xdut.p1e xdut.p1e_b xdut.p2 xdut.p2_b
+ xdut.xnetwork.bpp xdut.xnetwork.bpn
+ xdut.xnetwork.xinp.g xdut.xnetwork.xinp.top xdut.xnetwork.xinp.bot xdut.xnetwork.xinp.mid xdut.xnetwork.xinp.x
+ xdut.xnetwork.xinp.n1 xdut.xnetwork.xinp.late
+ xdut.xnetwork.xinn.g xdut.xnetwork.xinn.top xdut.xnetwork.xinn.bot xdut.xnetwork.xinn.mid xdut.xnetwork.xinn.x
+ xdut.xnetwork.xinn.n1 xdut.xnetwork.xinn.late
+ xdut.xnetwork.xhp.g xdut.xnetwork.xhp.top xdut.xnetwork.xhp.bot xdut.xnetwork.xhp.mid xdut.xnetwork.xhp.x
+ xdut.xnetwork.xhp.n1 xdut.xnetwork.xhp.late
+ xdut.xnetwork.xhn.g xdut.xnetwork.xhn.top xdut.xnetwork.xhn.bot xdut.xnetwork.xhn.mid xdut.xnetwork.xhn.x
+ xdut.xnetwork.xhn.n1 xdut.xnetwork.xhn.late

echo "running four full-scale holds at input common modes 0.95 and 0.85 V"
tran 0.5n 17.1u 0 1n
set wr_singlescale
set wr_vecnames
wrdata devices.dat all
.endc
.end
