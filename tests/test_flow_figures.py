# Flow figure extraction tests

import subprocess
import sys
from pathlib import Path

import pytest

FLOW = Path(__file__).resolve().parent.parent / "flow"
sys.path.insert(0, str(FLOW))

import figures  # noqa: E402

DRC_REPORT = """\
violation type: Metal Spacing
\tsrcs: net:clk net:net4
\tbbox = (23.7600, 28.1650) - (23.9900, 28.2600) on Layer met1
violation type: Short
\tsrcs: net:clknet_0_clk net:clknet_1_0__leaf_clk
\tbbox = (12.2150, 28.2750) - (12.4900, 28.5200) on Layer met1
"""

ANTENNA_REPORT = """\
Net: _00_
  Pin:   ready$_DFF_PP0_/D (sky130_fd_sc_hd__dfrtp_1)
    Layer: met1
      Partial area ratio:    0.66
      Required ratio:    0.50 (Gate area) (VIOLATED)

"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0199]   Number of violations = 2.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""

CLEAN_LOG = """\
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 0 net violations.
"""


def timing_report(corner, setup, hold):
    return (
        "Found 0 partially unannotated drivers.\n"
        "                               799.1573   slack (MET)\n"
        f"corner {corner}\n"
        f"worst slack max {setup}\n"
        f"worst slack min {hold}\n"
    )


# Check known answers
def test_violations_add_drc_and_antenna_entries():
    assert figures.violations(DRC_REPORT, ANTENNA_REPORT, ROUTE_LOG) == 3


def test_empty_reports_count_zero_when_the_log_agrees():
    assert figures.violations("", "", CLEAN_LOG) == 0


def test_older_antenna_format_is_counted():
    older = "Net - clk\n  clkbuf_0_clk  (sky130_fd_sc_hs__clkbuf_1)  A\n"
    assert figures.count_antenna_nets(older) == 1


def test_corner_slacks_read_the_last_lines():
    assert figures.corner_slacks(timing_report("slow", "799.1573", "0.8183")) == ("slow", 799.1573, 0.8183)


# Pick the worse corner in both orders
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slacks_take_the_worse_corner(order):
    texts = {
        "slow": timing_report("slow", "799.1573", "0.8183"),
        "fast": timing_report("fast", "799.6060", "-0.0420"),
    }
    setup, hold = figures.worst_slacks([texts[name] for name in order])
    assert setup == pytest.approx(799.1573)
    assert hold == pytest.approx(-0.0420)


# Refuse missing and garbled reports
@pytest.mark.parametrize(
    "text",
    [
        "",
        "corner slow\nworst slack max 1.0\n",
        "corner slow\nworst slack max INF\nworst slack min 0.2\n",
        "corner slow\nworst slack max 1.0\nworst slack min 0.2.1\n",
        "worst slack max 1.0\nworst slack min 0.2\n",
    ],
)
def test_garbled_timing_report_fails(text):
    with pytest.raises(figures.ReportError):
        figures.corner_slacks(text)


def test_same_corner_twice_fails():
    text = timing_report("slow", "1.0", "0.2")
    with pytest.raises(figures.ReportError):
        figures.worst_slacks([text, text])


def test_no_timing_report_fails():
    with pytest.raises(figures.ReportError):
        figures.worst_slacks([])


@pytest.mark.parametrize(
    "drc, antenna, log",
    [
        (DRC_REPORT, ANTENNA_REPORT, CLEAN_LOG),
        ("", "", ""),
        ("routing done\n", "", CLEAN_LOG),
        ("", "no nets here\n", CLEAN_LOG),
    ],
)
def test_disagreeing_or_garbled_route_reports_fail(drc, antenna, log):
    with pytest.raises(figures.ReportError):
        figures.violations(drc, antenna, log)


def run_main(tmp_path, files):
    paths = []
    for name, text in files:
        path = tmp_path / name
        if text is not None:
            path.write_text(text)
        paths.append(str(path))
    return subprocess.run(
        [sys.executable, str(FLOW / "figures.py"), *paths], capture_output=True, text=True
    )


def test_main_prints_the_three_figures(tmp_path):
    result = run_main(
        tmp_path,
        [
            ("drc.rpt", ""),
            ("antenna.log", ""),
            ("route.log", CLEAN_LOG),
            ("slow.rpt", timing_report("slow", "799.1573", "0.8183")),
            ("fast.rpt", timing_report("fast", "799.6060", "0.2338")),
        ],
    )
    assert result.returncode == 0
    assert result.stdout.splitlines() == [
        "violations = 0",
        "setup_slack_ns = 799.1573",
        "hold_slack_ns = 0.2338",
    ]


def test_main_with_a_missing_report_prints_nothing(tmp_path):
    result = run_main(
        tmp_path,
        [
            ("drc.rpt", ""),
            ("antenna.log", None),
            ("route.log", CLEAN_LOG),
            ("slow.rpt", timing_report("slow", "799.1573", "0.8183")),
            ("fast.rpt", timing_report("fast", "799.6060", "0.2338")),
        ],
    )
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing" in result.stderr
