#!/usr/bin/env python3
"""Print the README's table of results from a sign-off run's spec/values.csv.

Usage: python3 doc/results.py "run label" VALUES.csv [VALUES.csv ...] [--runs SPEC_DIR ...]
A later file's rows replace an earlier file's rows of the same name. A row that a file leaves
without values (one of its runs gave none) takes the figures that its bench printed in each run
folder under SPEC_DIR (BENCH/CORNER[_sample_N]/run.log and post.log); a run that printed none
stays "no value".
"""
import csv
import pathlib
import re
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


def printed_figures(run_folder):
    # a run that ngspice stopped or flagged gives no value, whatever it printed before
    log = run_folder / "run.log"
    if log.is_file():
        text = log.read_text(errors="replace")
        if "aborted" in text or re.search(r"^\s*Error", text, re.M):
            return {}
    figures = {}
    for name in ("run.log", "post.log"):
        path = run_folder / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)", line)
                if match:
                    try:
                        figures[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
    return figures


def from_runs(spec_dirs, row):
    bench, figure = row["figure"].split(".", 1)
    # the first SPEC_DIR that holds a bench's run at a corner speaks for that corner
    found = {}
    for spec_dir in spec_dirs:
        here = {}
        for folder in sorted(pathlib.Path(spec_dir, bench).glob("*")):
            corner = next((c for c in CORNERS if folder.name == c or folder.name.startswith(c + "_sample")), None)
            if corner is None or corner in found:
                continue
            value = printed_figures(folder).get(figure)
            here.setdefault(corner, [])
            if value is not None:
                here[corner].append(value)
        for corner, seen in here.items():
            if seen:
                found[corner] = seen
            else:
                found.setdefault(corner, None)
    return {corner: seen for corner, seen in found.items() if seen}


def main(argv):
    runs = []
    if "--runs" in argv:
        at = argv.index("--runs")
        argv, runs = argv[:at], argv[at + 1:]
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    values = defaultdict(dict)
    views = defaultdict(set)
    for path in argv[2:]:
        with open(path) as handle:
            records = list(csv.DictReader(handle))
        for name in {record["row"] for record in records}:
            values.pop(name, None)
            views.pop(name, None)
        for record in records:
            where = record["where"]
            corner = next((c for c in CORNERS if where == c or where.startswith(c + "_sample")), None)
            if corner is None:
                raise SystemExit(f"unknown corner {where}")
            value = float(record["value"])
            values[record["row"]].setdefault(corner, []).append(value)
            views[record["row"]].add(record["netlist"])
    specs = rows_of(["signoff/volant.limits.toml", "signoff/volant.toml"])
    print(f"Figures from {argv[1]}; worst of the mismatch samples where a row has them.")
    print()
    print("| Row | Limit | tt | ss_cold | ff_hot | View | Status |")
    print("|---|---|---|---|---|---|---|")
    for row in specs:
        name = row["name"]
        cells = []
        status = "met"
        measured = values.get(name, {})
        if not measured and runs:
            measured = from_runs(runs, row)
            if measured:
                views[name].add("schematic")
        for corner in CORNERS:
            if corner not in measured:
                wanted = row.get("corners", list(CORNERS))
                cells.append("no value" if corner in wanted else "")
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
