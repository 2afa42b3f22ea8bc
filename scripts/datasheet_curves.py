#!/usr/bin/env python3
# Typical curves of the datasheet

import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import measure  # noqa: E402
from model import decks, figures  # noqa: E402

GENERATOR = "scripts/datasheet_curves.py"
CONFIG = "signoff/boundswing.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ff_hot": "#d62728"}

# SAR switch of benches/fixture.spice, from the dac_on and dac_off sources, edge middles
SAR_CLOSE = decks.DAC_CLOSE
SAR_OPEN = decks.DAC_OPEN

# Limits and windows of the measurements
SETTLE_TOLERANCE = 1e-3
SETTLE_LIMIT = 400e-9
HOLD_END = 12e-9
NOISE_LIMIT_UV = 150

SIZE = (6, 3.5)
DPI = 100
LARGEST_PNG = 200_000
plt.rcParams.update({"font.size": 7, "axes.titlesize": 8, "axes.labelsize": 7, "legend.fontsize": 6,
                     "lines.linewidth": 0.8})


class CurveError(Exception):
    pass


def report(text):
    print(f"datasheet: {text}", flush=True)


# Find the runs

def run_kind(runs):
    """How the runs under RUNS were made: one sign-off run, or bench runs with --out RUNS/BENCH_CORNER."""
    if (Path(runs) / "report.json").is_file():
        return f"signoff run {CONFIG}"
    return f"signoff sim {CONFIG}"


def run_folder(runs, bench, corner):
    """Folder of one bench at one corner, in a sign-off run or in a bench run of its own."""
    runs = Path(runs)
    if (runs / "report.json").is_file():
        folder = runs / "spec" / bench / corner
    else:
        folder = runs / f"{bench}_{corner}" / "spec" / bench / corner
    if not folder.is_dir():
        raise CurveError(f"{folder}: no run folder of {bench} at {corner}")
    return folder


def run_file(folder, name):
    path = folder / name
    if not path.is_file():
        raise CurveError(f"{path}: missing")
    return path


def conditions(folder):
    """Supply, temperature and OTA view of a run, read from the files that signoff wrote for it."""
    deck = folder / "run.sp"
    if not deck.is_file():
        deck = folder / "header.spice"
    text = run_file(folder, deck.name).read_text()
    supply = re.search(r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE | re.IGNORECASE)
    temperature = re.search(r"^\.temp\s+([-+0-9.eE]+)", text, re.MULTILINE | re.IGNORECASE)
    if not supply or not temperature:
        raise CurveError(f"{deck}: no .param vdd or .temp line")

    # Name the OTA view that signoff put into the run
    cells = run_file(folder, "cells.spice").read_text()
    if re.search(r"^\* ota, extracted", cells, re.MULTILINE):
        view = "C-only extraction of its drawn core"
    elif re.search(r"^\.subckt\s+ota\s", cells, re.MULTILINE | re.IGNORECASE):
        view = "schematic"
    else:
        raise CurveError(f"{folder / 'cells.spice'}: no ota cell")
    return {"vdd": float(supply.group(1)), "temp": float(temperature.group(1)), "view": view}


def label(corner, found):
    return f"{corner} ({found['vdd']:.2f} V, {found['temp']:g} °C)"


def read_waves(path, needed):
    try:
        return measure.read_waveforms(path, needed)
    except measure.MeasureError as error:
        raise CurveError(str(error)) from None


def bench_waves(runs, bench, corner, name):
    """Conditions, path and waveforms of one bench's data file at one corner."""
    folder = run_folder(runs, bench, corner)
    found = conditions(folder)
    path = run_file(folder, name)
    report(f"{bench} at {corner}: {path}")
    return found, path, read_waves(path, measure.NEEDED[bench])


# Write a picture

RUN = {"kind": f"signoff sim {CONFIG}"}


def source_line(bench, corners, views):
    """Generator and run of a picture, for its footer and its PNG text."""
    view = " and ".join(sorted(set(views)))
    return (f"Drawn by {GENERATOR} from {RUN['kind']}, bench {bench} at {', '.join(corners)}\n"
            f"OTA: {view}")


