Runs outside CI
===============

Each block's shortest bench is run once at the crossings of the specification's
ranges that the three sign-off corners leave out. ``make crossings`` runs the
whole-circuit settle bench at these points through ``signoff sim`` and writes
its logs under ``build/crossings``. The figures below are of the schematic, from
the run made for the first whole circuit.

.. list-table::
   :header-rows: 1

   * - Point
     - settle_ns
     - swing_mv
     - gain_error_pct
     - vocm_error_mv
     - idd_ua
   * - ss, 1.62 V, −40 °C, input common mode 0.85 V
     - 220.3
     - 800.29
     - 0.036
     - 7.5
     - 71.4
   * - ss, 1.62 V, −40 °C, input common mode 0.95 V
     - 221.4
     - 800.29
     - 0.036
     - 13.3
     - 69.7
   * - ss, 1.62 V, 85 °C
     - 145.4
     - 799.98
     - 0.003
     - 7.5
     - 97.6
   * - ff, 1.62 V, 85 °C
     - 94.9
     - 799.96
     - 0.005
     - 10.1
     - 130.0

Every point meets the rows that the settle bench serves. Two parts of the
crossings are not run yet. ``signoff sim`` keeps the resistor and capacitor
corner of the MOS corner it starts from, so the slow and hot point has high
resistors and capacitors and the fast point at 1.62 V has low ones, not the
opposite corners that the specification asks for. Only the settle bench was run
at these points, not each block's own bench.
