import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from loops import two_pole_margin

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def ngspice(deck, folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in (result.stdout + result.stderr).lower(), result.stdout + result.stderr


def measure(folder, *args):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), *args], cwd=folder,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


@pytest.mark.parametrize("run, ratio", [("cancel_over.txt", 1.10), ("cancel_half.txt", 0.50)])
def test_negative_capacitor_ratio(tmp_path, run, ratio):
    ngspice("cancel_negcap.sp", tmp_path)
    figures = measure(tmp_path, "cancel", "--on", run, "--off", "cancel_off.txt")
    assert figures["c_off_ff"] == pytest.approx(240, abs=1)
    assert figures["ratio"] == pytest.approx(ratio, abs=0.02)


def test_tian_two_pole_margin(tmp_path):
    ngspice("tian_twopole.sp", tmp_path)
    figures = measure(tmp_path, "loopgain", "--on", "tian_on_v.txt", "tian_on_i.txt",
                      "--off", "tian_off_v.txt", "tian_off_i.txt")

    # element values of the deck: gm R = 100 and 10, poles 1/(2 pi R C)
    first_pole = 1 / (2 * math.pi * 100e3 * 15.9e-12)
    on_margin, _ = two_pole_margin(1000, first_pole, 1 / (2 * math.pi * 10e3 * (100e-15 + 50e-15)))
    off_margin, _ = two_pole_margin(1000, first_pole, 1 / (2 * math.pi * 10e3 * (100e-15 + 250e-15)))

    assert figures["pm_on_deg"] == pytest.approx(on_margin, abs=1)
    assert figures["pm_off_deg"] == pytest.approx(off_margin, abs=1)
    assert figures["pm_deg"] == pytest.approx(off_margin, abs=1)
    assert figures["dc_loop_gain_db"] == pytest.approx(60, abs=0.1)


def series_rlc(resistance, inductance, capacitance):
    """-3 dB frequency and peaking in dB of 1 / (LC s^2 + RC s + 1)."""
    natural = 1 / math.sqrt(inductance * capacitance)
    quality = math.sqrt(inductance / capacitance) / resistance
    shape = 1 - 1 / (2 * quality**2)
    bandwidth = natural * math.sqrt(shape + math.sqrt(shape**2 + 1)) / (2 * math.pi)
    peak = quality / math.sqrt(1 - 1 / (4 * quality**2)) if quality > math.sqrt(0.5) else 1.0
    return bandwidth, 20 * math.log10(peak)


def test_load_sweep_of_a_series_rlc(tmp_path):
    ngspice("loadsweep_rlc.sp", tmp_path)
    loads = [50, 100, 150, 200, 250, 300]
    figures = measure(tmp_path, "loadsweep", "loadsweep.txt", "--loads", ",".join(map(str, loads)))
    assert len(figures) == 2 * len(loads)
    for load in loads:
        bandwidth, peaking = series_rlc(1e3, 200e-9, load * 1e-15)
        assert figures[f"bw_ghz_{load}ff"] == pytest.approx(bandwidth / 1e9, rel=2e-3)
        assert figures[f"peaking_db_{load}ff"] == pytest.approx(peaking, abs=0.02)
