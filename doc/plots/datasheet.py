"""Plots and the characteristics table of the datasheet, from a sign-off run folder."""

import argparse
import csv
import math
import pathlib
import re
import shutil
import sys
import tempfile
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.law import conformance, level_dbv
from measure.points import MeasureError, read_points, read_rows, read_table

ROOT = pathlib.Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "rssi.toml"
SIZE = (6, 4)
DPI = 100
COUNTS = {5: "five", 6: "six", 7: "seven"}
COLOURS = ["tab:blue", "tab:green", "tab:red", "tab:purple", "tab:orange", "tab:brown", "tab:olive"]


class DatasheetError(Exception):
    pass


# configuration

def read_config(path=CONFIG):
    """Corners and rows of a configuration and of every file it includes."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration")
    with path.open("rb") as stream:
        data = tomllib.load(stream)
    corners, rows = {}, {}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        included = read_config(ROOT / include)
        corners.update(included["corners"])
        rows.update(included["rows"])
    for corner in data.get("corner", []):
        corners[corner["name"]] = corner
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return {"corners": corners, "rows": rows}


def split_where(where, corners):
    """Corner name and sample number (None without mismatch) of a values.csv 'where' or a run folder."""
    match = re.fullmatch(r"(\S+?)(?:(?: sample |_sample_)(\d+))?", where.strip())
    if not match or match[1] not in corners:
        raise DatasheetError(f"'{where}' names no corner of {CONFIG.name}")
    return match[1], int(match[2]) if match[2] else None


# run folder

def bench_folder(run, bench):
    folder = pathlib.Path(run) / "spec" / bench
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such folder; is {run} a sign-off run with the {bench} bench?")
    return folder


def run_log(run, bench, where):
    log = bench_folder(run, bench) / where / "run.log"
    if not log.is_file():
        raise DatasheetError(f"{log}: no such log")
    return log


def netlist(run, bench):
    """How the bench's runs saw the circuit, from the cells and the deck that signoff wrote."""
    folders = sorted(path for path in bench_folder(run, bench).iterdir() if (path / "cells.spice").is_file())
    if not folders:
        raise DatasheetError(f"{bench_folder(run, bench)}: no run holds a cells.spice")
    cells = (folders[0] / "cells.spice").read_text(errors="replace")
    deck = (folders[0] / "run.sp").read_text(errors="replace") if (folders[0] / "run.sp").is_file() else ""
    extracted = "* stage, extracted by Magic" in cells
    chain = re.search(r"^x\S*\s.*\srssi\s*$", deck, re.IGNORECASE | re.MULTILINE) is not None
    if extracted and chain:
        return "chain, stage extracted"
    if extracted:
        return "stage extracted"
    return "schematic"


def describe(run, label):
    if label:
        return label
    kind = "sign-off run" if (pathlib.Path(run) / "report.json").is_file() else "signoff sim run"
    return f"the {kind} in {run}"


def read_values(run):
    """Rows of spec/values.csv as dictionaries with a float value."""
    path = pathlib.Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such table")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}:1: header is not row,where,value,unit,netlist")
    values = []
    for number, line in enumerate(lines[1:], 2):
        if not line:
            continue
        if len(line) != 5:
            raise DatasheetError(f"{path}:{number}: {len(line)} fields, not 5")
        try:
            value = float(line[2])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: not a number in {','.join(line)!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: not finite in {','.join(line)!r}")
        values.append({"row": line[0], "where": line[1], "value": value, "unit": line[3]})
    return values


def save(figure, picture):
    figure.tight_layout()
    figure.savefig(picture, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


# law and conformance error

def law_runs(run, corners):
    """Each law run as (corner, sample, levels, readings), in the corners' order."""
    runs = []
    for folder in sorted(bench_folder(run, "law").iterdir()):
        if not folder.is_dir():
            continue
        corner, sample = split_where(folder.name, corners)
        levels, readings = zip(*read_points(run_log(run, "law", folder.name), "law"))
        runs.append((corner, sample, levels, readings))
    if not runs:
        raise DatasheetError(f"{bench_folder(run, 'law')}: no law runs")
    order = list(corners)
    return sorted(runs, key=lambda entry: (order.index(entry[0]), entry[1] or 0))


def plot_law(runs, corners, picture):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], SIZE[1] * 1.25))
    labelled = set()
    for corner, sample, levels, readings in runs:
        colour = COLOURS[list(corners).index(corner) % len(COLOURS)]
        label = None if corner in labelled else corner
        labelled.add(corner)
        figures = conformance(levels, readings, 100e-6, 100e-3)
        upper.plot([level_dbv(level) for level in levels], [reading * 1e3 for reading in readings],
                   color=colour, linewidth=0.8, label=label)
        lower.plot([level_dbv(level) for level, _ in figures["errors"]], [error for _, error in figures["errors"]],
                   color=colour, linewidth=0.8)
    upper.set_ylabel("out (mV)")
    upper.legend(fontsize=7, loc="upper left")
    upper.grid(True)
    lower.axhline(1.0, color="black", linewidth=0.6, linestyle="--")
    lower.axhline(-1.0, color="black", linewidth=0.6, linestyle="--")
    lower.set_xlabel("input (dBV rms, differential EMF)")
    lower.set_ylabel("error (dB)")
    lower.grid(True)
    save(figure, picture)


