boundswing datasheet
====================

boundswing is the front end of a SAR converter for wearable ECG and PPG
channels on SKY130. It is a fully differential switched-capacitor stage with
a gain of four, which samples your differential input at 500 kHz and drives
the SAR's capacitor DAC with four times that input. The GAIN pins lower the
gain to 2 or 1 for larger signals, such as PPG at high perfusion. It runs from one 1.62 to
1.98 V supply from −40 to 85 °C, settles to 0.1% within 400 ns of the start
of each hold, and draws less than 2 µA while PD is asserted between bursts.

Each sample period has two phases. While CLK is high the stage resets and
samples: your input is sampled on Cs, the OTA inputs are held at VCM and the
outputs of both OTA stages are shorted together. While CLK is low the stage
holds: the bottom plates of Cs return to VCM, Cf closes the loop and the
outputs settle to OUTP − OUTN = 4 (INP − INN). Common-mode feedback around
each OTA stage is switched-capacitor, so it draws no static current. The
sampling is bottom-plate, with bootstrapped input and bottom-plate switches.

Cs is three groups of 62.5 fF MIM units on each side: group a (4 units)
samples at every gain, b (4 units) at gains 2 and 4 and c (8 units) at gain
4 only, beside a Cf of 4 units. A group that the gain leaves out keeps its
bottom plate at VCM in both phases, so it carries no signal and still loads
the summing node. The feedback factor, the settling and the output swing are
then the same at every gain, and only the full-scale input changes.

.. code-block:: text

             INP,INN        VCM            CLK     PD
                |            |              |       |
           +----v------------v----+   +-----v-------v-----+   +-----------+
           | sc_network (drawn)   |<--| phase_gen         |<->| sequencer |--> READY
           | Cs a+b+c 16x62.5f,   |   | pin buffers,      |   | (RTL on   |<-- GAIN1,
           | Cf 4x62.5f, groups   |   | non-overlap p1/p2,|   | kit cells)|    GAIN0
           | bootstrapped switches|   | q1 gated by group |   |           |
           +----+------------^----+   +---------+---------+   +-----------+
        vgp,vgn |            | OUTP,OUTN        | phases, preset, pd
           +----v------------+--------------------------------------+
           | ota (drawn core)                                        |
           | ota_stage1 (telescopic) -> ota_stage2 (class AB, Miller)|
           | cmfb_sc on each stage's outputs                         |
           +----^----------------------------------------------------+
                | bias lines
           +----+-----------------------+
           | bias_ref (beta multiplier, |
           | start-up, replicas, PD)    |
           +----------------------------+

The OTA (``layout/ota.tcl``) and the sampling network
(``layout/sc_network.tcl``) are drawn. The other blocks are hand-written SPICE
subcircuits under ``ip/``, and the sequencer is SystemVerilog synthesised to
the kit's standard cells.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - one supply for the analog blocks and the logic
   * - INP, INN
     - input
     - differential input around VCM, full scale ±0.2, ±0.4 or ±0.8 V
       differential at gain 4, 2 or 1
   * - VCM
     - input
     - 0.9 V common-mode reference, which only charges capacitors
   * - CLK
     - input
     - master clock, high for reset and sample, low for hold
   * - PD
     - input
     - power-down, active high
   * - GAIN1, GAIN0
     - input
     - gain select GAIN[1:0]: 00 gain 4, 01 gain 2, 10 and 11 gain 1
   * - READY
     - output
     - high once the forced reset after PD release has ended
   * - OUTP, OUTN
     - output
     - differential output around 0.9 V, for the SAR's capacitor DAC

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 45 20 35

   * - Condition
     - Range
     - Note
   * - Supply VDD
     - 1.62 to 1.98 V
     -
   * - Temperature
     - −40 to 85 °C
     -
   * - CLK frequency
     - 500 kHz, 50% duty
     - the timing below assumes 1 µs in each phase
   * - CLK and PD edges
     - 2 ns
     - as the benches drive them, through 1 kΩ
   * - Input common mode
     - VCM (0.9 V)
     - VCM ± 50 mV was run at ss_cold only. At ff_hot an input common mode
       of 0.95 V fails the output common-mode row.
   * - Differential input
     - ±0.2, ±0.4 or ±0.8 V
     - full scale at gain 4, 2 or 1, always ±0.8 V differential output
   * - Single input at gain 1
     - 0.45 to 1.35 V
     - the range over which the switch rows are judged
   * - Input source
     - 1 kΩ per side
     - as the benches drive it, into 1 pF per side during sampling
   * - VCM source
     - 100 Ω
     - it charges the top and bottom plates at every phase change
   * - Load on each output
     - 1 pF
     - the SAR's DAC behind its switch (TG of 16/0.15 µm NMOS and 32/0.15 µm
       PMOS, with half-size dummies on the DAC side)

