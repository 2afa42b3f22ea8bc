# Stage model

The model predicts the differential output that the SAR samples at the end of each hold. It keeps the charge on each summing node through the hold,

Cf·(vout − e) − Cs·vin = (Cs + Cidle + Cf + Cin)·vg(vout),

where Cs is the sampling capacitance of the groups that the gain selects, Cidle that of the groups it leaves out, vg(vout) is the OTA input (vgp − vgn) that holds a settled output vout and e is what the reset phase leaves of the last sample. A polynomial fit of vg(vout) gives the finite open-loop gain and its compression over the swing. When the reset phase is too slow to clear the summing nodes and the outputs before the top plates open, the held output carries a small part of the previous one, so e is taken in proportion to the previous held output, fitted on the block run once the DAC term below is taken out. A held error that follows the present input is a gain error, which only the capacitors and the open-loop gain may explain, so it is left to show in the agreement with the transistors. The output reaches the settled value as two poles (natural frequency, damping) with its slope limited to a slew rate, starting when p2 closes. When the SAR switch closes, 22 ns after CLK falls, the DAC pulls the output part of the way toward its previous value, so the model keeps that value between holds. The output common mode is a quadratic fit of the held common mode against the differential output.

## Gain select

Each side's Cs is three groups of MIM units, each group on its own bottom plate: a (bap on the P side, ban on the N side), b (bbp, bbn) and c (bcp, bcn). The bench finds the units on vgp, groups them by the net of their other plate, and stops when a group is missing or a unit sits on any other net. The gain selects the groups as the sequencer does from GAIN1 and GAIN0.

| Gain | GAIN1 GAIN0 | Sampling groups | Full-scale input |
|---|---|---|---|
| 4 | 00 | a b c | ±0.2 V |
| 2 | 01 | a b | ±0.4 V |
| 1 | 10, 11 | a | ±0.8 V |

A group that the gain leaves out keeps its bottom plate at VCM in both phases, so it carries no signal charge but stays on the summing node as Cidle. The feedback factor, the loop-gain error and the settling are then the same at every gain, and only Cs/Cf changes.

The bench runs at the gain in `SIGNOFF_GAIN`, which signoff sets from a row's `at = {gain = [...]}` or from `--at gain=N`, and at gain 4 when it is not set. Any other value than 1, 2 or 4 stops the bench. Every run holds the same differential outputs, so its inputs are the gain-4 inputs times 4/gain. The fixture's gain parameter comes after signoff's header and ngspice keeps the last value of a parameter, so the bench writes the gain into its copy of the fixture. In the block decks, sources drive the group enables from that parameter in place of the sequencer, and the whole-circuit run drives the GAIN pins through the fixture.

## DAC behind its switch

The held output also carries the current that the DAC still draws at the end of the hold. Each side's DAC charges through the SAR switch,

C_dac·dv_dac/dt = G(v_out, v_dac)·(v_out − v_dac),

from the switch closing to the end of the hold, with v_out on the settling waveform and its common mode. Near mid-rail at ss_cold both devices of the switch are in weak inversion. The benches' switch still measures about 50 kΩ there, so the DAC settles within the hold and the term is small, but a weaker switch (a 1/2 µm TG measured 800 kΩ) leaves the DAC still moving when the hold ends. Its current j is drawn from the closed-loop output of the stage in hold. The loop gain falls with frequency, so that output is inductive (R + sL) up to where the loop has no gain left and the output stage's own resistance Rs takes over,

Z(s) = (R + sL) ∥ Rs,

and the held differential output is off by Δv_out = −Z(s)·j, with j the differential current into the DAC. For a current that decays over a few hundred nanoseconds this is close to −(R·j + L·dj/dt). The model integrates it as Δv_out = −Rs·j + w, where L·dw/dt + (R + Rs)·w = Rs²·j, and takes it at the end of the hold. The DAC then keeps its voltage into the next hold, so the error follows the signal's history. G is not a smooth function of the signal, so with a weak switch at ss_cold the term puts a spur on every odd harmonic. With the benches' switch the DAC settles within a few hundred nanoseconds at ss_cold and within a few nanoseconds at tt and ff_hot, so the term all but vanishes.

G is the switch's DC conductance, swept over the mean and the difference of its two terminals and interpolated in its logarithm. R, L and Rs are fitted to an AC run of the hold state with the switch open, from 10 kHz to 3.2 MHz, and every point must lie within 5% of the fitted Z. C_dac is the fixture's MIM capacitor, measured at the corner like the units of Cs and Cf.