# model against transistors

def model_runs(run, corners):
    """Each model run that simulated the transistor law, as (corner, sample, folder)."""
    folder = bench_folder(run, "model")
    runs = []
    for entry in sorted(folder.iterdir()):
        if entry.is_dir() and (entry / "law.log").is_file():
            corner, sample = split_where(entry.name, corners)
            runs.append((corner, sample, entry))
    if not runs:
        raise DatasheetError(f"{folder}: no model run with a transistor law")
    order = list(corners)
    return sorted(runs, key=lambda entry: (order.index(entry[0]), entry[1] or 0))


def plot_model(runs, corners, picture):
    from model.blocks import SimulationError, law_grid, read_law
    from model.rssi_model import Chain, ModelError, load

    figure, axes = plt.subplots(figsize=SIZE)
    labelled = set()
    for corner, sample, folder in runs:
        try:
            chain = Chain(load(folder / "blocks.json"))
            law = read_law((folder / "law.log").read_text(errors="replace"), folder / "law.log", law_grid())
        except (SimulationError, ModelError) as error:
            raise DatasheetError(str(error)) from None
        pairs = [(level, reading) for level, reading in zip(law["level_vrms"], law["reading_v"])
                 if 100e-6 * (1 - 1e-6) <= level <= 100e-3 * (1 + 1e-6)]
        levels = [level for level, _ in pairs]
        transistors = conformance(levels, [reading for _, reading in pairs], 100e-6, 100e-3)
        modelled = conformance(levels, chain.law(levels), 100e-6, 100e-3)
        colour = COLOURS[list(corners).index(corner) % len(COLOURS)]
        label = None if corner in labelled else corner
        labelled.add(corner)
        axes.plot([level_dbv(level) for level in levels], [error for _, error in transistors["errors"]],
                  color=colour, linewidth=0.8, label=label)
        axes.plot([level_dbv(level) for level in levels], [error for _, error in modelled["errors"]],
                  color=colour, linewidth=0.8, linestyle="--")
    axes.set_xlabel("input (dBV rms, differential EMF)")
    axes.set_ylabel("error against own line (dB)")
    axes.legend(fontsize=7, loc="upper left", title="solid: transistors, dashed: model", title_fontsize=7)
    axes.grid(True)
    save(figure, picture)


# slope against temperature

def plot_slope(values, config, picture):
    corners = config["corners"]
    figure, axes = plt.subplots(figsize=SIZE)
    labelled = set()
    found = False
    for entry in values:
        if entry["row"] not in ("slope", "slope_crossings"):
            continue
        corner, _ = split_where(entry["where"], corners)
        colour = COLOURS[list(corners).index(corner) % len(COLOURS)]
        axes.plot(corners[corner]["temp"], entry["value"], "o", color=colour, markersize=5,
                  fillstyle="full" if entry["row"] == "slope" else "none",
                  label=None if corner in labelled else corner)
        labelled.add(corner)
        found = True
    if not found:
        raise DatasheetError("values.csv holds no slope or slope_crossings rows")
    row = config["rows"]["slope"]
    for bound in (row.get("min"), row.get("max")):
        if bound is not None:
            axes.axhline(bound, color="black", linewidth=0.6, linestyle="--")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("slope (mV/dB)")
    axes.legend(fontsize=7)
    axes.grid(True)
    save(figure, picture)


