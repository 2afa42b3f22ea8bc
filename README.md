# boundswing

boundswing is the front end of the SAR converter in a wearable ECG and PPG chip on SKY130. It is a power-gated, fully differential switched-capacitor stage with a gain of four that drives the SAR's capacitor DAC. It samples at 500 kHz from one 1.62 to 1.98 V supply, settles to 0.1% in 400 ns, and sleeps below 2 µA between bursts.

Each sample period has two phases. While CLK is high the input is sampled on Cs, the OTA inputs are held at VCM and each OTA stage has its outputs shorted together. While CLK is low the bottom plates of Cs go to VCM, Cf closes the loop, and the output settles to OUTP − OUTN = 4 (INP − INN). Common-mode feedback around each of the two OTA stages is switched-capacitor, so it draws no static current.

The GAIN pins select a gain of 4, 2 or 1 with the same capacitors. Cs of each side is three groups of 62.5 fF MIM units (a of 4 units, b of 4, c of 8) beside a Cf of 4 units, and a group that the gain leaves out keeps its bottom plate at VCM, so the feedback factor and the settling are the same at every gain. With GAIN at 00 the stage is the specified one.

```
          INP,INN        VCM            CLK     PD
             |            |              |       |
        +----v------------v----+   +-----v-------v-----+   +-----------+
        | sc_network (drawn)   |<--| phase_gen         |<->| sequencer |--> READY
        | Cs a+b+c 16x62.5f,   |   | pin buffers,      |   | (RTL on   |<-- GAIN[1:0]
        | Cf 4x62.5f, groups   |   | non-overlap p1/p2,|   | kit cells)|
        | bootstrapped switches|   | q1 gated by group |   |           |
        +----+------------^----+   +---------+---------+   +-----------+
     vgp,vgn |            | OUTP,OUTN        | phases, preset, pd
        +----v------------+--------------------------------------+
        | ota (drawn)                                             |
        | ota_stage1 (telescopic) -> ota_stage2 (class AB, Miller)|
        | cmfb_sc on each stage's outputs                         |
        +----^----------------------------------------------------+
             | bias lines
        +----+-----------------------+
        | bias_ref (beta multiplier, |
        | start-up, replicas, PD)    |
        +----------------------------+
```

The datasheet, `doc/datasheet.rst`, is the user guide: pins, operating conditions, the electrical characteristics of every row at the three corners, timing, typical curves and application notes.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one domain for analog and logic |
| INP, INN | input | differential input, common mode at VCM, full scale ±0.2, ±0.4 or ±0.8 V differential at gain 4, 2 or 1 |
| VCM | input | 0.9 V common-mode reference, which only charges capacitors |
| CLK | input | 500 kHz master clock, high for reset and sample, low for hold; hold it low while PD is asserted |
| PD | input | power-down, active high; it must be asserted while VDD ramps, because the sequencer's flip-flops power up at random |
| GAIN1, GAIN0 | input | gain select GAIN[1:0]: 00 gain 4, 01 gain 2, 10 and 11 gain 1; taken at each rising CLK edge, so a change applies from the sample phase that starts there; PD selects gain 4 |
| READY | output | high once the forced reset after PD release has ended |
| OUTP, OUTN | output | differential output, common mode 0.9 V, into 1 pF per side behind the SAR's switch; sample it from 20 ns after CLK falls to 10 ns before CLK rises |

After PD is released the sequencer holds the reset phase for two full sample periods and raises READY with the third rising CLK edge. During the last forced period it raises preset, which places every common-mode sense capacitor at its final charge. Through the whole forced reset the outputs of both OTA stages are clamped to VCM, so the loops leave the reset at their final state.

## Blocks

