# boundswing

boundswing is the front end of the SAR converter in a wearable ECG and PPG chip on SKY130. It is a power-gated, fully differential switched-capacitor stage with a gain of four that drives the SAR's capacitor DAC. It samples at 500 kHz from one 1.62 to 1.98 V supply, settles to 0.1% in 400 ns, and sleeps below 2 µA between bursts.

Each sample period has two phases. While CLK is high the input is sampled on Cs, the OTA inputs are held at VCM and each OTA stage has its outputs shorted together. While CLK is low the bottom plates of Cs go to VCM, Cf closes the loop, and the output settles to OUTP − OUTN = 4 (INP − INN). Common-mode feedback around each of the two OTA stages is switched-capacitor, so it draws no static current.

```
          INP,INN        VCM            CLK     PD
             |            |              |       |
        +----v------------v----+   +-----v-------v-----+   +-----------+
        | sc_network           |<--| phase_gen         |<->| sequencer |--> READY
        | Cs 4x0.25p, Cf 0.25p |   | pin buffers,      |   | (RTL on   |
        | bootstrapped switches|   | non-overlap p1/p2 |   |  kit cells)|
        +----+------------^----+   +---------+---------+   +-----------+
     vgp,vgn |            | OUTP,OUTN        | phases, preset, pd
        +----v------------+--------------------------------------+
        | ota                                                     |
        | ota_stage1 (telescopic) -> ota_stage2 (class AB, Miller)|
        | cmfb_sc on each stage's outputs                         |
        +----^----------------------------------------------------+
             | bias lines
        +----+-----------------------+
        | bias_ref (beta multiplier, |
        | start-up, replicas, PD)    |
        +----------------------------+
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one domain for analog and logic |
| INP, INN | input | differential input, common mode VCM ± 50 mV, ±0.2 V differential for full scale |
| VCM | input | 0.9 V common-mode reference, which only charges capacitors |
| CLK | input | 500 kHz master clock, high for reset and sample, low for hold; hold it low while PD is asserted |
| PD | input | power-down, active high; it must be asserted while VDD ramps, because the sequencer's flip-flops power up at random |
| READY | output | high once the forced reset after PD release has ended |
| OUTP, OUTN | output | differential output, common mode 0.9 V, into 1 pF per side behind the SAR's switch; sample it from 20 ns after CLK falls to 10 ns before CLK rises |

After PD is released the sequencer holds the reset phase for two full sample periods and raises READY with the third rising CLK edge. During the last forced period it raises preset, which places every common-mode sense capacitor at its final charge.

## Results

RESULTS_TABLE

## Getting started

You need ngspice, Yosys, Icarus Verilog and the SKY130 PDK under `$PDK_ROOT`, and the project's sign-off tool `signoff` on your PATH. Python packages are installed into `build/venv` by the Makefile. Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make typ` | synthesises the sequencer, runs the settle bench on the whole circuit at tt and prints the result table |
| `make check` | builds everything, runs the unit tests and the sequencer bench, then `signoff run signoff/boundswing.toml` |

`make corners CORNER=ss_cold` runs every bench at one corner (tt, ss_cold or ff_hot) and `make wake` runs the wake bench at all three.

`signoff` is the project's sign-off. The last line of `signoff run` is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make check` prints at the end.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit for each block, and the top level `boundswing.spice` |
| `rtl/` | the sequencer in SystemVerilog |
| `benches/` | ngspice decks, the bench fixture and the waveform measurements (`measure.py`) |
| `tb/` | the sequencer's self-checking testbench in Icarus |
| `scripts/` | the sequencer's synthesis, its conversion to SPICE and the split OTA for the stability bench |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the open items |
| `tests/` | unit tests of the measurements, planted faults under `tests/faults/` |
| `doc/` | the design review and the design failures |