def save(figure, path, title, bench, corners, views):
    source = source_line(bench, corners, views)
    figure.text(0.01, 0.01, source, fontsize=5.5, color="0.4", ha="left", va="bottom", linespacing=1.3)
    metadata = {"Title": title, "Software": GENERATOR, "Source": source,
                "Description": f"{title}. {source.replace(chr(10), '. ')}"}
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata=metadata)
    plt.close(figure)
    size = path.stat().st_size
    if size > LARGEST_PNG:
        raise CurveError(f"{path}: {size} bytes, over {LARGEST_PNG}")
    report(f"wrote {path} ({size / 1000:.0f} kB)")


# Draw the settling of the full-scale step

def step_hold(waves, vdd):
    """The hold that the settle figure measures: the last +0.2 V sample after a -0.2 V one."""
    time = waves["time"]
    vin = waves["v(inp)"] - waves["v(inn)"]
    phases = measure.holds_after_ready(waves, vdd, 2)
    signs = [np.sign(measure.value_at(time, vin, fall)) for fall, _ in phases]
    steps = [index for index in range(1, len(phases)) if signs[index] > 0 > signs[index - 1]]
    if not steps:
        raise measure.MeasureError("no +step hold after a -step hold")
    return phases[steps[-1]]


def settling(runs, doc):
    figure, (upper, lower) = plt.subplots(1, 2, figsize=SIZE)
    views = []
    for corner in CORNERS:
        found, path, waves = bench_waves(runs, "settle", corner, "settle.dat")
        views.append(found["view"])
        try:
            fall, rise = step_hold(waves, found["vdd"])
            settle_ns = measure.settle_figures(waves, found["vdd"])["settle_ns"]
            final = measure.value_at(waves["time"], waves["v(outp)"] - waves["v(outn)"], rise - HOLD_END)
        except measure.MeasureError as error:
            raise CurveError(f"{path}: {error}") from None

        # Plot the output around the hold and its error from the end-of-hold value
        time = waves["time"]
        vdiff = waves["v(outp)"] - waves["v(outn)"]
        shown = (time > fall - 100e-9) & (time < rise)
        color = COLORS[corner]
        upper.plot((time[shown] - fall) * 1e9, vdiff[shown], color=color, label=label(corner, found))
        if corner == "tt":
            dac = waves["v(dacp)"] - waves["v(dacn)"]
            upper.plot((time[shown] - fall) * 1e9, dac[shown], color="0.5", ls="--", lw=0.6,
                       label="DAC at tt")
        inside = (time > fall) & (time < rise - HOLD_END)
        error = np.maximum(np.abs(vdiff[inside] - final) / abs(final), 1e-6)
        lower.semilogy((time[inside] - fall) * 1e9, error * 100, color=color,
                       label=f"{corner}: 0.1% at {settle_ns:.0f} ns")
        lower.plot(settle_ns, SETTLE_TOLERANCE * 100, "o", color=color, ms=3)
        report(f"settling: {corner} settles to 0.1% in {settle_ns:.1f} ns, final {final:+.4f} V")

    upper.axvline(SAR_CLOSE * 1e9, color="0.5", lw=0.6, ls=":")
    upper.set_xlabel("time from CLK fall (ns)")
    upper.set_ylabel("OUTP − OUTN (V)")
    upper.set_title("+0.8 V hold after a −0.8 V sample")
    upper.legend(loc="lower right")
    lower.axhline(SETTLE_TOLERANCE * 100, color="k", lw=0.6, ls="--")
    lower.axvline(SETTLE_LIMIT * 1e9, color="k", lw=0.6, ls="--")
    lower.text(SETTLE_LIMIT * 1e9, 1.5e-4, " 400 ns", va="bottom")
    lower.text(990, SETTLE_TOLERANCE * 100 * 1.2, "0.1%", ha="right")
    lower.set_ylim(1e-4, 300)
    lower.set_xlim(0, 1000)
    lower.set_xlabel("time from CLK fall (ns)")
    lower.set_ylabel("error from final value (%)")
    lower.set_title("Error from the end-of-hold value")
    lower.legend(loc="upper right")
    for axes in (upper, lower):
        axes.grid(alpha=0.3, lw=0.5)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, Path(doc) / "settling.png", "Settling of the full-scale step", "settle", CORNERS, views)


# Draw the wake from power-down