The sign-off corners pair each MOS corner with one supply, one temperature
and one corner of the resistors and capacitors:

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD
     - Temperature
     - Resistors and MIM
   * - tt
     - tt
     - 1.8 V
     - 27 °C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - −40 °C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 85 °C
     - low

The crossings between them (for example ss at 85 °C with the low resistor
and capacitor corner) are run outside CI, and the document Runs outside CI
records them.

Electrical characteristics
--------------------------

Every figure below comes from the one sign-off run named at the top of the
tables, which ``make datasheet`` makes with ``signoff run --only spec`` on
``signoff/boundswing.toml``, ``signoff/ota.toml`` and
``signoff/sc_network.toml``, and which CI repeats on every landing. The column Netlist says what each figure was simulated on:

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Netlist
     - Meaning
   * - extracted
     - the OTA and the sampling network are the C-only extractions of their
       layouts, and bias_ref, phase_gen and the sequencer are schematics with
       estimated wire loads
   * - schematic
     - a bench of blocks that are still schematics (bias_ref, phase_gen)
   * - model
     - the stage model, with parameters fitted at the same corner to block
       runs on the extracted OTA and sampling network
   * - estimate
     - the model's noise estimate, kT/C and ``.noise`` of the hold state
       added in power, because ngspice has no periodic noise analysis
   * - logic
     - the sequencer's RTL and gate netlist in Icarus, or the stock OpenROAD
       flow with the kit's slow and fast Liberty

Limits come from the specification, or from the project's own rows where no
limit of the specification applies. Every table but the gain select's is
taken at gain 4, the specified stage. The rows at gains 2 and 1 are the
project's own, with the limits of the specification's rows at gain 4. Mismatch rows give the worst of 30
samples at tt, and the input offset gives its 3σ spread. A row with one
figure is judged at one corner only (the active current at tt, the
power-down current at ff_hot).

.. include:: characteristics.rst

Timing
------

CLK sets both phases. While CLK is high, p1 resets and samples. While it is
low, p2 holds and the SAR samples. The phase generator delays each edge and
keeps p1 and p2 apart, and it opens the top-plate reset (p1e) before p1, so
the sampled charge is set by the top plates alone. The phase edges of the
sign-off run are in the last tables of the electrical characteristics.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Timing
     - Value
   * - Sample period
     - 2 µs (500 kHz), CLK 50% duty
   * - SAR switch closed, from CLK falling
     - 20 ns or later
   * - SAR switch open, before CLK rising
     - 10 ns or earlier
   * - Output within 0.1% of its final value, from CLK falling
     - settle_time in the table, at most 400 ns
   * - First rising CLK edge after PD release
     - any time
   * - Forced reset, from PD release
     - to the third rising CLK edge (two full periods at least)
   * - Preset of the common-mode loops
     - from the second to the third rising CLK edge
   * - READY high
     - with the third rising CLK edge
   * - First valid hold
     - the CLK low phase after READY rises
   * - PD release to the first output settled to 0.1%
     - wake_time in the table, at most 10 µs

.. figure:: timing.png

   A wake at tt from the wake bench of the sign-off run (outputs starting at
   VSS, first CLK edge 50 ns after PD release). The forced reset is shaded
   from PD release to READY, and the SAR's sampling windows after READY are
   shaded from 20 ns after each CLK fall to 10 ns before the next rise.

Gain select
-----------

.. list-table::
   :header-rows: 1
   :widths: 12 16 22 22 28

   * - Gain
     - GAIN1 GAIN0
     - Sampling groups
     - Full-scale input
     - Sampled capacitance a side
   * - 4
     - 00
     - a, b, c
     - ±0.2 V
     - 1 pF
   * - 2
     - 01
     - a, b
     - ±0.4 V
     - 0.5 pF
   * - 1
     - 10 or 11
     - a
     - ±0.8 V
     - 0.25 pF

The sequencer registers GAIN at each rising CLK edge, a few ns before the
sample phase starts, and phase_gen gates the input switches of groups b and
c with the registered enables. A change of GAIN therefore applies from the
sample phase that starts at the next rising edge, and the hold in progress
keeps the gain it sampled with. Keep GAIN static for a few ns around the
rising edge, like any flip-flop input. PD selects gain 4, and the first
rising edge after release takes the pins, so the first valid hold after
READY already has your gain. A GAIN change needs no forced reset and does not
lower READY. The gain_change row changes GAIN from 4 to 1 100 ns before a
falling edge and checks the hold at 4 and the next one at 1.