# step response

def step_cases(run):
    """Levels before and after each case, read from the deck that ran."""
    deck = bench_folder(run, "step") / "tt" / "run.sp"
    if not deck.is_file():
        raise DatasheetError(f"{deck}: no such deck")
    found = re.findall(r"if \$case = (\d+)\s+alterparam before = (\S+)\s+alterparam after = (\S+)",
                       deck.read_text(errors="replace"))
    if not found:
        raise DatasheetError(f"{deck}: no case sets its levels")
    return {int(case): (before, after) for case, before, after in found}


def spoken(text):
    return f"{text[:-1]} {text[-1]}V" if text[-1] in "mun" else f"{text} V"


def to_volts(text):
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9}
    try:
        return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)
    except (ValueError, IndexError):
        raise DatasheetError(f"unreadable level '{text}' in the step deck") from None


def plot_step(run, picture):
    log = run_log(run, "step", "tt")
    waves = {}
    for case, instant, level in read_rows(log, "wave", 3):
        waves.setdefault(int(case), []).append((instant, level))
    cases = step_cases(run)
    if set(waves) != set(cases):
        raise DatasheetError(f"{log}: waves of cases {sorted(waves)}, the deck sets {sorted(cases)}")
    figure, panels = plt.subplots(1, 2, sharey=True, figsize=SIZE)
    for number, case in enumerate(sorted(cases)):
        before, after = cases[case]
        panel = panels[0] if to_volts(after) > to_volts(before) else panels[1]
        times, levels = zip(*waves[case])
        panel.plot([time * 1e6 for time in times], [level * 1e3 for level in levels],
                   color=COLOURS[number % len(COLOURS)], linewidth=0.8, label=f"{spoken(before)} to {spoken(after)}")
    for panel, title in zip(panels, ("step up", "step down")):
        panel.set_title(title, fontsize=9)
        panel.set_xlabel("time (us)")
        panel.legend(fontsize=7)
        panel.grid(True)
    panels[0].set_ylabel("out (mV)")
    save(figure, picture)


# noise spectrum

def plot_spectrum(run, picture):
    points = read_points(run_log(run, "input_noise", "tt"), "spectrum")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog([frequency / 1e6 for frequency, _ in points], [density * 1e6 for _, density in points],
                "o-", markersize=3, linewidth=0.8)
    axes.axvline(10.7, color="black", linewidth=0.6, linestyle="--")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("output density at t5 (uV/rtHz)")
    axes.grid(True, which="both", linewidth=0.4)
    save(figure, picture)


# supply rejection to out

def supply_curves(run, corners):
    """(corner, frequencies, dB) of vdd to out at every corner the supply_out bench ran without mismatch."""
    folder = bench_folder(run, "supply_out")
    curves = []
    for corner in corners:
        if (folder / corner).is_dir():
            frequencies, decibels = read_table(folder / corner / "supply_ac.txt", 2)
            curves.append((corner, frequencies, decibels))
    if not curves:
        raise DatasheetError(f"{folder}: no run at a corner without mismatch")
    return curves


def plot_supply(curves, limit, picture):
    figure, axes = plt.subplots(figsize=SIZE)
    for index, (corner, frequencies, decibels) in enumerate(curves):
        axes.semilogx(frequencies, decibels, color=COLOURS[index % len(COLOURS)], linewidth=1, label=corner)
    axes.axhline(limit, color="black", linewidth=0.8, linestyle="--", label=f"row, {limit:g} dB")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("vdd to out (dB)")
    axes.grid(True, which="both", linewidth=0.4)
    axes.legend(fontsize=7)
    save(figure, picture)


# characteristics table

