boundswing OTA open-loop gain in hold

.include benches/hold_circuit.spice
vpd pd_src 0 0
rpd pd_src PD 1k

* OTA in hold
xota VDD 0 vgp vgn OUTP OUTN VCM vbn vcasn vcasp vbp vbp2 vbn2 vcmfb1_ref vcmfb2_ref
+ p1 p1_b q1 q1_b q2 q2_b pre pre_b pd_buf pd_b vctl1 vctl1 vctl2 vctl2 ota

* Differential injection between the OTA outputs and Cf
vx_p OUTP fbp dc 0 ac 0
vx_n OUTN fbn dc 0 ac 0

* Ties for the nodes that only capacitors hold
* Each tie is 1e15 ohm through the transient and 10 Gohm for the operating point. Its
* inductor grows to 1e16 H to open the tie for the AC run that measures the level-shift
* dividers, and stays at 1 nH otherwise, because at 1e16 H it slowed the transient more than
* tenfold. The sources e_ make each level-shifted gate follow its vo1 for the gain run.
vr_vo1p r_vo1p 0 0
vr_vo1n r_vo1n 0 0
vt_vgp t_vgp 0 0
lt_vgp t_vgp u_vgp 1n
rt_vgp vgp u_vgp 1e15
vt_vgn t_vgn 0 0
lt_vgn t_vgn u_vgn 1n
rt_vgn vgn u_vgn 1e15
vt_c1 t_c1 0 0
lt_c1 t_c1 u_c1 1n
rt_c1 vctl1 u_c1 1e15
vt_c2 t_c2 0 0
lt_c2 t_c2 u_c2 1n
rt_c2 vctl2 u_c2 1e15
vt_gpp t_gpp w_gpp 0
e_gpp w_gpp 0 xota.vo1p r_vo1p 0
lt_gpp t_gpp u_gpp 1n
rt_gpp xota.gpp u_gpp 1e15
vt_gpn t_gpn w_gpn 0
e_gpn w_gpn 0 xota.vo1n r_vo1n 0
lt_gpn t_gpn u_gpn 1n
rt_gpn xota.gpn u_gpn 1e15
vt_gnp t_gnp w_gnp 0
e_gnp w_gnp 0 xota.vo1p r_vo1p 0
lt_gnp t_gnp u_gnp 1n
rt_gnp xota.gnp u_gnp 1e15
vt_gnn t_gnn w_gnn 0
e_gnn w_gnn 0 xota.vo1n r_vo1n 0
lt_gnn t_gnn u_gnn 1n
rt_gnn xota.gnn u_gnn 1e15

.control
set num_threads=1
save v(OUTP) v(OUTN) v(xota.vo1p) v(xota.vo1n) v(vgp) v(vgn) v(vctl1) v(vctl2) v(xota.gpp)
+ v(xota.gpn) v(xota.gnp) v(xota.gnn)

* Run the switched circuit through the forced reset into its fifth hold
echo "ota_gain: switched transient"
tran 1n 14.8u 0 5n

meas tran outp_t find v(OUTP) at=14.79u
meas tran outn_t find v(OUTN) at=14.79u
meas tran vo1p_t find v(xota.vo1p) at=14.79u
meas tran vo1n_t find v(xota.vo1n) at=14.79u
meas tran vgp_t find v(vgp) at=14.79u
meas tran vgn_t find v(vgn) at=14.79u
meas tran c1_t find v(vctl1) at=14.79u
meas tran c2_t find v(vctl2) at=14.79u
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

* Search the tie voltages as the stability bench does
* Leakage moves each node off its tie, so each tie voltage is corrected until its node sits
* at the transient value. After four steps the control nodes are bisected instead, vctl1 on
* the vo1 common mode and vctl2 on the output common mode.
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
let op_moved_mv = -1
let vo1_op = vector(2)
let follow = vector(2)
let gain = 0
let first = 0
let step = 0
echo "ota_gain: searching the tie voltages"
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
  let const.node[2] = v(vctl1)
  let const.node[3] = v(vctl2)
  let const.node[4] = v(xota.gpp)
  let const.node[5] = v(xota.gpn)
  let const.node[6] = v(xota.gnp)
  let const.node[7] = v(xota.gnn)
  let const.error_cm[0] = (v(xota.vo1p) + v(xota.vo1n)) / 2 - const.vo1cm_t
  let const.error_cm[1] = (v(OUTP) + v(OUTN)) / 2 - const.outcm_t
  destroy
  setplot const

  * Lower both common modes as their control node rises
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
let errors = vector(4)
let errors[0] = abs(v(OUTP) - tran1.outp_t)
let errors[1] = abs(v(OUTN) - tran1.outn_t)
let errors[2] = abs(v(xota.vo1p) - tran1.vo1p_t)
let errors[3] = abs(v(xota.vo1n) - tran1.vo1n_t)
let const.op_error_mv[0] = 1000 * vecmax(errors)
let const.node[0] = v(vgp)
let const.node[1] = v(vgn)
let const.node[2] = v(vctl1)
let const.node[3] = v(vctl2)
let const.node[4] = v(xota.gpp)
let const.node[5] = v(xota.gpn)
let const.node[6] = v(xota.gnp)
let const.node[7] = v(xota.gnn)
let const.vo1_op[0] = v(xota.vo1p)
let const.vo1_op[1] = v(xota.vo1n)
destroy
setplot const
echo "ota_gain: operating point $&op_error_mv mV from the transient"

