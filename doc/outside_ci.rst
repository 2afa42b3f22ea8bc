Runs outside CI
===============

The three sign-off corners (tt, ss_cold and ff_hot) pair each MOS corner with
one supply, one temperature and one corner of the resistors and capacitors. The
specification's ranges also allow the crossings between them, and each block's
shortest bench is run once at those crossings outside CI. ``make crossings``
runs every step below except the sign-off reruns of the switch network, keeps
each log as ``build/crossings/STEP.log`` and each run under
``build/crossings/STEP/spec``, and fails at the end if any step missed a row.

``signoff sim --at`` sets only the supply, the temperature and ``.param``
values, so it cannot move the resistors and capacitors apart from the MOS
corner. The crossings are therefore extra ``[[corner]]`` entries in
``benches/crossings.toml``, which includes ``signoff/boundswing.toml`` and adds
them. That file stays outside ``signoff/`` because CI runs every configuration
there whole. signoff swaps the kit's passive parameter files into the MOS
section, which you can check in the first lines of any ``run.sp``.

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

Every figure below is printed by the bench named, whether it met its row or
not. Limits are those of ``signoff/boundswing.toml`` and the specification's
limits file it includes. Rows that CI judges at one corner only (active
supply current at tt, power-down current at ff_hot) are still printed here.

Basis of each run
-----------------

The runs were made on two states of the design, and each table says which.

.. list-table::
   :header-rows: 1

   * - Basis
     - OTA
     - Switch network
     - Steps
   * - A
     - schematic
     - before the change described under Device voltages
     - ``blocks`` and ``stage``
   * - B
     - C-only extraction of the drawn core
     - as committed with this record
     - ``sleep``, ``input_cm``, ``stability``, ``offset_ss_cold``,
       ``device_voltages`` and the sign-off reruns

The switch change only touches the bootstrap drivers. Between the two bases,
settling at the sign-off corners moved by up to 10 ns (114.9 to 125.1 ns at
tt), and the share of each change was not separated. The ``stage`` step has
not been repeated on basis B.

Block benches
-------------

Command (basis A)::

    signoff sim benches/crossings.toml startup switches phases \
        --corner ss_hot_rc_low,ff_hot_1v62_rc_high,ff_cold,ss_cold_rc_low,ff_hot_rc_high \
        -j 4 --out build/crossings/blocks

.. list-table:: bias_ref start-up (startup)
   :header-rows: 1

   * - Corner
     - iref_ramp_ua (≥ 1)
     - start_us (≤ 5, plan ≤ 2)
   * - ss_hot_rc_low
     - 7.23
     - 0.592
   * - ff_hot_1v62_rc_high
     - 4.53
     - 0.651
   * - ff_cold
     - 5.00
     - 0.473
   * - ss_cold_rc_low
     - 5.09
     - 1.133
   * - ff_hot_rc_high
     - 4.71
     - 0.408

.. list-table:: Switch resistance (switches), 0.75 to 1.05 V
   :header-rows: 1

   * - Corner
     - r_in_max_kohm (≤ 5)
     - r_p2_max_kohm (≤ 5)
     - r_top_max_kohm (no row)
     - boot_vgs_min_v
   * - ss_hot_rc_low
     - 0.772
     - 0.762
     - 1.87
     - 1.495
   * - ff_hot_1v62_rc_high
     - 0.548
     - 0.543
     - 0.727
     - 1.524
   * - ff_cold
     - 0.304
     - 0.302
     - 0.241
     - 1.823
   * - ss_cold_rc_low
     - 0.534
     - 0.526
     - 49.7
     - 1.499
   * - ff_hot_rc_high
     - 0.436
     - 0.434
     - 0.197
     - 1.843

The top-plate gate reaches 49.7 kΩ at 0.95 V at ss_cold_rc_low, the same
as at ss_cold, because both devices of that gate sit near threshold there. Its
sizing already allows 50 kΩ.

