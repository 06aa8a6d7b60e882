import argparse
import re
import statistics
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(log):
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def samples(folder, bench, corner):
    runs = sorted((folder / "spec" / bench).glob(f"{corner}_sample_*"),
                  key=lambda path: int(path.name.rsplit("_", 1)[1]))
    return [(run.name.rsplit("_", 1)[1], figures(run / "run.log")) for run in runs]


def main():
    parser = argparse.ArgumentParser(description="gain-check yield over mismatch samples")
    parser.add_argument("build", type=Path)
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args()

    print("| Corner | Samples | False fails | 10 dB failed | 8 dB passed | Open gain (dB) | Comparator offset (mV) |")
    print("|---|---|---|---|---|---|---|")
    for corner in args.corners:
        checks = samples(args.build / corner, "gaincheck", corner)
        offsets = [found["comp_offset_mv"]
                   for _, found in samples(args.build / f"{corner}-comp", "comp_offset", corner)
                   if "comp_offset_mv" in found]

        # a production check fails a part when channel 01 fails or channel 10
        # passes; a run with no decision counts as a false fail
        false_fails = []
        failed_10db = []
        passed_8db = []
        gains = []
        for seed, found in checks:
            if "errors" not in found or found.get("missing", 1) > 0:
                false_fails.append(seed)
                continue
            if found["pass_open"] < 0.5 or found["pass_unity"] > 0.5:
                false_fails.append(seed)
            if found["pass_10db"] < 0.5:
                failed_10db.append(seed)
            if found["pass_8db"] > 0.5:
                passed_8db.append(seed)
            gains.append(found["gain_db"])

        def listed(seeds):
            if not seeds:
                return "0"
            return f"{len(seeds)} (seed{'s' if len(seeds) > 1 else ''} {', '.join(seeds)})"

        gain = f"{min(gains):.2f} to {max(gains):.2f}" if gains else "none"
        if len(offsets) > 1:
            offset = (f"{statistics.mean(offsets):.2f} mean, {statistics.stdev(offsets):.2f} sigma"
                      f" over {len(offsets)}")
        else:
            offset = "none"
        print(f"| {corner} | {len(checks)} | {listed(false_fails)} | {listed(failed_10db)}"
              f" | {listed(passed_8db)} | {gain} | {offset} |")


if __name__ == "__main__":
    main()
