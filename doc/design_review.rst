Design review
=============

The architecture was reviewed before any circuit was designed, by reading and hand
calculation. Each finding below names its failing case, the fix that the
design carries and the test or run that covers it. A run marked "outside CI"
was made once with the command shown in its results file and is not repeated
by ``make check``.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 22 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Mid-rail switches barely conduct at ss_cold
     - A plain TG (nfet 4/0.15, pfet 8/0.15) passing 0.9 V measures 249 kΩ at
       1.62 V and −40 °C, so the p2 bottom-plate switch alone gives τ near
       250 ns on Cs.
     - serious
     - Input and p2 switches bootstrap their NMOS gate to hold Vgs at VDD.
       Other switches are TGs sized for their RC at ss_cold.
     - The switches bench over 0.75 to 1.05 V at every corner (rows p2_switch
       and input_switch, 5 kΩ), and the settle_time row.
   * - Common-mode loops not converged at the first hold after wake
     - Each refresh removes only C1/(C1 + C2) of the error, so two or three
       refreshes from the power-down state leave 0.1 to 0.3 V.
     - serious
     - The sequencer raises preset in the last forced period. It places every
       C2 at its final charge and holds each control node at its reference.
       vo1 and the outputs are clamped to VCM through the whole forced reset,
       so the loops leave it at their final state.
     - The wake bench at every corner, from outputs at 0 V and at VDD.
   * - Output common mode assumed loop gain that the loop lacks
     - The switched-capacitor loop leaves the output common mode off by the
       control node's offset from its reference. A 1 µA replica error on a
       quarter of the output NMOS gives 16 mV.
     - serious
     - Both output gates are level-shifted from refreshed capacitors. The
       second loop controls half of the output NMOS, and the references come
       from replicas at their real drain voltages.
     - output_cm at every corner, and output_cm_mismatch over 30 samples.
   * - Stability and model decks have no operating point
     - In hold the control nodes, level-shift gates and summing nodes touch
       only capacitors and open switches, so a DC solution puts vo1 at a rail.
     - serious
     - The stability deck runs the switched circuit to steady state first and
       ties each such node to its transient value through 10 GΩ.
     - The stability bench's own operating-point check
       (stability_operating_point, 5 mV), its three phase-margin rows and the
       small-step cross-check (phase_margin_step).
   * - Start-up branch conducts through power-down
     - The injector sees a core with no current during all of power-down and
       pushes into a clamped line, tens of µA at ff_hot.
     - serious
     - pd opens the start-up's only supply path.
     - sleep_current at ff_hot, startup_ramp and startup_time.
   * - The bench's DAC switch races the output short
     - Closing at the CLK fall joins both DACs through the p1 short and erases
       96% of the held −0.8 V.
     - serious
     - The bench closes its switch 20 ns after CLK falls and opens it 10 ns
       before CLK rises.
     - The settle bench's ``dac_previous`` row at every corner.
   * - Headroom left out the input common-mode range
     - The OTA input moves by 0.74 of the input common-mode error. With vo1 at
       VDD − Vsg the input device and cascode share 0.24 V at ss_cold.
     - minor
     - vo1 sits at 0.9 V now that both output gates are level-shifted.
     - ``make crossings`` at ss_cold with the input common mode at 0.85 and
       0.95 V, recorded in the runs outside CI (13.3 mV of output common-mode
       error at most, 221 ns of settling).
   * - Input common mode off VCM at ff_hot
     - Seen after the gain select was built: 0.95 V at gain 4 fails the
       output common-mode row.
     - minor
     - The datasheet allows only VCM.
     - No row; ss_cold alone is run off VCM.
   * - CI time
     - 30 cold-started whole-circuit samples at 3 minutes each take
       90 core-minutes.
     - minor
     - Mismatch rows run at tt only from a preset state, and no planted fault
       targets a sampled row.
     - The CI run time recorded in the README. A sample takes 60 to 100 s,
       over the 40 s budget. With the gain rows, 30 more samples at gain 1
       and the drawn sampling network, ``make check`` takes 24 minutes on 8
       cores.
   * - Offset stretch row does not close at 15 µm²
     - 3.4 mV·µm on 15 µm² gives 5.0 mV at 3σ from the pair alone.
     - minor
     - Input devices of 30 µm² a side and PMOS loads of 40 µm² with
       gm_p/gm_n near 0.27.
     - input_offset over 30 samples.
   * - Sequencer unreset during a supply ramp
     - Flip-flops power up at random, so READY can be high while bias_ref
       starts.
     - minor
     - PD must be asserted while VDD ramps. The README states it in the port
       table.
     - The sequencer bench's reset test (unknown_outputs).