.. list-table:: phase_gen timing (phases)
   :header-rows: 1

   * - Corner
     - clk_fall_to_p2_ns (≤ 15)
     - smallest non-overlap (ns)
     - p1e_lead_ns
     - ipd_na
     - idd_ua
   * - ss_hot_rc_low
     - 10.12
     - 5.18
     - 2.96
     - 0.264
     - 1.41
   * - ff_hot_1v62_rc_high
     - 8.07
     - 4.12
     - 2.39
     - 1.050
     - 1.41
   * - ff_cold
     - 4.84
     - 2.34
     - 1.33
     - 0.170
     - 1.71
   * - ss_cold_rc_low
     - 9.93
     - 4.99
     - 2.82
     - 0.130
     - 1.35
   * - ff_hot_rc_high
     - 5.64
     - 2.84
     - 1.66
     - 1.351
     - 1.78

Every forced-reset level of the phases bench was at its rail at every
crossing.

Whole stage
-----------

Command (basis A)::

    signoff sim benches/crossings.toml settle wake \
        --corner ss_hot_rc_low,ff_hot_1v62_rc_high,ff_cold,ss_cold_rc_low,ff_hot_rc_high \
        -j 4 --out build/crossings/stage

.. list-table:: Settling (settle) and wake (wake)
   :header-rows: 1

   * - Corner
     - settle_ns (≤ 400)
     - swing_mv (784 to 816)
     - gain_error_pct (≤ 0.5)
     - vocm_error_mv (≤ 25)
     - idd_ua (≤ 170 at tt)
     - dac_previous_mv (−808 to −792)
     - wake_us (≤ 10)
     - first_vocm_error_mv (≤ 25)
   * - ss_hot_rc_low
     - 94.5
     - 799.96
     - 0.0046
     - 9.40
     - 143.9
     - −801.04
     - 7.09
     - 9.37
   * - ff_hot_1v62_rc_high
     - 142.3
     - 799.97
     - 0.0034
     - 8.95
     - 88.8
     - −800.96
     - 7.11
     - 9.07
   * - ff_cold
     - 91.8
     - 799.98
     - 0.0022
     - 1.37
     - 103.2
     - −801.03
     - 7.09
     - 1.38
   * - ss_cold_rc_low
     - 145.1
     - 798.24
     - 0.2207
     - 2.96
     - 103.6
     - −798.92
     - 7.12
     - 2.54
   * - ff_hot_rc_high
     - 113.5
     - 799.98
     - 0.0029
     - 4.39
     - 95.5
     - −801.05
     - 7.11
     - 4.37

Every row is met. Note that the gain error at ss_cold_rc_low is six times the
ss_cold figure on the same basis (0.037 %). Low resistors raise the
reference current, which squeezes the headroom of the telescopic stage at
1.62 V. That cause is inferred from the bias design and has not been confirmed
by a device-level run.

Command (basis B)::

    signoff sim benches/crossings.toml sleep \
        --corner ss_hot_rc_low,ff_hot_1v62_rc_high -j 2 --out build/crossings/sleep

.. list-table:: Power-down current (sleep) at the two hot crossings
   :header-rows: 1

   * - Corner
     - ipd_ua (≤ 2)
   * - ss_hot_rc_low
     - 0.0010
   * - ff_hot_1v62_rc_high
     - 0.0036

Input common mode at ss_cold
----------------------------

Command (basis B)::

    signoff sim signoff/boundswing.toml settle --corner ss_cold \
        --at input_cm=0.85,0.95 -j 2 --out build/crossings/input_cm

.. list-table::
   :header-rows: 1

   * - input_cm
     - settle_ns
     - swing_mv
     - gain_error_pct
     - vocm_error_mv
     - idd_ua
     - dac_previous_mv
   * - 0.85 V
     - 229.8
     - 800.48
     - 0.0599
     - 10.33
     - 71.8
     - −801.03
   * - 0.95 V
     - 231.2
     - 800.47
     - 0.0592
     - 13.79
     - 70.3
     - −801.02

The output common-mode error at 0.95 V (13.8 mV) is the largest of any run
here and is 55 % of its row.

OTA stability
-------------

