"""Weak signals after a lasting overload: settled reading against the law's, and time to settle to within
1 dB of its own final reading."""

import sys

import numpy

from .points import MeasureError, read_points, read_table
from .settle import settle_time

PERIOD = 1 / 10.7e6


def carrier_average(times, values, periods=8):
    """out averaged over a window of whole carrier periods ending at each time, on a uniform grid."""
    times, values = numpy.asarray(times, dtype=float), numpy.asarray(values, dtype=float)
    if times.size != values.size or times.size < 2 or numpy.any(numpy.diff(times) <= 0):
        raise MeasureError("the waveform needs rising times, one value each")
    step = PERIOD / 20
    grid = numpy.arange(times[0], times[-1], step)
    uniform = numpy.interp(grid, times, values)
    width = int(round(periods * PERIOD / step))
    if grid.size <= width:
        raise MeasureError("the waveform is shorter than the averaging window")
    running = numpy.concatenate([[0.0], numpy.cumsum(uniform)])
    averaged = (running[width:] - running[:-width]) / width
    return grid[width - 1:], averaged


def main(folder):
    """Overload cases print `point final N`, `point case N step_at` and `point partner N M`, M being the
    case that reads the same weak level alone with `point law M`; each overload case leaves caseN.dat."""
    log = f"{folder}/run.log"
    alone = dict(read_points(log, "law"))
    finals = dict(read_points(log, "final"))
    partners = dict(read_points(log, "partner"))
    steps = dict(read_points(log, "case"))
    if len(alone) != 3:
        raise MeasureError(f"{len(alone)} weak levels read alone, not 3")
    low, high = alone[min(alone)], alone[max(alone)]
    per_db = (high - low) / 40
    if per_db <= 0:
        raise MeasureError("the reading alone does not rise from 100 uV to 10 mV")
    print(f"slope_mv_db = {per_db * 1e3:.4f}")
    worst_error, worst_time = 0.0, 0.0
    for number, step_at in sorted(steps.items()):
        partner = partners.get(number)
        if number not in finals or partner not in alone:
            raise MeasureError(f"case {number:g} has no final reading or no reading alone")
        error = (finals[number] - alone[partner]) / per_db
        times, values = read_table(f"{folder}/case{int(number)}.dat", 2)
        took = settle_time(times, values, step_at, finals[number], per_db)
        print(f"error_case{int(number)}_db = {error:.4f}")
        print(f"settle_case{int(number)}_us = {took * 1e6:.4f}")
        worst_error = max(worst_error, abs(error))
        worst_time = max(worst_time, took)
    print(f"error_db = {worst_error:.4f}")
    print(f"settle_us = {worst_time * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except MeasureError as error:
        sys.exit(f"overload: {error}")
