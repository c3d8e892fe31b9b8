"""Reading the points that a bench prints into its log."""

import math
import pathlib
import re


class MeasureError(Exception):
    pass


POINT = re.compile(r"^point\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def read_points(path, tag):
    """Rows (x, y) of the lines `point TAG x y` in a bench log, in the order printed."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.startswith("point"):
            continue
        match = POINT.match(line.strip())
        if not match:
            raise MeasureError(f"{path}:{number}: unreadable point line: {line.strip()!r}")
        if match[1] != tag:
            continue
        try:
            x, y = float(match[2]), float(match[3])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not (math.isfinite(x) and math.isfinite(y)):
            raise MeasureError(f"{path}:{number}: not finite in {line.strip()!r}")
        rows.append((x, y))
    if not rows:
        raise MeasureError(f"{path}: no '{tag}' points")
    return rows


def read_table(path, columns):
    """A whitespace table written by ngspice's wrdata, as lists of floats, one a column."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    data = [[] for _ in range(columns)]
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, not {columns}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        for column, value in zip(data, values):
            column.append(value)
    if len(data[0]) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return data