| Block | File | Design |
|---|---|---|
| bias_ref | `ip/bias_ref.spice` | Beta multiplier on res_high_po at about 5 µA a branch, with a start-up branch whose only supply path PD opens. Output lines are copies of the OTA's devices at their own length and width, stacked for current, and the two common-mode references are half-circuit replicas at their real drain voltages. |
| ota_stage1 | `ip/ota_stage1.spice` | Telescopic cascode with an NMOS input quad (15/1 devices, A B B A), a split 20 µA tail and 5/4 PMOS loads, half of them on the first common-mode loop. |
| ota_stage2 | `ip/ota_stage2.spice` | Class-AB common-source output on each side. Both output gates follow vo1 through level-shift capacitors refreshed during p1, and half of each output NMOS follows the second common-mode loop. Miller capacitor 0.8 pF with a 9.6 kΩ res_high_po nulling resistor, which puts the zero in the left half plane below the pole of the 1 pF DAC. |
| cmfb_sc | `ip/cmfb_sc.spice` | Switched-capacitor common-mode feedback, C2 = 150 fF sensing, C1 = 75 fF refreshed against VCM and the reference, with the preset switches. |
| ota | `ip/ota.spice`, `layout/ota.tcl` | Both stages, both common-mode loops and the level-shift and Miller capacitors. Each control node is two ports, a gate side and a sense side, which the top level joins, so the stability bench can break every loop on the OTA itself. It is the drawn core, and every bench simulates its C-only extraction. |
| sc_network | `ip/sc_network.spice`, `layout/sc_network.tcl` | Cs of each side in groups a, b and c (4, 4 and 8 MIM units of 62.5 fF) and Cf of 4 units, each group with its own bootstrapped input and bottom-plate switch, 0.7 µm wide for each 0.25 pF. On the drawn cell, whose wiring shares the 150 fF bootstrap charge, the gate rises about 0.77 VDD above the input, so no gate stands more than 2.05 V above a channel terminal over the 0.45 to 1.35 V range of gain 1. A deselected group is tied to VCM by a TG of 8/8 µm for each 0.25 pF. Top-plate reset by 48/48 µm TGs, wide enough that the top plates keep only a few ppm of the last sample at ss_cold. It is drawn, and every bench simulates its C-only extraction. |
| phase_gen | `ip/phase_gen.spice` | Pin buffers and a non-overlapping generator for p1, p1e, p2 and the CLK-following q1 and q2, with force and preset handling. q1 is gated with each group's enable into q1b and q1c, and the enables' complements drive the ties. |
| sequencer | `rtl/sequencer.sv` | Counts rising CLK edges after PD release and drives force, preset and READY, and registers the group enables from GAIN at each rising CLK edge. Synthesised to sky130_fd_sc_hd and simulated from the kit's cell netlists. |

## Drawn cells

The OTA is drawn by one Magic script, `layout/ota.tcl`, which places the kit's device generators at fixed coordinates and wires them on hand-chosen channel tracks and metal3 trunks. The cell is 146.5 µm wide and 285.8 µm tall, mirror-symmetric about a vertical axis. From the top it holds the PMOS row (loads, cascodes, shorts, clamps, output PMOS), the stage-1 NMOS with the input quad in two rows (A B B A over B A A B, a dummy at each end), the stage-2 NMOS row, one tile for each common-mode loop with its switches and its C1 and C2 pairs, then Cbp, Cbn, Cc and the two nulling resistors. Each output runs between the bias lines vbp2 and vbn2, so both couple equally into their level-shifted gates.

![Drawn OTA core](doc/ota_layout.png)

`signoff run signoff/ota.toml` checks it: zero errors in Magic's full rules and in the kit's KLayout deck, an LVS match, and the coupling rows on its C-only extraction. In `signoff/boundswing.toml` the OTA has its layout key, so every bench, the mismatch rows and the model simulate that extraction. The extraction puts 7.2 fF on each summing node and 0.02 fF of net coupling from the outputs to each (row limit 0.1 fF), 153 to 157 fF on each vo1 and 167 to 176 fF on each output. The last two are far above the first wire budgets of 30 fF and 40 fF, because about 55 fF of vo1 and 60 fF of each output are the shorts' own wiring and the MIM plates' edges. After review the budgets were restated as the extraction's load with a phase-margin line taken with the DAC fully attached (`doc/design_review.rst`), and every row that these nets move is judged on the extraction.

