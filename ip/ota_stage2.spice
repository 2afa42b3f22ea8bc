* OTA second stage, class AB

.subckt ota_stage2 VDD VSS vo1p vo1n gpp gpn gnp gnn ccp ccn OUTP OUTN vbp2 vbn2 vctl2 p1 p1_b pd pd_b
+ VCM pre pre_b

* output devices, 25 uA a side
* The NMOS is split in two equal halves, one on the level-shifted vo1 and one on vctl2.
xmpp OUTP gpp VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmnp OUTP gnp VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmcp OUTP vctl2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmpn OUTN gpn VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmnn OUTN gnn VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmcn OUTN vctl2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58

* Miller zero resistors, about 9.6 kohm
* The zero sits below the output pole that the 1 pF DAC sets, so Rz is well above the level-
* shifted output stage's 1/gm. Longer than 38 um, the zero and its pole slow the settling at tt.
xrzp vo1p ccp VSS sky130_fd_pr__res_high_po_1p41 l=38
xrzn vo1n ccn VSS sky130_fd_pr__res_high_po_1p41 l=38

* level-shift refresh during reset
xrpp1 gpp p1 vbp2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xrpp2 gpp p1_b vbp2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
xrpn1 gpn p1 vbp2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xrpn2 gpn p1_b vbp2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
xrnp1 gnp p1 vbn2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xrnp2 gnp p1_b vbn2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
xrnn1 gnn p1 vbn2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xrnn2 gnn p1_b vbn2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94

* output short during reset, sized like the vo1 short
* The stage runs open loop in reset, so the short alone holds the outputs together against
* the output devices' mismatch. At 8/16 it measured about 100 kohm at ss_cold and left up to
* 0.1 V between the outputs, which Cf then carried into the hold as input offset.
xmsn OUTP p1 OUTN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmsp OUTP p1_b OUTN VDD sky130_fd_pr__pfet_01v8 w=112 l=0.15 as=32.48 ad=32.48 ps=224.58 pd=224.58

* outputs to VCM during preset
* The PMOS is 32 um, twice that on vo1, because under mismatch at ss_cold an 8/16 clamp left
* an output 0.15 V above VCM at the end of preset, and the loop took several periods to recover.
xmkpn OUTP pre VCM VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmkpp OUTP pre_b VCM VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 as=9.28 ad=9.28 ps=64.58 pd=64.58
xmknn OUTN pre VCM VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmknp OUTN pre_b VCM VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 as=9.28 ad=9.28 ps=64.58 pd=64.58

* output devices off in power-down
* The level-shifted gates float on Cbp and Cbn, so each one is pulled to its off rail.
xdpp gpp pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdpn gpn pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdnp gnp pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdnn gnn pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdc vctl2 pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

.ends ota_stage2
