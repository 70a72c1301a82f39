#!/usr/bin/env python3
"""Print the README's table of results from a sign-off run's own table and values.

Usage: python3 doc/results.py "run label" SPEC_DIR
SPEC_DIR is a run's build/signoff/volant/spec, holding signoff's table.md and values.csv. Every
status is signoff's own, as its table prints it, and every figure is a value it recorded; this
script judges nothing. A corner where a row holds and signoff recorded no value reads "no value".
"""
import csv
import pathlib
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ff_hot")
CONFIGURATION = ("signoff/volant.limits.toml", "signoff/volant.toml")


class RecordError(Exception):
    """A run's table or values that cannot be read as signoff writes them."""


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


def read_table(path):
    """{about: status} from signoff's table.md."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise RecordError(f"{path}: not signoff's table")
    header = [cell.strip() for cell in lines[0].strip().strip("|").split("|")]
    if "Status" not in header:
        raise RecordError(f"{path}: no Status column")
    statuses = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header):
            raise RecordError(f"{path}:{number}: {len(cells)} cells, header has {len(header)}")
        statuses[cells[0]] = cells[header.index("Status")]
    return statuses


def read_values(path):
    """{row: {corner: [values]}} and {row: {netlists}} from signoff's values.csv."""
    values, views = {}, {}
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    for number, record in enumerate(records, start=2):
        try:
            where, value = record["where"], float(record["value"])
            name, netlist = record["row"], record["netlist"]
        except (KeyError, TypeError, ValueError) as error:
            raise RecordError(f"{path}:{number}: not a row of values") from error
        corner = next((c for c in CORNERS if where == c or where.startswith(c + " sample ")), None)
        if corner is None:
            raise RecordError(f"{path}:{number}: unknown corner {where}")
        values.setdefault(name, {}).setdefault(corner, []).append(value)
        views.setdefault(name, set()).add(netlist)
    return values, views


def table(label, spec_dir, rows):
    spec_dir = pathlib.Path(spec_dir)
    statuses = read_table(spec_dir / "table.md")
    values, views = read_values(spec_dir / "values.csv")
    lines = [f"Figures and statuses from signoff's table of {label}; the worst sample at each "
             "corner where a row has mismatch samples.", "",
             "| Row | Limit | tt | ss_cold | ff_hot | View | Status |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        status = statuses.get(row.get("about", name))
        if status is None:
            raise RecordError(f"signoff's table has no row for {name}")
        wanted = row.get("corners", list(CORNERS))
        measured = values.get(name, {})
        cells = []
        for corner in CORNERS:
            if corner in measured:
                # the worst in the direction of the limit, for display only
                pick = max if "max" in row else min
                cells.append(f"{pick(measured[corner]):.4g}")
            else:
                cells.append("no value" if corner in wanted else "")
        view = ", ".join(sorted(views.get(name, []))) or "none"
        lines.append(f"| {name} | {limit_text(row)} | {' | '.join(cells)} | {view} | {status} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        print(table(argv[1], argv[2], rows_of(CONFIGURATION)))
    except RecordError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
