#!/usr/bin/env python3
import argparse
import csv
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNER_ORDER = ["typ", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]

# figures of the model bench that stand beside a transistor figure
MODEL_FIGURES = {"ac.gain_db": "gain_db", "ac.bw_ghz": "bw_ghz", "ac.peaking_db": "peaking_db",
                 "ac.bw_off_ghz": "bw_off_ghz"}


class TableError(Exception):
    pass


def rows_of(paths):
    rows = []
    for path in paths:
        with open(os.path.join(ROOT, path), "rb") as handle:
            data = tomllib.load(handle)
        rows += data.get("spec", [])
    return rows


def read_values(run):
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a table of row, where and value")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{path}: value {record['value']!r} of {record['row']} is not a number") from None
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


def read_model(run):
    folder = os.path.join(run, "spec", "model")
    if not os.path.isdir(folder):
        raise TableError(f"{folder}: no model bench in this run")
    figures = {}
    for corner in CORNER_ORDER:
        log = os.path.join(folder, corner, "command.log")
        if not os.path.isfile(log):
            raise TableError(f"{log}: no such file")
        with open(log) as handle:
            for line in handle:
                match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
                if match:
                    figures.setdefault(match.group(1), []).append((corner, float(match.group(2))))
    return figures


def summary(points, row):
    """Typical figure, worst figure with its place, least and greatest.

    A row with no limit has no worst figure.
    """
    if not points:
        return None
    if "max" in row:
        worst = max(points, key=lambda point: point[1])
    elif "min" in row:
        worst = min(points, key=lambda point: point[1])
    else:
        worst = None
    typical = [value for where, value in points if where == "typ"]
    values = [value for _, value in points]
    return {"typ": typical[0] if len(typical) == 1 else None, "worst": worst,
            "least": min(values), "greatest": max(values), "count": len(points),
            "samples": any("sample" in where for where, _ in points)}


def number(value):
    if value is None:
        return ""
    if abs(value) >= 100:
        return f"{value:.0f}"
    if abs(value) >= 10:
        return f"{value:.1f}"
    return f"{value:.3g}"


def cell(result):
    if result is None:
        return ""
    places = "every sample" if result["samples"] else "every corner"
    if result["count"] > 1 and result["least"] == result["greatest"]:
        text = number(result["least"])
        return f"**{text}** ({places})" if result["worst"] else f"{text} ({places})"
    parts = []
    if result["typ"] is not None and result["count"] > 1 and not result["samples"]:
        parts.append(number(result["typ"]))
    if result["worst"]:
        parts.append(f"**{number(result['worst'][1])}** ({result['worst'][0]})")
    elif result["count"] == 1:
        parts.append(number(result["least"]))
    if result["count"] > 1:
        parts.append(f"{number(result['least'])} to {number(result['greatest'])}")
    return ", ".join(parts)


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return f"reported, in {row['unit']}" if row.get("unit") else "reported"


def model_points(model, row):
    """The model bench's figure beside a row, at the row's corners, for rows without samples."""
    if row.get("samples"):
        return []
    name = MODEL_FIGURES.get(row["figure"])
    if row["figure"] == "model.bw_error_pct":
        name = "bw_error_pct"
    if name is None:
        return []
    corners = row.get("corners", CORNER_ORDER)
    return [point for point in model.get(name, []) if point[0] in corners]


# logic rows run once around the model, flow rows once on the routed controller
ONE_RUN = {"logic": ("model", "Icarus"), "flow": ("extracted", "routed, slow and fast")}


def one_run_points(points, place):
    return [(place, value) for _, value in points]


def table(rows, schematic, extracted, model):
    lines = ["| Row | Limit | Model | Schematic | Extracted core |", "|---|---|---|---|---|"]
    for row in rows:
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        bench = row["figure"].split(".")[0]
        if bench in ONE_RUN:
            column, place = ONE_RUN[bench]
            text = cell(summary(one_run_points(extracted.get(row["name"], []), place), row))
            cells = [text, "", ""] if column == "model" else ["", "", text]
        else:
            cells = [cell(summary(model_points(model, row), row)),
                     cell(summary(schematic.get(row["name"], []), row)),
                     cell(summary(extracted.get(row["name"], []), row))]
        lines.append(f"| {name} | {limit(row)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def begin_marker(block):
    return f"<!-- {block}: typed out by doc/tables.py, do not edit -->"


def end_marker(block):
    return f"<!-- end of {block} -->"


def replace_block(text, block, content):
    begin, end = begin_marker(block), end_marker(block)
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise TableError(f"the datasheet must hold the markers of the {block} once, in order")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{content}\n{end}{tail}"


def read_parameters(run):
    parameters = {}
    for corner in CORNER_ORDER:
        path = os.path.join(run, "spec", "model", corner, "parameters.txt")
        if not os.path.isfile(path):
            raise TableError(f"{path}: no such file")
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if len(fields) != 2:
                    raise TableError(f"{path}: line not read: {line.strip()}")
                parameters.setdefault(fields[0], {})[corner] = float(fields[1])
    return parameters


PARAMETER_UNITS = {"GM": ("mS", 1e3), "ROUT": ("ohm", 1), "CNODE": ("fF", 1e15), "F_IN": ("GHz", 1e-9),
                   "C1": ("fF", 1e15), "R2": ("ohm", 1), "R3": ("ohm", 1), "AF": ("", 1), "AM": ("", 1),
                   "F_Y": ("GHz", 1e-9), "F_Z": ("GHz", 1e-9)}


def parameter_table(parameters):
    lines = ["| Parameter | Unit | " + " | ".join(CORNER_ORDER) + " |", "|---|---|" + "---|" * len(CORNER_ORDER)]
    for name, (unit, scale) in PARAMETER_UNITS.items():
        if name not in parameters:
            raise TableError(f"the model's parameter {name} is missing")
        values = " | ".join(number(parameters[name][corner] * scale) for corner in CORNER_ORDER)
        lines.append(f"| {name} | {unit} | {values} |")
    return "\n".join(lines)


def own_table(rows, schematic, extracted):
    lines = ["| Row | Limit | Schematic | Extracted core |", "|---|---|---|---|"]
    for row in rows:
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {name} | {limit(row)} | {cell(summary(schematic.get(row['name'], []), row))} | "
                     f"{cell(summary(extracted.get(row['name'], []), row))} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Type the specification table of the datasheet from sign-off runs.")
    parser.add_argument("--extracted", default="build/signoff/norvic", help="run of signoff run signoff/norvic.toml")
    parser.add_argument("--schematic", default="build/schematic", help="run of signoff sim ... --schematic")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    try:
        rows = rows_of(["signoff/norvic.limits.toml"])
        own = [row for row in rows_of(["signoff/norvic.toml"]) if not row["figure"].startswith("model.")]
        extracted = read_values(args.extracted)
        schematic = read_values(args.schematic)
        model = read_model(args.extracted)
        with open(args.datasheet) as handle:
            text = handle.read()
        text = replace_block(text, "specification table", table(rows, schematic, extracted, model))
        text = replace_block(text, "own rows", own_table(own, schematic, extracted))
        text = replace_block(text, "model parameters", parameter_table(read_parameters(args.extracted)))
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    with open(args.datasheet, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
