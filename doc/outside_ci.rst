Runs outside CI
===============

CI judges every row at the three sign-off corners, which pair each MOS corner
with one supply, one temperature and one corner of the resistors and
capacitors. The specification's ranges also allow the crossings between them,
and each block's shortest bench is run once at those crossings outside CI.
``make crossings`` runs every step below, keeps each log as
``build/crossings/STEP.log`` and each run under ``build/crossings/STEP/spec``,
and fails at the end if any step missed a row.

``signoff sim --at`` sets only the supply, the temperature and ``.param``
values, so it cannot move the resistors and capacitors apart from the MOS
corner. The crossings are therefore extra corners in
``benches/crossings.toml``, which includes ``signoff/boundswing.toml``. That
file stays outside ``signoff/`` because CI runs every configuration there
whole.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - MOS
     - VDD
     - Temperature
     - Resistors and capacitors
   * - ss_hot_rc_low
     - ss
     - 1.62 V
     - 85 °C
     - low
   * - ff_hot_1v62_rc_high
     - ff
     - 1.62 V
     - 85 °C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - −40 °C
     - low
   * - ss_cold_rc_low
     - ss
     - 1.62 V
     - −40 °C
     - low
   * - ff_hot_rc_high
     - ff
     - 1.98 V
     - 85 °C
     - high

Every figure below comes from one ``make crossings`` run on this release's
sources, except those of the device voltages, whose step was rerun alone
after its deck was mended (see that section). The OTA and the sampling
network are the C-only extractions of their layouts, and bias_ref and
phase_gen are schematics. A figure is at gain 4, the specified stage, unless
its table gives a gain. The settle rows now include gains 2 and 1
(settle_time_gain, gain_error_gain and output_cm_gain), which have a table of
their own under the whole stage. Limits are those of
``signoff/boundswing.toml`` and the specification's limits file that it
includes. Rows that CI judges at one corner only (active supply current at
tt, power-down current at ff_hot) are printed here without a verdict. In the
tables the corners are abbreviated as ss_hot (ss_hot_rc_low), ff_1v62
(ff_hot_1v62_rc_high), ff_cold, ss_cold_rl (ss_cold_rc_low) and ff_rh
(ff_hot_rc_high).

The run ended with ``crossings: missed or failed in device_voltages``. That
step failed in its post script and printed no figure. Every other step met
its rows, except the offset stretch row at ss_cold, which signoff reports as
missed without failing the step.

Block benches
-------------

.. list-table:: bias_ref, sc_network and phase_gen (step ``blocks``)
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot
     - ff_1v62
     - ff_cold
     - ss_cold_rl
     - ff_rh
   * - startup.iref_ramp_ua
     - ≥ 1
     - 7.23
     - 4.53
     - 5.00
     - 5.09
     - 4.71
   * - startup.start_us
     - ≤ 2
     - 0.59
     - 0.65
     - 0.47
     - 1.13
     - 0.41
   * - switches.r_in_max_kohm
     - ≤ 5
     - 4.84
     - 2.48
     - 1.26
     - 3.90
     - 1.66
   * - switches.r_p2_max_kohm
     - ≤ 5
     - 4.85
     - 2.49
     - 1.26
     - 3.91
     - 1.67
   * - switches.boot_vds_peak_v
     - ≤ 2.05
     - 1.690
     - 1.673
     - 2.033
     - 1.715
     - 2.012
   * - switches.boot_vg_peak_v
     - ≤ 2.05
     - 1.690
     - 1.673
     - 2.033
     - 1.715
     - 2.012
   * - switches.boot_channel_peak_v
     - ≤ 2.05
     - 1.575
     - 1.604
     - 1.791
     - 1.532
     - 1.882
   * - phases.clk_fall_to_p2_ns
     - ≤ 15
     - 10.12
     - 8.07
     - 4.85
     - 9.94
     - 5.64
   * - phases.nonoverlap_q1c_p2_ns
     - ≥ 1
     - 4.19
     - 3.41
     - 1.87
     - 3.87
     - 2.34
   * - phases.nonoverlap_q1_p2_ns
     - no row
     - 5.18
     - 4.12
     - 2.34
     - 5.00
     - 2.84