The input-referred noise adds two parts in power:

| Part | Source |
|---|---|
| sampled kT/C | 2kT(Cs + Cidle + Cf + Cin)/Cs², both sides, when the top plates open |
| OTA and switches in hold | `.noise` on the DAC (v(dacp,dacn)) from 100 Hz to 10 GHz, divided by Cs/Cf |

ngspice has no periodic noise analysis, so `noise_uv` is an estimate. The hold part is taken at the DAC because that is the node the SAR samples, so it includes the DAC switch's own kT/C on 1 pF (about 23 µV input-referred at gain 4).

The summing node keeps its capacitance at every gain, so the output noise in hold does not change with the gain, and both parts referred to the input scale with 1/Cs. The bench also gives the estimate at each of the three gains from the same run. Each halving of the gain doubles it (at 27 °C the kT/C part alone is about 108, 215 and 430 µV at gains 4, 2 and 1).

## Running the bench

The bench runs at one corner through signoff. From the project's root,

```
make model CORNER=ss_cold
```

runs it at ss_cold (tt when CORNER is not given) into `build/model/CORNER`, prints the rows that it feeds, and then prints its figures, the two noise parts and every fitted parameter from its `model.json` (`model/summary.py`). Without make, build the netlists with `make netlists`, put `build/venv/bin` on PATH and run

```
signoff sim signoff/boundswing.toml model --corner tt
signoff sim signoff/boundswing.toml model --corner tt --at gain=1
```

It prints its progress and every fitted parameter on stderr and six figures on stdout. It exits with 1 and prints no figure when a simulation fails, a value is missing or a fit fails.

| Figure | Meaning |
|---|---|
| agreement_mv | largest difference of the held differential output, model against the whole circuit, over four holds (+0.8, −0.6, +0.3 and −0.8 V out, so +0.2, −0.15, +0.075 and −0.2 V in at gain 4) |
| sfdr_db | SFDR of 4096 coherent samples of a 1.2 Vpp differential output (input amplitude 0.6 V/gain, 383 cycles) through the model |
| noise_uv | input-referred rms noise at the run's gain, an estimate |
| noise_gain1_uv, noise_gain2_uv, noise_gain4_uv | the same estimate at gains 1, 2 and 4 |

The sine is solved as a periodic record, so its first hold follows its last one and the spectrum has no start.

The bench also writes `model.json` into `$SIGNOFF_DIR`. It holds the corner, the gain, the six figures, every fitted parameter with its unit (the capacitance of each group among them), the two noise parts (input-referred µV), the reset memory (V/V of the previous held output) and the 4096 held outputs of the sine, for plots.

The OTA and the sampling network in these runs are the C-only extractions of their layouts, the other blocks are schematics. The bench adds every plain capacitor on the summing nodes in ota, sc_network and the top level: a drawn cell gives its extracted wires, a schematic its wire estimates. A coupling from an output to a summing node moves Cf, and one from a group's bottom plate moves that group, as they move the transistors. The rest adds to Cin.

## What the bench simulates

signoff writes only the bench's own cell (ota) into `$SIGNOFF_NETLIST`. The other drawn cells, those with a layout key in `signoff/boundswing.toml`, come from the extractions that `make pex` writes with `signoff extract` into `build/extracted/`, and the bench stops when one is missing or older than its layout or its schematic. Every other cell under `ip/boundswing.spice` comes from the project's files. The bench includes all of them after `$SIGNOFF_HEADER`. Each deck is written to `$SIGNOFF_DIR` and runs in its own ngspice process.

| Deck | Circuit | Gives |
|---|---|---|
| hold.sp | the top level without its sequencer, force, preset and the group enables from sources as after a wake, the fixture's DAC load | six holds (20 mV, +0.8, −0.8, +0.4, −0.4 and 0 V out) for the settling, memory and common-mode fits, and every capacitor-held node for the ties |
| sweep.sp | bias_ref and ota, phase lines at their hold levels | the servo DC sweep of vg(vout) from −0.9 to +0.9 V, Cin from the input pair's gate capacitance, and Cs and Cf from one MIM unit at the corner |
| noise.sp | as hold.sp, held in hold | the output noise for the estimate |
| impedance.sp | as noise.sp, SAR switch open | the closed-loop output impedance for R, L and Rs |
| switch.sp | the fixture's SAR switch alone, closed | its DC current for G |
| whole.sp | `ip/boundswing.spice` in `benches/fixture.spice` at the run's gain | the held outputs that the model must match |

