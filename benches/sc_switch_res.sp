sc_network switch on-resistance and bootstrap voltages
.include ip/sc_network.spice

* supply, outputs and summing nodes
vvdd vdd 0 {vdd}
vout vout 0 0.9
vtop vtop 0 0.9

* phases behind 1 kohm
* p2 closes at 0.25 us and q1 at 1 us with every group selected, as in normal operation, and
* p2 closes again at 1.75 us while the plates still hold the input. From 2.5 us p2 and q1
* close together with groups b and c deselected and their ties open. Each switch of group a is
* then read from the current that 20 mV drives from INP to VCM through bottom plate a.
vq1 q1_src 0 pwl(0 0 1u 0 1.001u {vdd} 1.5u {vdd} 1.501u 0 2.5u 0 2.501u {vdd})
vq1_b q1_b_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 1.5u 0 1.501u {vdd} 2.5u {vdd} 2.501u 0)
vq1s q1s_src 0 pwl(0 0 1u 0 1.001u {vdd} 1.5u {vdd} 1.501u 0)
vq1s_b q1s_b_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 1.5u 0 1.501u {vdd})
vp2 p2_src 0 pwl(0 0 0.25u 0 0.251u {vdd} 0.75u {vdd} 0.751u 0 1.75u 0 1.751u {vdd} 2.25u {vdd}
+ 2.251u 0 2.5u 0 2.501u {vdd})
vp2_b p2_b_src 0 pwl(0 {vdd} 0.25u {vdd} 0.251u 0 0.75u 0 0.751u {vdd} 1.75u {vdd} 1.751u 0
+ 2.25u 0 2.251u {vdd} 2.5u {vdd} 2.501u 0)
rq1 q1_src in_on 1k
rq1_b q1_b_src in_on_b 1k
rq1s q1s_src q1s 1k
rq1s_b q1s_b_src q1s_b 1k
rp2 p2_src hd_on 1k
rp2_b p2_b_src hd_on_b 1k

* one network at each end of the range and one at VCM
* VCM sits at 0.9 V until 2.35 us and then 20 mV below the level. The top plates stay at 0.9 V.
vinp_0v45 inp_src_0v45 0 0.45
vinn_0v45 inn_src_0v45 0 0.45
vcm_0v45 vcm_src_0v45 0 pwl(0 0.9 2.35u 0.9 2.36u 0.43)
rinp_0v45 inp_src_0v45 in_p_0v45 1k
rinn_0v45 inn_src_0v45 in_n_0v45 1k
rvcm_0v45 vcm_src_0v45 hd_p_0v45 100
x0v45 vdd 0 in_p_0v45 in_n_0v45 hd_p_0v45 vtop vtop vout vout in_on in_on_b q1s q1s_b q1s
+ q1s_b 0 vdd 0 vdd 0 vdd hd_on hd_on_b sc_network

vinp_0v9 inp_src_0v9 0 0.9
vinn_0v9 inn_src_0v9 0 0.9
vcm_0v9 vcm_src_0v9 0 pwl(0 0.9 2.35u 0.9 2.36u 0.88)
rinp_0v9 inp_src_0v9 in_p_0v9 1k
rinn_0v9 inn_src_0v9 in_n_0v9 1k
rvcm_0v9 vcm_src_0v9 hd_p_0v9 100
x0v9 vdd 0 in_p_0v9 in_n_0v9 hd_p_0v9 vtop vtop vout vout in_on in_on_b q1s q1s_b q1s
+ q1s_b 0 vdd 0 vdd 0 vdd hd_on hd_on_b sc_network

vinp_1v35 inp_src_1v35 0 1.35
vinn_1v35 inn_src_1v35 0 1.35
vcm_1v35 vcm_src_1v35 0 pwl(0 0.9 2.35u 0.9 2.36u 1.33)
rinp_1v35 inp_src_1v35 in_p_1v35 1k
rinn_1v35 inn_src_1v35 in_n_1v35 1k
rvcm_1v35 vcm_src_1v35 hd_p_1v35 100
x1v35 vdd 0 in_p_1v35 in_n_1v35 hd_p_1v35 vtop vtop vout vout in_on in_on_b q1s q1s_b q1s
+ q1s_b 0 vdd 0 vdd 0 vdd hd_on hd_on_b sc_network

.control
set num_threads=1
save all
tran 0.1n 3u 0 0.2n
echo "switches: reading every level late in the last phase"

* take each resistance from the mean current and voltages over 2.85 to 2.98 us
* A single point picks up the ringing of the trapezoidal integration.
define hi(a, b) 0.5*(a + b + abs(a - b))
define lo(a, b) 0.5*(a + b - abs(a - b))
let r_in_max = 0
let r_p2_max = 0
foreach lv 0v45 0v9 1v35
  foreach side p n
    set source = "vin{$side}_{$lv}"
    set pin = "in_{$side}_{$lv}"
    set plate = "x{$lv}.ba{$side}"
    let current = 0
    let pin_v = 0
    let plate_v = 0
    let vcm_v = 0
    meas tran current avg i($source) from=2.85u to=2.98u
    meas tran pin_v avg v($pin) from=2.85u to=2.98u
    meas tran plate_v avg v($plate) from=2.85u to=2.98u
    meas tran vcm_v avg v(hd_p_$lv) from=2.85u to=2.98u
    let r_in = (pin_v - plate_v)/(-current)/1000
    let r_p2 = (plate_v - vcm_v)/(-current)/1000
    echo "r_in_kohm_{$side}_$lv = $&r_in"
    echo "r_p2_kohm_{$side}_$lv = $&r_p2"
    let r_in_max = hi(r_in_max, r_in)
    let r_p2_max = hi(r_p2_max, r_p2)
  end
