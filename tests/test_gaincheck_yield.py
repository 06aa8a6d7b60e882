import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import gaincheck_yield  # noqa: E402

GOOD = {"gain_db": 12.5, "pass_open": 1, "pass_unity": 0, "pass_10db": 1, "pass_8db": 0, "missing": 0}


def write_run(build, folder, bench, corner, seed, found, extra=""):
    run = build / folder / "spec" / bench / f"{corner}_sample_{seed}"
    run.mkdir(parents=True)
    lines = ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"]
    lines += [f"{name} = {value:.10e}" for name, value in found.items()]
    (run / "run.log").write_text("\n".join(lines) + "\n" + extra)


def make_build(tmp_path, checks, offsets, corner="typ"):
    for seed, found in enumerate(checks, start=1):
        write_run(tmp_path, corner, "gaincheck", corner, seed, found)
    for seed, offset in enumerate(offsets, start=1):
        write_run(tmp_path, f"{corner}-comp", "comp_offset", corner, seed, {"comp_offset_mv": offset})
    return tmp_path


def test_counts_and_offset_sigma(tmp_path, capsys):
    checks = [GOOD, dict(GOOD, pass_open=0), dict(GOOD, pass_8db=1, gain_db=10.0),
              dict(GOOD, pass_10db=0, gain_db=14.0), dict(GOOD, pass_unity=1)]
    build = make_build(tmp_path, checks, [1.0, -1.0, 3.0, -3.0])
    assert gaincheck_yield.main([str(build), "typ"]) == 0
    row = capsys.readouterr().out.splitlines()[-1]
    # seeds 2 and 5 reject good parts; sigma of +-1, +-3 is sqrt(20/3)
    assert "| typ | 5 | 2 (seeds 2, 5) | 1 (seed 4) | 1 (seed 3) | 10.00 to 14.00 |" in row
    assert "0.00 mean, 2.58 sigma" in row


@pytest.mark.parametrize("gains", [(10.0, 14.0), (14.0, 10.0)])
def test_gain_range_in_both_orders(tmp_path, gains):
    checks = [dict(GOOD, gain_db=gain) for gain in gains]
    result = gaincheck_yield.summarise(list(zip("12", checks)), [1.0, 2.0])
    assert (result["gain_min"], result["gain_max"]) == (10.0, 14.0)


def test_missing_decision_counts_as_false_fail(tmp_path):
    result = gaincheck_yield.summarise([("1", dict(GOOD, missing=1))], [1.0, 2.0])
    assert result["false_fails"] == ["1"]


def test_missing_figure_fails(tmp_path, capsys):
    broken = dict(GOOD)
    del broken["pass_8db"]
    build = make_build(tmp_path, [GOOD, broken], [1.0, 2.0])
    assert gaincheck_yield.main([str(build), "typ"]) == 1
    assert "no pass_8db" in capsys.readouterr().err


def test_garbled_figure_fails(tmp_path):
    build = make_build(tmp_path, [GOOD], [1.0, 2.0])
    log = build / "typ" / "spec" / "gaincheck" / "typ_sample_1" / "run.log"
    log.write_text(log.read_text().replace("pass_10db = 1.0000000000e+00", "pass_10db = nan(x)"))
    assert gaincheck_yield.main([str(build), "typ"]) == 1


def test_no_samples_fails(tmp_path):
    make_build(tmp_path, [GOOD], [1.0, 2.0])
    assert gaincheck_yield.main([str(tmp_path), "fast_hot"]) == 1


def test_missing_log_fails(tmp_path):
    build = make_build(tmp_path, [GOOD], [1.0, 2.0])
    (build / "typ-comp" / "spec" / "comp_offset" / "typ_sample_2" / "run.log").unlink()
    assert gaincheck_yield.main([str(build), "typ"]) == 1
