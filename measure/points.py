"""Reading the points that a bench prints into its log."""

import math
import pathlib
import re


class MeasureError(Exception):
    pass


POINT = re.compile(r"^point\s+(\S+)((?:\s+\S+)+)\s*$")


def read_rows(path, tag, columns):
    """Rows of `columns` numbers from the lines `point TAG ...` in a bench log, in the order printed.

    Lines of other tags may carry any number of fields, so a bench can print several kinds of point."""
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
        words = match[2].split()
        if len(words) != columns:
            raise MeasureError(f"{path}:{number}: {len(words)} values, not {columns}, in {line.strip()!r}")
        try:
            values = tuple(float(word) for word in words)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite in {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no '{tag}' points")
    return rows


def read_points(path, tag):
    """Rows (x, y) of the lines `point TAG x y` in a bench log, in the order printed."""
    return read_rows(path, tag, 2)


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