* Measure the level-shift dividers with the ties open
echo "ota_gain: level-shift dividers at 10 kHz"
alter lt_vgp = 1e16
alter lt_vgn = 1e16
alter lt_c1 = 1e16
alter lt_c2 = 1e16
alter lt_gpp = 1e16
alter lt_gpn = 1e16
alter lt_gnp = 1e16
alter lt_gnn = 1e16
save v(xota.vo1p) v(xota.vo1n) v(xota.gpp) v(xota.gpn) v(xota.gnp) v(xota.gnn)
alter @vx_p[acmag] = 0.5
alter @vx_n[acmag] = -0.5
ac lin 1 1e4 1e4
let const.follow[0] = real((v(xota.gpp) - v(xota.gpn)) / (v(xota.vo1p) - v(xota.vo1n)))
let const.follow[1] = real((v(xota.gnp) - v(xota.gnn)) / (v(xota.vo1p) - v(xota.vo1n)))
setplot const
let follow_p = follow[0]
let follow_n = follow[1]
echo "ota_gain: PMOS gates follow vo1 by $&follow_p, NMOS gates by $&follow_n"

* Hold every tied node at its operating point through 1 ohm
* Each level-shifted gate then follows vo1 by its divider, as it does through a 1 us hold,
* which is far too short for leakage to move it. A gain read from the AC plateau instead
* would sag wherever the leakage of the refresh switches comes near the OTA's dominant pole
* (about 100 Hz at tt).
alter @vt_vgp[dc] = node[0]
alter @vt_vgn[dc] = node[1]
alter @vt_c1[dc] = node[2]
alter @vt_c2[dc] = node[3]
alter @vt_gpp[dc] = node[4]
alter @vt_gpn[dc] = node[5]
alter @vt_gnp[dc] = node[6]
alter @vt_gnn[dc] = node[7]
alter @vr_vo1p[dc] = vo1_op[0]
alter @vr_vo1n[dc] = vo1_op[1]
alter @e_gpp[gain] = follow[0]
alter @e_gpn[gain] = follow[0]
alter @e_gnp[gain] = follow[1]
alter @e_gnn[gain] = follow[1]
alter rt_vgp = 1
alter rt_vgn = 1
alter rt_c1 = 1
alter rt_c2 = 1
alter rt_gpp = 1
alter rt_gpn = 1
alter rt_gnp = 1
alter rt_gnn = 1
alter lt_vgp = 1e-9
alter lt_vgn = 1e-9
alter lt_c1 = 1e-9
alter lt_c2 = 1e-9
alter lt_gpp = 1e-9
alter lt_gpn = 1e-9
alter lt_gnp = 1e-9
alter lt_gnn = 1e-9

* Check that the operating point has not moved
* The nodes are set from vectors, not from $& text, because a 1 uV error on vgp - vgn
* moves the outputs by 0.4 V once the gates follow vo1.
op
let errors = vector(4)
let errors[0] = abs(v(OUTP) - tran1.outp_t)
let errors[1] = abs(v(OUTN) - tran1.outn_t)
let errors[2] = abs(v(xota.vo1p) - tran1.vo1p_t)
let errors[3] = abs(v(xota.vo1n) - tran1.vo1n_t)
let const.op_moved_mv[0] = 1000 * vecmax(errors)
destroy
setplot const
echo "ota_gain: operating point $&op_moved_mv mV from the transient with the gates following"
if op_moved_mv > op_error_mv
  let op_error_mv = op_moved_mv
end

* Drive the summing nodes differentially at 1 mHz and read the OTA at its own ports
echo "ota_gain: differential gain at 1 mHz"
alter @vx_p[acmag] = 0
alter @vx_n[acmag] = 0
alter @vt_vgp[acmag] = 0.5
alter @vt_vgn[acmag] = -0.5
save v(OUTP) v(OUTN) v(vgp) v(vgn) v(xota.vo1p) v(xota.vo1n)
ac lin 1 1e-3 1e-3
let const.gain[0] = mag((v(OUTP) - v(OUTN)) / (v(vgp) - v(vgn)))
let const.first[0] = mag((v(xota.vo1p) - v(xota.vo1n)) / (v(vgp) - v(vgn)))
setplot const
let first_db = db(first)
echo "ota_gain: first stage $&first_db dB"

* Step the input to the ends of the 1.6 Vpp swing for the gain that sets the gain error
* That gain is the output change over the input change from the hold operating point.
echo "ota_gain: gain to +0.8 V and -0.8 V out"
let half = 0.4 / gain
let swing = vector(2)
let outd = vector(2)
alter @vt_vgp[acmag] = 0
alter @vt_vgn[acmag] = 0
alter @vt_vgp[dc] = node[0] + half
alter @vt_vgn[dc] = node[1] - half
op
let const.outd[0] = v(OUTP) - v(OUTN) - tran1.outp_t + tran1.outn_t
destroy
setplot const
alter @vt_vgp[dc] = node[0] - half
alter @vt_vgn[dc] = node[1] + half
op
let const.outd[1] = v(OUTP) - v(OUTN) - tran1.outp_t + tran1.outn_t
destroy
setplot const
let swing[0] = abs(outd[0]) / (2 * half)
let swing[1] = abs(outd[1]) / (2 * half)
let out_up = outd[0]
let out_down = outd[1]
echo "ota_gain: outputs moved by $&out_up V and $&out_down V"

* Print the gains only on an operating point that matches the transient
if op_error_mv < 5
  let gain_db = db(gain)
  let gain_swing_db = db(vecmin(swing))
  print gain_db gain_swing_db
else
  echo "ota_gain: the operating point is $&op_error_mv mV from the transient, more than 5 mV"
end
.endc
.end
