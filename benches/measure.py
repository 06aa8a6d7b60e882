#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from prbs7 import prbs7_bits  # noqa: E402

HALF_POWER_DB = 10 * math.log10(0.5)


class MeasureError(Exception):
    pass


def resolve(path):
    """Relative names are taken in the run folder ($SIGNOFF_DIR) when it is set."""
    if os.path.isabs(path):
        return path
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), path)


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, vectors, complex_values=False, min_rows=2, check_names=False):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale and one array per vector. Complex vectors take two columns
    (real, imaginary) under the same name, as wrdata writes them. With
    check_names the columns must carry the vectors' names in order, each
    perhaps after the name of its plot (ac3.gain).
    """
    full = resolve(path)
    if not os.path.isfile(full):
        raise MeasureError(f"{path}: no such file")
    with open(full) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = lines[0]
    if is_number(header[0]):
        raise MeasureError(f"{path}: no vector names on the first line (set wr_vecnames)")
    width = 1 + len(vectors) * (2 if complex_values else 1)
    if len(header) != width:
        raise MeasureError(f"{path}: {len(header)} columns named, expected {width} (scale, {', '.join(vectors)})")
    if complex_values and any(header[k] != header[k + 1] for k in range(1, width, 2)):
        raise MeasureError(f"{path}: columns are not real and imaginary pairs")
    if check_names:
        named = header[1::2] if complex_values else header[1:]
        for wanted, found in zip(vectors, named):
            if found != wanted and not found.endswith("." + wanted):
                raise MeasureError(f"{path}: column {found} where {wanted} was expected")

    rows = lines[1:]
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, need at least {min_rows}")
    for number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise MeasureError(f"{path}: line {number} has {len(row)} columns, expected {width}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinite value")

    scale = table[:, 0]
    if np.any(np.diff(scale) < 0) or scale[-1] <= scale[0]:
        raise MeasureError(f"{path}: scale ({header[0]}) does not increase")
    if complex_values:
        columns = [table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(len(vectors))]
    else:
        columns = [table[:, 1 + k] for k in range(len(vectors))]
    return scale, columns


def figure(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    return f"{name} = {value:.6g}"


def crossing(x, y, level):
    """First x (interpolated in log x) where y falls below level, or None."""
    below = np.nonzero(y[1:] < level)[0]
    if below.size == 0:
        return None
    k = 1 + below[0]
    fraction = (level - y[k - 1]) / (y[k] - y[k - 1])
    return math.exp(math.log(x[k - 1]) + fraction * (math.log(x[k]) - math.log(x[k - 1])))


def log_interp(x, x_points, y_points):
    return float(np.interp(math.log(x), np.log(x_points), y_points))


def db(values):
    return 20 * np.log10(np.maximum(np.abs(values), 1e-300))


# eye

def eye_opening(time, vout, bits, rate, lead_in, skip=3, max_delay_bits=4, steps_per_bit=100):
    bits = np.asarray(bits, dtype=bool)
    period = 1.0 / rate
    index = np.arange(skip, len(bits))
    if index.size == 0 or bits[index].all() or not bits[index].any():
        raise MeasureError("no ones or no zeros left after the skipped bits")
    if time[0] > lead_in:
        raise MeasureError("waveform starts after the lead-in")

    best = None
    for step in range((max_delay_bits + 1) * steps_per_bit):
        delay = step * period / steps_per_bit
        instants = lead_in + index * period + delay
        if instants[-1] > time[-1]:
            break
        samples = np.interp(instants, time, vout)
        one_low = samples[bits[index]].min()
        zero_high = samples[~bits[index]].max()
        if best is None or one_low - zero_high > best["inner"]:
            best = {"inner": one_low - zero_high, "one_low": one_low, "zero_high": zero_high,
                    "delay": delay, "samples": samples}
    if best is None:
        raise MeasureError("waveform ends before the last bit is sampled")
    return best


def longest_run(bits, value, skip):
    """(length, last index) of the longest run of value whose last bit is not skipped."""
    best = (0, -1)
    length = 0
    for k, bit in enumerate(bits):
        length = length + 1 if bit == value else 0
        ends = length and (k + 1 == len(bits) or bits[k + 1] != value)
        if ends and k >= skip and length > best[0]:
            best = (length, k)
    return best


def measure_eye(time, vout, bits, rate, lead_in, skip=3, max_delay_bits=4, min_run=6):
    eye = eye_opening(time, vout, bits, rate, lead_in, skip, max_delay_bits)
    levels = {}
    for value in (1, 0):
        length, last = longest_run(list(bits), value, skip)
        if length < min_run:
            raise MeasureError(f"longest run of {value}s is {length} bits, need {min_run} to settle")
        levels[value] = (length, eye["samples"][last - skip])
    settled = levels[1][1] - levels[0][1]
    if settled <= 0:
        raise MeasureError(f"settled swing {settled * 1e3:.3g} mV is not positive (output inverted or dead)")
    return {
        "eye_ratio": eye["inner"] / settled,
        "inner_mv": eye["inner"] * 1e3,
        "settled_mv": settled * 1e3,
        "one_low_mv": eye["one_low"] * 1e3,
        "zero_high_mv": eye["zero_high"] * 1e3,
        "delay_ps": eye["delay"] * 1e12,
        "run_one_bits": levels[1][0],
        "run_zero_bits": levels[0][0],
    }


def run_eye(args):
    time, (vout,) = read_wrdata(args.file, ["vout"], min_rows=10)
    bits = prbs7_bits(args.bits, args.seed)
    return measure_eye(time, vout, bits, args.rate, args.lead_in, args.skip, args.max_delay)


# ac

def measure_ac(frequency, gain):
    if frequency[0] <= 0:
        raise MeasureError("frequencies must be positive")
    gain_db = db(gain)
    low = gain_db[0]
    bandwidth = crossing(frequency, gain_db, low + HALF_POWER_DB)
    if bandwidth is None:
        raise MeasureError(f"gain does not fall 3 dB within the sweep (ends at {frequency[-1]:.4g} Hz)")
    if frequency[0] > bandwidth / 10:
        raise MeasureError(f"sweep starts at {frequency[0]:.4g} Hz, less than a decade below the bandwidth")
    return {"gain_db": low, "bw_ghz": bandwidth / 1e9, "peaking_db": max(gain_db.max() - low, 0.0)}


def run_ac(args):
    frequency, (gain,) = read_wrdata(args.file, ["gain"], complex_values=True)
    result = measure_ac(frequency, gain)
    if args.off:
        frequency, (gain,) = read_wrdata(args.off, ["gain"], complex_values=True)
        result["bw_off_ghz"] = measure_ac(frequency, gain)["bw_ghz"]
    if args.step_file:
        cases = [("step", args.step_file, args.step), ("step100", args.step100_file, args.step100)]
        result.update(step_figures(cases, args.edge, result["gain_db"]))
    return result


# load sweep

def load_curve_names(loads):
    return [f"gain_{load}ff" for load in loads]


def measure_loadsweep(frequency, gains, loads):
    result = {}
    for load, gain in zip(loads, gains):
        try:
            figures = measure_ac(frequency, gain)
        except MeasureError as error:
            raise MeasureError(f"{load} fF: {error}") from None
        result[f"bw_ghz_{load}ff"] = figures["bw_ghz"]
        result[f"peaking_db_{load}ff"] = figures["peaking_db"]
    result["least_load_ff"] = least_load(loads, [result[f"peaking_db_{load}ff"] for load in loads])
    return result


def least_load(loads, peaking, limit=1.5):
    """Lightest load from which every heavier load peaks at most limit, linear between swept loads."""
    points = sorted(zip(loads, peaking))
    if points[-1][1] > limit:
        raise MeasureError(f"peaking above {limit} dB at the heaviest load, {points[-1][0]} fF")
    k = len(points) - 1
    while k > 0 and points[k - 1][1] <= limit:
        k -= 1
    if k == 0:
        return float(points[0][0])
    (light, high), (heavy, low) = points[k - 1], points[k]
    return light + (high - limit) / (high - low) * (heavy - light)


def parse_loads(text):
    try:
        loads = [int(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of whole femtofarads") from None
    if not loads or any(load <= 0 for load in loads) or len(set(loads)) != len(loads):
        raise argparse.ArgumentTypeError(f"{text!r}: loads must be positive and distinct")
    return loads


def run_loadsweep(args):
    frequency, gains = read_wrdata(args.file, load_curve_names(args.loads), complex_values=True, check_names=True)
    return measure_loadsweep(frequency, gains, args.loads)


# step

def measure_step(time, vout, edge, step, gain_db, window=10e-9, settle_after=2e-9, band=0.03, gain_tolerance=0.10):
    end = edge + window
    if time[0] > edge:
        raise MeasureError("waveform starts after the edge")
    if time[-1] < end * (1 - 1e-9):
        raise MeasureError(f"waveform ends at {time[-1] * 1e9:.4g} ns, before the end of the window at {end * 1e9:.4g} ns")

    initial = float(np.interp(edge, time, vout))
    final = float(np.interp(end, time, vout))
    swing = final - initial
    expected = 10 ** (gain_db / 20) * step
    if swing == 0:
        raise MeasureError("output does not move")

    inside = (time > edge + settle_after) & (time < end)
    checked = np.concatenate(([np.interp(edge + settle_after, time, vout)], vout[inside], [final]))
    deviation = np.abs(checked - final).max() / abs(swing)
    settled = deviation <= band and abs(swing - expected) <= gain_tolerance * abs(expected)
    return {"settled": 1 if settled else 0, "final_mv": final * 1e3, "swing_mv": swing * 1e3,
            "expected_mv": expected * 1e3, "deviation_pct": deviation * 100}


def step_figures(cases, edge, gain_db):
    """Figures of each (prefix, file, step) case; a case with no file is left out."""
    result = {}
    for prefix, path, step in cases:
        if not path:
            continue
        time, (vout,) = read_wrdata(path, ["vout"], min_rows=10)
        for name, value in measure_step(time, vout, edge, step, gain_db).items():
            result[f"{prefix}_{name}"] = value
    return result


def run_step(args):
    cases = [("step", args.file, args.step), ("step100", args.file100, args.step100)]
    return step_figures(cases, args.edge, args.gain_db)


# loop gain

def tian_loop_gain(v_vinj, i_vinj, v_iinj, i_iinj):
    # Tian, Visvanathan, Hantgan and Kundert, "Striving for small-signal stability" (loop-based two-port
    # algorithm), with V = v(x) and I = i(vinj), run 1 the voltage injection and run 2 the current
    # injection: T = -1 / (1 - 1/(2*(I1*V2 - V1*I2) + V1 + I2)).
    return -1.0 / (1.0 - 1.0 / (2.0 * (i_vinj * v_iinj - v_vinj * i_iinj) + v_vinj + i_iinj))


def measure_loop(frequency, loop_gain):
    if frequency[0] <= 0:
        raise MeasureError("frequencies must be positive")
    if loop_gain[0].real <= 0:
        raise MeasureError("loop gain at the lowest frequency is not positive (positive feedback or reversed injection)")
    magnitude_db = db(loop_gain)
    if magnitude_db[0] <= 0:
        raise MeasureError("loop gain is below one at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    # take the worst margin over every unity crossing, because a loop can cross back above one
    crossings = np.nonzero(np.sign(magnitude_db[1:]) != np.sign(magnitude_db[:-1]))[0]
    if crossings.size == 0:
        raise MeasureError(f"loop gain stays above one within the sweep (ends at {frequency[-1]:.4g} Hz)")
    margins = []
    for k in crossings:
        fraction = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
        log_f = math.log(frequency[k]) + fraction * (math.log(frequency[k + 1]) - math.log(frequency[k]))
        margins.append((180.0 + phase[k] + fraction * (phase[k + 1] - phase[k]), math.exp(log_f)))
    return {"pm_deg": min(margin for margin, _ in margins), "ugf_mhz": margins[0][1] / 1e6, "dc_db": magnitude_db[0]}


def read_tian(voltage_file, current_file):
    frequency, (v_vinj, i_vinj) = read_wrdata(voltage_file, ["v(x)", "i(vinj)"], complex_values=True)
    frequency_i, (v_iinj, i_iinj) = read_wrdata(current_file, ["v(x)", "i(vinj)"], complex_values=True)
    if frequency.shape != frequency_i.shape or not np.allclose(frequency, frequency_i, rtol=1e-6):
        raise MeasureError(f"{voltage_file} and {current_file} have different frequency points")
    with np.errstate(divide="ignore", invalid="ignore"):
        loop_gain = tian_loop_gain(v_vinj, i_vinj, v_iinj, i_iinj)
    if not np.all(np.isfinite(loop_gain)):
        raise MeasureError(f"{voltage_file}, {current_file}: loop gain is singular (injection not connected?)")
    return frequency, loop_gain


def run_loopgain(args):
    on = measure_loop(*read_tian(*args.on))
    off = measure_loop(*read_tian(*args.off))
    return {
        "pm_deg": min(on["pm_deg"], off["pm_deg"]),
        "pm_on_deg": on["pm_deg"],
        "pm_off_deg": off["pm_deg"],
        "ugf_on_mhz": on["ugf_mhz"],
        "ugf_off_mhz": off["ugf_mhz"],
        "dc_loop_gain_db": min(on["dc_db"], off["dc_db"]),
    }


# cancellation

def capacitance_per_side(frequency, v_outp, v_outn):
    if frequency[0] <= 0:
        raise MeasureError("frequencies must be positive")
    difference = v_outp - v_outn
    if np.any(difference == 0):
        raise MeasureError("differential output is zero")
    admittance = 2.0 / difference
    return admittance.imag / (2 * np.pi * frequency)


def covers(frequency, low, high):
    if not frequency[0] <= low <= high <= frequency[-1]:
        raise MeasureError(f"sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not hold {low:.4g} to {high:.4g} Hz")


def measure_cancel(frequency, c_on, c_off, at, low, high):
    covers(frequency, low, high)
    covers(frequency, at, at)
    band = (frequency >= low) & (frequency <= high)
    if np.any(c_off[band] <= 0):
        worst = frequency[band][np.argmin(c_off[band])]
        raise MeasureError(f"capacitance with cancellation off is not positive at {worst:.4g} Hz")
    ratio = (c_off - c_on) / c_off
    worst = np.argmax(np.where(band, ratio, -np.inf))
    return {"ratio": ratio[worst], "ratio_freq_mhz": frequency[worst] / 1e6,
            "ratio_at_mhz": log_interp(at, frequency, ratio),
            "c_on_ff": log_interp(at, frequency, c_on) * 1e15,
            "c_off_ff": log_interp(at, frequency, c_off) * 1e15}


def run_cancel(args):
    frequency, (on_p, on_n) = read_wrdata(args.on, ["v(outp)", "v(outn)"], complex_values=True)
    off_frequency, (off_p, off_n) = read_wrdata(args.off, ["v(outp)", "v(outn)"], complex_values=True)
    if len(frequency) != len(off_frequency) or np.any(frequency != off_frequency):
        raise MeasureError("the two runs have different frequency points")
    c_on = capacitance_per_side(frequency, on_p, on_n)
    c_off = capacitance_per_side(frequency, off_p, off_n)
    return measure_cancel(frequency, c_on, c_off, args.freq, args.low, args.high)


# command line

FILES = """Files are ngspice wrdata output written with 'set wr_singlescale' and
'set wr_vecnames': one header line of vector names, then one row per point.
A complex vector takes two columns (real, imaginary) under its name.
Relative file names are taken in $SIGNOFF_DIR when it is set."""

EYE_HELP = """Eye opening of a PRBS7 run.

