* sc_network sampling and feedback capacitors

* switch with a bootstrapped gate
* The gate of sw rises to the voltage on a plus the charge of cb, so Vgs stays near VDD over the
* input range. Once settled, every device keeps its terminals within VDD of each other, except the
* gate of sw to the substrate, which reaches a + VDD as in any bootstrapped switch. The two PMOS
* whose drain rises above VDD sit in a well tied to top.
.subckt sc_network_bootsw vdd vss a b on on_b wsw=2

* pass the signal
* W = 2 gives about 0.5 kohm at ss_cold, a tenth of the 5 kohm that settling allows
xsw b g a vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 as={0.29*wsw} ad={0.29*wsw} ps={2*wsw+0.58} pd={2*wsw+0.58}

* store VDD while off
* 150 fF keeps Vgs above 1.48 V at ss_cold, 0.92 of VDD after sharing with g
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

.subckt sc_network VDD VSS INP INN VCM vgp vgn OUTP OUTN q1 q1_b p1e p1e_b p2 p2_b

* sample on four units a side
* w = l = 11.03 makes 250 fF with the kit's 0.15 um edge term
xcsp1 vgp bpp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp2 vgp bpp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp3 vgp bpp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp4 vgp bpp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn1 vgn bpn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn2 vgn bpn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn3 vgn bpn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn4 vgn bpn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* feed back one unit a side
xcfp vgp OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfn vgn OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* connect the inputs in q1
xinp VDD VSS INP bpp q1 q1_b sc_network_bootsw wsw=2
xinn VDD VSS INN bpn q1 q1_b sc_network_bootsw wsw=2

* return the bottom plates to VCM in p2
xhp VDD VSS VCM bpp p2 p2_b sc_network_bootsw wsw=2
xhn VDD VSS VCM bpn p2 p2_b sc_network_bootsw wsw=2

* reset the top plates in p1e
xtp VDD VSS vgp VCM p1e p1e_b sc_network_tg
xtn VDD VSS vgn VCM p1e p1e_b sc_network_tg

* estimate the wire loads, with the bottom-plate parasitic of the MIM stacks
cw_bpp bpp VSS 30f
cw_bpn bpn VSS 30f
cw_vgp vgp VSS 10f
cw_vgn vgn VSS 10f
cw_outp OUTP VSS 10f
cw_outn OUTN VSS 10f
cw_vcm VCM VSS 30f
.ends sc_network