The switch bench reads the input and bottom-plate switches of group a on the
drawn cell over the input range of gain 1 (0.45 to 1.35 V). Both are
slowest at ss_hot_rc_low, 4.84 and 4.85 kΩ at 1.35 V, which is within 3% of
their row and 24% above ss_cold_rc_low at the same supply, so the slow corner
at 85 °C sets the switches' margin. The bench no longer measures the top-plate
reset gates. The bootstrap's peaks are largest at ff_cold (2.033 V), 17 mV
below their row, and the gated q1c leads p2 by 1.87 ns there.

Whole stage
-----------

.. list-table:: settle, wake and sleep at gain 4 (steps ``stage`` and ``sleep``)
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot
     - ff_1v62
     - ff_cold
     - ss_cold_rl
     - ff_rh
   * - settle.settle_ns
     - ≤ 400
     - 140.9
     - 263.6
     - 157.3
     - 166.2
     - 254.2
   * - settle.swing_mv
     - 784 to 816
     - 799.76
     - 799.81
     - 799.78
     - 799.82
     - 799.82
   * - settle.gain_error_pct
     - ≤ 0.5
     - 0.0295
     - 0.0240
     - 0.0271
     - 0.0228
     - 0.0232
   * - settle.vocm_error_mv
     - ≤ 25
     - 14.6
     - 10.8
     - 8.1
     - 8.9
     - 7.6
   * - settle.idd_ua
     - ≤ 170 at tt
     - 145.0
     - 91.9
     - 104.8
     - 105.2
     - 99.6
   * - settle.dac_previous_mv
     - −808 to −792
     - −800.53
     - −801.08
     - −801.11
     - −800.33
     - −801.41
   * - wake.wake_us
     - ≤ 10
     - 7.14
     - 7.27
     - 7.16
     - 7.13
     - 7.26
   * - wake.first_vocm_error_mv
     - ≤ 25
     - 12.9
     - 9.6
     - 5.2
     - 6.4
     - 5.7
   * - sleep.ipd_ua
     - ≤ 2 at ff_hot
     - 0.0015
     - 0.0053
     -
     -
     -

.. list-table:: settle at gains 2 and 1 (step ``stage``)
   :header-rows: 1

   * - Figure
     - Gain
     - Limit
     - ss_hot
     - ff_1v62
     - ff_cold
     - ss_cold_rl
     - ff_rh
   * - settle.settle_ns
     - 2
     - ≤ 400
     - 140.4
     - 263.2
     - 157.2
     - 166.2
     - 253.8
   * - settle.settle_ns
     - 1
     - ≤ 400
     - 140.0
     - 262.9
     - 157.1
     - 166.1
     - 253.6
   * - settle.gain_error_pct
     - 2
     - ≤ 0.5
     - 0.0260
     - 0.0219
     - 0.0223
     - 0.0181
     - 0.0196
   * - settle.gain_error_pct
     - 1
     - ≤ 0.5
     - 0.0212
     - 0.0187
     - 0.0163
     - 0.0121
     - 0.0151
   * - settle.vocm_error_mv
     - 2
     - ≤ 25
     - 14.6
     - 10.8
     - 7.8
     - 9.0
     - 7.5
   * - settle.vocm_error_mv
     - 1
     - ≤ 25
     - 14.6
     - 10.8
     - 7.8
     - 9.1
     - 7.5

Every row is met. The longest settling is 263.6 ns at ff_hot_1v62_rc_high.
At gains 2 and 1 the settling stays within 1 ns of gain 4, because the
deselected groups stay on the summing node and the feedback factor does not
change. The supply current at ss_hot_rc_low (145.0 µA) is the largest of
any corner, because the beta multiplier's current rises as its resistor
falls. An earlier run of this step, with the output short at 16 µm, gave a
gain error of 0.24% at ss_cold_rc_low, which the 112 µm short removed (see
the design failures).

