"""The logarithmic law: least-squares line in dB and conformance against it."""

import math
import sys

import numpy

from .points import MeasureError, read_points


def level_dbv(level_vrms):
    return 20 * math.log10(level_vrms)


def fit_line(levels_vrms, readings_v):
    """Slope in V/dB and offset in V of the least-squares line reading = slope * dBV + offset."""
    if len(levels_vrms) != len(readings_v) or len(levels_vrms) < 2:
        raise MeasureError("a line needs two or more levels, each with a reading")
    if min(levels_vrms) <= 0:
        raise MeasureError("a level must be positive")
    decibels = numpy.array([level_dbv(level) for level in levels_vrms])
    if numpy.ptp(decibels) == 0:
        raise MeasureError("the levels are all the same")
    slope, offset = numpy.polyfit(decibels, numpy.array(readings_v, dtype=float), 1)
    if slope <= 0:
        raise MeasureError(f"the reading falls with level (slope {slope * 1e3:.3g} mV/dB)")
    return float(slope), float(offset)


def errors_db(levels_vrms, readings_v, slope, offset):
    """Each reading's distance from the line, in dB of input."""
    return [(reading - (slope * level_dbv(level) + offset)) / slope for level, reading in zip(levels_vrms, readings_v)]


def conformance(levels_vrms, readings_v, low=None, high=None):
    """Figures of the law over [low, high]: worst error (dB), slope (mV/dB), intercept (dBV) and the errors."""
    chosen = [(level, reading) for level, reading in zip(levels_vrms, readings_v)
              if (low is None or level >= low * (1 - 1e-6)) and (high is None or level <= high * (1 + 1e-6))]
    if len(chosen) < 3:
        raise MeasureError(f"only {len(chosen)} levels between {low} and {high} V rms")
    levels, readings = zip(*chosen)
    slope, offset = fit_line(levels, readings)
    errors = errors_db(levels, readings, slope, offset)
    return {"conf_db": max(abs(error) for error in errors), "slope_mv_db": slope * 1e3,
            "intercept_dbv": -offset / slope, "errors": list(zip(levels, errors))}


def foot(levels_vrms, readings_v, low=100e-6, narrow=(300e-6, 30e-3), threshold=0.25):
    """Top of the law's foot and the error at its bottom, both against the narrow range's own line.

    The foot is the run of levels from low upward that sit more than threshold dB over that line.
    Its top (dBV) is interpolated where the error crosses threshold, and is low itself when the
    error at low does not exceed threshold."""
    inside = [(level, reading) for level, reading in zip(levels_vrms, readings_v)
              if narrow[0] * (1 - 1e-6) <= level <= narrow[1] * (1 + 1e-6)]
    if len(inside) < 3:
        raise MeasureError(f"only {len(inside)} levels in the narrow range")
    slope, offset = fit_line(*zip(*inside))
    above = sorted((level, reading) for level, reading in zip(levels_vrms, readings_v) if level >= low * (1 - 1e-6))
    if not above or abs(above[0][0] - low) > low * 1e-6:
        raise MeasureError(f"the law has no point at {low:g} V rms")
    levels, readings = zip(*above)
    errors = errors_db(levels, readings, slope, offset)
    return foot_top(levels, errors, threshold), errors[0]


def foot_top(levels_vrms, errors, threshold=0.25):
    """Top (dBV) of the run of levels, from the lowest upward, whose error exceeds threshold dB."""
    decibels = [level_dbv(level) for level in levels_vrms]
    top = decibels[0]
    for index, error in enumerate(errors):
        if error <= threshold:
            if index > 0:
                before = errors[index - 1]
                top = decibels[index - 1] + (before - threshold) / (before - error) * (decibels[index] - decibels[index - 1])
            break
        top = decibels[index]
    return top


def main(folder):
    levels, readings = zip(*read_points(f"{folder}/run.log", "law"))
    whole = conformance(levels, readings, 100e-6, 100e-3)
    narrow = conformance(levels, readings, 300e-6, 30e-3)
    at_bottom = min(whole["errors"], key=lambda pair: abs(pair[0] - 100e-6))
    if abs(at_bottom[0] - 100e-6) > 1e-9:
        raise MeasureError("the law has no point at 100 uV")
    print(f"conf_db = {whole['conf_db']:.4f}")
    print(f"slope_mv_db = {whole['slope_mv_db']:.4f}")
    print(f"intercept_dbv = {whole['intercept_dbv']:.3f}")
    print(f"conf_narrow_db = {narrow['conf_db']:.4f}")
    print(f"err_100u_db = {at_bottom[1]:.4f}")
    top, bottom_error = foot(levels, readings)
    print(f"foot_dbv = {top:.2f}")
    print(f"foot_error_db = {bottom_error:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except MeasureError as error:
        sys.exit(f"law: {error}")