def wake(runs, doc):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                          gridspec_kw={"height_ratios": (2, 1)})
    views = []
    for corner in CORNERS:
        found, path, waves = bench_waves(runs, "wake", corner, "wake_low.dat")
        views.append(found["view"])
        time = waves["time"]
        vdd = found["vdd"]
        try:
            released = measure.crossings(time, waves["v(pd)"], vdd / 2, rising=False)[0]
            ready = measure.crossings(time, waves["v(ready)"], vdd / 2, rising=True)[0]
            first_edge = measure.crossings(time, waves["v(clk)"], vdd / 2, rising=True)[0] - released
            wake_us = measure.wake_figures(waves, vdd)["wake_us"]
        except IndexError:
            raise CurveError(f"{path}: PD, READY or CLK has no edge") from None
        except measure.MeasureError as error:
            raise CurveError(f"{path}: {error}") from None

        # Plot the outputs from PD release
        color = COLORS[corner]
        since = (time - released) * 1e6
        vdiff = waves["v(outp)"] - waves["v(outn)"]
        upper.plot(since, vdiff, color=color, label=f"{label(corner, found)}: settled {wake_us:.2f} µs")
        lower.plot(since, (waves["v(outp)"] + waves["v(outn)"]) / 2, color=color)
        for axes in (upper, lower):
            axes.axvline((ready - released) * 1e6, color=color, lw=0.6, ls="--")
        upper.plot(wake_us, np.interp(wake_us, since, vdiff), "o", color=color, ms=3)
        report(f"wake: {corner} READY at {(ready - released) * 1e6:.2f} µs, "
               f"settled at {wake_us:.2f} µs from PD release")

    upper.text(0.01, 0.95, "dashed: READY rises", transform=upper.transAxes, va="top")
    upper.set_ylabel("OUTP − OUTN (V)")
    upper.set_title(f"Wake from PD release, outputs from 0 V, first CLK edge after {first_edge * 1e9:.0f} ns")
    upper.legend(loc="lower right")
    lower.set_ylabel("output CM (V)")
    lower.set_xlabel("time from PD release (µs)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3, lw=0.5)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, Path(doc) / "wake.png", "Wake from power-down", "wake (wake_low.dat)", CORNERS, views)


# Draw the loop gain in hold

def unity_crossing(frequency, gain):
    """Unity-gain frequency and phase margin of a loop gain at its first fall through unity."""
    magnitude = np.abs(gain)
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if magnitude[0] <= 1 or len(falls) == 0:
        raise measure.MeasureError("loop gain does not fall through unity")
    index = falls[0]
    m0, m1 = np.log(magnitude[index]), np.log(magnitude[index + 1])
    fraction = m0 / (m0 - m1)
    f0, f1 = np.log(frequency[index]), np.log(frequency[index + 1])
    return float(np.exp(f0 + fraction * (f1 - f0))), measure.phase_margin(frequency, gain)


def read_loop_gain(path):
    try:
        frequency, gains = measure.read_loop_gains(path, ["t_dm", "t_cm1", "t_cm2"])
        return frequency, gains["t_dm"], unity_crossing(frequency, gains["t_dm"])
    except measure.MeasureError as error:
        raise CurveError(str(error) if str(path) in str(error) else f"{path}: {error}") from None


def loop_gain(runs, doc):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    views = []
    for corner in CORNERS:
        folder = run_folder(runs, "stability", corner)
        found = conditions(folder)
        views.append(found["view"])
        path = run_file(folder, "stability.dat")
        report(f"loop gain: {path}")
        frequency, gain, (unity, margin) = read_loop_gain(path)

        # Plot magnitude and unwrapped phase
        color = COLORS[corner]
        phase = np.degrees(np.unwrap(np.angle(gain)))
        phase -= 360 * np.round(phase[0] / 360)
        upper.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=color, lw=1,
                       label=f"{label(corner, found)}: {unity / 1e6:.1f} MHz, PM {margin:.1f}°")
        lower.semilogx(frequency, phase, color=color, lw=1)
        upper.plot(unity, 0, "o", color=color, ms=3)
        lower.plot(unity, margin - 180, "o", color=color, ms=3)
        lower.vlines(unity, -180, margin - 180, color=color, lw=0.6)
        report(f"loop gain: {corner} unity gain at {unity / 1e6:.2f} MHz, phase margin {margin:.1f}°")

    upper.axhline(0, color="k", lw=0.5)
    upper.set_ylabel("|T| (dB)")
    upper.set_title("Differential loop gain in hold")
    upper.legend(loc="lower left")
    lower.axhline(-180, color="k", lw=0.5, ls="--")
    lower.set_ylabel("phase (°)")
    lower.set_xlabel("frequency (Hz)")
    lower.set_ylim(-270, 45)
    lower.set_yticks([-270, -180, -90, 0])
    for axes in (upper, lower):
        axes.grid(alpha=0.3, lw=0.5, which="both")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, Path(doc) / "loop_gain.png", "Differential loop gain", "stability", CORNERS, views)


