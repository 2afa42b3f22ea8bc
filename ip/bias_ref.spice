* Bias reference

.subckt bias_ref VDD VSS pd pd_b vbn vcasn vcasp vbp vbp2 vbn2 vcmfb1_ref vcmfb2_ref

* Generate the reference current
* Self-biased reference after "Operational Amplifiers II", section 26.1.2. MN2 is four
* copies of MN1, so gm of MN1 stays near 0.9/R1 over the corners.
XMP1 ngate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ wide for low Vsg at ss_cold
XMP2 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ matches MP1
XMN1 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ long for mirror accuracy
XMN2a pgate ngate rtop VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ K = 4 copies of MN1
XMN2b pgate ngate rtop VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMN2c pgate ngate rtop VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMN2d pgate ngate rtop VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XR1 rtop VSS VSS sky130_fd_pr__res_high_po w=0.5 l=19.75 $ sets 5 uA a branch at tt

* Start the core from its zero state
* MSW is the only supply path of the start-up and is opened by pd. MPULL and MSENSE form
* an inverter on ngate, so the pull-up weakens as MSENSE takes over and little current
* flows while the core runs.
XMSW su_supply pd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ holds VDD in power-down, so L=1
XMPULL kick ngate su_supply VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak pull-up
XMSENSE kick ngate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ outruns MPULL once the core conducts
XMINJ pgate kick ngate VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ source on ngate, so it cuts off as the core starts
XMKOFF kick pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Clamp every gate line in power-down
XMPD_PCORE pgate pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ L=0.5 to keep active leakage off the line
XMPD_NCORE ngate pd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPD_VBN vbn pd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPD_VBN2 vbn2 pd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPD_VCASN vcasn pd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPD_VCMFB2 vcmfb2_ref pd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPD_VBP vbp pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPD_VBP2 vbp2 pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPD_VCASP vcasp pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPD_VCMFB1 vcmfb1_ref pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Derive the output lines
* A scaled copy of an OTA device keeps its width and length and is stacked in series
* rather than made narrow, because narrow devices run strong in this kit (a pfet 1.25/4
* needs 49 mV less Vsg than a 5/4 at the same current density). Currents are at tt.

* Bias vbn for the tail unit (8/1 at 5 uA)
XMP_VBN_1 vbn pgate vbn_s1 VDD sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 1.25 uA, MP1 four times in series
XMP_VBN_2 vbn_s1 pgate vbn_s2 VDD sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMP_VBN_3 vbn_s2 pgate vbn_s3 VDD sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMP_VBN_4 vbn_s3 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMN_VBN vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=1 as=0.638 ad=0.638 ps=4.98 pd=4.98 $ trimmed to vbn at tt

* Bias vbp for the load unit (5/4 at 5 uA)
XMN_VBP_1 vbp ngate vbp_s1 VSS sky130_fd_pr__nfet_01v8 w=4.3 l=2 as=1.247 ad=1.247 ps=9.18 pd=9.18 $ 1.25 uA, widened for the stacking loss
XMN_VBP_2 vbp_s1 ngate vbp_s2 VSS sky130_fd_pr__nfet_01v8 w=4.3 l=2 as=1.247 ad=1.247 ps=9.18 pd=9.18
XMN_VBP_3 vbp_s2 ngate vbp_s3 VSS sky130_fd_pr__nfet_01v8 w=4.3 l=2 as=1.247 ad=1.247 ps=9.18 pd=9.18
XMN_VBP_4 vbp_s3 ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4.3 l=2 as=1.247 ad=1.247 ps=9.18 pd=9.18
XMP_VBP_1 vbp vbp vbp_d1 VDD sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ load unit four times in series
XMP_VBP_2 vbp_d1 vbp vbp_d2 VDD sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMP_VBP_3 vbp_d2 vbp vbp_d3 VDD sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMP_VBP_4 vbp_d3 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58

* Bias vcasn for the NMOS cascodes (10/0.5 at 10 uA)
* The cascode copy sits on I*R of the core current (0.5 V at tt), which falls at ss_cold
* and rises at ff_hot like the tail voltage, only further.
XMP_VCASN_1 vcasn pgate vcasn_s1 VDD sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 2.5 uA
XMP_VCASN_2 vcasn_s1 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMN_VCASN vcasn vcasn ncas_src VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
XR_VCASN ncas_src VSS VSS sky130_fd_pr__res_high_po w=0.35 l=206.5 $ 0.5 V

* Bias vcasp for the PMOS cascodes (40/0.25 at 10 uA)
* The same I*R sets the load drop, 0.45 V at tt, 0.33 V at ss_cold and 0.58 V at ff_hot.
XR_VCASP VDD pcas_src VSS sky130_fd_pr__res_high_po w=0.35 l=182.4 $ 0.45 V
XMP_VCASP vcasp vcasp pcas_src VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMN_VCASP_1 vcasp ngate vcasp_s1 VSS sky130_fd_pr__nfet_01v8 w=4.4 l=2 as=1.276 ad=1.276 ps=9.38 pd=9.38 $ 2.5 uA
XMN_VCASP_2 vcasp_s1 ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4.4 l=2 as=1.276 ad=1.276 ps=9.38 pd=9.38