Second review
-------------

A second reading of the architecture and the specification raised two more cases.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 22 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - The forced reset never recharged the input bootstraps
     - force keeps p1 high from PD release to the third rising edge. A
       bootstrap recharges only while its switch is off, so the input switches
       have no boost and Cs does not acquire the input for the first hold.
     - serious
     - The input switches follow q1, which keeps following CLK during the
       forced reset, so their bootstraps recharge while CLK is low.
     - The wake bench, which holds +0.2 V at the input and measures against a
       later steady-state hold.
   * - An early first clock edge presets the loops from unsettled references
     - With the first rising edge just after release, preset runs from 2 to
       4 µs. A reference that needs 4.5 µs passes the 5 µs row, but the stored
       error shifts the first holds' output common mode.
     - serious
     - bias_ref settles in well under 2 µs at every corner.
     - The wake bench with the first edge just after release and 2 µs later,
       the row wake_output_cm on the first hold after READY, and the row
       startup_time_plan (2 µs).

Review of the drawn core
------------------------

Before the OTA was drawn, the architecture was read once more with the circuit as built, for what
goes wrong once the core is drawn, extracted and simulated again.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 22 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - The stability deck cannot reach the extracted core
     - The deck split a schematic copy of the OTA at its control nodes. That
       copy is a cell that sign-off never replaces by the extraction, so every
       phase margin would stay on the schematic.
     - serious
     - ota has a gate-side and a sense-side port for each control node
       (vctl1g, vctl1s, vctl2g, vctl2s), separate nets in the drawn cell that
       boundswing.spice joins. The stability deck breaks every loop on ota
       itself, and the split copy is gone.
     - phase_margin, phase_margin_cm1, phase_margin_cm2, phase_margin_step
       and stability_operating_point at every corner on the extraction.
   * - Coupling from a summing node to an output adds to Cf
     - A coupling from vgp to OUTP sits in parallel with Cf (250 fF) and moves
       the gain by 0.4% per fF.
     - serious
     - vgp and vgn never run beside OUTP, OUTN or vo1. The model takes Cf and
       Cin from the extracted netlist, coupling included.
     - The coupling deck on the extraction (rows coupling_vgp and
       coupling_vgn of the OTA's configuration, 0.1 fF), and gain_error and
       model_agreement at every corner.
   * - A common-mode step cannot stand in for the common-mode loop gain
     - Below 0.01% overshoot the step reading is clamped at 76.3°, and the
       hold's slow drift sets it.
     - minor
     - The common-mode loops keep their AC loop gain, broken at the new
       ports.
     - phase_margin_cm1 and phase_margin_cm2 on the extraction.
   * - The OTA-alone row needs an operating point
     - A bare ``.op`` of the hold state puts vo1 at a rail and reads a gain
       near zero.
     - minor
     - The OTA gain deck runs the switched transient, ties every
       capacitor-held node to its transient value, fails when the operating
       point is more than 5 mV off, and reads the gain there.
     - ota_gain and ota_gain_swing at every corner on the extraction, in the
       whole stage's configuration.
   * - A layout fault that changes no net is never caught
     - A missing source via on a diffusion that a quad unit shares with its
       neighbour leaves every net as it was.
     - minor
     - The planted layout fault puts the gate of one quad unit on the wrong
       summing node, which changes a net.
     - The fault quad_unit_gate of the OTA's configuration, caught by LVS.
   * - Device voltages in the bootstrapped switches
     - The settle stimulus at ff_hot put 2.22 V from drain to source on the
       ``off`` PMOS of both switch kinds, 2.09 V on ``dis``, and 2.9 V from a
       boosted gate to the substrate. signoff does not check voltages across
       devices.
     - minor
     - The bottom plate is held about 0.15 ns longer at turn-on and ``mid``
       is loaded by a small MIM. On the schematic no gate-source, gate-drain
       or drain-source voltage exceeded the supply by more than the phase
       lines' own edge overshoot (at most 2.05 V, under 1 ns). On the drawn
       sampling network of this release the edges of q1_b, p2 and p2_b reach
       2.05 to 2.10 V on the delay-chain and bootstrap devices for under
       0.3 ns at ff_hot, which is recorded and not mended. The boosted gate
       to the substrate stays at 2.87 V, which the oxide does not see because
       the device is on whenever its gate is boosted.
     - The rows bootstrap_vds and bootstrap_gate (2.05 V) of the switches
       bench at every corner, and the device-voltage deck of ``make
       crossings`` at ff_hot, recorded in the runs outside CI.

Review of the changes after the drawn core
------------------------------------------

Three later changes were read by a reviewer with no part in them, who worked
cases by hand and with single-bench runs on a copy of the sources: wider
preset gates on the control nodes, a SAR switch in the benches that passes
mid-rail at ss_cold, and the wire budgets of vo1 and the outputs, which the
drawn core exceeds. The preset gates were found sound (they move the first
hold's output common mode by +4.1 mV at ff_hot and pass both references at
every corner). The other findings follow.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 22 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - The phase margins were taken with the DAC partly hidden
     - The stability and OTA gain decks kept their own copy of the old
       1/2 µm SAR switch, about 10 kΩ at tt, which hid half of the 1 pF DAC
       at the 17 MHz crossover. With the 16/32 µm switch the differential
       margin read 48.0° at tt and 46.1° at ss_hot_rc_low.
     - serious
     - The fixture and the hold-state circuit include one file for the switch
       and the DAC (``benches/sar_dac.spice``). Cc is 0.8 pF and Rz 9.6 kΩ.
     - phase_margin and phase_margin_step at every corner on the extraction,
       and the stability step of ``make crossings``.
   * - The wire budgets are not the load that the output pole sees
     - The per-net totals count the line-to-line capacitance once and
       couplings that sit across Cc, Cbp and Cbn as load, and the settling
       line assumes 65 to 75° of margin without a phase-margin line.
     - minor
     - The budgets are stated as the extraction's load of each net to AC
       ground, about 155 fF on vo1 and 170 fF on each output, with a
       phase-margin line taken with the DAC fully attached.
     - phase_margin at every corner on the extraction and at the crossings.
   * - A low-resistance SAR switch raises the noise estimate
     - The DAC now sees the OTA's whole noise band, which the old switch's
       16 MHz pole had cut. The hold part at tt rose from 99.0 to 114.9 µV
       and the total to 157.4 µV with Cc at 0.6 pF.
     - minor
     - The noise figures of the open stretch row are taken with the new
       switch and the larger Cc.
     - input_noise (stretch) at every corner.
   * - The SAR switch's own charge stays on the DAC
     - With the dummies the opening edge still leaves −1.4 mV on the −0.8 V
       sample at tt (0.18% on what the SAR converts, 0.21% at ff_hot).
     - minor
     - None in the IP, because the rows judge OUTP and OUTN. The datasheet
       tells you to cancel the switch's charge on the SAR's side.
     - dac_previous (1%) at every corner.

After that reading the top-plate reset TGs were widened from 16/16 to
48/48 µm, because at ss_cold they pass 0.9 V near threshold (about 50 kΩ at
0.95 V) and left 147 ppm of the previous output and a cubic of the present
one on the top plates, a third harmonic of −105 dB. That keeps the first
finding's fix (TGs sized for their RC at ss_cold) and was not read by a
reviewer with no part in it. It is covered by the switches bench, the settle
and gain rows at every corner and the distortion records outside CI.

Review of the modes and the other drawn blocks
----------------------------------------------

Before the gain select, the half-current mode and the drawing of sc_network,
bias_ref and phase_gen, the plan for them was read by a reviewer with no part
in it, against the circuit as built, by reading and hand calculation. The
gain select and the drawn sampling network are built. The half-current mode
and the drawn bias_ref and phase_gen are not built yet, so their findings
name the test that must cover them and say so.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 22 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Bias drops set by I·R halve in the half-current mode
     - At half current the drops across XR_VCASN and XR_VCASP halve, and the
       input pair and the loads leave saturation at ss_cold.
     - serious
     - Switched series segments for XR_VCASN and XR_VCASP, and a second
       mirror copy of the feed of XR_VX and XR_CM2 in LP.
     - Not built yet. The OTA gain and settle benches in LP at every corner
       and the device-voltage record in LP at ss_cold must cover it.
   * - GAIN registered at the falling CLK edge splits a sample
     - An enable that changes about 1 ns after the falling edge opens group
       c's input switch before p1e, and its tie drains the sampled charge.
     - serious
     - The sequencer registers GAIN at the rising edge, a few ns before q1
       rises, and PD selects gain 4.
     - The row gain_change at every corner (GAIN from 4 to 1, 100 ns before
       a falling edge: the hold at 4 and the next at 1, 0.5%), the
       sequencer bench's check that no enable moves away from a rising edge
       or PD, and the row gated_nonoverlap.
   * - Single-unit groups cannot share a centroid
     - a, b and Cf of one 250 fF unit each sit on three unit centres, so
       gain 1 keeps a gradient.
     - serious
     - Every capacitor is built from 62.5 fF units (4, 4, 8 and 4 for a, b,
       c and Cf), drawn on one centroid for each side.
     - The capacitor bench of ``signoff/sc_network.toml`` on the extraction
       (ratio error at each gain), the rows gain_error_gain at every corner
       and gain_error_mismatch_gain1 over 30 samples.
   * - Equal R1 and LP segments do not halve the current
     - MN1 sits in moderate inversion, so an equal segment gives about 0.40
       of the current.
     - minor
     - A segment near 0.67 R1 from the same unit resistor, set by simulation.
     - Not built yet. The supply current in LP at tt must cover it.
   * - An LP segment of Rz cannot be switched
     - Rz sits at vo1, where a TG measures 22 kΩ at ss_cold, and a fixed Rz
       loses about 9° of margin in LP.
     - minor
     - Rz is not switched, and becomes a triode MOS biased from the output
       replica if the LP margin needs it.
     - Not built yet. The stability bench in LP at every corner must cover
       it.
   * - The gain-1 input range overstresses the bootstrapped switches
     - At turn-on the boosted gate rises above a bottom plate that has not
       yet followed an input 0.45 V from VCM. On the schematic, which has no
       wiring on the boosted nodes, that read 2.21 V at ff_hot.
     - minor
     - The switch bench covers the whole range and the drawn cell is judged.
       Its wiring takes the boost to about 0.77 VDD with the 150 fF
       bootstrap capacitor, and the switches are 0.7 µm wide for each
       0.25 pF of their group.
     - The switches bench on the drawn cell from 0.45 to 1.35 V at every
       corner: rows input_switch and p2_switch (5 kΩ), bootstrap_vds,
       bootstrap_gate and bootstrap_channel (2.05 V), and the rows of
       ``signoff/sc_network.toml``.
   * - Drawing a block drops the wire loads of the nets that leave it
     - The estimates of OUTP, OUTN and VCM inside sc_network, and of the
       fifteen phase lines inside phase_gen, would vanish with the block's
       extraction.
     - minor
     - The sampling network's OUTP, OUTN and VCM estimates are in
       boundswing.spice. The phase lines stay in phase_gen until it is
       drawn.
     - hold_delay and settle_time with the drawn sampling network. The phase
       lines are not drawn yet.
