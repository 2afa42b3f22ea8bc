sc_network switch on-resistance
.include ip/sc_network.spice

* supply and phases
* Each switch is off for 1 us, so its bootstrap is charged before it closes at 1 us and 3 us.
vvdd vdd 0 {vdd}
von on 0 pulse(0 {vdd} 1u 1n 1n 998n 2u)
vonb on_b 0 pulse({vdd} 0 1u 1n 1n 998n 2u)

* pass 0.75 to 1.05 V with 10 mV across
* xin is the input switch, xhd the p2 switch with VCM on its a side, xtp the top-plate gate.
vain_0v75 ain_0v75 0 0.75
vbin_0v75 bin_0v75 0 0.76
xin_0v75 vdd 0 ain_0v75 bin_0v75 on on_b sc_network_bootsw wsw=2
vahd_0v75 ahd_0v75 0 0.75
vbhd_0v75 bhd_0v75 0 0.74
xhd_0v75 vdd 0 ahd_0v75 bhd_0v75 on on_b sc_network_bootsw wsw=2
vatp_0v75 atp_0v75 0 0.76
vbtp_0v75 btp_0v75 0 0.75
xtp_0v75 vdd 0 atp_0v75 btp_0v75 on on_b sc_network_tg

vain_0v85 ain_0v85 0 0.85
vbin_0v85 bin_0v85 0 0.86
xin_0v85 vdd 0 ain_0v85 bin_0v85 on on_b sc_network_bootsw wsw=2
vahd_0v85 ahd_0v85 0 0.85
vbhd_0v85 bhd_0v85 0 0.84
xhd_0v85 vdd 0 ahd_0v85 bhd_0v85 on on_b sc_network_bootsw wsw=2
vatp_0v85 atp_0v85 0 0.86
vbtp_0v85 btp_0v85 0 0.85
xtp_0v85 vdd 0 atp_0v85 btp_0v85 on on_b sc_network_tg

vain_0v95 ain_0v95 0 0.95
vbin_0v95 bin_0v95 0 0.96
xin_0v95 vdd 0 ain_0v95 bin_0v95 on on_b sc_network_bootsw wsw=2
vahd_0v95 ahd_0v95 0 0.95
vbhd_0v95 bhd_0v95 0 0.94
xhd_0v95 vdd 0 ahd_0v95 bhd_0v95 on on_b sc_network_bootsw wsw=2
vatp_0v95 atp_0v95 0 0.96
vbtp_0v95 btp_0v95 0 0.95
xtp_0v95 vdd 0 atp_0v95 btp_0v95 on on_b sc_network_tg

vain_1v05 ain_1v05 0 1.05
vbin_1v05 bin_1v05 0 1.06
xin_1v05 vdd 0 ain_1v05 bin_1v05 on on_b sc_network_bootsw wsw=2
vahd_1v05 ahd_1v05 0 1.05
vbhd_1v05 bhd_1v05 0 1.04
xhd_1v05 vdd 0 ahd_1v05 bhd_1v05 on on_b sc_network_bootsw wsw=2
vatp_1v05 atp_1v05 0 1.06
vbtp_1v05 btp_1v05 0 1.05
xtp_1v05 vdd 0 atp_1v05 btp_1v05 on on_b sc_network_tg

.control
set num_threads=1
save all
tran 0.1n 4u 0 0.2n
echo "running measurements late in the second on phase"

