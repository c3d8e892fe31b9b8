"""Rise of the reading over each decade, and how close out comes to either rail."""

import os
import sys

from .points import MeasureError, read_points

DECADES = (100e-6, 1e-3, 10e-3, 100e-3)


def reading_at(points, level):
    found = [reading for point_level, reading in points if abs(point_level - level) <= level * 1e-6]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} readings at {level:g} V rms, not one")
    return found[0]


def min_decade_mv(points):
    readings = [reading_at(points, level) for level in DECADES]
    return min(high - low for low, high in zip(readings, readings[1:])) * 1e3


def rail_margins(lows, highs, vdd):
    """Least out, and least vdd - out, over every run."""
    if not lows or not highs:
        raise MeasureError("no extremes of out")
    return min(lows), vdd - max(highs)


def main(folder):
    points = read_points(f"{folder}/run.log", "func")
    lows = [low for _, low in read_points(f"{folder}/run.log", "outmin")]
    highs = [high for _, high in read_points(f"{folder}/run.log", "outmax")]
    vdd = float(os.environ["SIGNOFF_VDD"])
    low, top = rail_margins(lows, highs, vdd)
    print(f"min_decade_mv = {min_decade_mv(points):.3f}")
    print(f"out_low_v = {low:.4f}")
    print(f"out_top_margin_v = {top:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (MeasureError, KeyError, ValueError) as error:
        sys.exit(f"func: {error}")