* Bias vbp2 for the output PMOS (20/0.5 at 25 uA)
XMN_VBP2_1 vbp2 ngate vbp2_s1 VSS sky130_fd_pr__nfet_01v8 w=4.4 l=2 as=1.276 ad=1.276 ps=9.38 pd=9.38 $ 2.5 uA, for recovery after the Cbp refresh
XMN_VBP2_2 vbp2_s1 ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4.4 l=2 as=1.276 ad=1.276 ps=9.38 pd=9.38
XMP_VBP2_1 vbp2 vbp2 vbp2_d1 VDD sky130_fd_pr__pfet_01v8 w=10.7 l=0.5 as=3.103 ad=3.103 ps=21.98 pd=21.98 $ trimmed to vbp2 at tt
XMP_VBP2_2 vbp2_d1 vbp2 vbp2_d2 VDD sky130_fd_pr__pfet_01v8 w=10.7 l=0.5 as=3.103 ad=3.103 ps=21.98 pd=21.98
XMP_VBP2_3 vbp2_d2 vbp2 vbp2_d3 VDD sky130_fd_pr__pfet_01v8 w=10.7 l=0.5 as=3.103 ad=3.103 ps=21.98 pd=21.98
XMP_VBP2_4 vbp2_d3 vbp2 vbp2_d4 VDD sky130_fd_pr__pfet_01v8 w=10.7 l=0.5 as=3.103 ad=3.103 ps=21.98 pd=21.98
XMP_VBP2_5 vbp2_d4 vbp2 VDD VDD sky130_fd_pr__pfet_01v8 w=10.7 l=0.5 as=3.103 ad=3.103 ps=21.98 pd=21.98

* Bias vbn2 for the output NMOS (5/0.5 at 12.5 uA)
* The feed passes XR_VX, so vx sits near the OTA input common mode of 0.9 V.
XMP_VBN2_1 vx pgate vbn2_s1 VDD sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 1.25 uA
XMP_VBN2_2 vbn2_s1 pgate vbn2_s2 VDD sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMP_VBN2_3 vbn2_s2 pgate vbn2_s3 VDD sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMP_VBN2_4 vbn2_s3 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
XR_VX vx vbn2 VSS sky130_fd_pr__res_high_po w=0.35 l=160 $ 0.2 V
XMN_VBN2_1 vbn2 vbn2 vbn2_d1 VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 as=1.595 ad=1.595 ps=11.58 pd=11.58 $ trimmed to vbn2 at tt
XMN_VBN2_2 vbn2_d1 vbn2 vbn2_d2 VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 as=1.595 ad=1.595 ps=11.58 pd=11.58
XMN_VBN2_3 vbn2_d2 vbn2 vbn2_d3 VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 as=1.595 ad=1.595 ps=11.58 pd=11.58
XMN_VBN2_4 vbn2_d3 vbn2 vbn2_d4 VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 as=1.595 ad=1.595 ps=11.58 pd=11.58
XMN_VBN2_5 vbn2_d4 vbn2 vbn2_d5 VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 as=1.595 ad=1.595 ps=11.58 pd=11.58
XMN_VBN2_6 vbn2_d5 vbn2 vbn2_d6 VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 as=1.595 ad=1.595 ps=11.58 pd=11.58
XMN_VBN2_7 vbn2_d6 vbn2 vbn2_d7 VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 as=1.595 ad=1.595 ps=11.58 pd=11.58
XMN_VBN2_8 vbn2_d7 vbn2 vbn2_d8 VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 as=1.595 ad=1.595 ps=11.58 pd=11.58
XMN_VBN2_9 vbn2_d8 vbn2 vbn2_d9 VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 as=1.595 ad=1.595 ps=11.58 pd=11.58
XMN_VBN2_10 vbn2_d9 vbn2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 as=1.595 ad=1.595 ps=11.58 pd=11.58