Command (basis B)::

    signoff sim benches/crossings.toml stability \
        --corner ss_hot_rc_low,ff_hot_1v62_rc_high,ff_cold,ss_cold_rc_low,ff_hot_rc_high \
        -j 4 --out build/crossings/stability

.. list-table::
   :header-rows: 1

   * - Corner
     - pm_dm_deg (≥ 60)
     - pm_dm_step_deg (≥ 60)
     - pm_cm1_deg (≥ 45)
     - pm_cm2_deg (≥ 45)
     - op_error_mv (≤ 5)
   * - ss_hot_rc_low
     - 66.0
     - 65.4
     - 80.3
     - 117.2
     - 0.31
   * - ff_hot_1v62_rc_high
     - 67.1
     - 70.2
     - 90.5
     - 118.5
     - 3.66
   * - ff_cold
     - 66.0
     - 76.3
     - 89.0
     - 127.6
     - 1.12
   * - ss_cold_rc_low
     - 70.7
     - 73.6
     - 67.9
     - 101.0
     - 0.08
   * - ff_hot_rc_high
     - 75.5
     - 73.8
     - 90.3
     - 118.7
     - 0.16

The differential margin is smallest at ss_hot_rc_low (6° above its row), and
the operating-point check is closest to its row at ff_hot_1v62_rc_high.

Offset under mismatch at ss_cold
--------------------------------

Command (basis B), 30 samples with the seeds of the CI run::

    signoff sim signoff/boundswing.toml offset --corner ss_cold -j 4 \
        --out build/crossings/offset_ss_cold

.. list-table:: The 30 samples at ss_cold beside the CI run at tt
   :header-rows: 1

   * - Figure
     - Row
     - tt, 30 samples (schematic, from the README)
     - ss_cold, 30 samples (basis B)
   * - offset_mv at 3σ about the mean
     - ≤ 5 (stretch)
     - 3.52
     - 20.38 (mean 1.38, σ 6.33, samples from −7.45 to 27.80)
   * - gain_error_pct, worst sample
     - ≤ 0.5
     - 0.063
     - 1.056 (4 samples above 0.5, median 0.147)
   * - vocm_error_mv, worst sample
     - ≤ 25
     - 12.8
     - 298.5 (every sample above 25, smallest 34.8, median 148)

All three rows are missed at ss_cold. Part of this comes from the bench. The
offset bench compresses the forced reset into 100 ns periods that start 2.2 µs
after PD is released, a timing set from bias_ref at tt. At ss_cold every
sample leaves the forced reset with its output common mode off VCM and is still
converging at the end of the run, as the table below shows, while the settle
and wake benches at ss_cold (normal clock, no mismatch) hold it within 3 mV.
The bench's start does not explain everything, though. Sample 9 holds a
differential output of 0.10 to 0.11 V with zero input (27.8 mV referred to the
input) while its common mode is only 14 to 20 mV off, so a sensitivity to
mismatch at ss_cold is not excluded. A nominal run of the offset bench at
ss_cold, which would separate the two, has not been run.

.. list-table:: Output common mode (V) of three samples at ss_cold
   :header-rows: 1

   * - Sample
     - 2.35 µs (forced)
     - 3.6 µs
     - 5.6 µs
     - 7.6 µs
     - 8.6 µs
   * - 1
     - 1.041
     - 1.041
     - 0.997
     - 0.968
     - 0.961
   * - 9
     - 1.017
     - 0.946
     - 0.930
     - 0.920
     - 0.914
   * - 11
     - 0.899
     - 1.373
     - 1.216
     - 1.109
     - 1.103

Each sample's figures are in ``build/crossings/offset_ss_cold/spec/values.csv``.

Device voltages in the switch network
-------------------------------------

signoff does not check the voltage across a device, so
``benches/sc_device_voltages.sp`` runs the whole stage at ff_hot with
full-scale steps at both ends of the input common-mode range (each input
reaches 0.75 and 1.05 V) and saves every net of sc_network. The post script
``benches/device_voltages.py`` reads sc_network from the netlist that was
simulated, and prints the largest magnitude over the run of every pair of
terminals of every device into ``device_voltages.txt`` beside the run.

