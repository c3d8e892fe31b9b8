"""The no-signal reading as an input level, through the best-fit line of the same run."""

import sys

from .func import DECADES, reading_at
from .law import fit_line
from .points import MeasureError, read_points


def floor_uv(points):
    idle = [reading for level, reading in points if level == 0]
    if len(idle) != 1:
        raise MeasureError(f"{len(idle)} no-signal readings, not one")
    slope, offset = fit_line(DECADES, [reading_at(points, level) for level in DECADES])
    return 10 ** ((idle[0] - offset) / slope / 20) * 1e6


def main(folder):
    print(f"floor_uv = {floor_uv(read_points(f'{folder}/run.log', 'floor')):.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except MeasureError as error:
        sys.exit(f"floor: {error}")
