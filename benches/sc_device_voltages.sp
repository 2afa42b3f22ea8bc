sc_network device voltages in the settle stimulus
.include ip/boundswing.spice
.include benches/fixture.spice

* Power-down released before the first clock edge
vpd pd_src 0 pulse({vdd} 0 0.5u 2n 2n 1 1)
vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n 0.998u 2u)

* Full-scale steps of gain 1 at input common modes 50 mV either side of VCM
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
* The inner nets of the switches carry the flat names of the drawn cell's extraction.
save vdd inp inn vcm outp outn
+ xdut.vgp xdut.vgn xdut.q1 xdut.q1_b xdut.q1b xdut.q1b_b xdut.q1c xdut.q1c_b xdut.p1e xdut.p1e_b
+ xdut.p2 xdut.p2_b xdut.tieb xdut.tieb_b xdut.tiec xdut.tiec_b
+ xdut.xnetwork.bap xdut.xnetwork.bbp xdut.xnetwork.bcp xdut.xnetwork.ban xdut.xnetwork.bbn xdut.xnetwork.bcn
+ xdut.xnetwork.xina_p_g xdut.xnetwork.xina_p_top xdut.xnetwork.xina_p_bot xdut.xnetwork.xina_p_mid xdut.xnetwork.xina_p_x xdut.xnetwork.xina_p_n1 xdut.xnetwork.xina_p_late
+ xdut.xnetwork.xinb_p_g xdut.xnetwork.xinb_p_top xdut.xnetwork.xinb_p_bot xdut.xnetwork.xinb_p_mid xdut.xnetwork.xinb_p_x xdut.xnetwork.xinb_p_n1 xdut.xnetwork.xinb_p_late
+ xdut.xnetwork.xinc_p_g xdut.xnetwork.xinc_p_top xdut.xnetwork.xinc_p_bot xdut.xnetwork.xinc_p_mid xdut.xnetwork.xinc_p_x xdut.xnetwork.xinc_p_n1 xdut.xnetwork.xinc_p_late
+ xdut.xnetwork.xina_n_g xdut.xnetwork.xina_n_top xdut.xnetwork.xina_n_bot xdut.xnetwork.xina_n_mid xdut.xnetwork.xina_n_x xdut.xnetwork.xina_n_n1 xdut.xnetwork.xina_n_late
+ xdut.xnetwork.xinb_n_g xdut.xnetwork.xinb_n_top xdut.xnetwork.xinb_n_bot xdut.xnetwork.xinb_n_mid xdut.xnetwork.xinb_n_x xdut.xnetwork.xinb_n_n1 xdut.xnetwork.xinb_n_late
+ xdut.xnetwork.xinc_n_g xdut.xnetwork.xinc_n_top xdut.xnetwork.xinc_n_bot xdut.xnetwork.xinc_n_mid xdut.xnetwork.xinc_n_x xdut.xnetwork.xinc_n_n1 xdut.xnetwork.xinc_n_late
+ xdut.xnetwork.xhda_p_g xdut.xnetwork.xhda_p_top xdut.xnetwork.xhda_p_bot xdut.xnetwork.xhda_p_mid xdut.xnetwork.xhda_p_x xdut.xnetwork.xhda_p_n1 xdut.xnetwork.xhda_p_late
+ xdut.xnetwork.xhdb_p_g xdut.xnetwork.xhdb_p_top xdut.xnetwork.xhdb_p_bot xdut.xnetwork.xhdb_p_mid xdut.xnetwork.xhdb_p_x xdut.xnetwork.xhdb_p_n1 xdut.xnetwork.xhdb_p_late
+ xdut.xnetwork.xhdc_p_g xdut.xnetwork.xhdc_p_top xdut.xnetwork.xhdc_p_bot xdut.xnetwork.xhdc_p_mid xdut.xnetwork.xhdc_p_x xdut.xnetwork.xhdc_p_n1 xdut.xnetwork.xhdc_p_late
+ xdut.xnetwork.xhda_n_g xdut.xnetwork.xhda_n_top xdut.xnetwork.xhda_n_bot xdut.xnetwork.xhda_n_mid xdut.xnetwork.xhda_n_x xdut.xnetwork.xhda_n_n1 xdut.xnetwork.xhda_n_late
+ xdut.xnetwork.xhdb_n_g xdut.xnetwork.xhdb_n_top xdut.xnetwork.xhdb_n_bot xdut.xnetwork.xhdb_n_mid xdut.xnetwork.xhdb_n_x xdut.xnetwork.xhdb_n_n1 xdut.xnetwork.xhdb_n_late
+ xdut.xnetwork.xhdc_n_g xdut.xnetwork.xhdc_n_top xdut.xnetwork.xhdc_n_bot xdut.xnetwork.xhdc_n_mid xdut.xnetwork.xhdc_n_x xdut.xnetwork.xhdc_n_n1 xdut.xnetwork.xhdc_n_late

echo "running full-scale holds of gain 1 at input common modes 0.95 and 0.85 V"
tran 0.5n 17.1u 0 1n
set wr_singlescale
set wr_vecnames
wrdata devices.dat all
.endc
.end
