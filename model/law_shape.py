"""Shape of the chain's law from its block laws: five one-pole limiting cells, six even detector laws."""

import argparse
import json
import math
import pathlib
import sys

import numpy

from measure import law
from measure.montecarlo import read_figures
from measure.points import MeasureError, read_points, read_table

CARRIER_HZ = 10.7e6
SAMPLES = 256
LIFT_STEPS = 6
WIDE = (100e-6, 100e-3)
NARROW = (300e-6, 30e-3)


def law_levels():
    """The law bench's levels: 2 dB apart from 100 uV to 100 mV, with 300 uV and 30 mV."""
    return numpy.array(sorted([10 ** (-4 + step / 10) for step in range(31)] + [300e-6, 30e-3]))


# blocks

def tanh_cell(gain, limit):
    return lambda volts: limit * numpy.tanh(gain * volts / limit)


def table_cell(input_v, output_v):
    """Odd part of a cell's DC transfer, so that the lone cell's own offset drops out."""
    input_v, output_v = numpy.asarray(input_v), numpy.asarray(output_v)
    span = min(-input_v.min(), input_v.max())
    grid = numpy.linspace(-span, span, 801)
    values = numpy.interp(grid, input_v, output_v)
    odd = (values - values[::-1]) / 2
    return lambda volts: numpy.interp(volts, grid, odd)


def even_law(input_v, current):
    """Even part of a rectifier's DC transfer, less its rest current."""
    input_v, current = numpy.asarray(input_v), numpy.asarray(current)
    span = min(-input_v.min(), input_v.max())
    grid = numpy.linspace(0, span, 1201)
    values = (numpy.interp(grid, input_v, current) + numpy.interp(-grid, input_v, current)) / 2
    return lambda volts: numpy.interp(numpy.abs(volts), grid, values) - values[0]


def read_fwr_dc(path):
    """The fwr_law bench's DC transfer (sweep, input V, current uA)."""
    _, input_v, current_ua = read_table(path, 3)
    return even_law(input_v, numpy.array(current_ua) * 1e-6)


def pole_for(dc_gain, carrier_gain):
    """The one pole that loses exactly the measured gain at the carrier."""
    ratio = dc_gain / carrier_gain
    return math.inf if ratio <= 1 else CARRIER_HZ / math.sqrt(ratio ** 2 - 1)


def one_pole(wave, pole_hz):
    """One period of a periodic wave at the carrier through a single pole."""
    if math.isinf(pole_hz):
        return wave
    spectrum = numpy.fft.rfft(wave)
    harmonics = numpy.arange(len(spectrum)) * CARRIER_HZ
    return numpy.fft.irfft(spectrum / (1 + 1j * harmonics / pole_hz), len(wave))


# chain

PHASE = 2 * math.pi * numpy.arange(SAMPLES) / SAMPLES


def taps(level_vrms, design):
    """One carrier period at t0 to t5. The offset loop's small output at the carrier is added at t1
    from t5's fundamental, iterated because t5 depends on it."""
    t0 = design["input_gain"] * level_vrms * math.sqrt(2) * numpy.sin(PHASE)
    feedback = design.get("loop_feedback")
    lift = numpy.zeros(SAMPLES)
    for _ in range(LIFT_STEPS if feedback else 1):
        waves = [t0]
        for index in range(5):
            waves.append(one_pole(design["cell"](waves[-1]), design["pole_hz"][index]))
            if index == 0:
                waves[1] = waves[1] + lift
        if feedback:
            fundamental = 2 * numpy.mean(waves[5] * numpy.exp(-1j * PHASE))
            lift = numpy.real(feedback * fundamental * numpy.exp(1j * PHASE))
    return waves


def summed_current(level_vrms, design):
    laws = [design["input_law"]] + [design["tap_law"]] * 5
    return sum(numpy.mean(rectifier(wave)) for rectifier, wave in zip(laws, taps(level_vrms, design)))


def readings(levels, design):
    currents = numpy.array([summed_current(level, design) for level in levels])
    return design["filter"](currents) if "filter" in design else currents


# figures of the law