Command (basis B)::

    signoff sim benches/crossings.toml device_voltages --corner ff_hot \
        --out build/crossings/device_voltages

The figures below come from that deck and post script on the committed
network, run through a scratch configuration that named the same netlist.
``make crossings`` repeats the run under ``build/crossings/device_voltages``.

.. list-table:: Largest voltage between terminals at ff_hot (V), over the four bootstrapped switches
   :header-rows: 1

   * - Device
     - gs
     - gd
     - ds
     - gb
     - db
     - sb
   * - sw
     - 1.80
     - 1.96
     - 0.91
     - 2.85
     - 1.06
     - 1.06
   * - in
     - 1.80
     - 1.82
     - 1.10
     - 2.85
     - 1.09
     - 1.06
   * - chg (body top)
     - 2.00
     - 2.00
     - 0.87
     - 2.00
     - 0.87
     - 0
   * - bot
     - 2.05
     - 2.05
     - 1.09
     - 2.05
     - 1.09
     - 0
   * - botlate
     - 2.02
     - 2.04
     - 1.09
     - 2.02
     - 1.09
     - 0
   * - d1p, d1n
     - 2.05
     - 2.05
     - 2.02
     - 2.05
     - 2.02
     - 0
   * - d2p, d2n
     - 2.02
     - 2.02
     - 2.02
     - 2.02
     - 2.02
     - 0
   * - prot
     - 1.99
     - 2.00
     - 1.54
     - 1.98
     - 2.85
     - 2.00
   * - hold
     - 1.54
     - 2.00
     - 1.99
     - 2.85
     - 1.98
     - 2.00
   * - dis
     - 2.05
     - 2.05
     - 2.00
     - 2.05
     - 2.00
     - 0
   * - pass (body top)
     - 1.94
     - 2.05
     - 2.00
     - 1.94
     - 2.00
     - 0
   * - start
     - 1.94
     - 2.02
     - 2.05
     - 2.02
     - 2.05
     - 1.09
   * - track
     - 1.82
     - 2.05
     - 2.05
     - 2.85
     - 2.05
     - 1.09
   * - off
     - 2.02
     - 2.02
     - 2.03
     - 2.02
     - 2.03
     - 0

The top-plate gates reach 2.01 V (NMOS gate to body) and 1.20 V otherwise.
The MIM capacitors stay below 2.03 V, and the kit's documentation states their
model for up to 5.0 V.

Before the change, off saw 2.22 V from drain to source, start 2.06 V from gate
to source, pass and track 2.05 V from gate to drain, and dis 2.09 V from drain
to source, all at ff_hot. Two mechanisms were at work.

- At turn-on, bot lost its clamp as on_b fell, while pass was already feeding
  g (and, through prot and dis, ground) from top. The floating bottom plate
  followed top down to −0.25 V, and x followed bot through start and track.
  botlate now holds bot at VSS for about 0.15 ns longer (ff_hot), from a
  two-inverter delay of on_b, until in has joined bot to a. It turns on with on_b, so the
  turn-off is unchanged. bot now dips to −0.04 V and x to −0.05 V.
- At turn-off, the rising on_b coupled through the gate-drain capacitance of
  dis into mid, a node of a few fF held at VDD, and lifted it to 2.09 V.
  cmid (a 2 × 2 µm MIM) loads mid, and dis now sees 2.00 V.

The switch change lowers the boosted Vgs by about 3.5 % (1.82 to 1.76 V at
ff_hot), because top also charges mid and part of the gate charge is drawn
while bot is held. The switch bench and the settle bench at the sign-off
corners after the change (basis B) are below. Every row is met.

