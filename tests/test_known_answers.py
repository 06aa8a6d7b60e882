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
    assert len(figures) == 2 * len(loads) + 1
    peaks = {}
    for load in loads:
        bandwidth, peaks[load] = series_rlc(1e3, 200e-9, load * 1e-15)
        assert figures[f"bw_ghz_{load}ff"] == pytest.approx(bandwidth / 1e9, rel=2e-3)
        assert figures[f"peaking_db_{load}ff"] == pytest.approx(peaks[load], abs=0.02)

    # 2.15 dB at 150 fF and 1.25 dB at 200 fF put 1.5 dB near 186 fF
    assert peaks[150] > 1.5 >= peaks[200]
    least = 150 + (peaks[150] - 1.5) / (peaks[150] - peaks[200]) * 50
    assert figures["least_load_ff"] == pytest.approx(least, abs=1.0)


def printed(deck, folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in (result.stdout + result.stderr).lower(), result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            figures[words[0]] = float(words[2])
    return figures


def test_noise_of_a_shunted_resistor(tmp_path):
    figures = printed("noise_rc.sp", tmp_path)
    boltzmann, kelvin, resistance, capacitance = 1.380649e-23, 300.15, 1e3, 1e-12
    corner = 1 / (2 * math.pi * resistance * capacitance)
    white = 4 * boltzmann * kelvin * resistance
    band = white * corner * (math.atan(1.5e9 / corner) - math.atan(1e6 / corner))
    assert figures["out_uv_rms"] == pytest.approx(1e6 * math.sqrt(band), rel=5e-3)
    assert figures["out_nv_rthz"] == pytest.approx(1e9 * math.sqrt(white / (1 + (100e6 / corner) ** 2)), rel=1e-3)
    assert figures["in_pa_rthz"] == pytest.approx(1e12 * math.sqrt(white) / resistance, rel=1e-3)

    lines = (tmp_path / "noise_out.txt").read_text().split("\n")
    assert lines[0].split() == ["frequency", "onoise_spectrum", "inoise_spectrum"]
    first = [float(value) for value in lines[1].split()]
    assert first[0] == pytest.approx(1e6)
    assert first[1] == pytest.approx(math.sqrt(white / (1 + (1e6 / corner) ** 2)), rel=1e-3)