FILE holds time and the differential output, for example
  wrdata eye.txt v(outp)-v(outn)
The transmitted bits are regenerated from the seed. Bit k is centred on
lead_in + (k + 0.5)/rate at the input. The delay from 0 to max_delay + 1 bit
periods (1/100 bit steps) with the largest inner eye is kept. The inner eye is
the lowest one minus the highest zero sampled at that delay, from bit skip on.
The settled swing is the sample at the end of the longest run of ones minus
the one at the end of the longest run of zeros (runs ending before bit skip
are ignored, and each must be at least 6 bits long).
eye_ratio = inner / settled, negative when the eye is closed. Delays whose
last sample falls after the end of FILE are not searched, so the run should
last (bits + max_delay + 1)/rate after the lead-in.
"""

AC_HELP = """Gain, bandwidth and peaking of an .ac run.

FILE holds frequency and the complex differential gain, for example
  wrdata ac.txt v(outp)-v(outn)
with a 1 V differential AC input. gain_db is taken at the first frequency,
bw_ghz at the first point 3.01 dB below it (interpolated in log frequency),
and peaking_db is the highest gain minus gain_db. The sweep must reach the
-3 dB point and start at least a decade below it. --off takes the same kind
of file with cancellation off and adds bw_off_ghz. --step-file and
--step100-file judge step runs as the step command does, with this gain_db.
"""

LOADSWEEP_HELP = """Bandwidth and peaking of .ac runs at several loads.