* Replicate a stage-1 side for vcmfb1_ref (k = 2)
* The controlled load closes as a cascoded diode. XMN_CM1_IN on vx holds the tail copy
* at the real tail voltage, and XMP_CM1_CAS on vcasp holds the loads at the real load
* drain. The tail copy is two pairs of 8/1 in series, whose stacking loss follows that of
* the load pairs over the corners.
XMN_CM1_TAILA_1 cm1_tail vbn cm1_ta1 VSS sky130_fd_pr__nfet_01v8 w=8.03 l=1 as=2.3287 ad=2.3287 ps=16.64 pd=16.64 $ trimmed for balance over the corners
XMN_CM1_TAILA_2 cm1_ta1 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=8.03 l=1 as=2.3287 ad=2.3287 ps=16.64 pd=16.64
XMN_CM1_TAILB_1 cm1_tail vbn cm1_tb1 VSS sky130_fd_pr__nfet_01v8 w=8.03 l=1 as=2.3287 ad=2.3287 ps=16.64 pd=16.64
XMN_CM1_TAILB_2 cm1_tb1 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=8.03 l=1 as=2.3287 ad=2.3287 ps=16.64 pd=16.64
XMN_CM1_IN vcmfb1_ref vx cm1_tail VSS sky130_fd_pr__nfet_01v8 w=15 l=1 as=4.35 ad=4.35 ps=30.58 pd=30.58 $ one input device
XMP_CM1_FIX_1 cm1_load vbp cm1_fs1 VDD sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMP_CM1_FIX_2 cm1_fs1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMP_CM1_CTL_1 cm1_load vcmfb1_ref cm1_cs1 VDD sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMP_CM1_CTL_2 cm1_cs1 vcmfb1_ref VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMP_CM1_CAS vcmfb1_ref vcasp cm1_load VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 as=5.8 ad=5.8 ps=40.58 pd=40.58

* Replicate an output side for vcmfb2_ref (k = 5)
* The NMOS copies are stacks of seven 3.5/0.5 and the PMOS copy a stack of three, whose
* stacking losses match at every corner. The controlled half is split in two stacks. The
* one below XR_CM2 is a diode, so its current lifts cm2_drain 0.2 V above vcmfb2_ref to
* the real output level of 0.9 V.
XMP_CM2_OUT_1 cm2_drain vbp2 cm2_ps1 VDD sky130_fd_pr__pfet_01v8 w=10.4 l=0.5 as=3.016 ad=3.016 ps=21.38 pd=21.38 $ 5 uA, trimmed for balance
XMP_CM2_OUT_2 cm2_ps1 vbp2 cm2_ps2 VDD sky130_fd_pr__pfet_01v8 w=10.4 l=0.5 as=3.016 ad=3.016 ps=21.38 pd=21.38
XMP_CM2_OUT_3 cm2_ps2 vbp2 VDD VDD sky130_fd_pr__pfet_01v8 w=10.4 l=0.5 as=3.016 ad=3.016 ps=21.38 pd=21.38
XMN_CM2_OUTA_1 cm2_drain vbn2 cm2_na1 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
XMN_CM2_OUTA_2 cm2_na1 vbn2 cm2_na2 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
XMN_CM2_OUTA_3 cm2_na2 vbn2 cm2_na3 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
XMN_CM2_OUTA_4 cm2_na3 vbn2 cm2_na4 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
XMN_CM2_OUTA_5 cm2_na4 vbn2 cm2_na5 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
XMN_CM2_OUTA_6 cm2_na5 vbn2 cm2_na6 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
XMN_CM2_OUTA_7 cm2_na6 vbn2 VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
XMN_CM2_OUTB_1 cm2_drain vbn2 cm2_nb1 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
XMN_CM2_OUTB_2 cm2_nb1 vbn2 cm2_nb2 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
XMN_CM2_OUTB_3 cm2_nb2 vbn2 cm2_nb3 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
XMN_CM2_OUTB_4 cm2_nb3 vbn2 cm2_nb4 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
XMN_CM2_OUTB_5 cm2_nb4 vbn2 cm2_nb5 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
XMN_CM2_OUTB_6 cm2_nb5 vbn2 cm2_nb6 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
XMN_CM2_OUTB_7 cm2_nb6 vbn2 VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
XMN_CM2_CTL_1 cm2_drain vcmfb2_ref cm2_cs1 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
XMN_CM2_CTL_2 cm2_cs1 vcmfb2_ref cm2_cs2 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
XMN_CM2_CTL_3 cm2_cs2 vcmfb2_ref cm2_cs3 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
XMN_CM2_CTL_4 cm2_cs3 vcmfb2_ref cm2_cs4 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
XMN_CM2_CTL_5 cm2_cs4 vcmfb2_ref cm2_cs5 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
XMN_CM2_CTL_6 cm2_cs5 vcmfb2_ref cm2_cs6 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
XMN_CM2_CTL_7 cm2_cs6 vcmfb2_ref VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
XR_CM2 cm2_drain vcmfb2_ref VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ 0.2 V
XMN_CM2_DIO_1 vcmfb2_ref vcmfb2_ref cm2_ds1 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
XMN_CM2_DIO_2 cm2_ds1 vcmfb2_ref cm2_ds2 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
XMN_CM2_DIO_3 cm2_ds2 vcmfb2_ref cm2_ds3 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
XMN_CM2_DIO_4 cm2_ds3 vcmfb2_ref cm2_ds4 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
XMN_CM2_DIO_5 cm2_ds4 vcmfb2_ref cm2_ds5 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
XMN_CM2_DIO_6 cm2_ds5 vcmfb2_ref cm2_ds6 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
XMN_CM2_DIO_7 cm2_ds6 vcmfb2_ref VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58

.ends bias_ref