The sampling network is drawn by `layout/sc_network.tcl` in the same way. The cell is 128.2 µm wide and 240.4 µm tall. Its 40 MIM units of 62.5 fF stand in four columns of ten (P N N P) inside a ring of 32 dummy units, each column reading f c a b c c b a c f from the bottom, so groups a, b and c and Cf of each side share the array's centre and the array is mirror-symmetric about the axis. The P and N columns face each other with their bottom-plate strips, so no top plate lies beside a bottom plate of the other side. A metal4 strap runs through each column over both edges of every unit and leaves on metal5 to the vgp and vgn buses above the array, and the bottom plates run on metal2 to buses below it. Both buses are centred on the axis, the risers to the two reset gates are mirrored, and a metal4 VSS shield between the two vgn columns stands in for the dummies that face the vgp columns, so each summing node sees the same load (118 fF) and the same coupling to every phase line. The twelve bootstrapped switches and the four ties sit in three rows under the array and the two top-plate reset gates above it, each P and N pair mirrored about the axis.

![Drawn sampling network](doc/sc_network_layout.png)

`signoff run signoff/sc_network.toml` checks it in the same way, with the switch resistances over 0.45 to 1.35 V on the drawn cell and the net coupling into each summing node on its extraction. Every unit of the array carries the same edge capacitance of about 3.2 fF to its bottom plate and its strap, which keeps the ratios, so the coupling rows count only what Cf carries beyond that share and what the other side's bottom plates add. The summing nodes see about 53 fF of the network besides their own units, most of it the fingers of the 48/48 µm reset gates. In `signoff/boundswing.toml` the sampling network has its layout key too. The model bench, which signoff gives only the OTA, reads the network's extraction from `build/extracted/sc_network.spice`, which `make pex` writes with `signoff extract`.

## Results

