"""Reading of ngspice wrdata files written with wr_singlescale and wr_vecnames."""
import math

import numpy as np


class MeasureError(Exception):
    """A bench output that cannot give a figure."""


def read(path):
    """Return {name: array} with the scale first; complex vectors come as complex arrays."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value not finite")
        rows.append(values)
    table = np.array(rows)
    vectors = {}
    column = 0
    while column < len(names):
        name = names[column]
        if name in vectors:
            raise MeasureError(f"{path}: vector {name} twice")
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    scale = vectors[names[0]]
    if np.iscomplexobj(scale) or np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: scale {names[0]} does not rise")
    return vectors


def vector(vectors, name, path="data"):
    try:
        return vectors[name]
    except KeyError as error:
        raise MeasureError(f"{path}: no vector {name}") from error