.. list-table:: Sign-off corners after the switch change (basis B)
   :header-rows: 1

   * - Corner
     - r_in_max_kohm
     - r_p2_max_kohm
     - boot_vgs_min_v
     - boot_vds_peak_v
     - boot_vg_peak_v
     - settle_ns
     - gain_error_pct
     - vocm_error_mv
     - dac_previous_mv
   * - tt
     - 0.498
     - 0.493
     - 1.626
     - 1.846
     - 1.824
     - 125.1
     - 0.0041
     - 6.19
     - −800.90
   * - ss_cold
     - 0.546
     - 0.538
     - 1.483
     - 1.677
     - 1.681
     - 230.0
     - 0.0595
     - 2.84
     - −801.02
   * - ff_hot
     - 0.460
     - 0.457
     - 1.750
     - 2.010
     - 1.996
     - 94.6
     - 0.0074
     - 6.91
     - −801.29

Command::

    signoff sim signoff/boundswing.toml switches settle --corner tt,ss_cold,ff_hot \
        -j 4 --out build/crossings/sc_network_signoff

Why the remaining voltages are accepted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The SkyWater SKY130 PDK documentation (Device Details, sections "1.8V NMOS
FET" and "1.8V PMOS FET") states the range where the SPICE models of
nfet_01v8 and pfet_01v8 are valid as 0 to 1.95 V for VDS and VGS, and +0.3 to
−1.95 V (NMOS) or −0.1 to +1.95 V (PMOS) for VBS. It gives no separate
reliability rating, and the kit on this machine carries no documentation
beside its model files. Note that the specification's supply range (1.98 V)
already exceeds that range by 30 mV at ff_hot, so every device with the supply
across it is outside it in steady state.

- Gate to source, gate to drain and drain to source now stay within 2.05 V.
  The excess over 1.98 V is the edge overshoot of the phase lines (q1_b
  reaches 2.046 V and q1 −0.042 V) and of x as on rises, for well under 1 ns
  per edge. This is the overshoot that every gate driven by phase_gen sees.
- Gate to body reaches 2.85 V on sw, in, track and hold, whose gates carry the
  boosted g. Each of them is on whenever g is boosted, so its channel is formed
  and held near a, and the thin oxide sees the gate-to-channel voltage (1.8 V
  or less). The rest appears across the depletion layer under the channel.
- Drain to body of prot reaches 2.85 V, a reverse-biased n+ to p-well junction
  while g is boosted. The documentation states no breakdown voltage for it, so
  this remains an open reliability question. A clamp cannot lower it without
  lowering the boost.

Design failures found here
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - off with 2.22 V from drain to source at ff_hot
     - The bottom plate lost its clamp before in joined it to a, while top
       was already feeding g and the discharge path.
     - botlate holds bot for about 0.15 ns after on_b falls.
   * - dis with 2.09 V from drain to source at ff_hot
     - on_b coupled into mid through dis.
     - cmid on mid.
   * - cmid alone raised off to 2.31 V
     - mid's charge at turn-on came from top, which deepened the dip of bot.
     - Kept only together with botlate.
   * - start's source on a instead of bot
     - x floated while both start and off were off and rose to 2.15 V on
       the edge of on.
     - Dropped.
   * - A wider bot, a bottom-plate MIM, a slower start
     - The dip of bot stayed at −0.16 V or deeper, a slower start made it
       deeper, and the bottom-plate MIM cost 3 % of boost.
     - Dropped.
   * - x released only after on_b fell (start from on AND NOT on_b)
     - bot floated for the whole of the charge transfer and fell to −0.32 V.
     - Dropped.
   * - The first delay of on_b (inverters at L = 0.5)
     - The edges of on_b and bot coupled into the weak delay nodes (n1 up to
       2.14 V, late down to −0.26 V).
     - A 2 × 2 µm MIM on n1 and a stronger second inverter.

Not run
-------

- The offset bench at ss_cold without mismatch, and the 30 samples again with
  a forced reset at the normal clock, to tell the bench's start from the
  mismatch.
- The ``stage`` step (settle and wake at the five crossings) on basis B, with
  the extracted OTA and the changed switch network.
- The ``blocks`` step's switch bench at the crossings on basis B. Its figures
  at the sign-off corners on basis B are above.
- A device-level run to confirm the cause of the gain error at
  ss_cold_rc_low.
- The device-voltage deck at corners other than ff_hot.
