* boundswing top level
.include bias_ref.spice
.include phase_gen.spice
.include sc_network.spice
.include ota.spice
.include ../build/sequencer/sequencer.spice

.subckt boundswing VDD VSS INP INN VCM CLK PD GAIN1 GAIN0 READY OUTP OUTN

* Clock phases and pin buffers
xphase VDD VSS CLK PD force preset enable_b enable_c clk_buf pd_buf pd_b p1 p1_b p1e p1e_b p2 p2_b
+ q1 q1_b q2 q2_b pre pre_b q1b q1b_b q1c q1c_b tieb tieb_b tiec tiec_b phase_gen

* Wake sequencer and gain select
xsequencer VDD VSS clk_buf pd_buf GAIN0 GAIN1 force preset READY enable_b enable_c sequencer

* Bias lines
xbias VDD VSS pd_buf pd_b vbn vcasn vcasp vbp vbp2 vbn2 vcmfb1_ref vcmfb2_ref bias_ref

* Sampling network
xnetwork VDD VSS INP INN VCM vgp vgn OUTP OUTN q1 q1_b q1b q1b_b q1c q1c_b tieb tieb_b tiec tiec_b
+ p1e p1e_b p2 p2_b sc_network

* Amplifier
xota VDD VSS vgp vgn OUTP OUTN VCM vbn vcasn vcasp vbp vbp2 vbn2 vcmfb1_ref vcmfb2_ref
+ p1 p1_b q1 q1_b q2 q2_b pre pre_b pd_buf pd_b vctl1 vctl1 vctl2 vctl2 ota

* Wire loads between blocks
cw_vbn vbn VSS 20f
cw_vcasn vcasn VSS 20f
cw_vcasp vcasp VSS 20f
cw_vbp vbp VSS 20f
cw_vbp2 vbp2 VSS 20f
cw_vbn2 vbn2 VSS 20f
cw_vcmfb1 vcmfb1_ref VSS 20f
cw_vcmfb2 vcmfb2_ref VSS 20f
cw_vgp vgp VSS 5f
cw_vgn vgn VSS 5f
cw_outp OUTP VSS 15f
cw_outn OUTN VSS 15f

* Wire loads of sc_network's nets that leave it
* Its extraction holds only its own wiring, so these stay here once it is drawn.
cw_outp_network OUTP VSS 10f
cw_outn_network OUTN VSS 10f
cw_vcm_network VCM VSS 30f

.ends boundswing
