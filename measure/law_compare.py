"""Difference of two laws on the same levels, in dB of input through the reference law's local slope."""

import argparse
import math
import pathlib
import sys

from .law import level_dbv
from .points import MeasureError, read_points


def local_slopes(levels_vrms, readings_v):
    """Slope in V/dB at each level: central difference inside, one-sided at the ends."""
    if len(levels_vrms) < 2:
        raise MeasureError("a slope needs two or more levels")
    decibels = [level_dbv(level) for level in levels_vrms]
    slopes = []
    for index in range(len(decibels)):
        below, above = max(index - 1, 0), min(index + 1, len(decibels) - 1)
        span = decibels[above] - decibels[below]
        if span <= 0:
            raise MeasureError("the levels must rise")
        slope = (readings_v[above] - readings_v[below]) / span
        if slope <= 0:
            raise MeasureError(f"the reference law does not rise at {levels_vrms[index]:g} V rms")
        slopes.append(slope)
    return slopes


def rest_difference_v(reference, other):
    """Difference of the no-signal points (level 0) in V, or None where neither law has one."""
    rests = [[reading for level, reading in law if level == 0] for law in (reference, other)]
    if not rests[0] and not rests[1]:
        return None
    if len(rests[0]) != 1 or len(rests[1]) != 1:
        raise MeasureError(f"no-signal points: {len(rests[0])} in the reference, {len(rests[1])} compared, not one each")
    return rests[1][0] - rests[0][0]


def differences_db(reference, other):
    """(level, reference reading, other reading, difference in dB) at every signal level of the reference."""
    reference = [(level, reading) for level, reading in reference if level != 0]
    other = [(level, reading) for level, reading in other if level != 0]
    levels = [level for level, _ in reference]
    readings = [reading for _, reading in reference]
    slopes = local_slopes(levels, readings)
    rows = []
    for level, reading, slope in zip(levels, readings, slopes):
        found = [value for measured, value in other if math.isclose(measured, level, rel_tol=1e-6)]
        if len(found) != 1:
            raise MeasureError(f"{len(found)} readings at {level:g} V rms in the law compared, not one")
        rows.append((level, reading, found[0], (found[0] - reading) / slope))
    if len(other) != len(reference):
        raise MeasureError(f"{len(other)} levels compared against {len(reference)}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="difference of a law from a reference law, level by level")
    parser.add_argument("reference", help="log of the reference law (point law LEVEL READING lines)")
    parser.add_argument("other", help="log of the law compared")
    parser.add_argument("--tag", default="law", help="tag of the point lines")
    options = parser.parse_args(argv)
    reference, other = read_points(options.reference, options.tag), read_points(options.other, options.tag)
    rows = differences_db(reference, other)
    print("level_vrms reference_v compared_v difference_db")
    for level, reading, found, difference in rows:
        print(f"{level:.6g} {reading:.6f} {found:.6f} {difference:+.4f}")
    worst = max(rows, key=lambda row: abs(row[3]))
    print(f"worst_db = {abs(worst[3]):.4f}")
    print(f"worst_level_vrms = {worst[0]:.6g}")
    rest = rest_difference_v(reference, other)
    if rest is not None:
        print(f"rest_difference_mv = {rest * 1e3:+.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"law_compare: {error}")
