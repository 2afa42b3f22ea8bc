sc_network device voltages in the settle stimulus
.include ip/boundswing.spice
.include benches/fixture.spice

* Power-down released before the first clock edge
vpd pd_src 0 pulse({vdd} 0 0.5u 2n 2n 1 1)
vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n 0.998u 2u)

* Full-scale steps of gain 1 at both ends of the input common-mode range
* Each input reaches 0.45 and 1.35 V, the extremes that the bootstrapped switches must pass.
.param gain=1
vin_p inp_src 0 pwl(0 0.55 6.5u 0.55 6.502u 1.35 8.5u 1.35 8.502u 0.55 10.5u 0.55 10.502u 1.25
+ 12.5u 1.25 12.502u 0.45 14.5u 0.45 14.502u 1.25)
vin_n inn_src 0 pwl(0 1.35 6.5u 1.35 6.502u 0.55 8.5u 0.55 8.502u 1.35 10.5u 1.35 10.502u 0.45
+ 12.5u 0.45 12.502u 1.25 14.5u 1.25 14.502u 0.45)

* SAR switch window after each falling edge
vdac_on dac_on 0 pulse(0 {vdd} 2.02u 2n 2n 0.968u 2u)
vdac_off dac_off 0 pulse({vdd} 0 2.02u 2n 2n 0.968u 2u)

.control
set num_threads=1

* save every net of sc_network
save vdd inp inn vcm outp outn
+ xdut.vgp xdut.vgn xdut.q1 xdut.q1_b xdut.q1b xdut.q1b_b xdut.q1c xdut.q1c_b xdut.p1e xdut.p1e_b
+ xdut.p2 xdut.p2_b xdut.tieb xdut.tieb_b xdut.tiec xdut.tiec_b
+ xdut.xnetwork.bap xdut.xnetwork.bbp xdut.xnetwork.bcp xdut.xnetwork.ban xdut.xnetwork.bbn xdut.xnetwork.bcn
+ xdut.xnetwork.xina_p.g xdut.xnetwork.xina_p.top xdut.xnetwork.xina_p.bot xdut.xnetwork.xina_p.mid xdut.xnetwork.xina_p.x xdut.xnetwork.xina_p.n1 xdut.xnetwork.xina_p.late
+ xdut.xnetwork.xinb_p.g xdut.xnetwork.xinb_p.top xdut.xnetwork.xinb_p.bot xdut.xnetwork.xinb_p.mid xdut.xnetwork.xinb_p.x xdut.xnetwork.xinb_p.n1 xdut.xnetwork.xinb_p.late
+ xdut.xnetwork.xinc_p.g xdut.xnetwork.xinc_p.top xdut.xnetwork.xinc_p.bot xdut.xnetwork.xinc_p.mid xdut.xnetwork.xinc_p.x xdut.xnetwork.xinc_p.n1 xdut.xnetwork.xinc_p.late
+ xdut.xnetwork.xina_n.g xdut.xnetwork.xina_n.top xdut.xnetwork.xina_n.bot xdut.xnetwork.xina_n.mid xdut.xnetwork.xina_n.x xdut.xnetwork.xina_n.n1 xdut.xnetwork.xina_n.late
+ xdut.xnetwork.xinb_n.g xdut.xnetwork.xinb_n.top xdut.xnetwork.xinb_n.bot xdut.xnetwork.xinb_n.mid xdut.xnetwork.xinb_n.x xdut.xnetwork.xinb_n.n1 xdut.xnetwork.xinb_n.late
+ xdut.xnetwork.xinc_n.g xdut.xnetwork.xinc_n.top xdut.xnetwork.xinc_n.bot xdut.xnetwork.xinc_n.mid xdut.xnetwork.xinc_n.x xdut.xnetwork.xinc_n.n1 xdut.xnetwork.xinc_n.late
+ xdut.xnetwork.xhda_p.g xdut.xnetwork.xhda_p.top xdut.xnetwork.xhda_p.bot xdut.xnetwork.xhda_p.mid xdut.xnetwork.xhda_p.x xdut.xnetwork.xhda_p.n1 xdut.xnetwork.xhda_p.late
+ xdut.xnetwork.xhdb_p.g xdut.xnetwork.xhdb_p.top xdut.xnetwork.xhdb_p.bot xdut.xnetwork.xhdb_p.mid xdut.xnetwork.xhdb_p.x xdut.xnetwork.xhdb_p.n1 xdut.xnetwork.xhdb_p.late
+ xdut.xnetwork.xhdc_p.g xdut.xnetwork.xhdc_p.top xdut.xnetwork.xhdc_p.bot xdut.xnetwork.xhdc_p.mid xdut.xnetwork.xhdc_p.x xdut.xnetwork.xhdc_p.n1 xdut.xnetwork.xhdc_p.late
+ xdut.xnetwork.xhda_n.g xdut.xnetwork.xhda_n.top xdut.xnetwork.xhda_n.bot xdut.xnetwork.xhda_n.mid xdut.xnetwork.xhda_n.x xdut.xnetwork.xhda_n.n1 xdut.xnetwork.xhda_n.late
+ xdut.xnetwork.xhdb_n.g xdut.xnetwork.xhdb_n.top xdut.xnetwork.xhdb_n.bot xdut.xnetwork.xhdb_n.mid xdut.xnetwork.xhdb_n.x xdut.xnetwork.xhdb_n.n1 xdut.xnetwork.xhdb_n.late
+ xdut.xnetwork.xhdc_n.g xdut.xnetwork.xhdc_n.top xdut.xnetwork.xhdc_n.bot xdut.xnetwork.xhdc_n.mid xdut.xnetwork.xhdc_n.x xdut.xnetwork.xhdc_n.n1 xdut.xnetwork.xhdc_n.late

echo "running full-scale holds of gain 1 at input common modes 0.95 and 0.85 V"
tran 0.5n 17.1u 0 1n
set wr_singlescale
set wr_vecnames
wrdata devices.dat all
.endc
.end
