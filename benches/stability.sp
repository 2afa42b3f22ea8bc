boundswing stability bench

.include benches/hold_circuit.spice
vpd PD 0 0

* OTA in hold
xota VDD 0 vgp vgn OUTP OUTN VCM vbn vcasn vcasp vbp vbp2 vbn2 vcmfb1_ref vcmfb2_ref
+ p1 p1_b q1 q1_b q2 q2_b pre pre_b pd_buf pd_b c1g c1s c2g c2s ota

* Differential loop break between the OTA outputs and Cf
vy_p OUTP jp 0
vx_p jp fbp dc 0 ac 0 pulse(0 0 100n 1n 1n 1 2)
ix_p 0 jp dc 0 ac 0
vy_n OUTN jn 0
vx_n jn fbn dc 0 ac 0 pulse(0 0 100n 1n 1n 1 2)
ix_n 0 jn dc 0 ac 0

* Common-mode loop breaks between the OTA's sense and gate ports
vy_1 c1s j1 0
vx_1 j1 c1g dc 0 ac 0
ix_1 0 j1 dc 0 ac 0
vy_2 c2s j2 0
vx_2 j2 c2g dc 0 ac 0
ix_2 0 j2 dc 0 ac 0

* Ties for the nodes that only capacitors hold
* They stay at 1e15 ohm through the transient and drop to 10 Gohm for the operating point.
vt_vgp t_vgp 0 0
rt_vgp vgp t_vgp 1e15
vt_vgn t_vgn 0 0
rt_vgn vgn t_vgn 1e15
vt_c1 t_c1 0 0
rt_c1 c1g t_c1 1e15
vt_c2 t_c2 0 0
rt_c2 c2g t_c2 1e15
vt_gpp t_gpp 0 0
rt_gpp xota.gpp t_gpp 1e15
vt_gpn t_gpn 0 0
rt_gpn xota.gpn t_gpn 1e15
vt_gnp t_gnp 0 0
rt_gnp xota.gnp t_gnp 1e15
vt_gnn t_gnn 0 0
rt_gnn xota.gnn t_gnn 1e15

.control
set num_threads=1
save v(OUTP) v(OUTN) v(xota.vo1p) v(xota.vo1n) v(vgp) v(vgn) v(c1g) v(c2g) v(xota.gpp) v(xota.gpn)
+ v(xota.gnp) v(xota.gnn)

* Run the switched circuit through the forced reset into its fifth hold
echo "stability: switched transient"
tran 1n 14.8u 0 5n

meas tran outp_t find v(OUTP) at=14.79u
meas tran outn_t find v(OUTN) at=14.79u
meas tran vo1p_t find v(xota.vo1p) at=14.79u
meas tran vo1n_t find v(xota.vo1n) at=14.79u
meas tran vgp_t find v(vgp) at=14.79u
meas tran vgn_t find v(vgn) at=14.79u
meas tran c1_t find v(c1g) at=14.79u
meas tran c2_t find v(c2g) at=14.79u
meas tran gpp_t find v(xota.gpp) at=14.79u
meas tran gpn_t find v(xota.gpn) at=14.79u
meas tran gnp_t find v(xota.gnp) at=14.79u
meas tran gnn_t find v(xota.gnn) at=14.79u

* Drop the ties to 10 Gohm
alter rt_vgp = 1e10
alter rt_vgn = 1e10
alter rt_c1 = 1e10
alter rt_c2 = 1e10
alter rt_gpp = 1e10
alter rt_gpn = 1e10
alter rt_gnp = 1e10
alter rt_gnn = 1e10

* Tie each capacitor-held node to its transient value
* A 10 Gohm tie moves its node by the leakage on it (1 pA is 10 mV), so each tie voltage
* is corrected until its node sits at the transient value. After four such steps the two
* control nodes are bisected instead, c1 on the vo1 common mode and c2 on the output
* common mode. The
* transient's output common mode still drifts by about 0.2 mV/us in hold, and its current
* through Cc moves vo1 by tens of mV against the stage's DC output resistance. A shift of
* microvolts on c1 stands for that current, and the comparison below includes it.
setplot const
let vo1cm_t = (tran1.vo1p_t + tran1.vo1n_t) / 2
let outcm_t = (tran1.outp_t + tran1.outn_t) / 2
let target = vector(8)
let target[0] = tran1.vgp_t
let target[1] = tran1.vgn_t
let target[2] = tran1.c1_t
let target[3] = tran1.c2_t
let target[4] = tran1.gpp_t
let target[5] = tran1.gpn_t
let target[6] = tran1.gnp_t
let target[7] = tran1.gnn_t
let tie = target
let node = target
let lo = vector(2)
let hi = vector(2)
let error_cm = vector(2)
let op_error_mv = -1
let step = 0
echo "stability: searching the tie voltages"
while step < 32
  setplot const
  let tie = tie + target - node

  * Bracket both control nodes once the leakage corrections have settled
  if step = 4
    let lo[0] = tie[2] - 0.05
    let hi[0] = tie[2] + 0.05
    let lo[1] = tie[3] - 0.05
    let hi[1] = tie[3] + 0.05
  end
  if step > 3
    let tie[2] = (lo[0] + hi[0]) / 2
    let tie[3] = (lo[1] + hi[1]) / 2
  end
  let tie0 = tie[0]
  let tie1 = tie[1]
  let tie2 = tie[2]
  let tie3 = tie[3]
  let tie4 = tie[4]
  let tie5 = tie[5]
  let tie6 = tie[6]
  let tie7 = tie[7]
  alter @vt_vgp[dc] = $&tie0
  alter @vt_vgn[dc] = $&tie1
  alter @vt_c1[dc] = $&tie2
  alter @vt_c2[dc] = $&tie3
  alter @vt_gpp[dc] = $&tie4
  alter @vt_gpn[dc] = $&tie5
  alter @vt_gnp[dc] = $&tie6
  alter @vt_gnn[dc] = $&tie7
  op
  let const.node[0] = v(vgp)
  let const.node[1] = v(vgn)
  let const.node[2] = v(c1g)
  let const.node[3] = v(c2g)
  let const.node[4] = v(xota.gpp)
  let const.node[5] = v(xota.gpn)
  let const.node[6] = v(xota.gnp)
  let const.node[7] = v(xota.gnn)
  let const.error_cm[0] = (v(xota.vo1p) + v(xota.vo1n)) / 2 - const.vo1cm_t
  let const.error_cm[1] = (v(OUTP) + v(OUTN)) / 2 - const.outcm_t
  destroy
  setplot const

  * A higher c1 starves the PMOS loads and a higher c2 strengthens the output NMOS, so
  * both common modes fall as their control node rises.
  if step > 3
    if error_cm[0] > 0
      let lo[0] = tie[2]
    else
      let hi[0] = tie[2]
    end
    if error_cm[1] > 0
      let lo[1] = tie[3]
    else
      let hi[1] = tie[3]
    end
  end
  let step = step + 1
