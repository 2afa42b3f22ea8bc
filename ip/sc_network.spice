* sc_network sampling and feedback capacitors

* switch with a bootstrapped gate
* The gate of sw rises to the voltage on a plus the charge of cb, so Vgs stays near 0.77 VDD over
* the input range on the drawn cell. Once settled, every device keeps its terminals within VDD of
* each other, except the gate of sw to the substrate, which rises above VDD as in any bootstrapped
* switch. The two PMOS whose drain rises above VDD sit in a well tied to top.
.subckt sc_network_bootsw vdd vss a b on on_b wsw=0.7

* pass the signal
* wsw = 0.7 for each 0.25 pF of the group, about 3.1 kohm at 1.35 V at ss_cold on the drawn cell
xsw b g a vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 as={0.29*wsw} ad={0.29*wsw} ps={2*wsw+0.58} pd={2*wsw+0.58}

* store VDD while off
* 150 fF lifts g about 0.77 VDD above a on the drawn cell, whose wiring adds about 26 fF to g
* and top. This schematic has none of it and shows 0.88 VDD. Cut to 53 fF on the schematic's
* figures, the drawn switch boosted by only 0.34 VDD and measured 193 kohm at 1.35 V at ss_cold.
xcb top bot sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* recharge while off
* L = 0.25 on chg because at L = 0.15 its leakage while on would drain cb by 0.3 V a phase at ff_hot.
xchg vdd g top top sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbot bot on_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* hold the bottom plate until the gate is up
* botlate keeps bot at VSS for about 0.15 ns after on_b falls (ff_hot), until in has joined bot
* to a. Released with on_b alone, bot floated while top fed g, fell to -0.25 V and took x
* with it, which put 2.22 V across off and 2.06 V on the gate of start at ff_hot. botlate
* turns on with on_b, so the turn-off is as before. d1p holds VDD in power-down, so L = 0.25.
xbotlate bot late vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd1p n1 on_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xd1n n1 on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcn1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd2p late n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xd2n late n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* discharge the gate while off
* prot keeps the drain of dis within VDD while the gate is boosted. hold ties mid to VDD
* while on, because the channel charge of prot alone threw mid to 2.1 V at ff_hot.
* cmid loads mid, because the rising on_b edge coupled through dis still lifted it to
* 2.09 V for a fraction of a nanosecond at ff_hot.
xprot g vdd mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhold vdd g mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdis mid on_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcmid mid vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* boost the gate while on
* pass is off with VDD across it in power-down, so it has L = 0.25 to keep its leakage near 5 pA.
xpass g x top top sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xin bot g a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* drive the gate of pass
* x follows bot while on, so pass sees no more than VDD from gate to source. xstart pulls x
* down at the start of the phase, before g is high enough for xtrack.
xstart x on bot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xtrack x g bot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff x on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends

* reset a top plate
* At ss_cold both devices pass 0.9 V near threshold. At W = 16 (50 kohm at 0.95 V) the top plates
* kept about 100 ppm of the previous output and a cubic of the present input when p1e opened, a
* third harmonic of -105 dB. W = 48 leaves a few ppm. A bootstrapped gate here would never recharge
* through the forced reset, when p1e stays high.
.subckt sc_network_tg vdd vss a b on on_b
xn a on b vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 as=13.92 ad=13.92 ps=96.58 pd=96.58
xp a on_b b vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 as=13.92 ad=13.92 ps=96.58 pd=96.58
.ends

* hold a bottom plate at VCM
* wtie = 8 for each 0.25 pF, about 25 ns on the group at ss_cold, where the tie passes 0.9 V near
* threshold. At the start of p1 the output short kicks the top plates, and through them the
* deselected bottom plates, in proportion to the last output. With a 1/2 um tie they had not
* recovered when p1e opened at ss_cold, and gain 1 read 0.92% low.
.subckt sc_network_tie vdd vss a b on on_b wtie=8
xn a on b vss sky130_fd_pr__nfet_01v8 w={wtie} l=0.15 as={0.29*wtie} ad={0.29*wtie} ps={2*wtie+0.58} pd={2*wtie+0.58}
xp a on_b b vdd sky130_fd_pr__pfet_01v8 w={wtie} l=0.15 as={0.29*wtie} ad={0.29*wtie} ps={2*wtie+0.58} pd={2*wtie+0.58}
.ends