Input common mode at ss_cold
----------------------------

Step ``input_cm`` runs the settle bench at ss_cold with the input common mode
50 mV either side of VCM, at gain 4 and at the gains of the gain rows.

.. list-table::
   :header-rows: 1

   * - Input common mode
     - Gain
     - settle_ns
     - swing_mv
     - gain_error_pct
     - vocm_error_mv
     - idd_ua
   * - 0.85 V
     - 4
     - 213.3
     - 799.85
     - 0.0188
     - 4.9
     - 73.3
   * - 0.95 V
     - 4
     - 214.2
     - 799.87
     - 0.0169
     - 17.4
     - 71.8
   * - 0.85 V
     - 2
     - 213.1
     - 799.88
     - 0.0149
     - 1.8
     - 72.6
   * - 0.95 V
     - 2
     - 213.8
     - 799.89
     - 0.0137
     - 11.3
     - 71.9
   * - 0.85 V
     - 1
     - 213.1
     - 799.92
     - 0.0101
     - 4.0
     - 72.1
   * - 0.95 V
     - 1
     - 213.7
     - 799.92
     - 0.0095
     - 8.8
     - 71.7

Every row is met. The output common mode is furthest from 0.9 V at an input
common mode of 0.95 V and gain 4 (17.4 mV).

OTA stability
-------------

Step ``stability`` runs the stability deck on the extracted OTA, with every
loop broken at the OTA's own ports.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot
     - ff_1v62
     - ff_cold
     - ss_cold_rl
     - ff_rh
   * - pm_dm_deg
     - ≥ 60
     - 74.4
     - 81.7
     - 85.0
     - 93.7
     - 87.7
   * - pm_dm_step_deg
     - ≥ 60
     - 76.3
     - 76.3
     - 76.3
     - 72.5
     - 76.3
   * - pm_cm1_deg
     - ≥ 45
     - 83.8
     - 91.7
     - 90.0
     - 75.7
     - 91.6
   * - pm_cm2_deg
     - ≥ 45
     - 114.5
     - 116.5
     - 122.6
     - 103.6
     - 117.1
   * - op_error_mv
     - ≤ 5
     - 1.32
     - 0.47
     - 1.69
     - 2.17
     - 4.60

The differential margin is smallest at ss_hot_rc_low, 74.4°, 14.4° above its
row, and the step's overshoot gives the smallest reading at ss_cold_rc_low
(72.5°). The deck's operating point lies 4.60 mV from its transient at
ff_hot_rc_high, within 0.4 mV of its row. Every margin is taken with the SAR
switch passing the whole DAC. With the first compensation (Cc 0.6 pF,
Rz 3 kΩ) and that load it read 46.1° at ss_hot_rc_low and 48.0° at tt, which
the present Cc of 0.8 pF and Rz of 9.6 kΩ mended (see the design failures).
The 112 µm output short cost about 2.4° at tt with the first compensation.

Offset under mismatch at ss_cold
--------------------------------

Step ``offset_ss_cold`` runs the offset bench's 30 mismatch samples at ss_cold
at gain 4, and another 30 at gain 1 for the row gain_error_mismatch_gain1,
with the seeds of the CI run at tt. The tt column comes from the sign-off run
of ``make check`` that the README's results come from. signoff takes the
mean plus and minus three standard deviations of the samples and judges the
upper of the two.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - ss_cold
   * - offset, mean ± 3σ
     - ≤ 5 mV (stretch)
     - −3.47 to 4.00 mV
     - −9.11 to 8.39 mV (samples from −5.72 to 4.31 mV, σ 2.92 mV)
   * - gain_error_pct, worst sample
     - ≤ 0.5
     - 0.080
     - 0.089
   * - vocm_error_mv, worst sample
     - ≤ 25
     - 20.8
     - 15.5
   * - gain_error_pct at gain 1, worst sample
     - ≤ 0.5
     - 0.142
     - 0.146
   * - offset at gain 1
     - no row
     -
     - samples from −22.9 to 17.3 mV, σ 11.7 mV