Every figure below comes from the sign-off run of `make check` on 2026-12-25, on the circuits, benches and configurations of this release (`signoff run` on the three configurations), the same run that the datasheet's tables name. CI repeats it on every landing. The items of `signoff/pending` remain open. In the whole-stage rows the OTA and the sampling network are the C-only extractions of their layouts and bias_ref, phase_gen and the sequencer are schematics ("extracted"). The block rows of bias_ref and phase_gen are schematics. Model rows are marked as such, and the noise is an estimate. Rows without a gain are at gain 4, the specified stage.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Swing for ±0.2 V in (function, function_typical) | 784 to 816 mV | 799.84 | 799.86 | 799.74 | extracted |
| Settling to 0.1% after a 1.6 Vpp step (settle_time) | ≤ 400 ns | 193.1 | 213.0 | 147.8 | extracted |
| Closed-loop gain error (gain_error) | ≤ 0.5 % | 0.020 | 0.018 | 0.032 | extracted |
| Output common-mode error (output_cm) | ≤ 25 mV | 9.2 | 6.1 | 11.3 | extracted |
| Active supply current (active_current) | ≤ 170 µA | 102.9 | | | extracted |
| Power-down current (sleep_current) | ≤ 2 µA | | | 0.0074 | extracted |
| Wake from PD release (wake_time) | ≤ 10 µs | 7.20 | 7.23 | 7.15 | extracted |
| First hold after READY, common mode (wake_output_cm) | ≤ 25 mV | 7.3 | 4.4 | 8.7 | extracted |
| SFDR at 1.2 Vpp (sfdr) | ≥ 66 dB | 137.9 | 136.1 | 134.3 | model, extracted |
| Model against transistors (model_agreement) | ≤ 1.5 mV | 0.025 | 0.009 | 0.148 | model and extracted |
| Gain error, 30 mismatch samples (gain_error_mismatch) | ≤ 0.5 % | 0.080 worst | | | extracted |
| Output common mode, 30 mismatch samples (output_cm_mismatch) | ≤ 25 mV | 20.8 worst | | | extracted |
| Settling at gains 2 and 1 (settle_time_gain) | ≤ 400 ns | 192.8, 192.5 | 213.2, 213.4 | 147.4, 147.2 | extracted |
| Gain error at gains 2 and 1 (gain_error_gain) | ≤ 0.5 % | 0.016, 0.011 | 0.014, 0.010 | 0.028, 0.022 | extracted |
| Output common mode at gains 2 and 1 (output_cm_gain) | ≤ 25 mV | 9.2, 9.2 | 6.2, 6.3 | 11.1, 11.1 | extracted |
| GAIN from 4 to 1 late in a sample phase, worse of the two holds (gain_change) | ≤ 0.5 % | 0.019 | 0.017 | 0.021 | extracted |
| Gain error at gain 1, 30 mismatch samples (gain_error_mismatch_gain1) | ≤ 0.5 % | 0.142 worst | | | extracted |
| Model against transistors at gains 2 and 1 (model_agreement_gain) | ≤ 1.5 mV | 0.025, 0.025 | 0.010, 0.010 | 0.137, 0.127 | model and extracted |
| OTA open-loop gain at the hold operating point (ota_gain) | ≥ 74 dB | 106.8 | 105.7 | 104.0 | extracted |
| Same, with the outputs near ±0.77 V (ota_gain_swing) | ≥ 74 dB | 106.5 | 105.3 | 103.7 | extracted |
| Differential phase margin (phase_margin) | ≥ 60° | 78.0 | 98.7 | 85.3 | extracted |
| Same, from a 1 mV step in hold (phase_margin_step) | ≥ 60° | 76.3 | 72.3 | 76.3 | extracted |
| First-stage common-mode margin (phase_margin_cm1) | ≥ 45° | 90.3 | 80.6 | 89.6 | extracted |
| Second-stage common-mode margin (phase_margin_cm2) | ≥ 45° | 119.2 | 105.9 | 119.1 | extracted |
| Stability deck operating point against its transient | ≤ 5 mV | 4.11 | 1.53 | 1.64 | extracted |
| Net coupling from the outputs to vgp and vgn, OTA alone (coupling_vgp, coupling_vgn) | ≤ 0.1 fF | 0.024 | 0.024 | 0.024 | extracted OTA alone |
| Capacitance of vgp and vgn, OTA alone (summing_node_load) | ≤ 170 fF | 166.1 | 168.5 | 164.7 | extracted OTA alone |
| Input and bottom-plate switch, group a, 0.45 to 1.35 V (input_switch_range, p2_switch_range) | ≤ 5 kΩ | 2.21, 2.21 | 3.07, 3.09 | 1.78, 1.79 | extracted network alone |
| Net coupling into vgp and vgn outside the MIM units (network_coupling_vgp, network_coupling_vgn) | ≤ 0.1 fF | 0.074, 0.076 | | | extracted network alone |
| Capacitor ratio error at gains 4, 2 and 1 (network_ratio_gain4 and on) | ≤ 0.05 % | 0.016, 0.015, 0.019 | | | extracted network alone |
| Reference current after a slow ramp (startup_ramp) | ≥ 1 µA | 4.95 | 3.43 | 6.97 | schematic |
| Reference start-up from PD release (startup_time, startup_time_plan) | ≤ 5 µs, ≤ 2 µs | 0.57 | 1.36 | 0.37 | schematic |
| Input and bottom-plate switch in the whole configuration (input_switch, p2_switch) | ≤ 5 kΩ | 2.21, 2.21 | 3.07, 3.09 | 1.78, 1.79 | extracted network |
| Largest drain-source, gate and gate-to-channel voltage in the bootstrap (bootstrap_vds, bootstrap_gate, bootstrap_channel) | ≤ 2.05 V | 1.86, 1.86, 1.77 | 1.71, 1.71, 1.64 | 2.01, 2.01, 1.79 | extracted network |
| CLK fall to p2 (hold_delay) | ≤ 15 ns | 7.1 | 9.9 | 5.6 | schematic |
| q1c low to p2 high (gated_nonoverlap) | ≥ 1 ns | 2.84 | 3.87 | 2.34 | schematic |
| DAC holds the previous sample (dac_previous) | −808 to −792 mV | −800.9 | −800.4 | −801.0 | extracted |
| Sequencer bench failures and unknown outputs | 0 | 0, 0 | | | RTL and gate netlist in Icarus |
| Flow violations, setup and hold slack with 5% derate | 0, ≥ 0 ns | 0, 799.1, 0.235 | | | stock flow, slow and fast Liberty |
| Input-referred noise at gain 4 (stretch) | ≤ 150 µV | 151.3, missed | 106.5 | 179.2, missed | model estimate, extracted |
| Input offset at 3σ, 30 samples (stretch) | ≤ 5 mV | 4.00 | | | extracted |

