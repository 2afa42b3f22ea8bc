# Datasheet curve tests

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_curves as curves  # noqa: E402

CROSSING = 10e6


def two_pole_loop(frequency, second_pole=CROSSING):
    """Integrator with a second pole at the crossing, so |T| = 1 at 10 MHz with 45 degrees."""
    gain = math.sqrt(2) * CROSSING
    return gain / (1j * frequency * (1 + 1j * frequency / second_pole))


def write_loop_gains(path, frequency, loop):
    names = ["frequency"] + [name for name in ("t_dm", "t_cm1", "t_cm2") for _ in range(2)]
    rows = [[f] + [part for _ in range(3) for part in (value.real, value.imag)]
            for f, value in zip(frequency, loop)]
    lines = [" ".join(f"{name:>18}" for name in names)]
    lines += [" ".join(f"{number:18.10e}" for number in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def stability_run(root, corner, text=None):
    """A run folder as signoff sim --out root/stability_CORNER leaves it."""
    folder = root / f"stability_{corner}" / "spec" / "stability" / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run\n.temp 27\n.param vdd=1.8\n")
    (folder / "cells.spice").write_text("* The cells of bench stability\n* ota, extracted by Magic\n"
                                        ".subckt ota VDD VSS\n.ends\n")
    frequency = np.logspace(3, 9, 241)
    if text is None:
        write_loop_gains(folder / "stability.dat", frequency, two_pole_loop(frequency))
    else:
        (folder / "stability.dat").write_text(text)
    return folder


# Loop gain

def test_known_loop_gives_its_crossing_and_margin(tmp_path):
    folder = stability_run(tmp_path, "tt")
    frequency, gain, (unity, margin) = curves.read_loop_gain(folder / "stability.dat")
    assert len(frequency) == 241
    assert unity == pytest.approx(CROSSING, rel=2e-3)
    assert margin == pytest.approx(45.0, abs=0.2)


def test_loop_below_unity_fails_with_the_file_named(tmp_path):
    folder = stability_run(tmp_path, "tt")
    frequency = np.logspace(3, 9, 241)
    write_loop_gains(folder / "stability.dat", frequency, 0.5 * np.ones_like(frequency) + 0j)
    with pytest.raises(curves.CurveError, match="stability.dat"):
        curves.read_loop_gain(folder / "stability.dat")


def test_loop_gain_picture_names_its_generator_and_run(tmp_path):
    for corner in curves.CORNERS:
        stability_run(tmp_path, corner)
    curves.loop_gain(tmp_path, tmp_path / "doc")
    picture = tmp_path / "doc" / "loop_gain.png"
    assert picture.stat().st_size < curves.LARGEST_PNG
    text = Image.open(picture).text
    assert text["Software"] == "scripts/datasheet_curves.py"
    assert "stability at tt, ss_cold, ff_hot" in text["Source"]
    assert "extraction of its drawn core" in text["Source"]


# Missing and garbled inputs

def test_missing_run_fails_and_names_the_file(tmp_path, capsys):
    stability_run(tmp_path, "tt")
    assert curves.main(["datasheet_curves.py", str(tmp_path), str(tmp_path / "doc"), "loop_gain"]) == 1
    assert "stability_ss_cold" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "loop_gain.png").exists()


def test_missing_data_file_fails_and_names_it(tmp_path, capsys):
    for corner in curves.CORNERS:
        stability_run(tmp_path, corner)
    (tmp_path / "stability_ff_hot" / "spec" / "stability" / "ff_hot" / "stability.dat").unlink()
    assert curves.main(["datasheet_curves.py", str(tmp_path), str(tmp_path / "doc"), "loop_gain"]) == 1
    assert "ff_hot/stability.dat: missing" in capsys.readouterr().err


def test_garbled_loop_gain_fails_and_names_the_file(tmp_path):
    folder = stability_run(tmp_path, "tt", text="frequency t_dm t_dm t_cm1 t_cm1 t_cm2 t_cm2\n1e3 2 x 1 0 1 0\n")
    with pytest.raises(curves.CurveError, match="stability.dat"):
        curves.read_loop_gain(folder / "stability.dat")


def test_model_record_without_the_sine_fails(tmp_path):
    folder = tmp_path / "model_tt" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    (folder / "cells.spice").write_text("* ota, extracted by Magic\n.subckt ota VDD VSS\n.ends\n")
    (folder / "model.json").write_text('{"corner": "tt", "figures": {"sfdr_db": 80}}')
    with pytest.raises(curves.CurveError, match="model.json: unparsable"):
        curves.read_model(tmp_path, "tt")


def test_model_record_reads_its_sine_and_noise(tmp_path):
    folder = tmp_path / "model_tt" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    (folder / "cells.spice").write_text("* ota, extracted by Magic\n.subckt ota VDD VSS\n.ends\n")
    record = {"corner": "tt", "figures": {"sfdr_db": 138.0},
              "noise_uv": {"sampled_ktc": 107.6, "ota_in_hold": 99.0},
              "sine": {"cycles": 3, "held_output": {"value": [0.1, -0.2, 0.3, 0.0, 0.5, -0.1, 0.2, 0.4]}}}
    (folder / "model.json").write_text(json.dumps(record))
    result, found = curves.read_model(tmp_path, "tt")
    assert result["ktc_uv"] == 107.6 and result["hold_uv"] == 99.0
    assert result["cycles"] == 3 and result["outputs"][4] == 0.5
    assert found["temp"] == 27


# Spectrum

def test_spectrum_finds_a_known_third_harmonic():
    count, cycles = 4096, 383
    phase = 2 * np.pi * cycles * np.arange(count) / count
    record = 0.6 * np.sin(phase) + 0.6e-4 * np.sin(3 * phase)
    level, sfdr = curves.spectrum_db(record, cycles)
    assert level[cycles] == pytest.approx(0.0)
    assert sfdr == pytest.approx(80.0, abs=1e-6)
