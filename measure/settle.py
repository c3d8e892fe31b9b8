"""Time for the reading to come within 1 dB of its final value after a level step."""

import sys

import numpy

from .points import MeasureError, read_points, read_table


def settle_time(times, values, step_at, final, tolerance):
    """Time from step_at until values last lie outside final +- tolerance; 0 when they never do."""
    times, values = numpy.asarray(times, dtype=float), numpy.asarray(values, dtype=float)
    if times.size != values.size or times.size < 2 or numpy.any(numpy.diff(times) < 0):
        raise MeasureError("the waveform needs rising times, one value each")
    if not times[0] <= step_at < times[-1]:
        raise MeasureError(f"the step at {step_at} lies outside the waveform")
    if tolerance <= 0:
        raise MeasureError("the tolerance must be positive")
    after = times >= step_at
    outside = numpy.nonzero(after & (numpy.abs(values - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == times.size - 1:
        raise MeasureError("the reading is still outside its band at the end of the run")
    return float(times[last + 1] - step_at)


def main(folder):
    """Cases print `point case N step_at`, `point final N value` and `point span N M`, M being the case at the
    other level 40 dB away, and leave their waveform in caseN.dat."""
    cases = read_points(f"{folder}/run.log", "case")
    finals = dict(read_points(f"{folder}/run.log", "final"))
    spans = dict(read_points(f"{folder}/run.log", "span"))
    worst = 0.0
    for number, step_at in cases:
        if number not in finals or spans.get(number) not in finals:
            raise MeasureError(f"case {number:g} has no final value or no partner 40 dB away")
        per_db = abs(finals[number] - finals[spans[number]]) / 40
        times, values = read_table(f"{folder}/case{int(number)}.dat", 2)
        took = settle_time(times, values, step_at, finals[number], per_db * 1.0)
        print(f"settle_case{int(number)}_us = {took * 1e6:.4f}")
        worst = max(worst, took)
    print(f"settle_us = {worst * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except MeasureError as error:
        sys.exit(f"settle: {error}")
