"""Reading and conformance error against input level, as a PNG."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from .law import conformance, level_dbv
from .points import MeasureError, read_points


def main(log, picture):
    levels, readings = zip(*read_points(log, "law"))
    figures = conformance(levels, readings, 100e-6, 100e-3)
    decibels = [level_dbv(level) for level in levels]
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 5), dpi=100)
    upper.plot(decibels, [reading * 1e3 for reading in readings], "o-", markersize=3)
    upper.set_ylabel("out (mV)")
    upper.set_title(f"law at tt, stages extracted: {figures['slope_mv_db']:.2f} mV/dB, "
                    f"intercept {figures['intercept_dbv']:.1f} dBV")
    upper.grid(True)
    lower.plot([level_dbv(level) for level, _ in figures["errors"]], [error for _, error in figures["errors"]], "o-", markersize=3)
    lower.axhline(1.0, color="red", linewidth=0.8)
    lower.axhline(-1.0, color="red", linewidth=0.8)
    lower.set_xlabel("input (dBV rms, differential EMF)")
    lower.set_ylabel("error (dB)")
    lower.grid(True)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    try:
        main(sys.argv[1], sys.argv[2])
    except MeasureError as error:
        sys.exit(f"plot: {error}")