At DC the capacitor-held nodes of the hold state have no defined level, so the static decks tie them to their values from hold.sp. The summing nodes come from a servo that sets the differential output to the swept target. The level-shifted gates follow vo1 by the capacitive divider measured in hold.sp, and each common-mode control node follows its stage's output common mode, which closes both loops at DC. The ties are 1 GH inductors, so they open above a few hertz and the noise run sees the hold's own capacitors.

The ties name the OTA's internal nodes gpp, gpn, gnp, gnn, vo1p and vo1n, which the drawn core labels on metal, the top-level control nodes vctl1 and vctl2, where boundswing.spice joins the OTA's gate-side and sense-side ports, and the bootstrapped gates of the six p2 switches of the sampling network, which close in hold at every gain. The schematic names them xhda_p.g to xhdc_n.g and the flat extraction xhda_p_g to xhdc_n_g, and the bench takes the names that the network in the run has. The enable sources drive the top-level nets enable_b and enable_c. If one of these nets is renamed, or is not labelled in the layout, the bench stops before its first simulation and prints no figure.

A run takes 6.3 to 7.0 minutes at tt on one core (`signoff sim signoff/boundswing.toml model --corner tt -j 1` at gains 4, 2 and 1, with the OTA and the sampling network extracted), most of it in the two transients. Each ngspice run of the model is stopped after 20 minutes (the DC sweeps after 2), and a stopped run fails the bench; signoff stops the whole bench run at 30 minutes.

## Distortion record

The record checks the model's spectrum against the transistors. It runs the whole circuit on a coherent sine of 64 holds (7 cycles, 1.2 Vpp differential out, at the gain in `SIGNOFF_GAIN` as the model bench does) and the model on the same levels. Twelve leading holds carry the record's last twelve levels and are not counted, because the output common mode settles for about ten holds after the wake and the switch's conductance near mid-rail follows it. Seven cycles put harmonics 2 to 5 in bins 14, 21, 28 and 29. It is too long for CI, so it is a bench of `benches/crossings.toml`:

```
signoff sim benches/crossings.toml record --corner ss_cold
```

| Figure | Meaning |
|---|---|
| hd3_db, sfdr_db | third harmonic and SFDR of the 64 held outputs on transistors |
| floor_db | largest bin that is neither the fundamental nor harmonics 2 to 5 |
| model_hd3_db, model_sfdr_db | the same through the model |

A harmonic is resolved only where it stands well above floor_db. The record runs at reltol = 1e-4, because at the default tolerance its numerical floor lies near −107 to −113 dB. A record takes 35 to 50 minutes on one core and writes the inputs and both held outputs to `record.txt`.

The records of this release (one `signoff sim benches/crossings.toml record --corner tt,ss_cold,ff_hot -j 3` run at gain 4, OTA and sampling network extracted, 16/32 µm SAR switch, 48/48 µm top-plate reset TGs). The record at ss_cold failed in that run because ngspice wrote two points at one time, which the reader then refused. The readers now keep the last of such rows, and the ss_cold row comes from the record run alone after that change.

| Corner | hd3_db | sfdr_db | floor_db | model_hd3_db | model_sfdr_db |
|---|---|---|---|---|---|
| tt | −116.9 | 113.0 | −113.0 | −137.8 | 137.8 |
| ss_cold | −111.0 | 111.0 | −113.0 | −136.1 | 136.1 |
| ff_hot | −118.0 | 113.0 | −113.0 | −134.3 | 134.3 |

The floor is numerical and adds to every bin, so a harmonic counts as resolved only 10 dB or more above it. None is resolved here: the records show an SFDR above about 111 dB at every corner, and the model agrees with that bound. With the first 16/16 µm top-plate TGs the record at ss_cold showed a third harmonic of −105.1 dB, 7.5 dB above its floor, that the model did not carry. With the benches' first 1/2 µm SAR switch, at the default tolerance, the DAC term put the model's third harmonic there at −97.9 dB against −101.9 dB on transistors. The runs outside CI (Distortion record) give both searches.

## Tests

```
python3 -m pytest -q tests/test_model.py
```

The tests check the model against known answers (exactly 4×, 2× and 1× with an ideal OTA, the same loop-gain error at every gain, a critically damped residue, a slew ramp, the DAC's pull, the error left by a DAC behind a weak switch, the kT/C value at each gain), the fits against synthetic data (including the switch table and the output impedance), the grouping of the sampling units by bottom plate, the SFDR and harmonics against known distortion, and that a missing or garbled simulator output, a missing group or a garbled gain fails.
