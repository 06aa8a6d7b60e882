import argparse
import re
import statistics
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")
CHECK_FIGURES = ("gain_db", "pass_open", "pass_unity", "pass_10db", "pass_8db", "missing")


class YieldError(Exception):
    pass


def figures(log, wanted):
    if not log.is_file():
        raise YieldError(f"{log}: missing")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in wanted:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise YieldError(f"{log}: {match.group(1)} is not a number: {match.group(2)}")
    absent = [name for name in wanted if name not in found]
    if absent:
        raise YieldError(f"{log}: no {', '.join(absent)}")
    return found


def samples(folder, bench, corner, wanted):
    runs = sorted((folder / "spec" / bench).glob(f"{corner}_sample_*"),
                  key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise YieldError(f"{folder}: no samples of {bench} at {corner}")
    return [(run.name.rsplit("_", 1)[1], figures(run / "run.log", wanted)) for run in runs]


def summarise(checks, offsets):
    # a production check fails a part when channel 01 fails or channel 10
    # passes; a check with no decision counts as a false fail
    result = {"samples": len(checks), "false_fails": [], "failed_10db": [], "passed_8db": []}
    gains = []
    for seed, found in checks:
        if found["missing"] > 0 or found["pass_open"] < 0.5 or found["pass_unity"] > 0.5:
            result["false_fails"].append(seed)
        if found["pass_10db"] < 0.5:
            result["failed_10db"].append(seed)
        if found["pass_8db"] > 0.5:
            result["passed_8db"].append(seed)
        gains.append(found["gain_db"])
    if len(offsets) < 2:
        raise YieldError("fewer than two comparator offset samples")
    result["gain_min"] = min(gains)
    result["gain_max"] = max(gains)
    result["offset_mean"] = statistics.mean(offsets)
    result["offset_sigma"] = statistics.stdev(offsets)
    return result


def listed(seeds):
    if not seeds:
        return "0"
    return f"{len(seeds)} (seed{'s' if len(seeds) > 1 else ''} {', '.join(seeds)})"


def main(argv=None):
    parser = argparse.ArgumentParser(description="gain-check yield over mismatch samples")
    parser.add_argument("build", type=Path)
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args(argv)

    rows = []
    try:
        for corner in args.corners:
            checks = samples(args.build / corner, "gaincheck", corner, CHECK_FIGURES)
            offsets = [found["comp_offset_mv"] for _, found in
                       samples(args.build / f"{corner}-comp", "comp_offset", corner, ("comp_offset_mv",))]
            rows.append((corner, summarise(checks, offsets)))
    except YieldError as error:
        print(f"gaincheck_yield: {error}", file=sys.stderr)
        return 1

    print("| Corner | Samples | False fails | 10 dB failed | 8 dB passed | Open gain (dB) | Comparator offset (mV) |")
    print("|---|---|---|---|---|---|---|")
    for corner, result in rows:
        print(f"| {corner} | {result['samples']} | {listed(result['false_fails'])}"
              f" | {listed(result['failed_10db'])} | {listed(result['passed_8db'])}"
              f" | {result['gain_min']:.2f} to {result['gain_max']:.2f}"
              f" | {result['offset_mean']:.2f} mean, {result['offset_sigma']:.2f} sigma |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