The noise estimate at gains 2 and 1 is 302.7 and 605.3 µV at tt, 213.1 and 426.1 µV at ss_cold and 358.3 and 716.6 µV at ff_hot. No limit applies to it.

`make crossings` runs each block's shortest bench at the crossings of the specification's ranges, and `doc/outside_ci.rst` records its figures. A whole `make check` took 24 minutes on 8 cores, and `.ci/run` on a clean clone 28 minutes alone and 29 minutes with one more simulation beside it.

## Getting started

You need ngspice, Yosys, Icarus Verilog, Magic, netgen, KLayout and the SKY130 PDK under `$PDK_ROOT`, and the project's sign-off tool `signoff` on your PATH. Python packages are installed into `build/venv` by the Makefile. Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make typ` | synthesises the sequencer, runs the settle bench on the whole circuit at tt and prints the result table |
| `make check` | builds everything, runs the unit tests and the sequencer bench, then `signoff run` on `signoff/ota.toml`, `signoff/sc_network.toml` and `signoff/boundswing.toml` |

`make model CORNER=ss_cold` runs the model bench at one corner (tt by default) and gain 4 and prints its figures and fitted parameters (`signoff sim signoff/boundswing.toml model --corner tt --at gain=1` runs it at another gain), and `make datasheet` makes one sign-off run of the rows of the three configurations and draws the datasheet's tables and curves from it. `make corners CORNER=ss_cold` runs every bench at one corner (tt, ss_cold or ff_hot) and `make wake` runs the wake bench at all three. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, outside CI, and `doc/outside_ci.rst` records its figures.

The drawn cells have their own targets, each covering the OTA and the sampling network:

| Command | What it does |
|---|---|
| `make layout` | draws each cell with `layout/CELL.tcl` into `build/layout/CELL.gds` |
| `make lvs` | runs both DRC decks and the LVS match of each drawn cell through `signoff run signoff/CELL.toml --only drc,lvs` |
| `make pex` | writes each C-only extraction to `build/extracted/CELL.spice`, where the model bench reads the sampling network |
| `make picture` | redraws `doc/ota_layout.png` and `doc/sc_network_layout.png` from the GDS |

`signoff` is the project's sign-off. The last line of `signoff run` is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make check` prints at the end.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit for each block, and the top level `boundswing.spice` |
| `rtl/` | the sequencer in SystemVerilog |
| `benches/` | ngspice decks, the bench fixture, the waveform measurements (`measure.py`) and the capacitor figures of the drawn sampling network (`sc_capacitors.py`) |
| `tb/` | the sequencer's self-checking testbench in Icarus |
| `layout/` | the Magic scripts that draw the OTA core and the sampling network from the kit's device generators, and their shared drawing procedures (`draw.tcl`) |
| `model/` | the stage model, its bench and the distortion record |
| `scripts/` | the sequencer's synthesis, its conversion to SPICE, the pictures of the drawn cells and the datasheet's tables and curves |
| `signoff/` | the sign-off configurations of the whole stage and of the two drawn cells, the copy of the locked limits and the open items |
| `tests/` | unit tests of the measurements, planted faults under `tests/faults/` |
| `doc/` | the datasheet with its curves, the design review, the design failures and the runs outside CI |