end
echo "r_in_max_kohm = $&r_in_max"
echo "r_p2_max_kohm = $&r_p2_max"

* find the largest gate-oxide and drain-source voltages in the bootstrap
* Taken on group a of the P side at both ends of the range over the first 2.3 us, in normal
* phases. The gate of sw to the substrate is left out, as in any bootstrapped switch, and the
* boosted gate to either channel terminal is judged on its own. Settled figures leave out
* 10 ns after each edge.
let normal = time lt 2.3e-6
let settled = normal and (time gt 0.2e-6) and not ((time gt 0.25e-6) and (time lt 0.26e-6) or (time gt 0.75e-6) and (time lt 0.76e-6) or (time gt 1e-6) and (time lt 1.01e-6) or (time gt 1.5e-6) and (time lt 1.51e-6) or (time gt 1.75e-6) and (time lt 1.76e-6) or (time gt 2.25e-6) and (time lt 2.26e-6))
* name the probed nets literally, so that they map onto the extraction
let g_0v45_in = v(x0v45.xina_p.g)
let top_0v45_in = v(x0v45.xina_p.top)
let bot_0v45_in = v(x0v45.xina_p.bot)
let mid_0v45_in = v(x0v45.xina_p.mid)
let x_0v45_in = v(x0v45.xina_p.x)
let g_0v45_hd = v(x0v45.xhda_p.g)
let top_0v45_hd = v(x0v45.xhda_p.top)
let bot_0v45_hd = v(x0v45.xhda_p.bot)
let mid_0v45_hd = v(x0v45.xhda_p.mid)
let x_0v45_hd = v(x0v45.xhda_p.x)
let g_1v35_in = v(x1v35.xina_p.g)
let top_1v35_in = v(x1v35.xina_p.top)
let bot_1v35_in = v(x1v35.xina_p.bot)
let mid_1v35_in = v(x1v35.xina_p.mid)
let x_1v35_in = v(x1v35.xina_p.x)
let g_1v35_hd = v(x1v35.xhda_p.g)
let top_1v35_hd = v(x1v35.xhda_p.top)
let bot_1v35_hd = v(x1v35.xhda_p.bot)
let mid_1v35_hd = v(x1v35.xhda_p.mid)
let x_1v35_hd = v(x1v35.xhda_p.x)
let plate_0v45 = v(x0v45.bap)
let plate_1v35 = v(x1v35.bap)
let vg_peak = 0
let vg_settled = 0
let vds_peak = 0
let vds_settled = 0
let channel_peak = 0
let vgs_min = 10
foreach lv 0v45 1v35
  foreach kind in hd
    set node_a = "{$kind}_p_{$lv}"
    set node_on = "{$kind}_on"
    set node_on_b = "{$kind}_on_b"
    let g = g_{$lv}_{$kind}
    let top = top_{$lv}_{$kind}
    let bot = bot_{$lv}_{$kind}
    let mid = mid_{$lv}_{$kind}
    let x = x_{$lv}_{$kind}
    let a = v($node_a)
    let plate = plate_{$lv}
    let on = v($node_on)
    let on_b = v($node_on_b)
    let vg = abs(g - v(vdd))
    let vg = hi(vg, abs(g - top))
    let vg = hi(vg, abs(on_b - bot))
    let vg = hi(vg, abs(on_b - mid))
    let vg = hi(vg, abs(v(vdd) - mid))
    let vg = hi(vg, abs(g - mid))
    let vg = hi(vg, abs(x - g))
    let vg = hi(vg, abs(x - top))
    let vg = hi(vg, abs(g - bot))
    let vg = hi(vg, abs(on - x))
    let vg = hi(vg, abs(on - bot))
    let vds = abs(v(vdd) - top)
    let vds = hi(vds, abs(bot))
    let vds = hi(vds, abs(g - mid))
    let vds = hi(vds, abs(mid))
    let vds = hi(vds, abs(v(vdd) - mid))
    let vds = hi(vds, abs(g - top))
    let vds = hi(vds, abs(x - bot))
    let vds = hi(vds, abs(v(vdd) - x))
    let channel = hi(abs(g - a), abs(g - plate))
    let vg_peak = hi(vg_peak, vecmax(vg*normal))
    let vg_settled = hi(vg_settled, vecmax(vg*settled))
    let vds_peak = hi(vds_peak, vecmax(vds*normal))
    let vds_settled = hi(vds_settled, vecmax(vds*settled))
    let channel_peak = hi(channel_peak, vecmax(channel*normal))
    let on_window = settled and (on gt 0.5*v(vdd))
    let vgs_on = (g - a)*on_window + 10*(1 - on_window)
    let vgs_min = lo(vgs_min, vecmin(vgs_on))
  end
end
echo "boot_vgs_min_v = $&vgs_min"
echo "boot_vg_settled_max_v = $&vg_settled"
echo "boot_vds_settled_max_v = $&vds_settled"
echo "boot_vg_peak_v = $&vg_peak"
echo "boot_vds_peak_v = $&vds_peak"
echo "boot_channel_peak_v = $&channel_peak"
.endc
.end
