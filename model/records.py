"""Records too long for CI: the model's law, fading, overload recovery on transistors, distance error."""

import argparse
import csv
import json
import math
import pathlib
import sys
import tomllib

import numpy

from measure import law as law_fit
from measure import overload as overload_measure
from measure.points import MeasureError, read_points, read_table
from model.distance import distance_error_pct

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_res_low", "ff_hot_lv_res_high"]
BLOCK_KEYS = ["corner", "carrier_hz", "chain", "chain_ac", "noise", "cell", "detector", "filter"]
FIT_LOW, FIT_HIGH = 100e-6, 100e-3
EXPONENTS = [2.0, 3.5]


class RecordError(Exception):
    pass


def levels_db(low_dbv, high_dbv, step_db):
    count = int(round((high_dbv - low_dbv) / step_db)) + 1
    return 10 ** ((low_dbv + step_db * numpy.arange(count)) / 20)


def write_csv(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)


def write_table(path, header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


# block parameters

def find_blocks(folder):
    """The one blocks.json that a model_floor run left under folder."""
    folder = pathlib.Path(folder)
    found = sorted(folder.glob("**/blocks.json"))
    if not found:
        raise RecordError(f"{folder}: no blocks.json; run signoff sim signoff/rssi.toml model_floor "
                          f"--corner {folder.name} --samples 0 --out {folder}")
    if len(found) > 1:
        raise RecordError(f"{folder}: {len(found)} blocks.json files, expected one")
    return found[0]


def load_parameters(path):
    from model.rssi_model import ModelError, load

    try:
        parameters = load(path)
    except ModelError as error:
        raise RecordError(str(error)) from None
    missing = [key for key in BLOCK_KEYS if key not in parameters]
    if missing:
        raise RecordError(f"{path}: missing {', '.join(missing)}")
    if parameters["corner"].get("seed") is not None:
        raise RecordError(f"{path}: drawn with mismatch (seed {parameters['corner']['seed']}), not sample 0")
    return parameters


def build_chain(folder):
    parameters = load_parameters(find_blocks(folder))
    from model.rssi_model import Chain

    return parameters["corner"]["name"], Chain(parameters)


# law

def law_figures(levels, readings):
    """Best-fit line over 100 uV to 100 mV, every level's error against it, and the span read within 1 dB."""
    fit = law_fit.conformance(list(levels), list(readings), FIT_LOW, FIT_HIGH)
    slope = fit["slope_mv_db"] * 1e-3
    offset = -fit["intercept_dbv"] * slope
    errors = numpy.array(law_fit.errors_db(levels, readings, slope, offset))
    inside = numpy.abs(errors) <= 1.0
    anchor = int(numpy.argmin(numpy.abs(numpy.log(levels / FIT_HIGH))))
    if not inside[anchor]:
        raise RecordError("the law is more than 1 dB off its line at 100 mV")
    lowest = anchor
    while lowest > 0 and inside[lowest - 1]:
        lowest -= 1
    highest = anchor
    while highest < len(levels) - 1 and inside[highest + 1]:
        highest += 1
    return {"conf_db": fit["conf_db"], "slope_mv_db": fit["slope_mv_db"], "intercept_dbv": fit["intercept_dbv"],
            "errors_db": errors, "lowest_vrms": float(levels[lowest]), "highest_vrms": float(levels[highest]),
            "bottom_reached": bool(lowest == 0)}


def law_record(chain, seed=1):
    levels = levels_db(-100, 0, 0.5)
    quiet = numpy.asarray(chain.law(levels), dtype=float)
    noisy = numpy.array([chain.reading(level, noise=True, seed=seed) for level in levels], dtype=float)
    return levels, {"without noise": (quiet, law_figures(levels, quiet)),
                    "with noise": (noisy, law_figures(levels, noisy))}


def run_law(folder, corners):
    """Law records of the corners given; law.json and law.md keep the corners of earlier runs."""
    folder = pathlib.Path(folder)
    summary_path = folder / "law.json"
    records = {}
    for corner in corners:
        name, chain = build_chain(folder / corner)
        levels, cases = law_record(chain)
        quiet, quiet_figures = cases["without noise"]
        noisy, noisy_figures = cases["with noise"]
        write_csv(folder / f"law_{corner}.csv",
                  ["level_vrms", "level_dbv", "reading_v", "error_db", "reading_noise_v", "error_noise_db"],
                  [[f"{level:.6e}", f"{20 * math.log10(level):.2f}", f"{a:.6f}", f"{b:.4f}", f"{c:.6f}", f"{d:.4f}"]
                   for level, a, b, c, d in zip(levels, quiet, quiet_figures["errors_db"], noisy,
                                                noisy_figures["errors_db"])])
        records[name] = {case: {key: figures[key] for key in ["conf_db", "slope_mv_db", "intercept_dbv", "lowest_vrms",
                                                               "highest_vrms", "bottom_reached"]}
                         for case, (_, figures) in cases.items()}
    summary = json.loads(summary_path.read_text()) if summary_path.is_file() else {}
    summary.update(records)
    summary_path.write_text(json.dumps(summary, indent=1) + "\n")
    rows = []
    for name in [corner for corner in CORNERS if corner in summary] + [corner for corner in summary if corner not in CORNERS]:
        for case, figures in summary[name].items():
            lowest = f"{figures['lowest_vrms'] * 1e6:.1f}" + (" (bottom)" if figures["bottom_reached"] else "")
            rows.append([name, case, f"{figures['conf_db']:.3f}", f"{figures['slope_mv_db']:.3f}",
                         f"{figures['intercept_dbv']:.1f}", lowest, f"{figures['highest_vrms'] * 1e3:.0f}"])
    write_table(folder / "law.md", ["corner", "case", "conformance (dB)", "slope (mV/dB)", "intercept (dBV)",
                                    "lowest within 1 dB (uV)", "highest within 1 dB (mV)"], rows)


# fading

def rayleigh_envelope(count, rate_hz, doppler_hz, seed):
    """Complex Gaussian envelope with the classical (Clarke) Doppler spectrum, unit mean power."""
    frequencies = numpy.fft.fftfreq(count, 1 / rate_hz)
    ratio = numpy.abs(frequencies) / doppler_hz
    edge = 1 - 0.5 * rate_hz / count / doppler_hz
    if edge <= 0:
        raise RecordError(f"the record resolves no Doppler spread at {doppler_hz} Hz")

    # the spectrum is infinite at the Doppler frequency, so the bins there take its value half a bin inside
    shape = numpy.where(ratio < 1, 1 / numpy.sqrt(1 - numpy.minimum(ratio, edge) ** 2), 0.0)
    generator = numpy.random.default_rng(seed)
    spectrum = numpy.sqrt(shape) * (generator.standard_normal(count) + 1j * generator.standard_normal(count))
    envelope = numpy.fft.ifft(spectrum)
    return envelope / numpy.sqrt(numpy.mean(numpy.abs(envelope) ** 2))


def two_poles(signal, rate_hz, poles_hz):
    """Each real pole as its exact step response for a signal held between samples, unit DC gain."""
    output = numpy.asarray(signal, dtype=float)
    for pole in poles_hz:
        factor = math.exp(-2 * math.pi * pole / rate_hz)
        if factor < 1e-12:
            continue
        filtered = numpy.empty_like(output)
        state = output[0]
        for index, value in enumerate(output):
            state = factor * state + (1 - factor) * value
            filtered[index] = state
        output = filtered
    return output


class QuasiStatic:
    """The chain's law on a 0.5 dB table, read at each instant; levels off the table read its end."""

    def __init__(self, chain):
        self.table_dbv = numpy.arange(-130, 6.01, 0.5)
        self.table_v = numpy.asarray(chain.law(10 ** (self.table_dbv / 20)), dtype=float)
        levels = 10 ** (self.table_dbv / 20)
        inside = (levels >= FIT_LOW * (1 - 1e-6)) & (levels <= FIT_HIGH * (1 + 1e-6))
        self.slope, self.offset = law_fit.fit_line(levels[inside], self.table_v[inside])

    def read(self, levels_vrms):
        dbv = 20 * numpy.log10(numpy.maximum(levels_vrms, 1e-30))
        return numpy.interp(dbv, self.table_dbv, self.table_v)

    def as_level_dbv(self, readings):
        return (numpy.asarray(readings) - self.offset) / self.slope


def record_rate(doppler_hz, poles_hz):
    """32 samples a Doppler period, and 20 a time constant where the filter's poles lie within 1000 times
    the Doppler frequency."""
    if 1000 * doppler_hz < min(poles_hz):
        return 32 * doppler_hz
    return max(32 * doppler_hz, 20 * max(poles_hz))


def fading_case(law, poles_hz, mean_vrms, doppler_hz, seed, count=2 ** 19, envelope=None):
    """Reading of one fading record as an input level: mean and spread in dB, and the mean's offset from
    the true mean power."""
    rate = record_rate(doppler_hz, poles_hz)
    if envelope is None:
        envelope = rayleigh_envelope(count, rate, doppler_hz, seed)
    levels = mean_vrms * numpy.abs(envelope) / math.sqrt(numpy.mean(numpy.abs(envelope) ** 2))
    readings = two_poles(law.read(levels), rate, poles_hz)

    # the filters start from the record's first reading, so the first 20 time constants are left out
    settle = int(math.ceil(20 * rate / (2 * math.pi * min(poles_hz))))
    kept = law.as_level_dbv(readings[min(settle, len(readings) // 2):])
    true_dbv = 20 * math.log10(mean_vrms)
    return {"rate_hz": rate, "record_s": len(levels) / rate, "mean_dbv": float(numpy.mean(kept)),
            "offset_db": float(numpy.mean(kept)) - true_dbv, "spread_db": float(numpy.std(kept))}


def run_fading(folder, corners, dopplers, seed):
    folder = pathlib.Path(folder)
    rows, table = [], []
    means = [1e-4, 1e-3, 1e-2, 1e-1]
    for corner in corners:
        name, chain = build_chain(folder / corner)
        law = QuasiStatic(chain)
        poles = list(chain.filter_poles_hz)
        for mean in means:
            steady = float(law.as_level_dbv(law.read(numpy.array([mean])))[0]) - 20 * math.log10(mean)
            for doppler in dopplers:
                figures = fading_case(law, poles, mean, doppler, seed)
                rows.append([name, f"{mean:.0e}", f"{doppler:g}", f"{figures['rate_hz']:.4g}",
                             f"{figures['record_s']:.4g}", f"{steady:.3f}", f"{figures['offset_db']:.3f}",
                             f"{figures['offset_db'] - steady:.3f}", f"{figures['spread_db']:.3f}"])
                table.append([name, f"{mean * 1e3:g}", f"{doppler:g}", f"{figures['offset_db']:.2f}",
                              f"{figures['offset_db'] - steady:.2f}", f"{figures['spread_db']:.2f}"])
        print(f"{name}: filter poles {poles[0] / 1e6:.3f} and {poles[1] / 1e6:.3f} MHz")
    write_csv(folder / "fading.csv", ["corner", "mean_vrms", "doppler_hz", "rate_hz", "record_s", "steady_error_db",
                                      "offset_db", "fading_offset_db", "spread_db"], rows)
    write_table(folder / "fading.md", ["corner", "mean power (mV rms)", "Doppler (Hz)", "mean reading - mean power (dB)",
                                       "less the steady law error (dB)", "spread (dB rms)"], table)


# overload on transistors

def run_overload(folder, corners):
    folder = pathlib.Path(folder)
    rows = []
    for corner in corners:
        run = folder / f"overload_{corner}" / "spec" / "overload" / corner
        log = run / "run.log"
        alone = dict(read_points(log, "law"))
        finals = dict(read_points(log, "final"))
        partners = dict(read_points(log, "partner"))
        steps = dict(read_points(log, "case"))
        overloaded = dict(read_points(log, "overloaded"))
        per_db = (alone[max(alone)] - alone[min(alone)]) / 40
        levels = {1: 100e-6, 2: 1e-3, 3: 10e-3}
        series = []
        for number, step_at in sorted(steps.items()):
            times, values = read_table(run / f"case{int(number)}.dat", 2)
            took = overload_measure.settle_time(times, values, step_at, finals[number], per_db)
            averaged_times, averaged = overload_measure.carrier_average(times, values)
            reference = alone[partners[number]]
            series.append((levels[int(number)], averaged_times, averaged, reference))
            rows.append([corner, f"{levels[int(number)] * 1e3:g}", f"{overloaded[number]:.4f}",
                         f"{reference:.4f}", f"{finals[number]:.4f}",
                         f"{(finals[number] - reference) / per_db:+.3f}", f"{took * 1e6:.2f}"])
        grid = series[0][1][::40]
        header, columns = ["time_us"], [grid * 1e6]
        for level, times, averaged, reference in series:
            values = numpy.interp(grid, times, averaged)
            header += [f"out_{level * 1e3:g}m_v", f"error_{level * 1e3:g}m_db"]
            columns += [values, (values - reference) / per_db]
        write_csv(folder / f"overload_{corner}.csv", header,
                  [[f"{value:.5g}" for value in row] for row in zip(*columns)])
    write_table(folder / "overload.md", ["corner", "weak level (mV rms)", "out at 1 V rms (V)", "out, level alone (V)",
                                         "out settled after overload (V)", "error (dB)", "settling to 1 dB (us)"], rows)


# distance error

def ci_conformance(values_path, configuration="signoff/rssi.toml"):
    """Worst law.conf_db over the rows of the configuration that hold it, from a CI run's values.csv."""
    values_path = pathlib.Path(values_path)
    if not values_path.is_file():
        return None
    rows = set()
    pending = [pathlib.Path(configuration)]
    while pending:
        settings = tomllib.loads(pending.pop().read_text())
        rows |= {spec["name"] for spec in settings.get("spec", []) if spec.get("figure") == "law.conf_db"}
        if "include" in settings:
            includes = settings["include"]
            pending += [pathlib.Path(path) for path in ([includes] if isinstance(includes, str) else includes)]
    worst = None
    with open(values_path, newline="") as stream:
        for row in csv.DictReader(stream):
            if row.get("row") in rows:
                try:
                    value = float(row["value"])
                except (TypeError, ValueError):
                    raise RecordError(f"{values_path}: no number in row {row}") from None
                if worst is None or value > worst[0]:
                    worst = (value, row["row"], row["where"], row.get("netlist", ""))
    if worst is None:
        raise RecordError(f"{values_path}: no row of law.conf_db")
    return worst


def run_distance(folder, values_path):
    folder = pathlib.Path(folder)
    sources = []
    summary_path = folder / "law.json"
    if summary_path.is_file():
        summary = json.loads(summary_path.read_text())
        for case in ["without noise", "with noise"]:
            corner, worst = max(((corner, cases[case]["conf_db"]) for corner, cases in summary.items()),
                                key=lambda pair: pair[1])
            sources.append([f"model law {case}, 100 uV to 100 mV", corner, worst])
    else:
        print(f"{summary_path}: no model law record, left out")
    worst = ci_conformance(values_path)
    if worst is None:
        print(f"{values_path}: no CI values, left out")
    else:
        sources.append([f"CI law.conf_db ({worst[1]}, {worst[3]})", worst[2], worst[0]])
    sources.append(["limit of the specification", "", 1.0])
    rows = [[source, where, f"{error:.3f}"] + [f"{distance_error_pct(error, n):.1f}" for n in EXPONENTS]
            for source, where, error in sources]
    write_table(folder / "distance.md", ["source", "where", "worst error (dB)", "n = 2 (%)", "n = 3.5 (%)"], rows)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.records")
    parser.add_argument("--folder", default="build/records")
    commands = parser.add_subparsers(dest="record", required=True)
    law_command = commands.add_parser("law")
    law_command.add_argument("corners", nargs="*", default=CORNERS)
    fading_command = commands.add_parser("fading")
    fading_command.add_argument("corners", nargs="*", default=CORNERS)
    fading_command.add_argument("--doppler", type=float, action="append")
    fading_command.add_argument("--seed", type=int, default=7)
    overload_command = commands.add_parser("overload")
    overload_command.add_argument("corners", nargs="*", default=["tt", "ss_cold", "ff_hot", "ff_hot_lv_res_high"])
    distance_command = commands.add_parser("distance")
    distance_command.add_argument("--values", default="build/signoff/rssi/spec/values.csv")
    options = parser.parse_args(arguments)

    if options.record == "law":
        run_law(options.folder, options.corners)
    elif options.record == "fading":
        run_fading(options.folder, options.corners, options.doppler or [10.0, 100.0, 100e3], options.seed)
    elif options.record == "overload":
        run_overload(options.folder, options.corners)
    else:
        run_distance(options.folder, options.values)


if __name__ == "__main__":
    try:
        main()
    except (RecordError, MeasureError) as error:
        sys.exit(f"records: {error}")
