#!/usr/bin/env python3
"""Print the README's table of results from a sign-off run's own table and values.

Usage, from the project's root: python3 doc/results.py "run label" SPEC_DIR
SPEC_DIR is a run's build/signoff/volant/spec, holding signoff's table.md and values.csv. Every
figure is a value that signoff recorded, and every status is signoff's own, as its table prints
it, but for the one case below; this script judges nothing. A corner where a row holds and
signoff recorded no value reads "no value". A row run at the ends of the temperature range at each
corner's process and supply shows the worst of them, with its temperature. signoff names as
"schematic" every netlist that is not the macro's layout, also where the configuration puts a
cell's extraction into it; the View column names that extraction for every row whose bench
simulates a deck.

The one case: a row that signoff's table calls "not measured" and that the project's open list,
signoff/pending, records as missed (its reason begins with "missed") reads "missed
(signoff/pending); signoff: not measured", so that a record without the row's figures does not
hide a miss that the open list gives with its figures. A line of the open list that is neither a
comment nor a key with a reason stops the script.
"""
import csv
import pathlib
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ff_hot")
CONFIGURATION = ("signoff/volant.limits.toml", "signoff/volant.toml")
PENDING = "signoff/pending"
SPEC_KEY = "volant:spec:"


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


def read_pending(path=PENDING):
    """{row: reason} of the open list's rows of the specification (keys volant:spec:ROW)."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    reasons = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) != 2:
            raise RecordError(f"{path}:{number}: a key with no reason")
        if words[0].startswith(SPEC_KEY):
            reasons[words[0][len(SPEC_KEY):]] = words[1].strip()
    return reasons


def shown_status(status, reason):
    """signoff's status, or the open list's miss where signoff measured nothing ("" for no row)."""
    if status == "not measured" and reason.startswith("missed"):
        return "missed (signoff/pending); signoff: not measured"
    return status


def split_where(where):
    """(corner, temperature or None) of signoff's 'CORNER[ temp=T][ sample N]'."""
    words = where.split()
    corner, temperature = (words[0] if words else None), None
    rest = words[1:]
    if rest and rest[0].startswith("temp="):
        temperature = rest.pop(0)[len("temp="):]
        try:
            float(temperature)
        except ValueError:
            return None, None
    if rest and not (len(rest) == 2 and rest[0] == "sample" and rest[1].isdigit()):
        return None, None
    return (corner if corner in CORNERS else None), temperature


def read_values(path):
    """{row: {corner: [(value, temperature)]}} and {row: {netlists}} from signoff's values.csv."""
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
        corner, temperature = split_where(where)
        if corner is None:
            raise RecordError(f"{path}:{number}: unknown corner {where}")
        values.setdefault(name, {}).setdefault(corner, []).append((value, temperature))
        views.setdefault(name, set()).add(netlist)
    return values, views


def extracted_cells(path=CONFIGURATION[1]):
    """Cells that the configuration simulates from their extraction, and its deck benches."""
    with open(path, "rb") as handle:
        configuration = tomllib.load(handle)
    cells = [cell["name"] for cell in configuration.get("cell", []) if "extracted" in cell]
    decks = {bench["name"] for bench in configuration.get("bench", []) if "deck" in bench}
    return cells, decks


def view_of(row, netlists, extracted, decks):
    if not netlists:
        return "none"
    names = sorted(netlists)
    bench = row.get("figure", "").split(".")[0]
    if extracted and bench in decks and "schematic" in netlists:
        names[names.index("schematic")] = (
            f"extraction of {', '.join(extracted)}, other blocks schematic")
    return ", ".join(names)


def table(label, spec_dir, rows, extracted=(), decks=(), pending=None):
    """The README's table; pending is {row: reason} of the open list, or None for no list."""
    spec_dir = pathlib.Path(spec_dir)
    pending = pending or {}
    statuses = read_table(spec_dir / "table.md")
    values, views = read_values(spec_dir / "values.csv")
    lines = [f"Figures and statuses from signoff's table of {label}; the worst sample at each "
             "corner where a row has mismatch samples, and the worst of the temperature ends, with its "
             "temperature, where a row runs at both.", "",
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
                value, temperature = pick(measured[corner], key=lambda pair: pair[0])
                at = f" ({temperature} C)" if temperature is not None else ""
                cells.append(f"{value:.4g}{at}")
            else:
                cells.append("no value" if corner in wanted else "")
        view = view_of(row, views.get(name, set()), extracted, decks)
        status = shown_status(status, pending.get(name, ""))
        lines.append(f"| {name} | {limit_text(row)} | {' | '.join(cells)} | {view} | {status} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        extracted, decks = extracted_cells()
        print(table(argv[1], argv[2], rows_of(CONFIGURATION), extracted, decks, read_pending()))
    except RecordError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
