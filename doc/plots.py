#!/usr/bin/env python3
import argparse
import io
import os
import shlex
import sys
import tempfile
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker as ticker  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
from measure import MeasureError, db, read_wrdata  # noqa: E402
from prbs7 import prbs7_bits  # noqa: E402

CORNERS = ("typ", "slow_hot")
LOAD_CORNERS = ("typ", "slow_hot", "slow_cold")
MAX_BYTES = 80_000


class PlotError(Exception):
    pass


# run folders

def corner_folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: no such run folder")
    return folder


def conditions(folder):
    path = os.path.join(folder, "run.sp")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    with open(path) as handle:
        first = handle.readline().strip()
    if not first.startswith("* run at "):
        raise PlotError(f"{path}: first line does not give the corner ({first!r})")
    return first[len("* run at "):]


def netlist(folder):
    """Which core a run simulated, from the cells it was given."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    inside = False
    found = False
    hierarchical = False
    with open(path) as handle:
        for line in handle:
            words = line.lower().split()
            if words[:2] == [".subckt", "norvic_core"]:
                inside = found = True
            elif inside and words[:1] == [".ends"]:
                inside = False
            elif inside and words and words[0].startswith("x") and words[-1] == "norvic_gm":
                hierarchical = True
    if not found:
        return "leaf-cell schematics"
    return "schematic" if hierarchical else "extracted core"


def source(run, bench, corners):
    """Caption naming the netlist and corners of a bench's runs."""
    parts = []
    for corner in corners:
        folder = corner_folder(run, bench, corner)
        parts.append((netlist(folder), f"{corner} ({conditions(folder)})"))
    kinds = sorted({kind for kind, _ in parts})
    if len(kinds) == 1:
        return f"{kinds[0]}, " + "\n".join(where for _, where in parts)
    return "\n".join(f"{kind}, {where}" for kind, where in parts)


def data(run, bench, corner, name):
    return os.path.join(corner_folder(run, bench, corner), name)


def post_arguments(config, bench):
    """The post command's arguments of a bench, as measure.py parses them."""
    with open(config, "rb") as handle:
        benches = tomllib.load(handle).get("bench", [])
    for entry in benches:
        if entry.get("name") == bench:
            words = shlex.split(entry.get("post", ""))
            if words[:2] != ["python3", "benches/measure.py"]:
                raise PlotError(f"{config}: bench {bench} has no measure.py post command")
            return measure.build_parser().parse_args(words[2:])
    raise PlotError(f"{config}: no bench named {bench}")


# figures

def new_figure(rows=1, height=3.6):
    figure, axes = plt.subplots(rows, 1, figsize=(6.4, height), sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, out, name):
    path = os.path.join(out, name)
    figure.tight_layout()

    # a palette of 128 colours keeps the many eye traces well under the size limit
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)
    size = os.path.getsize(path)
    if size > MAX_BYTES:
        raise PlotError(f"{path}: {size} bytes, over {MAX_BYTES}")
    return path


def plot_response(run, out):
    figure, (axis,) = new_figure()
    for corner, style in zip(CORNERS, ("-", "--")):
        for file, label in (("ac_on.dat", "on"), ("ac_off.dat", "off")):
            frequency, (gain,) = read_wrdata(data(run, "ac", corner, file), ["gain"], complex_values=True,
                                              check_names=True)
            axis.semilogx(frequency / 1e9, db(gain), style, label=f"cancellation {label}, {corner}")
    axis.set_xlim(1e-2, 20)
    axis.set_ylim(-20, 20)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Differential gain (dB)")
    axis.set_title("Gain into 150 fF per side\n" + source(run, "ac", CORNERS), fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    return save(figure, out, "norvic_response.png")


def plot_step(run, out):
    file = data(run, "ac", "typ", "step20.dat")
    time, (vod,) = read_wrdata(file, ["vod"], min_rows=10, check_names=True)
    figure, (axis,) = new_figure()
    axis.plot(time * 1e9, vod * 1e3, label="differential output")
    axis.set_xlabel("Time (ns)")
    axis.set_ylabel("Output (mV)")
    axis.set_title("20 mV differential input step at 1 ns, cancellation on\n" + source(run, "ac", ["typ"]), fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    return save(figure, out, "norvic_step20.png")


def plot_eye(run, out, config):
    args = post_arguments(config, "eye")
    time, (vod,) = read_wrdata(data(run, "eye", "typ", args.file), ["vout"], min_rows=10)
    bits = prbs7_bits(args.bits, args.seed)
    eye = measure.measure_eye(time, vod, bits, args.rate, args.lead_in, args.skip, args.max_delay)
    period = 1 / args.rate

    # fold at the unit interval from the first bit judged on, and show two intervals
    start = args.lead_in + args.skip * period
    keep = time >= start
    if np.count_nonzero(keep) < 10:
        raise PlotError("eye waveform ends before the folded window")
    phase = (time[keep] - start) / period
    traces = np.split(np.arange(phase.size), np.nonzero(np.diff(np.floor(phase)))[0] + 1)

    figure, (axis,) = new_figure()
    for trace in traces:
        for shift in (0, 1):
            axis.plot((phase[trace] % 1 + shift) * period * 1e12, vod[keep][trace] * 1e3,
                      color="C0", linewidth=0.6, alpha=0.5)
    sampling = (eye["delay_ps"] * 1e-12 / period) % 1
    for shift, label in ((0, "sampling phase"), (1, None)):
        axis.axvline((sampling + shift) * period * 1e12, color="C3", linewidth=0.8, label=label)
    axis.axhline(eye["one_low_mv"], color="C2", linewidth=0.8, linestyle="--", label="lowest one, highest zero")
    axis.axhline(eye["zero_high_mv"], color="C2", linewidth=0.8, linestyle="--")
    axis.set_xlim(0, 2 * period * 1e12)
    axis.set_xlabel("Time from the bit edge at the input, folded at one unit interval (ps)")
    axis.set_ylabel("Differential output (mV)")
    axis.set_title(f"Eye at {args.rate / 1e9:g} Gb/s, PRBS7, eye ratio {eye['eye_ratio']:.3f}\n"
                   + source(run, "eye", ["typ"]), fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="center right")
    return save(figure, out, "norvic_eye_2g.png")


def plot_cmfb(run, out):
    figure, (magnitude, phase) = new_figure(rows=2, height=5.0)
    for case in ("on", "off"):
        frequency, loop = measure.read_tian(data(run, "cmfb", "typ", f"tian_{case}_v.dat"),
                                            data(run, "cmfb", "typ", f"tian_{case}_i.dat"))
        margin = measure.measure_loop(frequency, loop)
        label = f"cancellation {case}, margin {margin['pm_deg']:.1f} deg at {margin['ugf_mhz']:.0f} MHz"
        magnitude.semilogx(frequency, db(loop), label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))), label=f"cancellation {case}")
    magnitude.axhline(0, color="black", linewidth=0.6)
    phase.axhline(-180, color="black", linewidth=0.6)
    magnitude.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    magnitude.set_title("Common-mode loop gain, Tian's method at the load gates\n" + source(run, "cmfb", ["typ"]), fontsize=9)
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=8)
    return save(figure, out, "norvic_cmfb_loop.png")