The gain-error and output common-mode rows are met in every sample. The
offset stretch row is missed at ss_cold (8.39 mV, and 9.11 mV on the other
side of the mean) and stays listed in ``signoff/pending``. At gain 1 the
offset is referred to the input through a quarter of Cs, so it is four times
as large as at gain 4. No row judges it. Before the control-node preset
gates were widened, one sample of 30 ended a hold 28.8 mV from 0.9 V,
because vctl2 had come only part of the way to its reference in the bench's
200 ns preset (see the design failures). At ss_cold the offset follows the
differential output that the output short leaves at the end of reset (a
correlation of 0.88 over the samples of an earlier run, with a slope of
0.29 mV of offset per mV), because the short passes 0.9 V near threshold
there and Cf carries that output into the hold. The extraction renumbers its
devices whenever a drawn cell changes, and the mismatch draws follow the
netlist's order, so each run of this step draws a new set of 30 samples
(6.43 mV and 8.39 mV at 3σ on two earlier layouts, and 7.40 mV in the
previous release).

An earlier run of this step, on the drawn core with a 16 µm output short and
16 µm output clamps, gave an offset of 39.8 mV at 3σ and a worst common-mode
error of 44.8 mV. The short's 100 kΩ at ss_cold was the cause of the offset
(see the design failures).

Input-offset attempt
~~~~~~~~~~~~~~~~~~~~

One attempt was made at the offset stretch row at ss_cold, on a clone of the
sources before the compensation change (Cc 0.6 pF, the hold-state decks still
with the 1/2 µm SAR switch), measured with ``signoff sim`` one bench at a
time. The output short became a bootstrapped NMOS (6/0.15 µm, 250 fF boot
capacitor, its bottom plate on VCM because the outputs can be 0.8 V apart
when it closes) driven by q1, and the TG short was removed. It was drawn in
the core (126.7 × 254.1 µm, DRC and LVS clean).

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - offset at 3σ, 30 samples at ss_cold
     - −5.27 to 4.55 mV (σ 1.64 mV), missed by 0.27 mV
   * - output short's leftover at the end of reset
     - 0.12 mV σ, from 8.1 mV
   * - output_cm_mismatch at ss_cold
     - 13.7 mV
   * - settle_time at ss_cold and tt
     - 224.5 and 117.1 ns
   * - phase_margin at tt
     - 67.2° with the old hold-state load
   * - sleep current at ff_hot, wake at ss_cold
     - 0.0053 µA, 7.21 µs
   * - the new switch's devices at ff_hot
     - 2.044 V gate to channel, 2.020 V drain to source

What is left is the OTA's own mismatch at ss_cold. The attempt is not in this
release, because the row is still missed and the whole stage would have to be
verified again with the present compensation and hold-state load.

Device voltages in the switch network
-------------------------------------

signoff does not check the voltage across a device, so
``benches/sc_device_voltages.sp`` runs the whole stage at ff_hot at gain 1,
with full-scale steps that take each input to 0.45 and 1.35 V, and saves
every net of sc_network. The post script ``benches/device_voltages.py``
prints the largest magnitude over the run between every pair of terminals of
every device into ``device_voltages.txt`` beside the run (step
``device_voltages``).

In the ``make crossings`` run this step failed. The deck saved the inner
nets of the switches under their schematic names (``xina_p.g``), which the
flat extraction of the drawn cell does not have (``xina_p_g``), so the post
script found no such net and printed no figure. The deck now saves the flat
names, and the step alone was rerun afterwards with

.. code-block:: text

   signoff sim benches/crossings.toml device_voltages --corner ff_hot --out build/crossings/device_voltages