def in_window(levels, window):
    return (levels >= window[0] * (1 - 1e-6)) & (levels <= window[1] * (1 + 1e-6))


def figures(levels, values):
    """Error curves against the whole range's line and the narrow range's own line, with the
    conformance, the ripple and the foot that the law bench reads from them."""
    levels, values = numpy.asarray(levels, dtype=float), numpy.asarray(values, dtype=float)
    curves = {}
    for name, window in (("wide_errors", WIDE), ("narrow_errors", NARROW)):
        chosen = in_window(levels, window)
        slope, offset = law.fit_line(levels[chosen], values[chosen])
        curves[name] = numpy.array(law.errors_db(levels, values, slope, offset))
    return summary(levels, curves["wide_errors"], curves["narrow_errors"])


def summary(levels, wide_errors, narrow_errors):
    wide, narrow, bottom = in_window(levels, WIDE), in_window(levels, NARROW), levels >= WIDE[0] * (1 - 1e-6)
    if not numpy.isclose(levels[bottom][0], WIDE[0], rtol=1e-6):
        raise MeasureError(f"the law has no point at {WIDE[0]:g} V rms")
    ripple = narrow_errors[narrow]
    return {"levels": levels, "wide_errors": wide_errors, "narrow_errors": narrow_errors,
            "conf_db": float(numpy.abs(wide_errors[wide]).max()), "narrow_db": float(numpy.abs(ripple).max()),
            "ripple_pp_db": float(ripple.max() - ripple.min()),
            "foot_dbv": law.foot_top(levels[bottom], narrow_errors[bottom])}


# parameters