def plot_supply(run, out):
    frequency, (cm, dm) = read_wrdata(data(run, "psrr", "typ", "psrr.dat"), ["cm", "dm"], complex_values=True,
                                     check_names=True)
    figure, (axis,) = new_figure()
    axis.semilogx(frequency, db(cm), label="to the output common mode")

    # below -180 dB the differential transfer is rounding in the solver, so the axis stops there
    if np.abs(dm).max() > 1e-9:
        axis.semilogx(frequency, db(dm), label="to the differential output")
    else:
        axis.plot([], [], " ", label="to the differential output: below -180 dB")
    axis.set_ylim(bottom=-180)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Transfer from vdd (dB)")
    axis.set_title("Supply ripple to the outputs, input at rest\n" + source(run, "psrr", ["typ"]), fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    return save(figure, out, "norvic_supply.png")


def plot_loadsweep(run, out, config):
    args = post_arguments(config, "loadsweep")
    figure, (bandwidth, peaking) = new_figure(rows=2, height=5.0)
    for corner in LOAD_CORNERS:
        frequency, gains = read_wrdata(data(run, "loadsweep", corner, args.file), measure.load_curve_names(args.loads),
                                       complex_values=True, check_names=True)
        figures = measure.measure_loadsweep(frequency, gains, args.loads)
        bandwidth.plot(args.loads, [figures[f"bw_ghz_{load}ff"] for load in args.loads], "o-", label=corner)
        peaking.plot(args.loads, [figures[f"peaking_db_{load}ff"] for load in args.loads], "o-", label=corner)
    bandwidth.set_ylabel("-3 dB bandwidth (GHz)")
    peaking.set_ylabel("Peaking (dB)")
    peaking.set_xlabel("Load per side (fF)")
    bandwidth.set_title("Bandwidth and peaking against the load, cancellation on\n"
                        + source(run, "loadsweep", LOAD_CORNERS), fontsize=9)
    for axis in (bandwidth, peaking):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    return save(figure, out, "norvic_loadsweep.png")


def plot_noise(run, out):
    frequency, (output, _) = read_wrdata(data(run, "noise", "typ", "noise_out.dat"),
                                         ["onoise_spectrum", "inoise_spectrum"], check_names=True)
    figure, (axis,) = new_figure()
    axis.loglog(frequency, output * 1e9, label="differential output")
    axis.yaxis.set_major_formatter(ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(ticker.ScalarFormatter())
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Noise density (nV/sqrt(Hz))")
    axis.set_title("Output noise, 50 ohm source each side, 150 fF per side, cancellation on\n"
                   + source(run, "noise", ["typ"]), fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    return save(figure, out, "norvic_noise.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots.py", description="Datasheet plots from a sign-off run's files.")
    parser.add_argument("run", help="run folder, as build/signoff/norvic or the --out folder of signoff sim")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for the PNG files (default doc)")
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "norvic.toml"),
                        help="configuration whose post commands give the eye and load-sweep settings")
    args = parser.parse_args(argv)
    args.run = os.path.abspath(args.run)
    os.makedirs(args.out, exist_ok=True)

    # draw into a scratch folder and move the set only once every plot is drawn
    with tempfile.TemporaryDirectory(dir=args.out) as scratch:
        steps = [
            lambda: plot_response(args.run, scratch),
            lambda: plot_step(args.run, scratch),
            lambda: plot_eye(args.run, scratch, args.config),
            lambda: plot_cmfb(args.run, scratch),
            lambda: plot_supply(args.run, scratch),
            lambda: plot_loadsweep(args.run, scratch, args.config),
            lambda: plot_noise(args.run, scratch),
        ]
        written = []
        for step in steps:
            try:
                written.append(step())
            except (MeasureError, PlotError, OSError, tomllib.TOMLDecodeError) as error:
                print(f"plots.py: {error}", file=sys.stderr)
                return 1
        for path in written:
            final = os.path.join(args.out, os.path.basename(path))
            os.replace(path, final)
            print(final)
    return 0

if __name__ == "__main__":
    sys.exit(main())