# parameter, rows, conditions, digits
CHARACTERISTICS = [
    ("Least rise over a decade", ["function"], "100 uV to 100 mV rms", 4),
    ("Log conformance", ["conformance", "conformance_crossings"], "100 uV to 100 mV rms, best-fit line", 2),
    ("Log conformance, narrow", ["conformance_narrow"], "300 uV to 30 mV rms, own line", 2),
    ("Law error at 100 uV", ["error_at_100u"], "against the 100 uV to 100 mV line", 2),
    ("Log conformance without mismatch", ["shape_conformance"], "100 uV to 100 mV rms", 2),
    ("Log conformance without mismatch, 85 C", ["shape_conformance_hot"], "100 uV to 100 mV rms", 2),
    ("Ripple of the law without mismatch", ["shape_ripple"], "300 uV to 30 mV rms, own line", 2),
    ("Slope", ["slope", "slope_crossings"], "best-fit line", 3),
    ("Intercept", ["intercept"], "best-fit line", 4),
    ("No-signal reading, offsets", ["floor_offsets", "floor_offsets_crossings"], "source terminated, as input level", 3),
    ("No-signal reading, chain noise injected", ["floor_noise"], "estimate on transistors", 3),
    ("No-signal reading, model", ["floor", "floor_crossings"], "offsets and .noise in the model", 3),
    ("Input noise density", ["noise"], "first stage at 10.7 MHz", 3),
    ("Input noise over the bandwidth", ["input_noise"], "source included", 3),
    ("Noise bandwidth to t5", ["noise_bandwidth"], "", 3),
    ("Gain to t5", ["gain_at_carrier"], "10.7 MHz", 3),
    ("Settling", ["settling"], "40 dB step up or down, to 1 dB", 2),
    ("Settling after a strong signal", ["settling_after_history"], "40 dB step down, to 1 dB", 2),
    ("Ripple", ["ripple"], "100 mV rms", 2),
    ("Offset loop phase margin", ["loop_phase_margin"], "", 3),
    ("High-pass corner", ["highpass_corner"], "", 2),
    ("Gain servo phase margin", ["servo_phase_margin"], "", 3),
    ("Cell gain", ["cell_gain", "cell_gain_hot"], "servo-biased drawn stage, 1 kHz", 4),
    ("V_REF at the detectors", ["slope_reference"], "", 3),
    ("Step of one detector at out", ["detector_step"], "", 3),
    ("Least out", ["out_low"], "no signal to 1 V rms", 3),
    ("Out at no signal, with mismatch", ["out_rest_mismatch"], "source terminated, operating point", 3),
    ("Least vdd - out", ["out_top"], "no signal to 1 V rms", 3),
    ("Supply rejection to out", ["output_supply_rejection"], "worst, 10 Hz to 10 MHz, no signal", 3),
    ("Reading error from supply ripple", ["supply_ripple_reading"], "20 mV pk of 1 MHz on vdd, 1 mV rms in", 2),
    ("Power", ["power"], "no signal and 100 mV rms, IBIAS included", 3),
    ("Model conformance", ["model_conformance"], "100 uV to 100 mV rms, noise and offsets", 2),
    ("Model agreement with transistors", ["model_agreement"], "conformance curve, same sample", 2),
]
MODEL_BENCHES = ("model", "model_floor")


def significant(value, digits):
    if value == 0:
        return "0"
    places = max(digits - 1 - int(math.floor(math.log10(abs(value)))), 0)
    return f"{value:.{places}f}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    stretch = " (stretch)" if row.get("stretch") else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{stretch}"
    if low is not None:
        return f">= {low:g}{stretch}"
    if high is not None:
        return f"<= {high:g}{stretch}"
    return "reported"


def corners_text(names, corners):
    if set(names) == set(corners):
        return f"all {COUNTS.get(len(corners), len(corners))}"
    return ", ".join(name for name in corners if name in names)


def characteristics(values, config, run, table=CHARACTERISTICS):
    """Lines of the list-table: min, typical (tt, the mean of its samples) and max of each parameter."""
    corners, rows = config["corners"], config["rows"]
    lines = []
    for parameter, names, conditions, digits in table:
        for name in names:
            if name not in rows:
                raise DatasheetError(f"row {name} is not in {CONFIG.name} or its limits")
        first = rows[names[0]]
        bench = first["figure"].split(".")[0]
        unit = first.get("unit", "")
        chosen = [entry for entry in values if entry["row"] in names]
        if not chosen:
            raise DatasheetError(f"values.csv holds no value of row {names[0]}")
        where = [split_where(entry["where"], corners) for entry in chosen]
        # several tt values without mismatch are different conditions (power), so they get no typical
        at_tt = [(entry["value"], sample) for entry, (corner, sample) in zip(chosen, where) if corner == "tt"]
        typical = [value for value, _ in at_tt] if len(at_tt) == 1 or all(sample for _, sample in at_tt) else []
        numbers = [entry["value"] for entry in chosen]
        text = conditions + ("; " if conditions else "") + corners_text({corner for corner, _ in where}, corners)
        if any(sample for _, sample in where):
            text += f", {len(chosen)} runs with mismatch"
        lines.append([parameter, text, significant(min(numbers), digits),
                      significant(sum(typical) / len(typical), digits) if typical else "",
                      significant(max(numbers), digits), limit_text(first), unit,
                      "model" if bench in MODEL_BENCHES else netlist(run, bench)])
    return lines


