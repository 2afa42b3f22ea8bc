* OTA first stage

.subckt ota_stage1 VDD VSS vgp vgn vo1p vo1n vbn vcasn vcasp vbp vctl1 p1 p1_b pd_b VCM pre pre_b

* tail, two equal halves of 10 uA
* Width keeps Vdsat near 80 mV, because the pair's sources sit at about 0.2 V (0.17 V at ss_cold).
xmt1 tail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmt2 tail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58

* input quad, drawn A B B A
* Each side is 2 x 15 um2 for offset, and its 140 fF of gate sets beta near 0.18.
xma1 xn vgp tail VSS sky130_fd_pr__nfet_01v8 w=15 l=1 as=4.35 ad=4.35 ps=30.58 pd=30.58
xmb1 xp vgn tail VSS sky130_fd_pr__nfet_01v8 w=15 l=1 as=4.35 ad=4.35 ps=30.58 pd=30.58
xmb2 xp vgn tail VSS sky130_fd_pr__nfet_01v8 w=15 l=1 as=4.35 ad=4.35 ps=30.58 pd=30.58
xma2 xn vgp tail VSS sky130_fd_pr__nfet_01v8 w=15 l=1 as=4.35 ad=4.35 ps=30.58 pd=30.58

* NMOS cascodes
xmcnp vo1p vcasn xp VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmcnn vo1n vcasn xn VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58

* PMOS cascodes
* Short and wide to keep vcasp above VSS at ss_cold, where Vsg at L = 0.5 um reaches 1.2 V.
xmcpp vo1p vcasp yp VDD sky130_fd_pr__pfet_01v8 w=40 l=0.25 as=11.6 ad=11.6 ps=80.58 pd=80.58
xmcpn vo1n vcasp yn VDD sky130_fd_pr__pfet_01v8 w=40 l=0.25 as=11.6 ad=11.6 ps=80.58 pd=80.58

* loads, one half fixed and one half on the CM loop
* Long devices (20 um2 a half) hold gm_p/gm_n near 0.27 for offset.
xmlbp yp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmlcp yp vctl1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmlbn yn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmlcn yn vctl1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58

* output short during reset
* At ss_cold the nfet conducts only below 0.87 V and the pfet only above 0.92 V, so the first
* cut's 8/16 measured 100 kohm at 0.9 V and left stage 1 a gain of about 16 in reset. Through Cf
* and the weak vbn2 refresh that gain stretched the reset into a 300 ns tail and put 5 mV on the
* next held output. The pfet is widened to 112 (22 kohm, 0.3 mV left). A wider nfet would
* serve as well at ss_cold, but its charge at the end of reset shifts the output common mode
* at ff_hot by about 0.1 mV per um.
xmsn vo1p p1 vo1n VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmsp vo1p p1_b vo1n VDD sky130_fd_pr__pfet_01v8 w=112 l=0.15 as=32.48 ad=32.48 ps=224.58 pd=224.58

* outputs to VCM during preset
* Preset holds the control node at its reference, so the stage has no common-mode control and
* vo1 drifts to a rail. Clamping it lets the sense capacitors close onto 0.9 V, with no step
* to throw the control node past a rail or kick the level-shift lines. At 8/16 the clamp holds
* vo1 within 3 mV of VCM at ss_cold and reaches it from a rail in a few ns at tt.
xmkpn vo1p pre VCM VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmkpp vo1p pre_b VCM VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmknn vo1n pre VCM VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmknp vo1n pre_b VCM VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58

* CM control off in power-down
xmpd vctl1 pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

.ends ota_stage1
