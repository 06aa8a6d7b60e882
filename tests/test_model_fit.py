import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import fit  # noqa: E402
from measure import MeasureError, measure_ac  # noqa: E402

FREQUENCY = np.logspace(6, 10.5, 226)


def one_pole(k0, corner, frequency=FREQUENCY):
    return k0 / (1 + 1j * frequency / corner)


def two_pole(k0, first, second, frequency=FREQUENCY):
    return k0 / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


# pole fits

def test_one_pole_known_corner():
    k0, corner = fit.fit_one_pole(FREQUENCY, one_pole(3.0, 1.5e9))
    assert k0 == pytest.approx(3.0, rel=1e-6)
    assert corner == pytest.approx(1.5e9, rel=1e-6)


def test_one_pole_from_a_band_start():
    response = one_pole(0.9, 2.2e9) * (1j * FREQUENCY / 1e7) / (1 + 1j * FREQUENCY / 1e7)
    k0, corner = fit.fit_one_pole(FREQUENCY, response, low=100e6)
    assert corner == pytest.approx(2.2e9, rel=0.03)
    assert k0 == pytest.approx(0.9, rel=0.01)


@pytest.mark.parametrize("first, second", [(1.2e9, 4.5e9), (4.5e9, 1.2e9)])
def test_two_pole_known_corners_in_both_orders(first, second):
    k0, low, high = fit.fit_two_pole(FREQUENCY, two_pole(800.0, first, second))
    assert k0 == pytest.approx(800.0, rel=1e-6)
    assert low == pytest.approx(1.2e9, rel=1e-5)
    assert high == pytest.approx(4.5e9, rel=1e-5)


def test_two_pole_close_corners():
    _, low, high = fit.fit_two_pole(FREQUENCY, two_pole(1.0, 2.0e9, 2.4e9))
    assert low == pytest.approx(2.0e9, rel=1e-4)
    assert high == pytest.approx(2.4e9, rel=1e-4)


def test_flat_response_fails():
    with pytest.raises(MeasureError):
        fit.fit_one_pole(FREQUENCY, np.full(FREQUENCY.shape, 2.0 + 0j))


def test_zero_or_nan_response_fails():
    response = one_pole(1.0, 1e9)
    response[10] = 0
    with pytest.raises(MeasureError):
        fit.fit_one_pole(FREQUENCY, response)
    response[10] = np.nan
    with pytest.raises(MeasureError):
        fit.fit_two_pole(FREQUENCY, response)


def test_capacitance_and_conductance():
    admittance = 1 / 270.0 + 2j * np.pi * FREQUENCY * 150e-15
    resistance, capacitance = fit.fit_admittance(FREQUENCY, admittance, 100e6, 1e9)
    assert resistance == pytest.approx(270.0, rel=1e-9)
    assert capacitance == pytest.approx(150e-15, rel=1e-9)
    with pytest.raises(MeasureError):
        fit.fit_capacitance(FREQUENCY, -admittance, 100e6, 1e9)


# parameters from block runs

def conveyor_run(f_y, f_z, follower_sign=-1.0):
    mirror = one_pole(0.94, f_y)
    z = -two_pole(0.94 * 880.0, f_y, f_z)
    x = 0.48 * z
    follower = follower_sign * x / 265.0
    c1 = 2j * np.pi * FREQUENCY * 150e-15
    return FREQUENCY, (mirror, z, x, follower, c1)


@pytest.mark.parametrize("f_y, f_z", [(2.1e9, 3.3e9), (3.3e9, 2.1e9)])
def test_conveyor_assigns_y_and_z_poles_in_both_orders(f_y, f_z):
    parameters = fit.conveyor_parameters(conveyor_run(f_y, f_z))
    assert parameters["F_Y"] == pytest.approx(f_y, rel=0.01)
    assert parameters["F_Z"] == pytest.approx(f_z, rel=0.01)
    assert parameters["AM"] == pytest.approx(0.94, rel=0.01)
    assert parameters["R2"] == pytest.approx(880.0, rel=0.01)
    assert parameters["AF"] == pytest.approx(0.48, rel=1e-6)
    assert parameters["R3"] == pytest.approx(265.0, rel=1e-6)
    assert parameters["C1"] == pytest.approx(150e-15, rel=1e-6)


def test_stage_parameters_known_answer():
    impedance = one_pole(450.0, 0.75e9)
    gates = one_pole(0.99, 6e9)
    gain = 0.0115 * impedance * gates
    run_off = (FREQUENCY, (gain, gates))
    probe = (FREQUENCY, (impedance, -impedance))
    parameters = fit.stage_parameters(run_off, probe)
    assert parameters["ROUT"] == pytest.approx(450.0, rel=1e-4)
    assert parameters["CNODE"] == pytest.approx(1 / (2 * math.pi * 450.0 * 0.75e9), rel=1e-4)
    assert parameters["F_IN"] == pytest.approx(6e9, rel=1e-3)
    assert parameters["GM"] * parameters["ROUT"] == pytest.approx(0.0115 * 450.0 * 0.99, rel=1e-4)


