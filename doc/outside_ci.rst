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
sources. The OTA is the C-only extraction of its drawn core and the other
blocks are schematics. Limits are those of ``signoff/boundswing.toml`` and the
specification's limits file that it includes. Rows that CI judges at one
corner only (active supply current at tt, power-down current at ff_hot) are
printed here without a verdict. In the tables the corners are abbreviated as
ss_hot (ss_hot_rc_low), ff_1v62 (ff_hot_1v62_rc_high), ff_cold, ss_cold_rl
(ss_cold_rc_low) and ff_rh (ff_hot_rc_high).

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
     - 0.81
     - 0.58
     - 0.32
     - 0.56
     - 0.45
   * - switches.r_p2_max_kohm
     - ≤ 5
     - 0.80
     - 0.57
     - 0.31
     - 0.55
     - 0.45
   * - switches.r_top_max_kohm
     - no row
     - 1.87
     - 0.73
     - 0.24
     - 49.7
     - 0.20
   * - switches.boot_vds_peak_v
     - ≤ 2.05
     - 1.667
     - 1.665
     - 2.021
     - 1.677
     - 2.026
   * - switches.boot_vg_peak_v
     - ≤ 2.05
     - 1.650
     - 1.640
     - 1.998
     - 1.680
     - 1.996
   * - phases.clk_fall_to_p2_ns
     - ≤ 15
     - 10.12
     - 8.07
     - 4.84
     - 9.93
     - 5.64
   * - phases.nonoverlap_q1_p2_ns
     - no row
     - 5.18
     - 4.12
     - 2.34
     - 4.99
     - 2.84

The top-plate reset gate reaches 49.7 kΩ at 0.95 V at ss_cold_rc_low, as at
ss_cold, because both of its devices sit near threshold there. Its sizing
allows 50 kΩ.

Whole stage
-----------

.. list-table:: settle, wake and sleep (steps ``stage`` and ``sleep``)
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
     - 133.0
     - 161.2
     - 102.4
     - 148.1
     - 150.0
   * - settle.swing_mv
     - 784 to 816
     - 799.94
     - 799.95
     - 799.97
     - 799.97
     - 799.96
   * - settle.gain_error_pct
     - ≤ 0.5
     - 0.0071
     - 0.0057
     - 0.0044
     - 0.0035
     - 0.0048
   * - settle.vocm_error_mv
     - ≤ 25
     - 13.3
     - 10.8
     - 5.6
     - 6.7
     - 7.0
   * - settle.idd_ua
     - ≤ 170 at tt
     - 143.7
     - 89.6
     - 103.5
     - 103.7
     - 96.8
   * - settle.dac_previous_mv
     - −808 to −792
     - −801.00
     - −800.91
     - −800.99
     - −800.67
     - −801.02
   * - wake.wake_us
     - ≤ 10
     - 7.12
     - 7.16
     - 7.10
     - 7.13
     - 7.15
   * - wake.first_vocm_error_mv
     - ≤ 25
     - 12.7
     - 10.4
     - 4.9
     - 5.7
     - 6.7
   * - sleep.ipd_ua
     - ≤ 2 at ff_hot
     - 0.0011
     - 0.0037
     -
     -
     -

Every row is met. The supply current at ss_hot_rc_low (143.7 µA) is the
largest of any corner, because the beta multiplier's current rises as its
resistor falls. An earlier run of this step, with the output short at
16 µm, gave a gain error of 0.24% at ss_cold_rc_low, which the 112 µm short
removed (see the design failures).

Input common mode at ss_cold
----------------------------

Step ``input_cm`` runs the settle bench at ss_cold with the input common mode
50 mV either side of VCM.

.. list-table::
   :header-rows: 1

   * - Input common mode
     - settle_ns
     - swing_mv
     - gain_error_pct
     - vocm_error_mv
     - idd_ua
   * - 0.85 V
     - 229.0
     - 799.87
     - 0.0163
     - 6.0
     - 71.8
   * - 0.95 V
     - 230.6
     - 799.87
     - 0.0167
     - 15.8
     - 70.2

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
     - 62.7
     - 65.1
     - 63.8
     - 66.6
     - 74.3
   * - pm_dm_step_deg
     - ≥ 60
     - 62.8
     - 68.3
     - 76.3
     - 69.6
     - 72.9
   * - pm_cm1_deg
     - ≥ 45
     - 80.2
     - 90.6
     - 89.1
     - 67.8
     - 90.4
   * - pm_cm2_deg
     - ≥ 45
     - 115.4
     - 117.2
     - 125.6
     - 99.3
     - 117.4
   * - op_error_mv
     - ≤ 5
     - 0.23
     - 0.16
     - 0.05
     - 0.92
     - 0.68