The noise referred to the input grows as the gain falls, because the sampled
charge shrinks with the groups while the summing node keeps its capacitance.
The model table gives the estimate at each gain. Each halving of the gain
doubles it.

Typical curves
--------------

Every curve is drawn by ``scripts/datasheet_curves.py`` from the benches of
the sign-off run, and each picture names its bench and corners in its footer.
The OTA and the sampling network in every curve are the C-only extractions
of their layouts.

.. figure:: settling.png

   Settling of the full-scale step (−0.8 V to +0.8 V differential output) in
   the hold that the settle_time row measures, at the three corners. The
   right panel gives the error from the end-of-hold value with the 0.1% band
   and the 400 ns limit.

.. figure:: wake.png

   Wake from PD release (wake bench, outputs starting at VSS, first CLK edge
   just after release). The wake_time row is taken from the bench's second
   run, whose first CLK edge comes 2 µs after release.

.. figure:: loop_gain.png

   Differential loop gain of the OTA in the hold configuration, with its
   feedback network and the DAC load, broken at the OTA outputs on the
   extracted core (stability bench). Unity-gain frequency and phase margin
   are marked.

.. figure:: spectrum.png

   Output spectrum of the model for a 1.2 Vpp differential coherent sine,
   4096 held outputs of 383 cycles, at the three corners. The model takes its
   parameters from block runs at each corner.

.. figure:: noise_budget.png

   Input-referred noise estimate at the three corners: the sampled kT/C of
   Cs, Cf and the OTA's input capacitance, and the OTA and switches in hold
   (``.noise`` at the DAC), added in power, against the 150 µV stretch limit.

.. figure:: ota_layout.png

   The drawn OTA core, 146.5 µm by 285.8 µm, from ``make picture``.

.. figure:: sc_network_layout.png

   The drawn sampling network, 128.2 µm by 240.4 µm, from ``make picture``:
   the 40 MIM units of groups a, b, c and Cf in four columns inside a ring of
   dummy units, with the switches below and the top-plate reset gates above.

Application notes
-----------------

Power-down and the supply ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Keep PD asserted while VDD ramps. The sequencer's flip-flops power up at
random, and PD is their only reset, so READY could otherwise be high while
the reference is still starting. With PD asserted the stage draws the
power-down current of the table, every PMOS gate line of bias_ref is pulled to
VDD and every NMOS gate line to VSS, and the start-up branch has no supply
path. Hold CLK low while PD is asserted, because the clock buffers and the
sequencer would otherwise draw switching current.

Release PD once VDD is within its range. The first rising CLK edge may come at
any time after the release. bias_ref starts on its own within 2 µs at every
corner (startup_time_plan), and the sequencer then holds the reset phase
until the third rising CLK edge, so the loops are preset from settled
references even when the first edge follows the release at once. READY rises
with that third edge. Discard every output before READY is high. The first
hold after READY is already valid to 0.1% (wake_time counts to that hold).

Assert PD only after the SAR has finished its conversion. PD turns off
every bias line, so the outputs are no longer driven and the held sample is
lost. The wake figures hold whatever level the outputs reached in
power-down, because the wake bench starts them at VSS and at VDD.

Driving the SAR's capacitor DAC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The outputs are specified into the SAR's capacitor DAC of 1 pF per side
behind its switch, as in the benches (a TG of a 16/0.15 µm NMOS beside a
32/0.15 µm PMOS, each gate driven through 1 kΩ, with half-size dummies on the
DAC side). Close the switch no earlier than
20 ns after CLK falls, when the p2 switches have closed and the OTA is in
feedback, and open it no later than 10 ns before CLK rises, when the top
plates are about to be reset. The output is within 0.1% of its final value
from the settling time in the table after CLK falls, so any later opening
edge of the SAR switch samples a settled output.

The DAC keeps its last conversion's charge, so at each closing edge it pulls
the outputs part of the way toward the previous sample (dac_previous shows
the DAC still at the previous −0.8 V just before it closes). The OTA
recovers from that kick within the hold, and the settling figure includes it.
A DAC larger than 1 pF per side, or a switch of higher resistance, slows the
settling and needs the settle bench rerun with your load in
``benches/sar_dac.spice``.