def test_stage_runs_on_other_points_fail():
    impedance = one_pole(450.0, 0.75e9)
    with pytest.raises(MeasureError):
        fit.stage_parameters((FREQUENCY, (impedance, impedance)), (FREQUENCY[1:], (impedance[1:], -impedance[1:])))


# netlists

SCHEMATIC_CORE = """.subckt norvic_core vdd vss gp gn outp outn ibn ibp ibl vcm cancel_en ratio_code2 ratio_code1 ratio_code0 chan out_on out_b
xvciip vdd vss outp outn ibp ibn vcm cancel_en ratio_code2 ratio_code1 ratio_code0 norvic_vcii
xvciin vdd vss outn outp ibp ibn vcm cancel_en ratio_code2 ratio_code1 ratio_code0 norvic_vcii
xtap vdd vss outp outn chan out_on out_b norvic_tap
.ends
"""

EXTRACTED_CORE = """.subckt norvic_core vdd vss gp gn outp outn ibn ibp ibl vcm cancel_en ratio_code2 ratio_code1 ratio_code0 chan out_on out_b
X1 xvciip_z xvciip_y xvciip_zs vss sg13_lv_nmos w=2.5u l=0.13u
Cw1 xvciip_y vss 10f
Cw2 xvciin_y outp 6e-15
Cw3 xvciip_z xvciip_y 2e-15
Cw4 outp outn 1e-15
.ends
"""


def test_wiring_of_schematic_core_is_empty():
    assert fit.wiring(SCHEMATIC_CORE) == {}


def test_wiring_sums_both_cells():
    totals = fit.wiring(EXTRACTED_CORE)
    assert totals["y"] == pytest.approx((10e-15 + 6e-15 + 2e-15) / 2)
    assert totals["z"] == pytest.approx(2e-15 / 2)
    assert totals["x"] == 0


def test_wiring_without_conveyor_capacitors_fails():
    with pytest.raises(MeasureError):
        fit.wiring(EXTRACTED_CORE.replace("xvcii", "other"))


def test_wiring_garbled_value_fails():
    with pytest.raises(MeasureError):
        fit.wiring(EXTRACTED_CORE.replace("10f", "ten"))


def test_wiring_without_core_fails():
    with pytest.raises(MeasureError):
        fit.wiring("* nothing\n")


# the model's own output

def test_model_output_garbled_fails():
    with pytest.raises(MeasureError):
        fit.read_points("model.dc_gain = 5\nmodel.point 1e8 5\n")
    with pytest.raises(MeasureError):
        fit.read_points("".join(f"model.point {1e8 * k} 5 0\n" for k in range(1, 20)))
    with pytest.raises(MeasureError):
        fit.read_points("model.dc_gain = 5\n" + "".join(f"model.point {1e8 * k} 5 0\n" for k in range(1, 20)))


def test_model_ratio_known_answer(tmp_path):
    # cdm = 0.5 * 0.8 * 150 fF * 1000 / 300 = 200 fF over 400 fF
    assert fit.run_model(BASE, True, str(tmp_path))[2] == pytest.approx(0.5, rel=1e-9)
    assert fit.run_model(BASE, False, str(tmp_path))[2] == 0.0


def test_command_without_netlists_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert fit.main(["--work", str(tmp_path)]) == 1


# the model's known answers: one pole, two poles, and the sign of cdm

BASE = {"GM": 0.01, "ROUT": 500.0, "CNODE": 400e-15, "F_IN": 1e12, "C1": 150e-15, "R2": 1000.0,
        "R3": 300.0, "AF": 0.5, "AM": 0.8, "F_Y": 1e12, "F_Z": 1e12}


def model_bandwidth(tmp_path, parameters, cancel):
    frequency, gain, _ = fit.run_model(parameters, cancel, str(tmp_path))
    return measure_ac(frequency, gain)


def test_model_one_pole(tmp_path):
    result = model_bandwidth(tmp_path, BASE, cancel=False)
    assert result["gain_db"] == pytest.approx(20 * math.log10(5.0), abs=0.01)
    assert result["bw_ghz"] == pytest.approx(1 / (2 * math.pi * 500.0 * 400e-15) / 1e9, rel=0.01)


def test_model_two_poles(tmp_path):
    parameters = dict(BASE, F_IN=0.8e9)
    node = 1 / (2 * math.pi * 500.0 * 400e-15)
    # |h| of two real poles falls to 1/sqrt(2) where (1 + x/a^2)(1 + x/b^2) = 2
    a2, b2 = node ** 2, 0.8e9 ** 2
    s = 1 / a2 + 1 / b2
    x = (-s + math.sqrt(s * s + 4 / (a2 * b2))) / (2 / (a2 * b2))
    result = model_bandwidth(tmp_path, parameters, cancel=False)
    assert result["bw_ghz"] == pytest.approx(math.sqrt(x) / 1e9, rel=0.01)


def test_model_negative_capacitance_raises_bandwidth(tmp_path):
    # cdm = 0.5 * 0.8 * 150 fF * 1000 / 300 = 200 fF, half of cnode
    result = model_bandwidth(tmp_path, BASE, cancel=True)
    assert result["bw_ghz"] == pytest.approx(1 / (2 * math.pi * 500.0 * 200e-15) / 1e9, rel=0.02)