* take each resistance from the mean current over 3.7 to 3.95 us
* A single point picks up the ringing of the trapezoidal integration.
define hi(a, b) 0.5*(a + b + abs(a - b))
define lo(a, b) 0.5*(a + b - abs(a - b))
let r_in_max = 0
let r_p2_max = 0
let r_top_max = 0
let vgs_min = 10
let gate_max = 0
foreach lv 0v75 0v85 0v95 1v05
  let i_in = 0
  let i_p2 = 0
  let i_top = 0
  meas tran i_in avg i(vbin_$lv) from=3.7u to=3.95u
  meas tran i_p2 avg i(vbhd_$lv) from=3.7u to=3.95u
  meas tran i_top avg i(vbtp_$lv) from=3.7u to=3.95u
  let r_in = 0.01/abs(i_in)/1000
  let r_p2 = 0.01/abs(i_p2)/1000
  let r_top = 0.01/abs(i_top)/1000
  echo "r_in_kohm_$lv = $&r_in"
  echo "r_p2_kohm_$lv = $&r_p2"
  echo "r_top_kohm_$lv = $&r_top"
  let r_in_max = hi(r_in_max, r_in)
  let r_p2_max = hi(r_p2_max, r_p2)
  let r_top_max = hi(r_top_max, r_top)
  set gate_in = "xin_{$lv}.g"
  set gate_p2 = "xhd_{$lv}.g"
  let g_in = 0
  let g_p2 = 0
  meas tran g_in find v($gate_in) at=3.9u
  meas tran g_p2 find v($gate_p2) at=3.9u
  let vgs_min = lo(vgs_min, g_in - vecmax(v(ain_$lv)))
  let vgs_min = lo(vgs_min, g_p2 - vecmax(v(ahd_$lv)))
  let gate_max = hi(gate_max, vecmax(v($gate_in)))
  let gate_max = hi(gate_max, vecmax(v($gate_p2)))
end
echo "r_in_max_kohm = $&r_in_max"
echo "r_p2_max_kohm = $&r_p2_max"
echo "r_top_max_kohm = $&r_top_max"
echo "boot_vgs_min_v = $&vgs_min"
echo "boot_gate_max_v = $&gate_max"

* find the largest gate-oxide and drain-source voltages in the bootstrap
* The gate of sw to the substrate is left out, as in any bootstrapped switch, and so are the
* pairs on a and b, which boot_vgs_min_v covers. Settled figures leave out 10 ns after each edge.
let settled = (time gt 0.5e-6) and not ((time gt 0.999e-6) and (time lt 1.01e-6) or (time gt 1.999e-6) and (time lt 2.01e-6) or (time gt 2.999e-6) and (time lt 3.01e-6) or (time gt 3.998e-6))
let vg_peak = 0
let vg_settled = 0
let vds_peak = 0
let vds_settled = 0
foreach sw xin_0v75 xhd_0v75 xin_1v05 xhd_1v05
  set node_g = "{$sw}.g"
  set node_top = "{$sw}.top"
  set node_bot = "{$sw}.bot"
  set node_mid = "{$sw}.mid"
  set node_x = "{$sw}.x"
  let g = v($node_g)
  let top = v($node_top)
  let bot = v($node_bot)
  let mid = v($node_mid)
  let x = v($node_x)
  let vg = abs(g - v(vdd))
  let vg = hi(vg, abs(g - top))
  let vg = hi(vg, abs(v(on_b) - bot))
  let vg = hi(vg, abs(v(on_b) - mid))
  let vg = hi(vg, abs(v(vdd) - mid))
  let vg = hi(vg, abs(g - mid))
  let vg = hi(vg, abs(x - g))
  let vg = hi(vg, abs(x - top))
  let vg = hi(vg, abs(g - bot))
  let vg = hi(vg, abs(v(on) - x))
  let vg = hi(vg, abs(v(on) - bot))
  let vds = abs(v(vdd) - top)
  let vds = hi(vds, abs(bot))
  let vds = hi(vds, abs(g - mid))
  let vds = hi(vds, abs(mid))
  let vds = hi(vds, abs(v(vdd) - mid))
  let vds = hi(vds, abs(g - top))
  let vds = hi(vds, abs(x - bot))
  let vds = hi(vds, abs(v(vdd) - x))
  let vg_peak = hi(vg_peak, vecmax(vg))
  let vg_settled = hi(vg_settled, vecmax(vg*settled))
  let vds_peak = hi(vds_peak, vecmax(vds))
  let vds_settled = hi(vds_settled, vecmax(vds*settled))
end
echo "boot_vg_settled_max_v = $&vg_settled"
echo "boot_vds_settled_max_v = $&vds_settled"
echo "boot_vg_peak_v = $&vg_peak"
echo "boot_vds_peak_v = $&vds_peak"
.endc
.end