Every figure in this section comes from that rerun
(``build/crossings/device_voltages/spec/device_voltages/ff_hot/post.log``).
The extraction numbers its devices, so they are named here by their place in
the switch's schematic.

.. list-table:: Largest voltage between terminals at ff_hot
   :header-rows: 1

   * - Pair
     - Largest
     - Devices
   * - gate to channel (gate-source, gate-drain)
     - 2.098 V
     - d2p of the group-a input switches, at 3.0047 µs
   * - drain to source
     - 2.098 V
     - d1p of the group-a input switches, at 3.0047 µs
   * - gate to body
     - 2.873 V
     - sw, in, track and hold of the group-a input switches, while they are on
   * - drain to body
     - 2.873 V
     - prot of the group-a input switches, a reverse-biased junction
   * - across a MIM
     - 2.057 V
     - cn1 of the group-a input switches

The largest gate-to-channel and drain-source voltage, 2.098 V at
3.0047 µs, lies across the delay chain of the group-a input switches (d1p,
d1n, d2p and d2n on the nets ``xina_p_n1`` and ``xina_n_n1``, which q1_b
drives). When q1_b falls, n1 is kicked about 0.12 V below VSS for a fraction
of a ns (about 0.2 ns) before it rises. This exceeds the 2.05 V that the
previous release recorded for edge overshoot. It was seen and not fixed in
this release, and no CI row judges these devices, because the rows
bootstrap_vds and bootstrap_gate cover only g, top, bot, mid and x of the
switch.

Other devices also exceed 2.05 V in this run, each for under 0.3 ns at an
edge:

.. list-table:: Gate-to-channel and drain-source voltages above 2.05 V at ff_hot
   :header-rows: 1

   * - Devices
     - Largest
     - Edge
   * - d1p of the six hold switches
     - 2.068 V
     - p2 falling, p2_b kicked to −0.088 V before it rises
   * - chg and pass of the group-a input switches
     - 2.060 V
     - q1_b falling
   * - bot, dis and d1n of the six hold switches
     - 2.059 V
     - p2 rising, p2_b kicked to 2.059 V before it falls
   * - d1n of the group-a input switches
     - 2.057 V
     - q1_b rising, n1 kicked to 2.057 V
   * - off of the six hold switches
     - 2.057 V
     - p2 rising
   * - prot and hold of the group-a input switches
     - 2.052 V
     - q1_b falling

chg, pass, prot, hold and off sit on g, top, mid and x, which the rows
bootstrap_vds and bootstrap_gate judge on the switch bench. That bench drives
its phases through 1 kΩ and reads at most 2.033 V there (ff_cold), while in
the whole stage phase_gen drives the drawn network's phase lines, whose
edges overshoot further. p2_b swings from −0.088 to 2.059 V, q1_b reaches
2.038 V and q1 −0.039 V, each for under 0.3 ns. Before the change described
in the design failures, ``off`` saw 2.22 V from drain to source, ``start``
2.06 V from gate to source, and ``dis`` 2.09 V from drain to source.

A boosted gate stands 2.87 V above the substrate, but the device is on
whenever its gate is boosted, so the oxide sees the gate-to-channel voltage
(about 1.6 V once settled, 1.88 V at most at an edge) and the rest lies
across the depletion layer. The drain of
``prot`` reaches 2.87 V over the substrate as a reverse-biased junction. The
kit on this machine ships models only. The SkyWater SKY130 PDK documentation
(Device Details, "1.8V NMOS FET" and "1.8V PMOS FET") gives the models'
range as VDS and VGS from 0 to 1.95 V, which the specification's own 1.98 V
supply already exceeds by 30 mV. No breakdown figure for the junction was
found, so its margin stays an open reliability question.

Input-noise attempts
--------------------

The stretch row input_noise (150 µV) was missed at ff_hot. The model's
estimate on the extracted OTA gave 146.2, 96.3 and 182.5 µV at tt, ss_cold
and ff_hot (the CI run of commit 21babcf). Three attempts were
made, each on a clone of the sources and measured with ``signoff sim`` at one
corner at a time. None of them is in this release.

