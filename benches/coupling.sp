boundswing OTA coupling from the outputs to the summing nodes

* Supply, reference and hold levels of the phase lines
vdd VDD 0 {vdd}
vcm VCM 0 0.9
vp1 p1 0 0
vp1_b p1_b 0 {vdd}
vq1 q1 0 0
vq1_b q1_b 0 {vdd}
vq2 q2 0 {vdd}
vq2_b q2_b 0 0
vpre pre 0 0
vpre_b pre_b 0 {vdd}

* Power down with every bias line at its off rail, so the OTA has no gain
vpd pd 0 {vdd}
vpd_b pd_b 0 0
vbn vbn 0 0
vcasn vcasn 0 0
vcasp vcasp 0 {vdd}
vbp vbp 0 {vdd}
vbp2 vbp2 0 {vdd}
vbn2 vbn2 0 0
vref1 vcmfb1_ref 0 0.9
vref2 vcmfb2_ref 0 0.9

* Drive the outputs and hold the summing nodes at VCM
vop OUTP 0 dc 0.9 ac 0
von OUTN 0 dc 0.9 ac 0
vsp vgp 0 dc 0.9 ac 0
vsn vgn 0 dc 0.9 ac 0

xota VDD 0 vgp vgn OUTP OUTN VCM vbn vcasn vcasp vbp vbp2 vbn2 vcmfb1_ref vcmfb2_ref
+ p1 p1_b q1 q1_b q2 q2_b pre pre_b pd pd_b vctl1 vctl1 vctl2 vctl2 ota

.control
set num_threads=1

* Read each capacitance from the current of an AC source at 1 MHz
* Every port is held by a source, so the current that a 1 V swing on one port drives into
* another port's source is j*w times the capacitance between the two nets, through the OTA's
* inner nets included. Cf of vgp closes on OUTP and Cf of vgn on OUTN, so a coupling from the
* output of its own side adds to Cf and one from the other side takes away from it, so each
* net figure is the first minus the second. A source that drives its own port sees the
* current leave it, hence the minus sign on cin.
let omega = 2 * pi * 1e6
let c_outp_vgp = 0
let c_outp_vgn = 0
let c_outn_vgp = 0
let c_outn_vgn = 0
let cin_vgp = 0
let cin_vgn = 0
echo "coupling: OUTP driven"
alter @vop[acmag] = 1
ac lin 1 1e6 1e6
let const.c_outp_vgp[0] = 1e15 * imag(i(vsp)) / const.omega
let const.c_outp_vgn[0] = 1e15 * imag(i(vsn)) / const.omega
alter @vop[acmag] = 0

echo "coupling: OUTN driven"
alter @von[acmag] = 1
ac lin 1 1e6 1e6
let const.c_outn_vgp[0] = 1e15 * imag(i(vsp)) / const.omega
let const.c_outn_vgn[0] = 1e15 * imag(i(vsn)) / const.omega
alter @von[acmag] = 0

echo "coupling: summing nodes driven"
alter @vsp[acmag] = 1
ac lin 1 1e6 1e6
let const.cin_vgp[0] = -1e15 * imag(i(vsp)) / const.omega
alter @vsp[acmag] = 0
alter @vsn[acmag] = 1
ac lin 1 1e6 1e6
let const.cin_vgn[0] = -1e15 * imag(i(vsn)) / const.omega

* Take the net coupling of each side
setplot const
let net_vgp = c_outp_vgp - c_outn_vgp
let net_vgn = c_outn_vgn - c_outp_vgn
echo "coupling: vgp from OUTP $&c_outp_vgp fF, from OUTN $&c_outn_vgp fF, net $&net_vgp fF"
echo "coupling: vgn from OUTN $&c_outn_vgn fF, from OUTP $&c_outp_vgn fF, net $&net_vgn fF"
let c_vgp_ff = abs(net_vgp)
let c_vgn_ff = abs(net_vgn)
let cin_vgp_ff = cin_vgp
let cin_vgn_ff = cin_vgn
print c_vgp_ff c_vgn_ff cin_vgp_ff cin_vgn_ff
.endc
.end
