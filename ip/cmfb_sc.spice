* Switched-capacitor CMFB

.subckt cmfb_sc VDD VSS outp outn vctl VCM vref q1 q1_b q2 q2_b pre pre_b

* sense capacitors C2, 150 fF
* The series gate opens only during preset. It is wide because it sits in the loop
* at mid-rail, where a small gate reaches megaohms at ss_cold.
xsop outp pre_b sp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsop2 outp pre sp VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xc2p vctl sp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xson outn pre_b sn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xson2 outn pre sn VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xc2n vctl sn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* preset, C2 between VCM and vref
xpsp sp pre VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpsp2 sp pre_b VCM VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xpsn sn pre VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpsn2 sn pre_b VCM VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
* The control-node gate is 4/8 because the output loop's vref sits near 0.73 V, where at
* ss_cold the NMOS is in weak inversion under body effect and the PMOS is off. At 0.42/0.84
* a 200 ns preset left vctl 23 mV short of vref, and the output common mode 29 mV off on one
* mismatch sample.
xpc vctl pre vref VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpc2 vctl pre_b vref VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58

* refresh capacitors C1, 75 fF
xc1p tp bp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc1n tn bn sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* charge C1 between vref and VCM during q2
xr2tp tp q2 vref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xr2tp2 tp q2_b vref VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xr2bp bp q2 VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xr2bp2 bp q2_b VCM VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xr2tn tn q2 vref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xr2tn2 tn q2_b vref VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xr2bn bn q2 VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xr2bn2 bn q2_b VCM VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* place C1 across output and vctl during q1
* C1 meets the output through the sense gate, so during preset it is refreshed against
* VCM as well and does not pick up the unregulated output level.
xr1tp tp q1 vctl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xr1tp2 tp q1_b vctl VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xr1bp bp q1 sp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xr1bp2 bp q1_b sp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xr1tn tn q1 vctl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xr1tn2 tn q1_b vctl VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xr1bn bn q1 sn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xr1bn2 bn q1_b sn VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

.ends cmfb_sc