The estimate adds the sampled kT/C of Cs, Cf and the OTA's input capacitance
to the hold part, the ``.noise`` of the hold state at the DAC. With the
specified 1 pF sampling and 0.25 pF feedback capacitors the kT/C part alone
is 126.5 µV at ff_hot (85 °C and the low MIM corner), so the hold part would
have to fall from 131.6 to 80.6 µV. ngspice's per-device noise of the
model's noise deck splits the hold part as follows.

.. list-table:: Hold part of the noise, share of its power
   :header-rows: 1

   * - Source
     - tt
     - ff_hot
   * - Hold part, input-referred
     - 99.0 µV
     - 131.6 µV
   * - Input quad (flicker's share of it)
     - 80.0% (31%)
     - 77.4% (22%)
   * - Stage-1 PMOS loads
     - 8.6%
     - 8.4%
   * - Output NMOS
     - 4.7%
     - 7.7%
   * - Output PMOS
     - 1.2%
     - 2.1%
   * - SAR switch on the DAC
     - 3.5%
     - 2.0%
   * - Bottom-plate switches
     - 1.3%
     - 1.4%
   * - Cascodes, common-mode loops, bias_ref, nulling resistors
     - under 0.2%
     - under 0.2%

The hold part is 1.33 times larger at ff_hot than at tt. The temperature
(358 K against 300 K) and the low MIM corner of Cc (0.534 pF) explain that
ratio through kT/(βCc). The current rises 35% at ff_hot, but the quad's
gm/Id falls from 21.3 to 18.2 V⁻¹, so its gm rises only 15% while the
closed-loop band grows from 13.1 to 21.1 MHz. The quad's flicker reaches its
thermal floor only near 1 to 3 MHz, and about 51 µV of the hold part (mostly
that flicker, below 1 MHz) and 19 µV (above 100 MHz) do not depend on Cc.

.. list-table:: Attempts
   :header-rows: 1
   :widths: 28 36 36

   * - Attempt
     - Change
     - Figures
   * - 1. Larger capacitors
     - Cs and Cf 2.5 times larger (8 + 2 units of 0.3125 pF a side), top-plate
       reset gates 32 µm, wire estimates scaled. sc_network schematic, OTA
       extracted.
     - Noise 146.2 µV at ff_hot (kT/C 77.1, hold 124.2). Settling 216.4 ns at
       ss_cold, 157.4 ns at tt. Phase margin 57.1° at tt (57.8° from the
       step), below its 60° row, because Cf adds about 0.3 pF to each output.
   * - 2. Larger capacitors and output current
     - Attempt 1 with 35 µA a side in the output stage (the vbp2 and vbn2
       branches of bias_ref at 1.4 times their current).
     - Noise 113.7, 65.0 and 145.6 µV at tt, ss_cold and ff_hot. Settling
       120.4, 220.9 and 90.9 ns. Active current 130.8 µA. Phase margin 64.1,
       72.1 and 80.5°. Every other locked row that was rerun was met, and
       30 mismatch samples at tt gave 3.40 mV of offset at 3σ. Not in the
       release, because it changes the specification's 1 pF sampling and
       0.25 pF feedback capacitors and loads your input with 2.5 pF a side.
   * - 3. Larger Cc and stage-1 current, specified capacitors
     - Cc 1.2 pF a side (two MIM units), stage-1 tail 2 × 20 µA (vbn fed
       2.5 µA), stage-1 loads and PMOS cascodes twice as wide, drawn and
       extracted (cell 181.1 × 273.0 µm, DRC and LVS clean).
     - Noise 135.7, 95.9 and 166.1 µV (ff_hot: kT/C 126.8, hold 107.2).
       Settling 229.5 ns at ss_cold and 128.1 ns at tt. Active current
       124.2 µA. Phase margin 70.1° at tt. Output common mode 1 to 2 mV
       worse at every corner. Not in the release, because the row is still
       missed and the change costs 24 µA, a third more area and margin on
       the output common mode, which is already short under mismatch at
       ss_cold.

Raising the stage-1 current at a fixed Cc made the noise worse in a trial on
the schematic, because the quad sits in moderate inversion and the band grows
faster than its gm. Scaling the stage-1 current three times breaks the
headroom rule at ss_cold (tail node near 0.12 V). An estimate from trials on
the schematic puts four times Cc and four times the stage-1 current at about
91 µV of hold noise and 155 µV in all, at about 175 µA of supply current,
over the 170 µA row. Less flicker needs a larger quad, which the summing-node
load row (at most 170 fF, now 168.5 fF) does not allow. Within the specified
capacitors the row is therefore out of reach, and it stays listed in
``signoff/pending``. The best figure within the specified capacitors is
attempt 3's 166.1 µV.

The attempts were measured against the release of commit 21babcf. Since
then the benches' SAR switch passes the whole DAC and the OTA's whole noise
band, Cc is 0.8 pF with Rz 9.6 kΩ, the top-plate reset TGs are 48/48 µm, and
the sampling network is drawn and simulated from its extraction. The
estimate of this release at gain 4 is 151.3, 106.5 and 179.2 µV at tt,
ss_cold and ff_hot (hold part 107.3, 61.0 and 126.9 µV), from the sign-off
run of ``make check`` that the README's results come from, so the row is now
missed at tt by 1.3 µV as well.

Distortion record
-----------------

The model's SFDR row is judged on the model, so its distortion must follow
the transistors. ``model/record.py`` runs the whole circuit on a coherent
sine of 64 holds (7 cycles, 1.2 Vpp differential output, twelve leading holds
discarded) and the model on the same levels, as the bench ``record`` of
``benches/crossings.toml``. The record runs at reltol = 1e-4, because at the
default tolerance its numerical floor lies near −107 to −113 dB. Each record
below comes from one ``signoff sim benches/crossings.toml record --corner
tt,ss_cold,ff_hot -j 3`` run on this release's sources at gain 4, with the
OTA and the sampling network extracted and the 16/32 µm SAR switch.

.. list-table:: 64-hold records (dB from the fundamental)
   :header-rows: 1

   * - Corner
     - HD3, transistors
     - SFDR, transistors
     - Floor of the record
     - HD3, model
     - SFDR, model
   * - tt
     - −116.9
     - 113.0
     - −113.0
     - −137.8
     - 137.8
   * - ss_cold
     - −111.0
     - 111.0
     - −113.0
     - −136.1
     - 136.1
   * - ff_hot
     - −118.0
     - 113.0
     - −113.0
     - −134.3
     - 134.3

The record at ss_cold failed in that run. Its transient ran to the end, but
``model/record.py`` stopped with ``record.dat: time does not increase``,
because ngspice wrote two points at 134.002 µs, at the end of a CLK edge,
with the same time (1.3400200000e-04). The waveform readers now keep the
last of two rows at one time, and the ss_cold row above comes from
``signoff sim benches/crossings.toml record --corner ss_cold`` run alone
after that change.

The floor is the largest bin that is neither the fundamental nor harmonics 2
to 5. In a simulated record it is numerical, and it adds to every bin, so a
harmonic counts as resolved only where it stands at least 10 dB above the
floor, which keeps the floor's share within +2.4 and −3.3 dB. No harmonic is
resolved at any corner. The third harmonic lies 3.9 and 5.1 dB below the
floor at tt and ff_hot and 2.0 dB above it at ss_cold. The records therefore
show that the SFDR is above about 111 dB at every corner, and the model
agrees with that bound. Both are far above the
SFDR row of 66 dB.

With the first top-plate reset TGs (16/16 µm) the same record at ss_cold
gave a third harmonic of −105.1 dB, 7.5 dB above a floor of −112.6 dB, where
the model gave −136.1 dB. A least-squares fit of those held outputs on the
present output v and the previous output p left 2.0 µV rms with
v + 2.8·10⁻⁵·v³ + 1.18·10⁻⁴·p − 4.3·10⁻⁵·p³. A run of holds at ±0.6, ±0.4 and
±0.2 V between zero holds at ss_cold and reltol = 1e-4, on scratch copies of
the netlists, found the cause:

.. list-table:: Holds between zero holds at ss_cold (output volts)
   :header-rows: 1

   * - Top-plate reset
     - Cubic of the present output
     - Left in the zero holds that follow
   * - 16/16 µm TG (first design)
     - 2.9·10⁻⁵ V/V³
     - 25 to 63 µV
   * - ideal switch
     - 6.7·10⁻⁶ V/V³
     - 2 to 3 µV
   * - bootstrapped NMOS from the VCM side
     - 2.4·10⁻⁶ V/V³
     - 13 to 17 µV, mostly an offset of 15 µV
   * - 48/48 µm TG (this release)
     - 3.3·10⁻⁶ V/V³
     - 1 to 5 µV

The 16/16 µm TG passes 0.9 V near threshold at ss_cold, so the top plates,
kicked by the input step and by the output short at the start of reset,
were not quite back at VCM when p1e opened, and what was left followed the
voltage across the TG. The bootstrapped switch never recharged its boost
through the forced reset, when p1e stays high, so the release has 48/48 µm
TGs. Their cubic of 3.3·10⁻⁶ would put a third harmonic near −130 dB. A
cubic memory term fitted from a 27-hold block run (every ordered pair of
five levels) was tried in the model on the first design and reached
−116.5 dB, and the two-pole settling fit over those holds left up to 4.7%
rms (at tt) against its 5% tolerance, so that term is not in the model.

With the benches' earlier SAR switch (NMOS 1/0.15 µm beside PMOS 2/0.15 µm)
and the default tolerance, the record at ss_cold read a third harmonic near
−102 dB, and a search that made one part ideal at a time in scratch copies
of the netlists pointed at that switch:

.. list-table:: Earlier 64-hold records at ss_cold, 1/2 µm SAR switch, one part made ideal
   :header-rows: 1

   * - Variant
     - HD3 (dB)
     - SFDR (dB)
     - Floor (dB)
   * - none, reltol 1e-3, maximum step 2 ns
     - −102.2
     - 102.2
     - −103.1
   * - reltol 1e-4
     - −101.5
     - 101.5
     - −102.9
   * - maximum step 0.5 ns
     - −101.5
     - 101.0
     - −102.8
   * - ideal top-plate reset gates
     - −99.7
     - 99.7
     - −102.8
   * - ideal SAR switch
     - −108.0
     - 108.0
     - −111.7
   * - ideal SAR switch and top-plate reset gates
     - −107.5
     - 107.5
     - −112.9
   * - ideal SAR switch, input and bottom-plate switches
     - −105.6
     - 105.6
     - −105.6

That switch measured about 791 kΩ at 0.9 V at ss_cold, where both devices
are in weak inversion, so the 1.13 pF DAC ended the hold 40 to 116 mV from
the output and still drew current, which the stage's closed-loop output
impedance turned into an error of the held output. The DAC itself, which the
SAR converts, showed a third harmonic of −27 dB. The model carries the DAC
behind its switch: each side's DAC follows
C·dv/dt = G(v_out, v_dac)·(v_out − v_dac), with G the switch's conductance
from a DC sweep of the fixture's switch at the corner, and the DAC's current
meets the closed-loop output impedance (R + sL) ∥ Rs, fitted to an AC run of
the hold state with the switch open. With the weak switch that term put the
model's third harmonic at ss_cold at −97.9 dB against −101.9 dB on
transistors. The benches now use a 16/32 µm switch, which measures about
50 kΩ at 0.9 V at ss_cold, so the DAC follows the output and the term all
but vanishes. The variants above were run at the default tolerance, whose
floor is of the same size as the harmonics that the last rows show.
