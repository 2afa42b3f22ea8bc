"""Tests of the capacitor ratios and couplings of the sampling network."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sc_capacitors  # noqa: E402
from model import spice  # noqa: E402

UNIT = "sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44"


def netlist(units=None, extra=""):
    """A flat sc_network with the given number of units on each (top, bottom) pair."""
    units = units or {("vgp", "bap"): 4, ("vgp", "bbp"): 4, ("vgp", "bcp"): 8, ("vgp", "outp"): 4,
                      ("vgn", "ban"): 4, ("vgn", "bbn"): 4, ("vgn", "bcn"): 8, ("vgn", "outn"): 4}
    lines = [".subckt sc_network VDD VSS INP INN VCM vgp vgn OUTP OUTN"]
    count = 0
    for (top, bottom), copies in units.items():
        for _ in range(copies):
            lines.append(f"X{count} {top} {bottom} {UNIT}")
            count += 1
    lines.append(extra)
    lines.append(".ends sc_network")
    return "\n".join(lines) + "\n"


def test_equal_units_give_exact_ratios():
    figures = sc_capacitors.figures(netlist())
    for gain in (1, 2, 4):
        assert figures[f"ratio_error_gain{gain}_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["coupling_vgp_ff"] == 0.0


def test_coupling_from_the_other_output_counts():
    figures = sc_capacitors.figures(netlist(extra="Cw1 vgp OUTN 0.3f\nCw2 vgn bap 0.05f"))
    assert figures["coupling_vgp_ff"] == pytest.approx(0.3)
    assert figures["coupling_vgn_ff"] == pytest.approx(0.05)
    # 0.3 fF from OUTN takes from Cf of 250 fF at every gain
    assert figures["ratio_error_gain4_pct"] == pytest.approx(0.3 / 249.7 * 100, rel=1e-3)


def test_own_output_and_other_output_cancel_in_the_net_figure():
    figures = sc_capacitors.figures(netlist(extra="Cw1 vgp OUTP 0.2f\nCw2 vgp OUTN 0.2f"))
    assert figures["coupling_vgp_ff"] == pytest.approx(0.0, abs=1e-12)


def test_a_unit_too_many_moves_only_the_gains_that_use_it():
    units = {("vgp", "bap"): 4, ("vgp", "bbp"): 4, ("vgp", "bcp"): 9, ("vgp", "outp"): 4,
             ("vgn", "ban"): 4, ("vgn", "bbn"): 4, ("vgn", "bcn"): 8, ("vgn", "outn"): 4}
    figures = sc_capacitors.figures(netlist(units))
    assert figures["ratio_error_gain4_pct"] == pytest.approx(100 / 16, rel=1e-6)
    assert figures["ratio_error_gain2_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["ratio_error_gain1_pct"] == pytest.approx(0.0, abs=1e-9)


def test_doubled_feedback_halves_every_gain():
    units = {("vgp", "bap"): 4, ("vgp", "bbp"): 4, ("vgp", "bcp"): 8, ("vgp", "outp"): 8,
             ("vgn", "ban"): 4, ("vgn", "bbn"): 4, ("vgn", "bcn"): 8, ("vgn", "outn"): 8}
    figures = sc_capacitors.figures(netlist(units))
    for gain in (1, 2, 4):
        assert figures[f"ratio_error_gain{gain}_pct"] == pytest.approx(50.0, rel=1e-6)


def test_missing_group_fails():
    units = {("vgp", "bap"): 4, ("vgp", "bcp"): 8, ("vgp", "outp"): 4,
             ("vgn", "ban"): 4, ("vgn", "bbn"): 4, ("vgn", "bcn"): 8, ("vgn", "outn"): 4}
    with pytest.raises(spice.SimulationError, match="bbp"):
        sc_capacitors.figures(netlist(units))


def test_missing_cell_and_garbled_size_fail():
    with pytest.raises(spice.SimulationError, match="no subcircuit"):
        sc_capacitors.figures(".subckt ota a\nr1 a 0 1\n.ends\n")
    with pytest.raises(spice.SimulationError):
        sc_capacitors.figures(netlist().replace("w=5.44", "w=wide", 1))


def test_command_fails_without_a_netlist(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert sc_capacitors.main() == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_edge_capacitance_shared_by_every_unit_is_no_coupling():
    # 3.2 fF of fringe on each of 16 sampling units and 4 feedback units, as the extraction gives
    fringe = ("Cw1 vgp bap 12.8f\nCw2 vgp bbp 12.8f\nCw3 vgp bcp 25.6f\nCw4 vgp OUTP 12.8f\n"
              "Cw5 vgn ban 12.8f\nCw6 vgn bbn 12.8f\nCw7 vgn bcn 25.6f\nCw8 vgn OUTN 12.85f\nCw9 vgp VCM 20f")
    figures = sc_capacitors.figures(netlist(extra=fringe))
    assert figures["coupling_vgp_ff"] == pytest.approx(0.0, abs=1e-9)
    assert figures["coupling_vgn_ff"] == pytest.approx(0.05, rel=1e-6)
    assert figures["load_vgp_ff"] == pytest.approx(20.0)
    assert figures["ratio_error_gain4_pct"] == pytest.approx(0.05 / (250.0 + 12.85) * 100, rel=1e-3)
