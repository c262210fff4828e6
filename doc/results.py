#!/usr/bin/env python3
"""Datasheet results table from a signoff run's values.csv and the limits of its configuration."""

import argparse
import csv
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = "tt_1v80_27c"
BEGIN = "<!-- results table: made by doc/results.py, do not edit by hand -->"
END = "<!-- end of results table -->"

# What each bench simulates
SOURCE = {
    "trim": "extracted array",
    "th": "extracted array, samplers schematic",
    "comp": "schematic",
    "top": "extracted array, other blocks schematic",
    "power": "extracted array, other blocks schematic, logic as kit cells",
    "cal": "model codes on the extracted array, samplers schematic",
    "model_fit": "model against the extracted array",
    "model": "model, parameters from the extracted array",
    "logic": "RTL",
    "flow": "routed logic",
}


def read_rows(config):
    """Rows of a limits file with their figure, limit and words, in file order."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    for spec in data.get("spec", []):
        if "max" in spec and "min" in spec:
            limit = f"{spec['min']} to {spec['max']}"
        elif "max" in spec:
            limit = f"at most {spec['max']}"
        elif "min" in spec:
            limit = f"at least {spec['min']}"
        else:
            raise ValueError(f"row {spec.get('name')} has no limit")
        rows.append({"name": spec["name"], "about": spec.get("about", spec["name"]),
                     "bench": spec["figure"].split(".")[0], "limit": limit,
                     "unit": spec.get("unit", ""), "stretch": bool(spec.get("stretch", False)),
                     "statistic": spec.get("statistic")})
    if not rows:
        raise ValueError(f"{config} holds no rows")
    return rows


def read_values(path):
    """Values of a run, by row, as (where, value) pairs."""
    values = {}
    with Path(path).open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path} has no row, where and value columns")
        for line in reader:
            text = (line["value"] or "").strip()
            if not text:
                continue
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}: value {text!r} of row {line['row']} is not a number") from None
            values.setdefault(line["row"], []).append((line["where"], value))
    if not values:
        raise ValueError(f"{path} holds no values")
    return values


def summary(pairs):
    """Least, typical and greatest of one row's values. Typical is the plain typical corner, or
    the median of its samples."""
    numbers = [value for _, value in pairs]
    at_typical = [(where, value) for where, value in pairs if where.startswith(TYPICAL)]
    plain = [value for where, value in at_typical if "sample" not in where]
    samples = [value for where, value in at_typical if "sample" in where]
    typical = plain[0] if plain else statistics.median(samples) if samples else None
    return min(numbers), typical, max(numbers)


def number(value):
    return "" if value is None else f"{value:.4g}"


def table(rows, values):
    lines = ["| Figure | Limit | Least | Typical | Greatest | Unit | Shown on |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        about = row["about"] + (" (stretch)" if row["stretch"] else "")
        if row["name"] not in values:
            lines.append(f"| {about} | {row['limit']} | not measured | | | {row['unit']} | {SOURCE.get(row['bench'], '')} |")
            continue
        least, typical, greatest = summary(values[row["name"]])
        lines.append(f"| {about} | {row['limit']} | {number(least)} | {number(typical)} | {number(greatest)} "
                     f"| {row['unit']} | {SOURCE.get(row['bench'], '')} |")
    return "\n".join(lines)


def replace_block(text, block):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ValueError("the document needs one results block between its two markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{block}\n{END}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff run")
    parser.add_argument("--limits", type=Path, action="append",
                        help="limits or configuration files with the rows (default the project's two)")
    parser.add_argument("--document", type=Path, help="write the table into this document's results block")
    args = parser.parse_args(argv)
    limits = args.limits or [ROOT / "signoff" / "mudsit.limits.toml", ROOT / "signoff" / "mudsit.toml"]
    rows = [row for path in limits for row in read_rows(path)]
    block = table(rows, read_values(args.values))
    if args.document:
        args.document.write_text(replace_block(args.document.read_text(), block))
    else:
        print(block)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        sys.exit(1)