Choose the SAR switch so that it passes mid-rail at 1.62 V and −40 °C,
where the sum of the NMOS and PMOS thresholds exceeds the supply. The
benches' TG measures about 50 kΩ at 0.9 V at ss_cold (see the model table),
so the DAC follows the output with a time constant near 60 ns there. A TG of
1/0.15 and 2/0.15 µm measured 0.8 MΩ, and left a DAC side that must end
near 0.9 V up to 116 mV short of the output when the hold ended, although
OUTP and OUTN had settled. A wide TG puts its channel charge on the DAC
when it opens (9 mV differential at ss_cold for the benches' TG without its
dummies), so either cancel it with dummies or bottom-plate sampling, or use
a bootstrapped switch like the stage's own input switches. Even with the
dummies the benches' DAC keeps about 0.2% more than the output on a
full-scale sample (dac_previous), which is a gain error of the SAR's, not of
the stage's outputs.

The outputs are compensated for the whole DAC behind a low-resistance switch,
which is the heaviest load at the loop's crossover. A switch of several
kilohms hides part of the DAC there. That case was not rerun with this
compensation, so rerun the stability bench with your switch in
``benches/sar_dac.spice``.

Drive INP and INN from a source that settles on 1 pF per side within the
sample phase (the benches use 1 kΩ per side) and keep the input common mode
at VCM, because at ff_hot an input common mode 50 mV above VCM puts the
output common mode more than 25 mV from 0.9 V. VCM only charges capacitors,
but at each phase change it takes charge from the top and bottom plates of
both sides, so give it a low-impedance source (100 Ω in the benches) with its
own decoupling.

Memory of the previous sample
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each held output keeps a small part of the one before it. The reset phase
shorts each OTA stage's outputs together and returns the summing nodes to
VCM, but the outputs and the summing nodes are not quite at VCM when the top
plates open. The model fits that residue as a fraction of the previous held
output (the first row of the model table above): 15, 9.4 and 73 ppm at tt,
ss_cold and ff_hot. The top-plate reset TGs are 48/48 µm because at 16/16 µm
they passed 0.9 V near threshold at ss_cold and left about 150 ppm there.
The gain error and settling rows include the residue, because their benches
step the input from one full-scale sample to the other.

The SAR's DAC keeps its last charge into the next hold, but the benches'
switch lets it follow the output well within the hold at every corner, so it
leaves no memory of its own in the held output.

What stays open
---------------

Every row of the specification is met with the OTA and the sampling network
extracted at the three sign-off corners and at the crossings of its ranges. The items below stay
open in ``signoff/pending``, and the runs outside CI give their figures.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - What you should know
   * - Input noise at tt and ff_hot (stretch)
     - The estimate at gain 4 misses 150 µV at tt by 1.3 µV and at ff_hot by
       29.2 µV (see the model table). With the specified 1 pF sampling and
       0.25 pF feedback capacitors the sampled kT/C alone is 126.4 µV at
       ff_hot.
       Three attempts were made on an earlier release and none is in this
       one. The best within the specified capacitors reached 166.1 µV at
       24 µA more supply current.
   * - Input offset at ss_cold (stretch)
     - Outside CI, 30 mismatch samples at ss_cold give 8.39 mV at 3σ (5 mV
       stretch), because the output short passes 0.9 V near threshold there
       and Cf carries what it leaves into the hold. At tt CI reads 4.00 mV.
       A bootstrapped output short reached 5.27 mV in one attempt and is not
       in this release.
   * - Edge overshoot in the bootstrapped switches
     - On the drawn sampling network the falling edge of q1_b kicks the
       delay node n1 of the group-a input switches about 0.12 V below VSS
       for a fraction of a ns, so its inverters see 2.098 V at ff_hot, and
       the edges of q1_b, p2 and p2_b put 2.05 to 2.07 V on several
       bootstrap devices for under 0.3 ns (the device-voltage record of the
       runs outside CI, whole circuit with the phases from phase_gen). The
       earlier release recorded at most 2.05 V of edge overshoot on the
       schematic. The switch bench, which drives the phases through 1 kΩ,
       reads at most 2.033 V, and the switches are unchanged in this
       release.

The model's distortion is checked outside CI against 64-hold records on
transistors at each corner. No harmonic stands 10 dB above the records'
numerical floor, so they show an SFDR above about 111 dB, and the model
(134.3 to 137.8 dB) agrees with that bound. Below that floor the model's
spectrum has not been checked.

Later work includes a chopped variant for the biopotential channel.