# Draw the timing of a wake

def timing(runs, doc, corner="tt"):
    found, path, waves = bench_waves(runs, "wake", corner, "wake_low.dat")
    time = waves["time"]
    vdd = found["vdd"]
    try:
        released = measure.crossings(time, waves["v(pd)"], vdd / 2, rising=False)[0]
        ready = measure.crossings(time, waves["v(ready)"], vdd / 2, rising=True)[0]
        phases = measure.holds(time, waves["v(clk)"], vdd / 2)
    except IndexError:
        raise CurveError(f"{path}: PD or READY has no edge") from None
    if not phases:
        raise CurveError(f"{path}: no complete hold")

    figure, (logic, outputs) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                            gridspec_kw={"height_ratios": (3, 2)})
    micro = time * 1e6

    # Stack the logic lines, each scaled to one unit
    names = [("CLK", "v(clk)"), ("PD", "v(pd)"), ("READY", "v(ready)")]
    for row, (name, vector) in enumerate(names):
        offset = 1.5 * (len(names) - 1 - row)
        logic.plot(micro, offset + waves[vector] / vdd, color="k")
        logic.text(-0.1, offset + 0.5, name, ha="right", va="center")
    logic.set_yticks([])
    logic.set_ylim(-0.3, 1.5 * len(names) + 0.3)

    # Shade the forced reset and the SAR windows of the holds after READY
    windows = [(fall + SAR_CLOSE, rise - SAR_OPEN) for fall, rise in phases if fall > ready]
    if not windows:
        raise CurveError(f"{path}: no complete hold after READY")
    for axes in (logic, outputs):
        axes.axvspan(released * 1e6, ready * 1e6, color="#ffbf00", alpha=0.2, lw=0)
        for start, end in windows:
            axes.axvspan(start * 1e6, end * 1e6, color="#1f77b4", alpha=0.15, lw=0)
    top = 1.5 * len(names) + 0.25
    logic.text((released + ready) / 2 * 1e6, top, "forced reset", ha="center", va="top")
    logic.text((windows[0][0] + windows[0][1]) / 2 * 1e6, top, "SAR samples", ha="center", va="top")

    # Plot the outputs below
    outputs.plot(micro, waves["v(outp)"], label="OUTP")
    outputs.plot(micro, waves["v(outn)"], label="OUTN")
    outputs.set_ylabel("V")
    outputs.set_xlabel("time (µs)")
    outputs.legend(loc="center right")
    logic.set_title(f"Timing of a wake at {label(corner, found)}")
    for axes in (logic, outputs):
        axes.grid(alpha=0.3, lw=0.5, axis="x")
    outputs.set_xlim(0, micro[-1])
    report(f"timing: PD released at {released * 1e6:.2f} µs, READY at {ready * 1e6:.2f} µs, "
           f"{len(windows)} SAR windows")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, Path(doc) / "timing.png", "Timing of a wake", "wake (wake_low.dat)", (corner,),
         [found["view"]])


# Draw the model's spectrum and noise

def read_model(runs, corner):
    folder = run_folder(runs, "model", corner)
    found = conditions(folder)
    path = run_file(folder, "model.json")
    report(f"model: {path}")
    try:
        record = json.loads(path.read_text())
        result = {
            "corner": record["corner"],
            "outputs": np.asarray(record["sine"]["held_output"]["value"], dtype=float),
            "cycles": int(record["sine"]["cycles"]),
            "sfdr_db": float(record["figures"]["sfdr_db"]),
            "ktc_uv": float(record["noise_uv"]["sampled_ktc"]),
            "hold_uv": float(record["noise_uv"]["ota_in_hold"]),
        }
    except (ValueError, KeyError, TypeError) as error:
        raise CurveError(f"{path}: unparsable ({type(error).__name__}: {error})") from None
    if result["corner"] != corner:
        raise CurveError(f"{path}: written at {result['corner']}, not {corner}")
    if result["outputs"].ndim != 1 or result["outputs"].size < 8 or not np.all(np.isfinite(result["outputs"])):
        raise CurveError(f"{path}: the sine record is empty or not finite")
    return result, found