FILE holds frequency and one complex differential gain per load, named
gain_<load>ff in the order of --loads, each perhaps after its plot's name:
  wrdata loadsweep.txt ac1.gain_50ff ac2.gain_100ff
Each curve is judged as by the ac command, and gives bw_ghz_<load>ff and
peaking_db_<load>ff. The runs must share their frequencies. least_load_ff is
the lightest load from which every heavier load peaks by at most 1.5 dB,
interpolated linearly in peaking between the two loads around the crossing,
or the lightest load swept when none peaks more. A sweep whose heaviest load
peaks more than 1.5 dB fails.
"""

STEP_HELP = """Settling of a differential step.

FILE holds time and the differential output, for example
  wrdata step.txt v(outp)-v(outn)
The swing is the output at EDGE + 10 ns minus the output at EDGE.
step_settled = 1 when the output stays within 3% of the swing around its
value at EDGE + 10 ns from EDGE + 2 ns on, and the swing is within 10% of
10^(gain_db/20) * STEP. Otherwise step_settled = 0. The file must reach
EDGE + 10 ns. --file100 repeats this for a second step (--step100, 100 mV by
default) under the prefix step100_.
"""

LOOPGAIN_HELP = """Loop gain, unity-gain frequency and phase margin by Tian's method.

The loop is closed and broken at one node by a voltage source vinj in series
(x is its positive node, on either side of the break) and a current source
iinj into x. Each case takes two .ac runs, one with vinj at AC 1 and iinj at
AC 0, one the other way round, and each run writes frequency, v(x), i(vinj):

  vinj x y dc 0 ac 1
  iinj 0 x dc 0 ac 0
  .control
  set wr_singlescale
  set wr_vecnames
  ac dec 50 1k 10g
  wrdata tian_on_v.txt v(x) i(vinj)
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 50 1k 10g
  wrdata tian_on_i.txt v(x) i(vinj)
  .endc