def write_table(lines, label, path):
    header = ["parameter", "conditions", "min", "typ", "max", "limit", "unit", "netlist"]
    text = [f".. generated by make plots from {label}; edit doc/plots/datasheet.py, not this file", "",
            ".. list-table::", "   :header-rows: 1", "   :widths: 20 30 8 8 8 10 8 18", ""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" if cell else "     -" for cell in line[1:]]
    path.write_text("\n".join(text) + "\n")


def write_sources(sources, path):
    text = [".. generated by make plots; edit doc/plots/datasheet.py, not this file", ""]
    text += [f".. |{name}| replace:: {words}" for name, words in sources.items()]
    path.write_text("\n".join(text) + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/rssi")
    parser.add_argument("--label", default="", help="words naming the run in captions")
    parser.add_argument("--step-run", default="", help="run folder of the step bench, if not --run")
    parser.add_argument("--step-label", default="")
    parser.add_argument("--noise-run", default="", help="run folder of the input_noise bench, if not --run")
    parser.add_argument("--noise-label", default="")
    parser.add_argument("--out", default="doc/plots")
    options = parser.parse_args(arguments)
    out = pathlib.Path(options.out)
    if not out.is_dir():
        raise DatasheetError(f"{out}: no such folder")
    if not pathlib.Path(options.run).is_dir():
        raise DatasheetError(f"{options.run}: no such run folder")
    config = read_config()
    step_run = options.step_run or options.run
    noise_run = options.noise_run or options.run
    label = describe(options.run, options.label)
    step_label = label if step_run == options.run else describe(step_run, options.step_label)
    noise_label = label if noise_run == options.run else describe(noise_run, options.noise_label)

    # every file is written aside first, so a failure leaves doc/plots as it was
    with tempfile.TemporaryDirectory() as folder:
        scratch = pathlib.Path(folder)
        values = read_values(options.run)
        runs = law_runs(options.run, config["corners"])
        plot_law(runs, config["corners"], scratch / "law_corners.png")
        plot_slope(values, config, scratch / "slope_temperature.png")
        plot_step(step_run, scratch / "step_tt.png")
        plot_spectrum(noise_run, scratch / "noise_tt.png")
        supplies = supply_curves(options.run, config["corners"])
        plot_supply(supplies, config["rows"]["output_supply_rejection"]["max"], scratch / "supply_out.png")
        write_table(characteristics(values, config, options.run), label, scratch / "characteristics.rst")
        models = model_runs(options.run, config["corners"])
        plot_model(models, config["corners"], scratch / "model_law.png")

        law_corners = sorted({corner for corner, _, _, _ in runs}, key=list(config["corners"]).index)
        write_sources({
            "law source": f"Law bench, {len(runs)} runs at {', '.join(law_corners)}, from {label}, "
                          f"{netlist(options.run, 'law')}.",
            "slope source": f"Rows slope and slope_crossings of {label}, law bench, {netlist(options.run, 'law')}.",
            "step source": f"Step bench at tt without mismatch, from {step_label}, {netlist(step_run, 'step')}.",
            "noise source": f"Input_noise bench at tt without mismatch, from {noise_label}, "
                            f"{netlist(noise_run, 'input_noise')}.",
            "supply source": f"Supply_out bench without mismatch at {', '.join(corner for corner, _, _ in supplies)}, "
                             f"from {label}, {netlist(options.run, 'supply_out')}.",
            "table source": f"From {label}.",
            "model source": f"Bench model, {len(models)} runs with mismatch samples, from {label}: each run's "
                            f"transistor law ({netlist(options.run, 'law')}) and the model without noise, "
                            f"on parameters from the same run's block simulations.",
        }, scratch / "sources.rst")
        for made in sorted(scratch.iterdir()):
            shutil.copyfile(made, out / made.name)


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, MeasureError) as error:
        sys.exit(f"datasheet: {error}")