def spectrum_db(outputs, cycles):
    """Magnitude of an unwindowed coherent record in dB from its fundamental, and its SFDR."""
    try:
        sfdr = figures.sfdr_db(outputs, cycles)
    except figures.MeasureError as error:
        raise CurveError(str(error)) from None
    magnitude = np.abs(np.fft.rfft(outputs))
    level = 20 * np.log10(np.maximum(magnitude / magnitude[cycles], 1e-15))
    return level, sfdr


def spectrum(runs, doc, sample_rate=500e3):
    figure, axes = plt.subplots(figsize=SIZE)
    views = []
    for corner in CORNERS:
        result, found = read_model(runs, corner)
        views.append(found["view"])
        level, sfdr = spectrum_db(result["outputs"], result["cycles"])
        bins = np.arange(len(level)) * sample_rate / len(result["outputs"])
        axes.plot(bins[1:] / 1e3, level[1:], color=COLORS[corner], lw=0.6, alpha=0.8,
                  label=f"{label(corner, found)}: SFDR {sfdr:.1f} dB")
        report(f"spectrum: {corner} SFDR {sfdr:.1f} dB (bench printed {result['sfdr_db']:.1f} dB)")
    axes.set_xlim(0, sample_rate / 2e3)
    axes.set_ylim(-180, 5)
    axes.set_xlabel("frequency (kHz) at 500 kS/s")
    axes.set_ylabel("dB from the fundamental")
    axes.set_title("Model: 4096 held outputs of a 1.2 Vpp coherent sine")
    axes.legend(loc="upper right")
    axes.grid(alpha=0.3, lw=0.5)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, Path(doc) / "spectrum.png", "Output spectrum of the model", "model", CORNERS, views)


def noise_budget(runs, doc):
    figure, axes = plt.subplots(figsize=SIZE)
    views = []
    width = 0.26
    for index, corner in enumerate(CORNERS):
        result, found = read_model(runs, corner)
        views.append(found["view"])
        total = float(np.hypot(result["ktc_uv"], result["hold_uv"]))
        parts = [("kT/C", result["ktc_uv"], "#9ecae1"), ("hold", result["hold_uv"], "#3182bd"),
                 ("total", total, "#08519c")]
        for shift, (name, value, color) in enumerate(parts):
            position = index + (shift - 1) * width
            axes.bar(position, value, width, color=color, label=name if index == 0 else None)
            axes.text(position, value + 2, f"{value:.0f}", ha="center")
        report(f"noise: {corner} kT/C {result['ktc_uv']:.1f} µV, hold {result['hold_uv']:.1f} µV, "
               f"total {total:.1f} µV")
    axes.axhline(NOISE_LIMIT_UV, color="k", lw=0.7, ls="--")
    axes.text(1, NOISE_LIMIT_UV + 2, f"{NOISE_LIMIT_UV} µV stretch limit", ha="center")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("input-referred noise (µV rms)")
    axes.set_title("Model noise estimate, parts added in power")
    axes.legend(loc="upper left")
    axes.grid(alpha=0.3, lw=0.5, axis="y")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, Path(doc) / "noise_budget.png", "Input-referred noise budget", "model", CORNERS, views)


CURVES = {"settling": settling, "wake": wake, "loop_gain": loop_gain, "timing": timing,
          "spectrum": spectrum, "noise_budget": noise_budget}


def main(argv):
    if len(argv) < 3 or any(name not in CURVES for name in argv[3:]):
        print(f"usage: datasheet_curves.py RUNS DOC [{'|'.join(CURVES)} ...]", file=sys.stderr)
        return 2
    runs, doc = Path(argv[1]), Path(argv[2])
    RUN["kind"] = run_kind(runs)
    report(f"runs of {RUN['kind']} under {runs}")
    chosen = argv[3:] or list(CURVES)
    for name in chosen:
        report(f"drawing {name}")
        try:
            CURVES[name](runs, doc)
        except CurveError as error:
            print(f"datasheet: {name}: {error}", file=sys.stderr)
            return 1
    report(f"{len(chosen)} curves under {doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
