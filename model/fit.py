#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import (MeasureError, capacitance_per_side, db, figure,  # noqa: E402
                     measure_ac, measure_cancel, read_wrdata)

MODEL_DIR = os.path.join(ROOT, "model")
CONVEYOR_NETS = ["y", "z", "zs", "zo", "yr", "x", "g", "gb", "xr", "pd", "s1", "s2", "s3"]
CONVEYOR_CELLS = ["xvciip", "xvciin"]


# pole fits

def band(frequency, response, low, floor_db):
    """Points from low up to where |response| has fallen floor_db below its value at low."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if frequency.shape != magnitude.shape or frequency.size < 2:
        raise MeasureError("frequency and response differ in length or are too short")
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise MeasureError("response is zero or not finite")
    start = int(np.searchsorted(frequency, low))
    if start >= frequency.size:
        raise MeasureError(f"sweep ends below {low:.4g} Hz")
    reference = magnitude[start]
    stop = start
    while stop < frequency.size and db(magnitude[stop] / reference) >= floor_db:
        stop += 1
    if stop == frequency.size:
        raise MeasureError(f"response does not fall {-floor_db:g} dB within the sweep")
    if stop - start < 4:
        raise MeasureError("fewer than four points in the fitted band")
    return frequency[start:stop], magnitude[start:stop]


def fit_one_pole(frequency, response, low=0.0, floor_db=-6.0):
    """k0 / (1 + j f / fp): least squares on 1/|h|^2 = a + b f^2."""
    f, magnitude = band(frequency, response, low, floor_db)
    scale = f[-1]
    x = (f / scale) ** 2
    y = 1.0 / magnitude ** 2
    weight = magnitude ** 2
    a, b = np.linalg.lstsq(np.column_stack([np.ones_like(x), x]) * weight[:, None], y * weight, rcond=None)[0]
    if a <= 0 or b <= 0:
        raise MeasureError("response does not fit one real pole")
    return 1.0 / math.sqrt(a), scale * math.sqrt(a / b)


def fit_two_pole(frequency, response, low=0.0, floor_db=-12.0):
    """k0 / ((1 + j f / f1)(1 + j f / f2)): least squares on 1/|h|^2 = a + b f^2 + c f^4.

    Returns k0, f1, f2 with f1 <= f2.
    """
    f, magnitude = band(frequency, response, low, floor_db)
    scale = f[-1]
    x = (f / scale) ** 2
    y = 1.0 / magnitude ** 2
    weight = magnitude ** 2
    basis = np.column_stack([np.ones_like(x), x, x ** 2])
    a, b, c = np.linalg.lstsq(basis * weight[:, None], y * weight, rcond=None)[0]
    if a <= 0 or b <= 0 or c <= 0:
        raise MeasureError("response does not fit two real poles")
    # 1 + (b/a) x + (c/a) x^2 = (1 + x/p1)(1 + x/p2), p = f^2
    sum_inverse = b / a
    product_inverse = c / a
    discriminant = sum_inverse ** 2 - 4 * product_inverse
    if discriminant < 0:
        raise MeasureError("the two poles are complex")
    root = math.sqrt(discriminant)
    inverse_high = (sum_inverse - root) / 2
    inverse_low = (sum_inverse + root) / 2
    if inverse_high <= 0:
        raise MeasureError("response does not fit two real poles")
    return 1.0 / math.sqrt(a), scale / math.sqrt(inverse_low), scale / math.sqrt(inverse_high)


def band_median(frequency, values, low, high):
    frequency = np.asarray(frequency, dtype=float)
    pick = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(pick) < 4:
        raise MeasureError(f"fewer than four points from {low:.4g} to {high:.4g} Hz")
    return float(np.median(np.asarray(values)[pick]))


def fit_capacitance(frequency, admittance, low, high):
    """Median of Im(y) / w over low to high."""
    capacitance = band_median(frequency, np.asarray(admittance).imag / (2 * np.pi * np.asarray(frequency)), low, high)
    if capacitance <= 0:
        raise MeasureError("capacitance is not positive")
    return capacitance


def fit_admittance(frequency, admittance, low, high):
    """g + j w c over low to high: returns 1/g and c."""
    conductance = band_median(frequency, np.asarray(admittance).real, low, high)
    if conductance <= 0:
        raise MeasureError("conductance is not positive")
    return 1.0 / conductance, fit_capacitance(frequency, admittance, low, high)


# parameters from the block runs

def stage_parameters(gain_off, probe_off):
    frequency, (gain, gates) = gain_off
    probe_frequency, (outp, outn) = probe_off
    if len(frequency) != len(probe_frequency) or np.any(frequency != probe_frequency):
        raise MeasureError("gain and probe runs have different frequency points")
    impedance = (outp - outn) / 2
    rout, f_node = fit_one_pole(frequency, impedance)
    gate_gain, f_in = fit_one_pole(frequency, gates, floor_db=-3.0)
    # the source's and switches' loss at the gates is folded into gm
    return {"GM": abs(gain[0]) / rout, "ROUT": rout, "CNODE": 1 / (2 * np.pi * rout * f_node),
            "F_IN": f_in}


def conveyor_parameters(conveyor, low=100e6):
    frequency, (mirror, z, x, follower, c1_current) = conveyor
    am, f_mirror = fit_one_pole(frequency, mirror, low=low)
    transimpedance, f_a, f_b = fit_two_pole(frequency, z, low=low)
    # the mirror's own corner is the y pole, and the other pole of y to z is z
    if abs(math.log(f_a / f_mirror)) <= abs(math.log(f_b / f_mirror)):
        f_y, f_z = f_a, f_b
    else:
        f_y, f_z = f_b, f_a
    af = abs(band_median(frequency, np.abs(x / z), low, 2 * low))
    transconductance = band_median(frequency, np.abs(follower / z), low, 2 * low)
    return {"C1": fit_capacitance(frequency, c1_current, low, 1e9), "R2": transimpedance / am,
            "R3": af / transconductance, "AF": af, "AM": am, "F_Y": f_y, "F_Z": f_z}


# netlists for the decks

def subcircuit_body(text, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise MeasureError(f"no subcircuit {name} in the netlist")
    return match.group(0)


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise MeasureError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def wiring(netlist_text):
    """Drawn wiring on the conveyor's nets, as capacitors to ground in one cell.

    The schematic core has no drawn wiring, so it gets none. An extracted core
    whose conveyor nets carry no capacitor is an error.
    """
    core = subcircuit_body(netlist_text, "norvic_core")
    if re.search(r"^x\S*\s.*\bnorvic_vcii\s*$", core, re.M | re.I):
        return {}
    totals = {net: 0.0 for net in CONVEYOR_NETS}
    for line in core.splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("c"):
            continue
        value = spice_number(fields[3])
        for node in fields[1:3]:
            for cell in CONVEYOR_CELLS:
                prefix = cell + "_"
                if node.startswith(prefix) and node[len(prefix):] in totals:
                    totals[node[len(prefix):]] += value / len(CONVEYOR_CELLS)
    if not any(totals.values()):
        raise MeasureError("the extracted core has no capacitance on the conveyor nets")
    return totals


def hierarchy():
    lines = []
    for name in ["norvic_test.spice", "norvic_top.spice"]:
        with open(os.path.join(ROOT, "spice", name)) as handle:
            lines += [line for line in handle if not line.lower().startswith(".include")]
    return "".join(lines)


# simulations

def run(command, cwd, log):
    with open(os.path.join(cwd, log), "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"{' '.join(command)} failed (exit {result.returncode}), see {log}")
    with open(os.path.join(cwd, log)) as handle:
        text = handle.read()
    return text


OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def write_spiceinit(work):
    """The kit's device libraries by absolute path, so that no PDK variable is needed."""
    folder = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    missing = [name for name in OSDI if not os.path.isfile(os.path.join(folder, name))]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in {folder}")
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\n")
        for name in OSDI:
            handle.write(f"osdi {os.path.join(folder, name)}\n")


