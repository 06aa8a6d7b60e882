import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402
from figures import FigureError  # noqa: E402


def text(name):
    return (CASES / name).read_text()


def report(corner, setup, hold):
    return f"corner {corner}\nworst slack max {setup}\nworst slack min {hold}\n"


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), *map(str, args)],
                          capture_output=True, text=True)


# known answers

def test_corner_slacks_known_answer():
    assert figures.corner_slacks(text("timing_slow.rpt")) == ("slow", 1.9741, 0.3215)
    assert figures.corner_slacks(text("timing_fast.rpt")) == ("fast", 2.4629, 0.1076)


def test_route_violations_clean():
    assert figures.route_violations(text("route_clean.log"), text("drc_clean.rpt")) == 0


def test_route_violations_dirty():
    assert figures.route_violations(text("route_dirty.log"), text("drc_dirty.rpt")) == 3


def test_script_prints_exact_figures():
    result = run("--timing", CASES / "timing_slow.rpt", "--timing", CASES / "timing_fast.rpt",
                 "--route-log", CASES / "route_dirty.log", "--drc-report", CASES / "drc_dirty.rpt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 1.9741",
        "hold_slack_ns = 0.1076",
        "route_violations = 3",
    ]


# worse corner in both orders

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worse_corner_is_taken(order):
    corners = {"slow": report("slow", -0.125, 0.4), "fast": report("fast", 0.75, -0.0625)}
    reports = {corner: corners[corner] for corner in order}
    assert figures.worst_slacks(reports) == (-0.125, -0.0625)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worse_corner_from_files(order):
    paths = {"slow": CASES / "timing_slow.rpt", "fast": CASES / "timing_fast.rpt"}
    args = []
    for corner in order:
        args += ["--timing", paths[corner]]
    result = run(*args, "--route-log", CASES / "route_clean.log", "--drc-report", CASES / "drc_clean.rpt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[:2] == ["setup_slack_ns = 1.9741", "hold_slack_ns = 0.1076"]


# missing or garbled reports

def test_infinite_slack_fails():
    with pytest.raises(FigureError):
        figures.corner_slacks(text("timing_garbled.rpt"))


def test_truncated_report_fails():
    with pytest.raises(FigureError):
        figures.corner_slacks(text("timing_truncated.rpt"))


def test_unparsed_slack_fails():
    with pytest.raises(FigureError):
        figures.corner_slacks(report("slow", "1.2.3", 0.1))


def test_missing_corner_fails():
    with pytest.raises(FigureError):
        figures.worst_slacks({"slow": text("timing_slow.rpt")})


def test_repeated_corner_fails():
    with pytest.raises(FigureError):
        figures.worst_slacks({"a": text("timing_slow.rpt"), "b": text("timing_slow.rpt")})


def test_unfinished_routing_fails():
    with pytest.raises(FigureError):
        figures.route_violations(text("route_unfinished.log"), text("drc_clean.rpt"))


def test_count_against_report_mismatch_fails():
    with pytest.raises(FigureError):
        figures.route_violations(text("route_clean.log"), text("drc_dirty.rpt"))


def test_missing_drc_report_fails():
    result = run("--timing", CASES / "timing_slow.rpt", "--timing", CASES / "timing_fast.rpt",
                 "--route-log", CASES / "route_clean.log", "--drc-report", CASES / "nonexistent.rpt")
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_timing_report_fails():
    result = run("--timing", CASES / "timing_slow.rpt", "--timing", CASES / "nonexistent.rpt",
                 "--route-log", CASES / "route_clean.log", "--drc-report", CASES / "drc_clean.rpt")
    assert result.returncode != 0
    assert result.stdout == ""
