# Model summary tests

import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import summary  # noqa: E402

RECORD = {"corner": "ss_cold",
          "gain": 2,
          "figures": {"agreement_mv": 0.0687, "sfdr_db": 99.26, "noise_uv": 192.6,
                      "noise_gain1_uv": 384.9, "noise_gain2_uv": 192.6, "noise_gain4_uv": 96.3},
          "noise_uv": {"sampled_ktc": 88.72, "ota_in_hold": 37.44},
          "parameters": {"cf": {"value": 2.835e-13, "unit": "F"},
                         "common_mode": {"value": [-0.0047, 0.00025], "unit": "V/V^k"}}}


# Check the printed lines
def test_figures_and_parameters_are_printed():
    text = "\n".join(summary.lines(RECORD))
    assert "model at ss_cold, gain 2" in text
    assert "sfdr_db       99.26" in text
    assert "384.9 uV at 1, 192.6 uV at 2, 96.3 uV at 4" in text
    assert "sampled kT/C 88.7 uV" in text and "in hold 37.4 uV" in text
    assert "2.835e-13  [F]" in text
    assert "-0.0047, 0.00025  [V/V^k]" in text


# Check that a missing or garbled record fails
def test_missing_record_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "summary.py"), str(tmp_path / "model.json")],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "unreadable" in result.stderr


def test_record_without_a_gain_fails(tmp_path):
    path = tmp_path / "model.json"
    figures = {key: value for key, value in RECORD["figures"].items() if key != "noise_gain1_uv"}
    path.write_text(json.dumps({**RECORD, "figures": figures}))
    result = subprocess.run([sys.executable, str(ROOT / "model" / "summary.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "noise_gain1_uv" in result.stderr


def test_record_without_noise_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({key: value for key, value in RECORD.items() if key != "noise_uv"}))
    result = subprocess.run([sys.executable, str(ROOT / "model" / "summary.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "noise_uv" in result.stderr