The differential margin is smallest at ss_hot_rc_low, 2.7° above its row.
The 112 µm output short costs about 2.4° at tt (66.4° with the 16 µm short,
64.0° with the wide one, both on the extraction).

Offset under mismatch at ss_cold
--------------------------------

Step ``offset_ss_cold`` runs the offset bench's 30 mismatch samples at ss_cold,
with the seeds of the CI run at tt. The tt column comes from the CI run that
the README's results come from.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - ss_cold
   * - offset at 3σ
     - ≤ 5 mV (stretch)
     - 3.18 mV
     - 6.43 mV (samples from −4.56 to 4.38 mV)
   * - gain_error_pct, worst sample
     - ≤ 0.5
     - 0.060
     - 0.085
   * - vocm_error_mv, worst sample
     - ≤ 25
     - 17.0
     - 28.8 (sample 20), missed, the next worst 15.8

The output common-mode row is missed in one sample, and the offset stretch
row is missed at ss_cold. Both are listed in ``signoff/pending``. At ss_cold
the outputs end the forced reset 80 to 120 mV above VCM in every sample,
because the output clamps pass 0.9 V near threshold there. preset still
leaves each sense capacitor at its final charge, and the other 29 samples
stay within 15.8 mV in every hold, but in sample 20 the second loop takes
several periods to converge (its holds read +41, +29, +32, +21, +27 and +15 mV in
turn). Without mismatch the wake bench leaves 4.4 mV in the first hold after
READY at ss_cold (wake_output_cm).

An earlier run of this step, on the drawn core with a 16 µm output short and
16 µm output clamps, gave an offset of 39.8 mV at 3σ and a worst common-mode
error of 44.8 mV. The short's 100 kΩ at ss_cold was the cause of the offset
(see the design failures).

Device voltages in the switch network
-------------------------------------

signoff does not check the voltage across a device, so
``benches/sc_device_voltages.sp`` runs the whole stage at ff_hot with
full-scale steps at both ends of the input common-mode range and saves every
net of sc_network. The post script ``benches/device_voltages.py`` prints the
largest magnitude over the run between every pair of terminals of every
device into ``device_voltages.txt`` beside the run (step
``device_voltages``).

.. list-table:: Largest voltage between terminals at ff_hot
   :header-rows: 1

   * - Pair
     - Largest
     - Devices
   * - gate to channel (gate-source, gate-drain)
     - 2.049 V
     - pass and track of the hold switches, for under 1 ns at an edge
   * - drain to source
     - 2.049 V
     - start and track of the hold switches, for under 1 ns at an edge
   * - gate to body
     - 2.856 V
     - sw, in, hold and track of the input switches, while they are on
   * - drain to body
     - 2.856 V
     - prot of the input switches, a reverse-biased junction
   * - across a MIM
     - 2.023 V
     -

No gate-source, gate-drain or drain-source voltage exceeds the supply by more
than the phase lines' own edge overshoot (q1_b reaches 2.046 V and q1
−0.042 V, each for well under 1 ns). Before the change described in the design
failures, ``off`` saw 2.22 V from drain to source, ``start`` 2.06 V from gate
to source, and ``dis`` 2.09 V from drain to source.

A boosted gate stands 2.86 V above the substrate, but the device is on
whenever its gate is boosted, so the oxide sees the gate-to-channel voltage
(at most 1.8 V) and the rest lies across the depletion layer. The drain of
``prot`` reaches 2.86 V over the substrate as a reverse-biased junction. The
kit on this machine ships models only. The SkyWater SKY130 PDK documentation
(Device Details, "1.8V NMOS FET" and "1.8V PMOS FET") gives the models'
range as VDS and VGS from 0 to 1.95 V, which the specification's own 1.98 V
supply already exceeds by 30 mV. No breakdown figure for the junction was
found, so its margin stays an open reliability question.
