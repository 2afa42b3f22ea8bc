* Hold-state circuit around the OTA

* Supply, reference and pins
vdd VDD 0 {vdd}
vcm_src vcm_src 0 0.9
rvcm vcm_src VCM 100
vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n 0.998u 2u)
rclk clk_src CLK 1k

* Drive force and preset as the sequencer does after a wake
* force rises only after t = 0, because every operating point of the decks takes the
* sources' values at t = 0 and must find the hold state.
vforce force_src 0 pulse(0 {vdd} 1n 2n 2n 5u 1)
rforce force_src force 1k
vpreset preset_src 0 pwl(0 0 3.002u 0 3.004u {vdd} 5.002u {vdd} 5.004u 0)
rpreset preset_src preset 1k
vin_p inp_src 0 0.9
vin_n inn_src 0 0.9
rinp inp_src INP 1k
rinn inn_src INN 1k

* Phases, bias lines and sampling network around the OTA
* Cf closes on fbp and fbn, which each deck joins to OUTP and OUTN through its own sources.
* Every group samples, as at gain 4.
xphase VDD 0 CLK PD force preset VDD VDD clk_buf pd_buf pd_b p1 p1_b p1e p1e_b p2 p2_b q1 q1_b
+ q2 q2_b pre pre_b q1b q1b_b q1c q1c_b tieb tieb_b tiec tiec_b phase_gen
xbias VDD 0 pd_buf pd_b vbn vcasn vcasp vbp vbp2 vbn2 vcmfb1_ref vcmfb2_ref bias_ref
xnetwork VDD 0 INP INN VCM vgp vgn fbp fbn q1 q1_b q1b q1b_b q1c q1c_b tieb tieb_b tiec tiec_b
+ p1e p1e_b p2 p2_b sc_network

* Next stage, SAR switch closed and its DAC
vdac_on dac_gate 0 {vdd}
vdac_off dac_gate_b 0 0
.include sar_dac.spice