end

* Compare the operating point with the transient
op
let err_outp = abs(v(OUTP) - tran1.outp_t)
let err_outn = abs(v(OUTN) - tran1.outn_t)
let err_vo1p = abs(v(xota.vo1p) - tran1.vo1p_t)
let err_vo1n = abs(v(xota.vo1n) - tran1.vo1n_t)
let err_vgp = abs(v(vgp) - tran1.vgp_t)
let err_vgn = abs(v(vgn) - tran1.vgn_t)
let err_c1 = abs(v(c1g) - tran1.c1_t)
let err_c2 = abs(v(c2g) - tran1.c2_t)
let err_gpp = abs(v(xota.gpp) - tran1.gpp_t)
let err_gpn = abs(v(xota.gpn) - tran1.gpn_t)
let err_gnp = abs(v(xota.gnp) - tran1.gnp_t)
let err_gnn = abs(v(xota.gnn) - tran1.gnn_t)
let errors = vector(12)
let errors[0] = err_outp
let errors[1] = err_outn
let errors[2] = err_vo1p
let errors[3] = err_vo1n
let errors[4] = err_vgp
let errors[5] = err_vgn
let errors[6] = err_c1
let errors[7] = err_c2
let errors[8] = err_gpp
let errors[9] = err_gpn
let errors[10] = err_gnp
let errors[11] = err_gnn
print errors
let const.op_error_mv[0] = 1000 * vecmax(errors)

* Inject a voltage, then a current, at each break
echo "stability: loop gains"
save v(jp) v(jn) v(fbp) v(fbn) v(j1) v(c1g) v(j2) v(c2g) i(vy_p) i(vy_n) i(vx_p) i(vx_n)
+ i(vy_1) i(vx_1) i(vy_2) i(vx_2)
alter @vx_p[acmag] = 0.5
alter @vx_n[acmag] = -0.5
ac dec 40 1e3 1e9
let tv_dm = -(v(jp) - v(jn)) / (v(fbp) - v(fbn))
alter @vx_p[acmag] = 0
alter @vx_n[acmag] = 0
alter @ix_p[acmag] = 0.5
alter @ix_n[acmag] = -0.5
ac dec 40 1e3 1e9
let ti_dm = -(i(vy_p) - i(vy_n)) / (i(vx_p) - i(vx_n))
alter @ix_p[acmag] = 0
alter @ix_n[acmag] = 0
alter @vx_1[acmag] = 1
ac dec 40 1e3 1e9
let tv_cm1 = -v(j1) / v(c1g)
alter @vx_1[acmag] = 0
alter @ix_1[acmag] = 1
ac dec 40 1e3 1e9
let ti_cm1 = -i(vy_1) / i(vx_1)
alter @ix_1[acmag] = 0
alter @vx_2[acmag] = 1
ac dec 40 1e3 1e9
let tv_cm2 = -v(j2) / v(c2g)
alter @vx_2[acmag] = 0
alter @ix_2[acmag] = 1
ac dec 40 1e3 1e9
let ti_cm2 = -i(vy_2) / i(vx_2)

* Combine both injections
let t_dm = (ac1.tv_dm * ac2.ti_dm - 1) / (ac1.tv_dm + ac2.ti_dm + 2)
let t_cm1 = (ac3.tv_cm1 * ac4.ti_cm1 - 1) / (ac3.tv_cm1 + ac4.ti_cm1 + 2)
let t_cm2 = (ac5.tv_cm2 * ac6.ti_cm2 - 1) / (ac5.tv_cm2 + ac6.ti_cm2 + 2)
set wr_singlescale
set wr_vecnames
wrdata stability.dat t_dm t_cm1 t_cm2

* Step the differential break by 1 mV in hold, before the first clock edge at 1 us and
* with force held low
echo "stability: small step in hold"
alter @ix_2[acmag] = 0
alter @vforce[pulse] = [ 0 0 1n 2n 2n 5u 1 ]
alter @vx_p[pulse] = [ 0 0.5m 100n 1n 1n 1 2 ]
alter @vx_n[pulse] = [ 0 -0.5m 100n 1n 1n 1 2 ]
save v(OUTP) v(OUTN)
tran 0.2n 700n
wrdata step.dat v(OUTP) v(OUTN)
echo "op_error_mv = $&const.op_error_mv"
.endc
.end
