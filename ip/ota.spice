* Two-stage fully differential OTA

.include ota_stage1.spice
.include ota_stage2.spice
.include cmfb_sc.spice

.subckt ota VDD VSS vgp vgn OUTP OUTN VCM vbn vcasn vcasp vbp vbp2 vbn2 vcmfb1_ref vcmfb2_ref
+ p1 p1_b q1 q1_b q2 q2_b pre pre_b pd pd_b vctl1g vctl1s vctl2g vctl2s

* stages
xstage1 VDD VSS vgp vgn vo1p vo1n vbn vcasn vcasp vbp vctl1g p1 p1_b pd_b VCM pre pre_b
+ ota_stage1
xstage2 VDD VSS vo1p vo1n gpp gpn gnp gnn ccp ccn OUTP OUTN vbp2 vbn2 vctl2g p1 p1_b pd pd_b
+ VCM pre pre_b ota_stage2

* common-mode loops
* Each control node is two nets, the gate side and the sense side, so that the stability
* bench can break the loop between them. boundswing.spice joins them.
xcmfb1 VDD VSS vo1p vo1n vctl1s VCM vcmfb1_ref q1 q1_b q2 q2_b pre pre_b cmfb_sc
xcmfb2 VDD VSS OUTP OUTN vctl2s VCM vcmfb2_ref q1 q1_b q2 q2_b pre pre_b cmfb_sc

* level-shift capacitors, Cbp 0.4 pF and Cbn 0.2 pF
* Bottom plates go on vo1, which already carries Cc, to spare the gates the plate parasitic.
xcbpp gpp vo1p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcbpn gpn vo1n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcbnp gnp vo1p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcbnn gnn vo1n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* Miller capacitors, 0.8 pF
* At 0.6 pF the differential phase margin fell to 48 deg at tt once the SAR switch passed
* the whole DAC at the crossover. The width stays at 17.17 to keep clear of the vo1 trunks.
xccp ccp OUTP sky130_fd_pr__cap_mim_m3_1 w=17.17 l=23.3
xccn ccn OUTN sky130_fd_pr__cap_mim_m3_1 w=17.17 l=23.3

.ends ota