--on and --off each take the voltage-injection file, then the current-
injection file. The sweep must start where the loop gain is above one and
positive, and reach the unity-gain frequency. The phase margin is 180 degrees
plus the unwrapped phase of T at each unity crossing, the worst crossing
counting. pm_deg and dc_loop_gain_db are the worse of the two cases.
"""

CANCEL_HELP = """Output capacitance per side with cancellation on and off.

The outputs are driven in antiphase by AC currents (+1 into outp, -1 into
outn) with the input at rest, and each file holds frequency, v(outp), v(outn):

  ip 0 outp dc 0 ac 1
  in outn 0 dc 0 ac 1
  .control
  set wr_singlescale
  set wr_vecnames
  ac dec 20 10meg 6g
  wrdata cancel_on.txt v(outp) v(outn)
  .endc

Y = 2/(v(outp) - v(outn)) is the admittance per side and
C = Im(Y)/(2*pi*f) at each point. ratio = (c_off - c_on)/c_off is the
worst (largest) from 20 MHz to 5 GHz (--low, --high), with its frequency.
ratio_at_mhz, c_on_ff and c_off_ff are taken at 100 MHz (--freq) by
interpolation in log frequency. Both runs must share their frequencies.
"""


def build_parser():
    parser = argparse.ArgumentParser(prog="measure.py", description="Post-processing of the bench waveforms.", epilog=FILES,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, text):
        sub = commands.add_parser(name, help=text.splitlines()[0], description=text, epilog=FILES,
                                  formatter_class=argparse.RawDescriptionHelpFormatter)
        return sub

    eye = command("eye", EYE_HELP)
    eye.add_argument("file")
    eye.add_argument("--rate", type=float, required=True, help="bit rate, b/s")
    eye.add_argument("--lead-in", type=float, required=True, help="time before bit 0, s")
    eye.add_argument("--bits", type=int, required=True, help="transmitted bit count")
    eye.add_argument("--seed", type=lambda text: int(text, 0), required=True, help="PRBS7 seed (0x7f)")
    eye.add_argument("--skip", type=int, default=3, help="bits left out after the lead-in (default 3)")
    eye.add_argument("--max-delay", type=int, default=4, help="delay searched, bit periods (default 4)")
    eye.set_defaults(run=run_eye)

    ac = command("ac", AC_HELP)
    ac.add_argument("file")
    ac.add_argument("--off", help="same run with cancellation off")
    ac.add_argument("--step-file", help="step run, judged as by step with this gain_db")
    ac.add_argument("--step100-file", help="second step run, as --file100 of step")
    ac.add_argument("--edge", type=float, default=1e-9, help="input edge time of the step runs, s (default 1e-9)")
    ac.add_argument("--step", type=float, default=0.02, help="differential input step, V (default 0.02)")
    ac.add_argument("--step100", type=float, default=0.1, help="second step size, V (default 0.1)")
    ac.set_defaults(run=run_ac)

    loadsweep = command("loadsweep", LOADSWEEP_HELP)
    loadsweep.add_argument("file")
    loadsweep.add_argument("--loads", type=parse_loads, required=True, help="loads per side, fF, as 50,100,150")
    loadsweep.set_defaults(run=run_loadsweep)

    step = command("step", STEP_HELP)
    step.add_argument("file")
    step.add_argument("--edge", type=float, required=True, help="input edge time, s")
    step.add_argument("--step", type=float, required=True, help="differential input step, V")
    step.add_argument("--gain-db", type=float, required=True, help="low-frequency gain, dB")
    step.add_argument("--file100", help="run with the second step size")
    step.add_argument("--step100", type=float, default=0.1, help="second step size, V (default 0.1)")
    step.set_defaults(run=run_step)

    loop = command("loopgain", LOOPGAIN_HELP)
    loop.add_argument("--on", nargs=2, required=True, metavar=("VFILE", "IFILE"))
    loop.add_argument("--off", nargs=2, required=True, metavar=("VFILE", "IFILE"))
    loop.set_defaults(run=run_loopgain)

    cancel = command("cancel", CANCEL_HELP)
    cancel.add_argument("--on", required=True, help="run with cancellation on")
    cancel.add_argument("--off", required=True, help="run with cancellation off")
    cancel.add_argument("--freq", type=float, default=100e6, help="spot frequency, Hz (default 100e6)")
    cancel.add_argument("--low", type=float, default=20e6, help="band start, Hz (default 20e6)")
    cancel.add_argument("--high", type=float, default=5e9, help="band end, Hz (default 5e9)")
    cancel.set_defaults(run=run_cancel)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        result = args.run(args)
        lines = [figure(name, value) for name, value in result.items()]
    except MeasureError as error:
        print(f"measure.py {args.command}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
