"""Ripple at the output as dB of input, through the local slope of the law."""

import math
import sys

from .points import MeasureError, read_points


def ripple_db(mean, highest, lowest, level, below_mean, below_level):
    """Peak deviation of out from its mean, over the slope between level and a lower level."""
    if not lowest <= mean <= highest:
        raise MeasureError(f"the mean {mean} lies outside {lowest}..{highest}")
    if not 0 < below_level < level:
        raise MeasureError("the lower level must lie under the ripple level")
    slope = (mean - below_mean) / (20 * math.log10(level / below_level))
    if slope <= 0:
        raise MeasureError("the reading does not rise toward the ripple level")
    return max(highest - mean, mean - lowest) / slope


def main(folder):
    (level, mean), (below_level, below_mean) = read_points(f"{folder}/run.log", "mean")
    extremes = dict(read_points(f"{folder}/run.log", "extreme"))
    if set(extremes) != {1.0, -1.0}:
        raise MeasureError("the log needs the highest (1) and lowest (-1) out")
    print(f"ripple_db = {ripple_db(mean, extremes[1.0], extremes[-1.0], level, below_mean, below_level):.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except MeasureError as error:
        sys.exit(f"ripple: {error}")