def chain_parameters(blocks_path):
    """t0's gain, each cell's gain at the carrier, det0's and a tap detector's laws, the loop's
    feedback and the filter, from the blocks.json of a model bench run."""
    path = pathlib.Path(blocks_path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        blocks = json.loads(path.read_text())
        ac = blocks["chain_ac"]
        carrier = numpy.array([numpy.interp(CARRIER_HZ, ac["freq_hz"], tap) for tap in ac["tap_gain"]])
        cell_gains = carrier[1:] / carrier[:-1]
        cell_gains[0] = blocks["sample"]["cell1_carrier_gain"]
        detector = blocks["detector"]
        return {"cell": blocks["cell"], "input_gain": float(carrier[0]), "cell_gains": cell_gains,
                "loop_feedback": complex(*blocks["sample"]["loop_feedback"]),
                "input_law": even_law(detector["input"]["input_v"], detector["input"]["current_a"]),
                "tap_law": even_law(detector["tap"]["input_v"], detector["tap"]["current_a"]),
                "filter": filter_law(blocks)}
    except (ValueError, KeyError, TypeError, IndexError) as error:
        raise MeasureError(f"{path}: not the blocks of a model run ({error!r})") from None


def filter_law(blocks):
    """The filter's DC transfer about the chain's rest reading, so that a summed step maps to out."""
    current, out = numpy.array(blocks["filter"]["current_a"]), numpy.array(blocks["filter"]["out_v"])
    rest = float(numpy.interp(blocks["chain"]["out_v"], out, current))
    return lambda step: numpy.interp(step + rest, current, out)


def lone_cell(cell_dc, cell_ac_folder):
    """A cell's DC law from the cell_dc bench and its loss at the carrier from the lim_cell_ac bench."""
    _, input_v, _, output_v = read_table(cell_dc, 4)
    found = read_figures(cell_ac_folder)
    if "gain_dc" not in found or "gain_db_10m7" not in found:
        raise MeasureError(f"{cell_ac_folder}: no gain_dc and gain_db_10m7")
    dc_gain, carrier_gain = found["gain_dc"], 10 ** (found["gain_db_10m7"] / 20)
    return {"law": table_cell(input_v, output_v), "gain": dc_gain, "limit": float(numpy.abs(output_v).max()),
            "carrier_gain": carrier_gain, "pole_hz": pole_for(dc_gain, carrier_gain)}


# one effect at a time

def steps(chain, rectifier, cell):
    """Designs from five tanh cells with the rectifier's law to the chain's own taps."""
    lone = pole_for(chain["cell"]["gain"], chain["cell"]["carrier_gain"])
    own = [pole_for(chain["cell"]["gain"], gain) * cell["pole_hz"] / lone for gain in chain["cell_gains"]]
    shape = {"input_gain": chain["input_gain"], "cell": tanh_cell(cell["gain"], cell["limit"]),
             "pole_hz": [math.inf] * 5, "input_law": rectifier, "tap_law": rectifier, "filter": chain["filter"]}
    cell_law = dict(shape, cell=cell["law"])
    bandwidth = dict(cell_law, pole_hz=[cell["pole_hz"]] * 5)
    cell_poles = dict(bandwidth, pole_hz=own)
    input_detector = dict(cell_poles, input_law=lambda volts: rectifier(volts) + chain["input_law"](volts)
                          - chain["tap_law"](volts))
    lifted = dict(input_detector, loop_feedback=chain["loop_feedback"])
    return [("tanh cells with the rectifier's law", shape),
            ("the cell's own DC transfer", cell_law),
            (f"one pole at {cell['pole_hz'] / 1e6:.1f} MHz", bandwidth),
            ("each cell's own pole in the chain", cell_poles),
            ("det0's own law", input_detector),
            ("the offset loop's lift at t1", lifted)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="ripple and foot of the law from the blocks' own laws")
    parser.add_argument("--blocks", required=True, help="blocks.json of a model run at the corner")
    parser.add_argument("--rectifier", required=True, help="fwr_dc.txt of a fwr_law run")
    parser.add_argument("--cell-dc", required=True, help="cell_dc.txt of a cell_dc run")
    parser.add_argument("--cell-ac", required=True, help="run folder of a lim_cell_ac run")
    parser.add_argument("--transistors", help="run folder of a law run of the same design")
    parser.add_argument("--candidate-rectifier", help="fwr_dc.txt of a candidate's rectifier")
    parser.add_argument("--candidate-cell-dc", help="cell_dc.txt of a candidate's cell")
    parser.add_argument("--candidate-cell-ac", help="run folder of a candidate's lim_cell_ac run")
    parser.add_argument("--candidate-input-db", type=float, default=0.0, help="change of t0's gain at the carrier")
    options = parser.parse_args(argv)
    if bool(options.candidate_cell_dc) != bool(options.candidate_cell_ac):
        raise MeasureError("--candidate-cell-dc and --candidate-cell-ac go together")

    chain = chain_parameters(options.blocks)
    cell = lone_cell(options.cell_dc, options.cell_ac)
    levels = law_levels()
    print(f"cell: gain {cell['gain']:.3f}, limit {cell['limit']:.3f} V, carrier gain {cell['carrier_gain']:.3f}, "
          f"pole {cell['pole_hz'] / 1e6:.1f} MHz, t0 gain {chain['input_gain']:.3f}")
    rectifier = read_fwr_dc(options.rectifier)
    results = [(name, figures(levels, readings(levels, design))) for name, design in steps(chain, rectifier, cell)]
    if options.transistors:
        results.append(("transistors, law bench",
                        figures(*zip(*read_points(pathlib.Path(options.transistors) / "run.log", "law")))))
    if options.candidate_rectifier or options.candidate_cell_dc:
        other = dict(chain, input_gain=chain["input_gain"] * 10 ** (options.candidate_input_db / 20))
        other_rectifier = read_fwr_dc(options.candidate_rectifier) if options.candidate_rectifier else rectifier
        other_cell = lone_cell(options.candidate_cell_dc, options.candidate_cell_ac) if options.candidate_cell_dc else cell
        results.append(("candidate", figures(levels, readings(levels, steps(other, other_rectifier, other_cell)[-1][1]))))
    print(f"{'':40s} {'conf_db':>8s} {'ripple_db':>10s} {'pk_pk_db':>9s} {'foot_dbv':>9s}")
    for name, result in results:
        print(f"{name:40s} {result['conf_db']:8.3f} {result['narrow_db']:10.3f} {result['ripple_pp_db']:9.3f} "
              f"{result['foot_dbv']:9.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"law_shape: {error}")