def ngspice(deck, work):
    shutil.copy(os.path.join(MODEL_DIR, deck), os.path.join(work, deck))
    text = run(["ngspice", "-b", deck], work, deck.replace(".sp", ".log"))
    if re.search(r"^\s*(error|fatal)", text, re.M | re.I) or "simulation(s) aborted" in text:
        raise MeasureError(f"ngspice reported an error in {deck}")


MODEL_PARAMETERS = ["GM", "ROUT", "CNODE", "F_IN", "C1", "R2", "R3", "AF", "AM", "F_Y", "F_Z"]


def read_points(text):
    """The model's response, with its held-input gain at 1 MHz, and its own cancellation ratio."""
    dc_gain = None
    ratio = None
    points = []
    for line in text.splitlines():
        if line.startswith("model.dc_gain"):
            dc_gain = float(line.split("=")[1])
        elif line.startswith("model.ratio"):
            ratio = float(line.split("=")[1])
        elif line.startswith("model.point"):
            fields = line.split()
            if len(fields) != 4:
                raise MeasureError(f"model output not read: {line}")
            points.append((float(fields[1]), complex(float(fields[2]), float(fields[3]))))
    if dc_gain is None or ratio is None or len(points) < 10:
        raise MeasureError("the model printed no gain, no ratio or too few points")
    frequency = np.array([1e6] + [p[0] for p in points])
    gain = np.array([dc_gain] + [p[1] for p in points])
    if not np.all(np.isfinite(gain)) or not math.isfinite(ratio):
        raise MeasureError("the model's response is not finite")
    return frequency, gain, ratio


