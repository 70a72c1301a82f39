#!/usr/bin/env python3
"""Print the README's table of results from a sign-off run's spec/values.csv.

Usage: python3 doc/results.py build/signoff/volant/spec/values.csv "run label"
"""
import csv
import sys
import tomllib
from collections import defaultdict

CORNERS = ("tt", "ss_cold", "ff_hot")


def rows_of(paths):
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    return f"at most {row['max']}{unit}"


def meets(row, value):
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    values = defaultdict(dict)
    views = defaultdict(set)
    with open(argv[1]) as handle:
        for record in csv.DictReader(handle):
            where = record["where"]
            corner = next((c for c in CORNERS if where == c or where.startswith(c + "_sample")), None)
            if corner is None:
                raise SystemExit(f"unknown corner {where}")
            value = float(record["value"])
            values[record["row"]].setdefault(corner, []).append(value)
            views[record["row"]].add(record["netlist"])
    specs = rows_of(["signoff/volant.limits.toml", "signoff/volant.toml"])
    print(f"Figures from {argv[2]}; worst of the mismatch samples where a row has them.")
    print()
    print("| Row | Limit | tt | ss_cold | ff_hot | View | Status |")
    print("|---|---|---|---|---|---|---|")
    for row in specs:
        name = row["name"]
        cells = []
        status = "met"
        measured = values.get(name, {})
        for corner in CORNERS:
            if corner not in measured:
                wanted = row.get("corners", list(CORNERS))
                cells.append("not run" if corner in wanted else "")
                if corner in wanted:
                    status = "not measured"
                continue
            samples = measured[corner]
            worst = max(samples) if "max" in row else min(samples)
            cells.append(f"{worst:.4g}")
            if not all(meets(row, value) for value in samples) and status == "met":
                status = "missed"
        if row.get("stretch"):
            status += " (stretch)"
        view = ", ".join(sorted(views.get(name, []))) or "none"
        print(f"| {name} | {limit_text(row)} | {' | '.join(cells)} | {view} | {status} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