.subckt sc_network VDD VSS INP INN VCM vgp vgn OUTP OUTN q1 q1_b q1b q1b_b q1c q1c_b
+ tieb tieb_b tiec tiec_b p1e p1e_b p2 p2_b

* sample on groups a, b and c
* Every capacitor is made of 62.5 fF units (w = l = 5.44 with the kit's 0.15 um edge term), so
* that a, b, c and Cf of one side can share one centroid in the drawn array. Group a (4 units)
* samples at every gain, b (4 units) at gains 2 and 4, and c (8 units) at gain 4 only.
xcsa_p1 vgp bap sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsa_p2 vgp bap sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsa_p3 vgp bap sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsa_p4 vgp bap sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsb_p1 vgp bbp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsb_p2 vgp bbp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsb_p3 vgp bbp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsb_p4 vgp bbp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsc_p1 vgp bcp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsc_p2 vgp bcp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsc_p3 vgp bcp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsc_p4 vgp bcp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsc_p5 vgp bcp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsc_p6 vgp bcp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsc_p7 vgp bcp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsc_p8 vgp bcp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsa_n1 vgn ban sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsa_n2 vgn ban sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsa_n3 vgn ban sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsa_n4 vgn ban sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsb_n1 vgn bbn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsb_n2 vgn bbn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsb_n3 vgn bbn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsb_n4 vgn bbn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsc_n1 vgn bcn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsc_n2 vgn bcn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsc_n3 vgn bcn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsc_n4 vgn bcn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsc_n5 vgn bcn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsc_n6 vgn bcn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsc_n7 vgn bcn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsc_n8 vgn bcn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44

* feed back four units a side
xcf_p1 vgp OUTP sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcf_p2 vgp OUTP sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcf_p3 vgp OUTP sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcf_p4 vgp OUTP sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcf_n1 vgn OUTN sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcf_n2 vgn OUTN sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcf_n3 vgn OUTN sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcf_n4 vgn OUTN sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44

* connect the inputs in q1, each group behind its own enable
* Widths follow the group's capacitance, so every group settles with the same R.C.
xina_p VDD VSS INP bap q1 q1_b sc_network_bootsw wsw=0.7
xinb_p VDD VSS INP bbp q1b q1b_b sc_network_bootsw wsw=0.7
xinc_p VDD VSS INP bcp q1c q1c_b sc_network_bootsw wsw=1.4
xina_n VDD VSS INN ban q1 q1_b sc_network_bootsw wsw=0.7
xinb_n VDD VSS INN bbn q1b q1b_b sc_network_bootsw wsw=0.7
xinc_n VDD VSS INN bcn q1c q1c_b sc_network_bootsw wsw=1.4

* return the bottom plates to VCM in p2
xhda_p VDD VSS VCM bap p2 p2_b sc_network_bootsw wsw=0.7
xhdb_p VDD VSS VCM bbp p2 p2_b sc_network_bootsw wsw=0.7
xhdc_p VDD VSS VCM bcp p2 p2_b sc_network_bootsw wsw=1.4
xhda_n VDD VSS VCM ban p2 p2_b sc_network_bootsw wsw=0.7
xhdb_n VDD VSS VCM bbn p2 p2_b sc_network_bootsw wsw=0.7
xhdc_n VDD VSS VCM bcn p2 p2_b sc_network_bootsw wsw=1.4

* tie a deselected group to VCM
* The tie stays closed for as long as the group is deselected. In p2 it lies beside the
* group's own p2 switch, and in p1 it keeps the bottom plate at VCM in place of the input.
xtieb_p VDD VSS VCM bbp tieb tieb_b sc_network_tie wtie=8
xtiec_p VDD VSS VCM bcp tiec tiec_b sc_network_tie wtie=16
xtieb_n VDD VSS VCM bbn tieb tieb_b sc_network_tie wtie=8
xtiec_n VDD VSS VCM bcn tiec tiec_b sc_network_tie wtie=16

* reset the top plates in p1e
xtp VDD VSS vgp VCM p1e p1e_b sc_network_tg
xtn VDD VSS vgn VCM p1e p1e_b sc_network_tg

.ends sc_network
