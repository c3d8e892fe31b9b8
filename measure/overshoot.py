"""Overshoot of each local loop's step response, from the waveforms that the stability bench writes."""

import sys

import numpy

from .points import MeasureError, read_points, read_table

# the tail of the window that gives the final value, the longer tail that must lie still, and the
# stretch before the step taken as rest
FINAL_SHARE = 0.1
STILL_SHARE = 0.25
REST_SPAN = 0.1e-6


def overshoot(times, values, step_at):
    """Peak past the final value over the size of the step, as a fraction; 0 for a monotonic response."""
    times, values = numpy.asarray(times, dtype=float), numpy.asarray(values, dtype=float)
    if times.size != values.size or times.size < 8 or numpy.any(numpy.diff(times) < 0):
        raise MeasureError("the waveform needs rising times, one value each")
    before = (times >= step_at - REST_SPAN) & (times < step_at)
    if not step_at < times[-1] or numpy.count_nonzero(before) < 2:
        raise MeasureError(f"the step at {step_at} leaves no rest before it or lies outside the waveform")
    rest = values[before].mean()
    final = values[times >= times[-1] - FINAL_SHARE * (times[-1] - step_at)].mean()
    size = final - rest
    tail = values[times >= times[-1] - STILL_SHARE * (times[-1] - step_at)]
    if abs(size) <= 1e-9 * max(abs(rest), 1.0) or numpy.ptp(tail) > 0.1 * abs(size):
        raise MeasureError("the response has not settled to a step by the end of its window")
    after = values[times >= step_at]
    peak = after.max() if size > 0 else after.min()
    return max(0.0, (peak - final) / size)


def window(times, values, start, end):
    times, values = numpy.asarray(times, dtype=float), numpy.asarray(values, dtype=float)
    if not times[0] <= start < end <= times[-1] * (1 + 1e-9):
        raise MeasureError(f"the window {start} to {end} lies outside the waveform")
    inside = (times >= start) & (times <= end)
    return times[inside], values[inside]


def main(folder):
    """Loops print `point loop N step_at` and `point until N end`, and leave their gate waveform in
    loopN.dat; each loop's window runs from REST_SPAN before its step to its end."""
    ends = dict(read_points(f"{folder}/run.log", "until"))
    worst = 0.0
    for number, step_at in read_points(f"{folder}/run.log", "loop"):
        if number not in ends:
            raise MeasureError(f"loop {number:g} has no end to its window")
        times, values = read_table(f"{folder}/loop{int(number)}.dat", 2)
        times, values = window(times, values, step_at - REST_SPAN, ends[number])
        share = overshoot(times, values, step_at)
        print(f"overshoot_loop{int(number)}_pct = {share * 100:.3f}")
        worst = max(worst, share)
    print(f"overshoot_pct = {worst * 100:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except MeasureError as error:
        sys.exit(f"overshoot: {error}")