def run_model(parameters, cancel, work):
    binary = os.path.join(work, "bandwidth_tb.vvp")
    overrides = [f"-Pbandwidth_tb.{name}={parameters[name]:.9g}" for name in MODEL_PARAMETERS]
    run(["iverilog", "-g2012", "-s", "bandwidth_tb", "-o", binary, *overrides,
         f"-Pbandwidth_tb.CANCEL={int(cancel)}",
         os.path.join(MODEL_DIR, "bandwidth_tb.sv"), os.path.join(MODEL_DIR, "norvic.sv")],
        work, "iverilog.log")
    log = f"model_{'on' if cancel else 'off'}.log"
    text = run(["vvp", "-n", binary], work, log)
    # the held input stands for 1 MHz, far below every pole of the model
    return read_points(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the real-number model to block runs and compare its bandwidth with the stage's.")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        if not args.work:
            raise MeasureError("no run folder: set SIGNOFF_DIR or give --work")
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist or not os.path.isfile(header) or not os.path.isfile(netlist):
            raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name existing files")
        work = args.work
        os.makedirs(work, exist_ok=True)
        write_spiceinit(work)
        for source, name in [(header, "header.spice"), (netlist, "netlist.spice")]:
            if os.path.abspath(source) != os.path.abspath(os.path.join(work, name)):
                shutil.copy(source, os.path.join(work, name))
        with open(netlist) as handle:
            drawn = wiring(handle.read())
        with open(os.path.join(work, "hierarchy.spice"), "w") as handle:
            handle.write(hierarchy())
        with open(os.path.join(work, "wiring.spice"), "w") as handle:
            handle.write("* drawn wiring of the extracted core's conveyors, lumped to ground\n")
            for net, value in drawn.items():
                handle.write(f"cwire_{net} xdut.{net} 0 {value:.6g}\n")

        ngspice("stage.sp", work)
        ngspice("conveyor.sp", work)
        os.chdir(work)

        # transistors
        on = read_wrdata("gain_on.dat", ["gain", "gates"], complex_values=True)
        off = read_wrdata("gain_off.dat", ["gain", "gates"], complex_values=True)
        probe_on = read_wrdata("probe_on.dat", ["v(outp)", "v(outn)"], complex_values=True)
        probe_off = read_wrdata("probe_off.dat", ["v(outp)", "v(outn)"], complex_values=True)
        transistor_on = measure_ac(on[0], on[1][0])
        transistor_off = measure_ac(off[0], off[1][0])
        c_on = capacitance_per_side(probe_on[0], *probe_on[1])
        c_off = capacitance_per_side(probe_off[0], *probe_off[1])
        cancel = measure_cancel(probe_on[0], c_on, c_off, 100e6, 20e6, 5e9)

        # model
        parameters = stage_parameters(off, probe_off)
        parameters.update(conveyor_parameters(read_wrdata("conveyor.dat", ["mirror", "z", "x", "follower", "c1"],
                                                          complex_values=True)))
        with open("parameters.txt", "w") as handle:
            for name in MODEL_PARAMETERS:
                handle.write(f"{name} {parameters[name]:.6g}\n")
        frequency, gain, model_ratio = run_model(parameters, True, work)
        model_on = measure_ac(frequency, gain)
        model_off = measure_ac(*run_model(parameters, False, work)[:2])

        lines = [
            figure("bw_error_pct", 100 * abs(model_on["bw_ghz"] / transistor_on["bw_ghz"] - 1)),
            figure("bw_ghz", model_on["bw_ghz"]),
            figure("transistor_bw_ghz", transistor_on["bw_ghz"]),
            figure("bw_off_ghz", model_off["bw_ghz"]),
            figure("transistor_bw_off_ghz", transistor_off["bw_ghz"]),
            figure("gain_db", model_on["gain_db"]),
            figure("transistor_gain_db", transistor_on["gain_db"]),
            figure("peaking_db", model_on["peaking_db"]),
            figure("transistor_peaking_db", transistor_on["peaking_db"]),
            figure("ratio", model_ratio),
            figure("transistor_ratio", cancel["ratio_at_mhz"]),
        ]
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name in MODEL_PARAMETERS:
        print(f"parameter {name} {parameters[name]:.6g}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
