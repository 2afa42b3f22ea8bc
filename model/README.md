# Stage model

The model predicts the differential output that the SAR samples at the end of each hold. It keeps the charge on each summing node through the hold,

Cf·(vout − e) − Cs·vin = (Cs + Cf + Cin)·vg(vout),

where vg(vout) is the OTA input (vgp − vgn) that holds a settled output vout and e is what the reset phase leaves of the last sample. A polynomial fit of vg(vout) gives the finite open-loop gain and its compression over the swing. When the reset phase is too slow to clear the summing nodes and the outputs before the top plates open, the held output carries a small part of the previous one, so e is taken in proportion to the previous held output, fitted on the block run. A held error that follows the present input is a gain error, which only the capacitors and the open-loop gain may explain, so it is left to show in the agreement with the transistors. The output reaches the settled value as two poles (natural frequency, damping) with its slope limited to a slew rate, starting when p2 closes. When the SAR switch closes, 22 ns after CLK falls, the DAC pulls the output part of the way toward the previous sample, so the model keeps that sample between holds. The output common mode is a quadratic fit of the held common mode against the differential output.

The input-referred noise adds two parts in power:

| Part | Source |
|---|---|
| sampled kT/C | 2kT(Cs + Cf + Cin)/Cs², both sides, when the top plates open |
| OTA and switches in hold | `.noise` on the DAC (v(dacp,dacn)) from 100 Hz to 10 GHz, divided by Cs/Cf |

ngspice has no periodic noise analysis, so `noise_uv` is an estimate. The hold part is taken at the DAC because that is the node the SAR samples, so it includes the DAC switch's own kT/C on 1 pF (about 23 µV input-referred).

## Running the bench

The bench runs at one corner through signoff:

```
make netlists
signoff sim signoff/boundswing.toml model --corner tt
```

It prints its progress on stderr and three figures on stdout. It exits with 1 and prints no figure when a simulation fails, a value is missing or a fit fails.

| Figure | Meaning |
|---|---|
| agreement_mv | largest difference of the held differential output, model against the whole circuit, over four holds (+0.2, −0.15, +0.075 and −0.2 V in) |
| sfdr_db | SFDR of 4096 coherent samples of a 1.2 Vpp differential output (0.15 V input amplitude, 383 cycles) through the model |
| noise_uv | input-referred rms noise, an estimate |

The OTA in these runs is the C-only extraction of its drawn core, the other blocks are schematics. The bench adds the extracted wire capacitors on the summing nodes to Cf and Cin, so a coupling from an output to a summing node moves the model as it moves the transistors.

## What the bench simulates

signoff writes only the bench's own cell (ota) into `$SIGNOFF_NETLIST`. The bench takes every other cell under `ip/boundswing.spice` from the project's files, leaving out what signoff gives, and includes both after `$SIGNOFF_HEADER`. Each deck is written to `$SIGNOFF_DIR` and runs in its own ngspice process.

| Deck | Circuit | Gives |
|---|---|---|
| hold.sp | the top level without its sequencer, force and preset from sources as after a wake, the fixture's DAC load | six holds (5 mV, +0.2, −0.2, +0.1, −0.1 and 0 V in) for the settling, memory and common-mode fits, and every capacitor-held node for the ties |
| sweep.sp | bias_ref and ota, phase lines at their hold levels | the servo DC sweep of vg(vout) from −0.9 to +0.9 V, Cin from the input pair's gate capacitance, and Cs and Cf from one MIM unit at the corner |
| noise.sp | as hold.sp, held in hold | the output noise for the estimate |
| whole.sp | `ip/boundswing.spice` in `benches/fixture.spice` | the held outputs that the model must match |

At DC the capacitor-held nodes of the hold state have no defined level, so the static decks tie them to their values from hold.sp. The summing nodes come from a servo that sets the differential output to the swept target. The level-shifted gates follow vo1 by the capacitive divider measured in hold.sp, and each common-mode control node follows its stage's output common mode, which closes both loops at DC. The ties are 1 GH inductors, so they open above a few hertz and the noise run sees the hold's own capacitors.

The ties name the OTA's internal nodes gpp, gpn, gnp, gnn, vo1p and vo1n, which the drawn core labels on metal, the top-level control nodes vctl1 and vctl2, where boundswing.spice joins the OTA's gate-side and sense-side ports, and the bootstrapped gates xhp.g and xhn.g of the sampling network. If one of them is renamed, or is not labelled in the layout, the bench stops before its first simulation and prints no figure.

A run takes about 2.5 minutes at tt on one core, most of it in the two transients.

## Tests

```
python3 -m pytest -q tests/test_model.py
```

The tests check the model against known answers (exactly 4× with an ideal OTA, the loop-gain error, a critically damped residue, a slew ramp, the DAC's pull, the kT/C value), the fits against synthetic data, the SFDR against known cubic and second-order distortion, and that a missing or garbled simulator output fails.
