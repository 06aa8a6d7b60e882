import subprocess
import sys
from pathlib import Path

import matplotlib  # noqa: F401
import numpy as np
import pytest

from test_measure import (FREQUENCY, LEAD_IN, LOOP_FREQUENCY, SEED, GOOD_LOOP, STEP_TIME, first_order, isi_levels,
                          nrz, one_pole, tian_runs, two_pole, write_wrdata)

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import prbs7  # noqa: E402

EXTRACTED = ".subckt norvic_core vdd vss gp gn outp outn ibn ibp ibl vcm cancel_en ratio_code2 ratio_code1 ratio_code0 chan out_on out_b\nX0 a b c d sg13_lv_nmos w=2u l=0.3u\n.ends\n"
SCHEMATIC = ".subckt norvic_core vdd vss gp gn outp outn ibn ibp ibl vcm cancel_en ratio_code2 ratio_code1 ratio_code0 chan out_on out_b\nxgm vdd vss gp gn outp outn ibn ibp ibl vctl vcm norvic_gm\n.ends\n"
LEAVES = ".subckt norvic_gm vdd vss gp gn outp outn vbn vbp vbl vctl vcm\n.ends\n"
LOADS = [50, 75, 100, 125, 150, 200, 250, 300]


def corner(run, bench, name, cells):
    folder = run / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run at tt, 1.2 V, 25 C\n")
    (folder / "cells.spice").write_text(cells)
    return folder


def make_run(run, cells=EXTRACTED):
    for name in ("typ", "slow_hot"):
        folder = corner(run, "ac", name, cells)
        write_wrdata(folder / "ac_on.dat", "frequency", FREQUENCY, {"gain": one_pole(4.0, 1.3e9)})
        write_wrdata(folder / "ac_off.dat", "frequency", FREQUENCY, {"gain": one_pole(4.0, 0.7e9)})
        write_wrdata(folder / "step20.dat", "time", STEP_TIME, {"vod": first_order(0.1, 0.2e-9)})
    for name in ("typ", "slow_hot", "slow_cold"):
        folder = corner(run, "loadsweep", name, cells)
        curves = {f"ac{k + 1}.gain_{load}ff": two_pole(4.0, 2e9 * 150 / load, 0.8) for k, load in enumerate(LOADS)}
        write_wrdata(folder / "loadsweep.dat", "frequency", FREQUENCY, curves)

    folder = corner(run, "eye", "typ", cells)
    time, vod = nrz(0.25 * isi_levels(prbs7.prbs7_bits(100, SEED)), delay=0.537 * 500e-12)
    write_wrdata(folder / "eye.dat", "time", time, {"vod": vod})

    folder = corner(run, "cmfb", "typ", LEAVES)
    for case in ("on", "off"):
        for kind, (v_x, i_v) in zip("vi", tian_runs(*GOOD_LOOP)):
            write_wrdata(folder / f"tian_{case}_{kind}.dat", "frequency", LOOP_FREQUENCY,
                         {"v(vctl_load)": v_x, "i(vinj)": i_v})

    frequency = np.logspace(3, 9, 121)
    folder = corner(run, "psrr", "typ", cells)
    write_wrdata(folder / "psrr.dat", "frequency", frequency,
                 {"cm": 0.45 / (1 + 1j * frequency / 1e9), "dm": 1e-6 * (1j * frequency / 1e3) + 0j})

    frequency = np.logspace(6, np.log10(1.5e9), 65)
    folder = corner(run, "noise", "typ", cells)
    write_wrdata(folder / "noise_out.dat", "frequency", frequency,
                 {"onoise_spectrum": 30e-9 * np.sqrt(1 + 1e7 / frequency), "inoise_spectrum": 7e-9 * np.ones(frequency.size)})
    return run


def plots(run, out):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), str(run), "--out", str(out)],
                          capture_output=True, text=True, timeout=120)


def test_plots_from_an_extracted_run(tmp_path):
    result = plots(make_run(tmp_path / "run"), tmp_path / "out")
    assert result.returncode == 0, result.stderr
    written = sorted(path.name for path in (tmp_path / "out").iterdir())
    assert written == ["norvic_cmfb_loop.png", "norvic_eye_2g.png", "norvic_loadsweep.png", "norvic_noise.png",
                       "norvic_response.png", "norvic_step20.png", "norvic_supply.png"]
    for path in (tmp_path / "out").iterdir():
        assert 5_000 < path.stat().st_size < 80_000


def test_plots_from_a_schematic_run(tmp_path):
    result = plots(make_run(tmp_path / "run", SCHEMATIC), tmp_path / "out")
    assert result.returncode == 0, result.stderr
    assert len(list((tmp_path / "out").iterdir())) == 7


@pytest.mark.parametrize("file", ["ac/slow_hot/ac_off.dat", "eye/typ/eye.dat", "cmfb/typ/tian_off_i.dat",
                                  "psrr/typ/psrr.dat", "loadsweep/slow_cold/loadsweep.dat", "noise/typ/noise_out.dat",
                                  "ac/typ/run.sp", "noise/typ/cells.spice"])
def test_missing_file_fails(tmp_path, file):
    run = make_run(tmp_path / "run")
    (run / "spec" / file).unlink()
    result = plots(run, tmp_path / "out")
    assert result.returncode != 0
    assert result.stderr.startswith("plots.py:")
    assert not (tmp_path / "out").exists() or not list((tmp_path / "out").glob("*.png"))


@pytest.mark.parametrize("file", ["ac/typ/step20.dat", "loadsweep/typ/loadsweep.dat", "psrr/typ/psrr.dat"])
def test_garbled_file_fails(tmp_path, file):
    run = make_run(tmp_path / "run")
    path = run / "spec" / file
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2][:20] + "x#?"
    path.write_text("\n".join(lines) + "\n")
    result = plots(run, tmp_path / "out")
    assert result.returncode != 0
    assert result.stderr.startswith("plots.py:")


def test_loads_out_of_order_fail(tmp_path):
    run = make_run(tmp_path / "run")
    path = run / "spec" / "loadsweep" / "typ" / "loadsweep.dat"
    path.write_text(path.read_text().replace("gain_50ff", "gain_swap").replace("gain_100ff", "gain_50ff")
                    .replace("gain_swap", "gain_100ff"))
    assert plots(run, tmp_path / "out").returncode != 0
