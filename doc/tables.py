#!/usr/bin/env python3
import argparse
import csv
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BEGIN = "<!-- specification table: typed out by doc/tables.py, do not edit -->"
END = "<!-- end of specification table -->"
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
    """Typical figure, worst figure with its place, least and greatest."""
    if not points:
        return None
    if "max" in row:
        worst = max(points, key=lambda point: point[1])
    else:
        worst = min(points, key=lambda point: point[1])
    typical = [value for where, value in points if where == "typ"]
    values = [value for _, value in points]
    return {"typ": typical[0] if len(typical) == 1 else None, "worst": worst,
            "least": min(values), "greatest": max(values), "count": len(points)}


def number(value):
    return "" if value is None else f"{value:.3g}"


def cell(result):
    if result is None:
        return ""
    where = result["worst"][0]
    if result["count"] > 1 and result["least"] != result["greatest"]:
        spread = f", {number(result['least'])} to {number(result['greatest'])}"
    else:
        spread = ""
    typical = f"{number(result['typ'])}, " if result["typ"] is not None and result["count"] > 1 else ""
    return f"{typical}**{number(result['worst'][1])}** ({where}){spread}"


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return f"reported{unit}"


def table(rows, schematic, extracted, model):
    lines = ["| Row | Limit | Model | Schematic | Extracted core |", "|---|---|---|---|---|"]
    for row in rows:
        model_result = None
        if row["figure"] in MODEL_FIGURES:
            model_result = summary(model.get(MODEL_FIGURES[row["figure"]], []), row)
        if row["figure"] == "model.bw_error_pct":
            model_result = summary(model.get("bw_error_pct", []), row)
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {name} | {limit(row)} | {cell(model_result)} | "
                     f"{cell(summary(schematic.get(row['name'], []), row))} | "
                     f"{cell(summary(extracted.get(row['name'], []), row))} |")
    return "\n".join(lines)


def replace_block(text, block):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError("the datasheet must hold the table's begin and end markers once, in order")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{block}\n{END}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Type the specification table of the datasheet from sign-off runs.")
    parser.add_argument("--extracted", default="build/signoff/norvic", help="run of signoff run signoff/norvic.toml")
    parser.add_argument("--schematic", default="build/schematic", help="run of signoff sim ... --schematic")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    try:
        rows = rows_of(["signoff/norvic.limits.toml"])
        extracted = read_values(args.extracted)
        schematic = read_values(args.schematic)
        model = read_model(args.extracted)
        with open(args.datasheet) as handle:
            text = handle.read()
        text = replace_block(text, table(rows, schematic, extracted, model))
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    with open(args.datasheet, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
