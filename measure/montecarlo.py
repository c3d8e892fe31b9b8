"""The Monte Carlo record: per-sample figures of several benches, their spread, margins and correlation."""

import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

import numpy

from .points import MeasureError, read_points, read_rows

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
RUN = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")

# figures every run of these benches must print
REQUIRED = {
    "law": ["conf_db", "slope_mv_db", "err_100u_db"],
    "floor": ["floor_uv"],
    "model_floor": ["floor_uv"],
    "floor_noise": ["floor_uv"],
    "model": ["agree_db"],
    "reference": ["vref_eff_v"],
    "servo": ["cell_gain"],
}

# benches whose circuit is not the chain, so their sample k draws other devices than the chain's;
# only the figures named here are taken from them
OWN_DRAW = {"reference": ["vref_eff_v"], "servo": ["cell_gain"]}

# the architecture's budgets for the bottom of the range under mismatch
BUDGETS = {"law.conf_db": (None, 0.80), "model_floor.floor_uv": (None, 45.0), "floor_noise.floor_uv": (None, 45.0)}

KEY = "law.err_100u_db"

# sample k of seed s is numbered s * 10000 + k
SEED_BASE = 10000

# what the error at 100 uV is regressed on, from the model's read of the same chain
GAINS = [f"model_floor.cell{cell}_gain" for cell in range(1, 6)]
GAIN_T5 = "model_floor.gain_t5_db"
REGRESSORS = [GAIN_T5, "model_floor.floor_offsets_uv", "model_floor.t5_offset_uv"] + \
    [f"model_floor.det{detector}_step_ua" for detector in range(6)]


def read_figures(folder):
    """Figures `name = number` that one run printed: a deck's run.log and its post step's post.log,
    or a command bench's command.log."""
    folder = pathlib.Path(folder)
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise MeasureError(f"{folder}: no run.log or command.log")
    figures = {}
    for log in logs:
        for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                value = float(match[2])
            except ValueError:
                raise MeasureError(f"{log}:{number}: not a number in {line.strip()!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{log}:{number}: not finite in {line.strip()!r}")
            name = match[1]
            if name in figures and figures[name] != value:
                raise MeasureError(f"{log}:{number}: {name} printed twice, {figures[name]:g} and {value:g}")
            figures[name] = value
    return figures


def collect(root):
    """{(corner, sample): {"bench.figure": value}} from every sample run under root.

    Runs without a sample (the corner's nominal run) are left out."""
    root = pathlib.Path(root)
    samples = {}
    runs = sorted(root.glob("**/spec/*/*/"))
    for folder in runs:
        match = RUN.match(folder.name)
        if not match:
            continue
        bench = folder.parent.name
        if bench not in REQUIRED:
            continue
        figures = read_figures(folder)
        missing = [name for name in REQUIRED[bench] if name not in figures]
        if missing:
            raise MeasureError(f"{folder}: no {', '.join(missing)}")
        entry = samples.setdefault((match["corner"], int(match["sample"])), {})
        if bench in OWN_DRAW:
            figures = {name: figures[name] for name in OWN_DRAW[bench]}
        for name, value in figures.items():
            key = f"{bench}.{name}"
            if key in entry:
                raise MeasureError(f"{folder}: {key} of {match['corner']} sample {match['sample']} found twice")
            entry[key] = value
    if not samples:
        raise MeasureError(f"{root}: no sample runs of {', '.join(REQUIRED)}")
    for figures in samples.values():
        if all(name in figures for name in GAINS):
            if min(figures[name] for name in GAINS) <= 0:
                raise MeasureError(f"a cell gain at or below zero in {figures}")
            figures[GAIN_T5] = 20 * math.log10(math.prod(figures[name] for name in GAINS))
    return samples


def seed_of(sample):
    return sample // SEED_BASE


def parse_parts(words):
    """[(corner, seed or None)] from words CORNER or CORNER:SEED."""
    parts = []
    for word in words:
        corner, colon, seed = word.partition(":")
        if not corner or (colon and not seed.isdigit()):
            raise MeasureError(f"record part {word!r}: give CORNER or CORNER:SEED")
        parts.append((corner, int(seed) if colon else None))
    return parts


def parse_expected(words):
    """{bench: count} from words such as law=16."""
    expected = {}
    for word in words:
        bench, _, count = word.partition("=")
        if not bench or not count.isdigit() or int(count) < 1:
            raise MeasureError(f"expected runs {word!r}: give BENCH=COUNT with a positive count")
        expected[bench] = int(count)
    return expected


def check_counts(root, parts, expected):
    """Every part (a corner, or a corner and seed) has exactly the expected number of sample runs of each bench."""
    counts = {}
    for folder in pathlib.Path(root).glob("**/spec/*/*/"):
        match = RUN.match(folder.name)
        if match and folder.parent.name in expected:
            for key in ((match["corner"], None), (match["corner"], seed_of(int(match["sample"])))):
                counts[key + (folder.parent.name,)] = counts.get(key + (folder.parent.name,), 0) + 1
    problems = []
    for part in parts:
        corner, seed = part if isinstance(part, tuple) else (part, None)
        where = corner if seed is None else f"{corner} seed {seed}"
        for bench, count in expected.items():
            found = counts.get((corner, seed, bench), 0)
            if found != count:
                problems.append(f"{where} {bench}: {found} sample runs, not {count}")
    if problems:
        raise MeasureError("runs missing or extra: " + "; ".join(problems))


# out at rest and at 100 uV as each bench of the chain prints it: (bench, log, tag, level, value column)
DRAW_POINTS = {
    "rest": [("floor", "run.log", "floor", 0.0), ("model_floor", "chain.log", "rest_sum", None),
             ("model", "chain.log", "rest_sum", None)],
    "100u": [("law", "run.log", "law", 100e-6), ("floor", "run.log", "floor", 100e-6),
             ("floor_noise", "run.log", "floor", 100e-6)],
}


def draw_check(root):
    """{(corner, sample): {"rest.BENCH" or "100u.BENCH": out in V}} from the benches that print them.

    Benches of the chain that draw the same mismatch in sample k read the same out at rest, and
    the same out at 100 uV, to within their settling."""
    root = pathlib.Path(root)
    found = {}
    for folder in sorted(root.glob("**/spec/*/*/")):
        match = RUN.match(folder.name)
        if not match:
            continue
        for kind, sources in DRAW_POINTS.items():
            for bench, log, tag, level in sources:
                if folder.parent.name != bench or not (folder / log).is_file():
                    continue
                if level is None:
                    rows = read_rows(folder / log, tag, 2)
                    if len(rows) != 1:
                        raise MeasureError(f"{folder / log}: {len(rows)} '{tag}' points, not one")
                    value = rows[0][1]
                else:
                    values = [reading for point, reading in read_points(folder / log, tag)
                              if math.isclose(point, level, rel_tol=1e-6, abs_tol=1e-12)]
                    if len(values) != 1:
                        raise MeasureError(f"{folder / log}: {len(values)} '{tag}' points at {level:g}, not one")
                    value = values[0]
                found.setdefault((match["corner"], int(match["sample"])), {})[f"{kind}.{bench}"] = value
    return found


def draw_summary(found):
    """For rest and 100 uV at each corner: the largest difference between benches within a sample,
    and the spread of the first bench's value between samples, both in V."""
    rows = []
    for corner in sorted({corner for corner, _ in found}):
        entries = [values for (where, _), values in sorted(found.items()) if where == corner]
        for kind, sources in DRAW_POINTS.items():
            first = f"{kind}.{sources[0][0]}"
            within = [max(group) - min(group) for group in
                      ([value for name, value in values.items() if name.startswith(kind + ".")] for values in entries)
                      if len(group) > 1]
            between = [values[first] for values in entries if first in values]
            if not within or len(between) < 2:
                continue
            rows.append({"corner": corner, "point": kind, "within": max(within),
                         "between": max(between) - min(between), "samples": len(between)})
    return rows


def read_limits(config):
    """{figure: (min, max)} from the rows of a sign-off configuration and the files it includes.

    Several rows on one figure give the tightest bounds."""
    limits = {}
    pending = [pathlib.Path(config)]
    seen = set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise MeasureError(f"{path}: no such configuration")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise MeasureError(f"{path}: {error}") from None
        if "include" in data:
            pending.append(pathlib.Path(data["include"]))
        for row in data.get("spec", []):
            if "min" not in row and "max" not in row:
                continue
            low, high = limits.get(row["figure"], (None, None))
            if "min" in row:
                low = row["min"] if low is None else max(low, row["min"])
            if "max" in row:
                high = row["max"] if high is None else min(high, row["max"])
            limits[row["figure"]] = (low, high)
    return limits


def margin_sigma(mean, sigma, bounds):
    """Distance from the mean to the nearer bound, in sigma; negative when the mean is outside."""
    low, high = bounds
    if low is None and high is None:
        return None
    if sigma is None or sigma == 0:
        return None
    distances = []
    if low is not None:
        distances.append((mean - low) / sigma)
    if high is not None:
        distances.append((high - mean) / sigma)
    return min(distances)


def worst(values, bounds):
    """The value nearest to or furthest past a bound; the largest magnitude where there is none."""
    low, high = bounds
    if low is None and high is None:
        return max(values, key=abs)
    def slack(value):
        gaps = []
        if low is not None:
            gaps.append(value - low)
        if high is not None:
            gaps.append(high - value)
        return min(gaps)
    return min(values, key=slack)


def groups(samples):
    """[(corner, seed label, entries)]: each seed of a corner apart, then all of them pooled where there are several."""
    found = []
    for corner in sorted({corner for corner, _ in samples}):
        seeds = sorted({seed_of(sample) for where, sample in samples if where == corner})
        for seed in seeds:
            found.append((corner, str(seed), [figures for (where, sample), figures in sorted(samples.items())
                                              if where == corner and seed_of(sample) == seed]))
        if len(seeds) > 1:
            found.append((corner, "pooled", [figures for (where, _), figures in sorted(samples.items())
                                              if where == corner]))
    return found


def summary(samples, limits):
    """One row a corner, seed and figure: count, mean, sigma, least, greatest, worst and the margins."""
    rows = []
    for corner, seed, entries in groups(samples):
        for name in sorted({name for figures in entries for name in figures}):
            values = [figures[name] for figures in entries if name in figures]
            mean = float(numpy.mean(values))
            sigma = float(numpy.std(values, ddof=1)) if len(values) > 1 else None
            bounds = limits.get(name, (None, None))
            budget = BUDGETS.get(name, (None, None))
            rows.append({"corner": corner, "seed": seed, "figure": name, "count": len(values), "mean": mean,
                         "sigma": sigma, "least": min(values), "greatest": max(values),
                         "worst": worst(values, bounds), "limit": bounds,
                         "margin_sigma": margin_sigma(mean, sigma, bounds), "budget": budget,
                         "budget_margin_sigma": margin_sigma(mean, sigma, budget)})
    return rows


def regression(samples, key=KEY, regressors=REGRESSORS):
    """Least squares of key on the regressors over each corner's pooled samples.

    One row a regressor: its coefficient in the joint fit, the same scaled by the spreads (beta), and
    r squared of the regressor alone; the joint fit's r squared is in every row. The joint fit needs two
    samples more than it has regressors, and a spread in each; otherwise its figures are None."""
    rows = []
    for corner in sorted({corner for corner, _ in samples}):
        entries = [figures for (where, _), figures in sorted(samples.items()) if where == corner]
        usable = [figures for figures in entries if key in figures and all(name in figures for name in regressors)]
        if not usable:
            continue
        target = numpy.array([figures[key] for figures in usable])
        columns = numpy.array([[figures[name] for name in regressors] for figures in usable])
        spreads = columns.std(axis=0)
        joint = None
        if len(usable) >= len(regressors) + 2 and target.std() > 0 and all(spreads > 0):
            design = numpy.column_stack([columns, numpy.ones(len(usable))])
            solution, *_ = numpy.linalg.lstsq(design, target, rcond=None)
            residual = target - design @ solution
            joint = (solution[:-1], 1 - float(residual.var() / target.var()))
        for index, name in enumerate(regressors):
            alone = None
            if spreads[index] > 0 and target.std() > 0:
                alone = float(numpy.corrcoef(columns[:, index], target)[0, 1] ** 2)
            coefficient = beta = r_squared = None
            if joint:
                coefficient = float(joint[0][index])
                beta = coefficient * float(spreads[index] / target.std())
                r_squared = joint[1]
            rows.append({"corner": corner, "figure": name, "count": len(usable), "coefficient": coefficient,
                         "beta": beta, "alone": alone, "joint": r_squared})
    return rows


def correlation(samples, key=KEY):
    """Pearson r of key with each other figure of the same samples, one corner at a time.

    r needs three or more samples holding both figures, and a spread in each; otherwise it is None."""
    rows = []
    for corner in sorted({corner for corner, _ in samples}):
        entries = [figures for (where, _), figures in sorted(samples.items()) if where == corner]
        if not any(key in figures for figures in entries):
            raise MeasureError(f"{corner}: no {key} in any sample")
        for name in sorted({name for figures in entries for name in figures} - {key}):
            pairs = [(figures[key], figures[name]) for figures in entries if key in figures and name in figures]
            r = None
            if len(pairs) >= 3:
                first, second = numpy.array(pairs).T
                if numpy.std(first) > 0 and numpy.std(second) > 0:
                    r = float(numpy.corrcoef(first, second)[0, 1])
            rows.append({"corner": corner, "figure": name, "count": len(pairs), "r": r,
                         "own_draw": name.split(".")[0] in OWN_DRAW})
    return rows


def number(value, digits=4):
    if value is None:
        return ""
    return f"{value:.{digits}g}"


def bound_text(bounds):
    low, high = bounds
    if low is None and high is None:
        return ""
    if low is None:
        return f"<= {high:g}"
    if high is None:
        return f">= {low:g}"
    return f"{low:g} to {high:g}"


def write_samples(path, samples):
    names = sorted({name for figures in samples.values() for name in figures})
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "sample"] + names)
        for (corner, sample), figures in sorted(samples.items()):
            writer.writerow([corner, sample] + [repr(figures[name]) if name in figures else "" for name in names])


def write_summary(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "seed", "figure", "count", "mean", "sigma", "least", "greatest", "worst", "min",
                         "max", "margin_sigma", "budget_min", "budget_max", "budget_margin_sigma"])
        for row in rows:
            writer.writerow([row["corner"], row["seed"], row["figure"], row["count"], row["mean"],
                             number(row["sigma"], 6), row["least"], row["greatest"], row["worst"], number(row["limit"][0], 6),
                             number(row["limit"][1], 6), number(row["margin_sigma"]), number(row["budget"][0], 6),
                             number(row["budget"][1], 6), number(row["budget_margin_sigma"])])


def write_correlation(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "figure", "count", "r_with_" + KEY.replace(".", "_"), "own_draw"])
        for row in rows:
            writer.writerow([row["corner"], row["figure"], row["count"], number(row["r"]), int(row["own_draw"])])


def write_regression(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "figure", "count", "coefficient", "beta", "r2_alone", "r2_joint"])
        for row in rows:
            writer.writerow([row["corner"], row["figure"], row["count"], number(row["coefficient"], 6),
                             number(row["beta"]), number(row["alone"]), number(row["joint"])])


def rst_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return lines + [""]


def write_draws(path, found):
    names = sorted({name for values in found.values() for name in values})
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "sample"] + [f"out_{name}_v" for name in names])
        for (corner, sample), values in sorted(found.items()):
            writer.writerow([corner, sample] + [repr(values[name]) if name in values else "" for name in names])


def write_rst(path, rows, correlations, draws, label, regressions=()):
    lines = ["Monte Carlo record", "==================", "", label, ""]
    header = ["corner", "seed", "figure", "samples", "mean", "sigma", "least", "greatest", "worst", "limit",
              "margin (sigma)", "budget", "margin to budget (sigma)"]
    body = [[row["corner"], row["seed"], row["figure"], str(row["count"]), number(row["mean"]),
             number(row["sigma"]),
             number(row["least"]), number(row["greatest"]), number(row["worst"]), bound_text(row["limit"]),
             number(row["margin_sigma"], 3), bound_text(row["budget"]), number(row["budget_margin_sigma"], 3)]
            for row in rows]
    lines += rst_table(header, body)
    lines += [f"Correlation of {KEY} with each figure of the same sample. Figures of {', '.join(sorted(OWN_DRAW))} "
              "come from circuits of their own, whose sample draws other devices than the chain's.", ""]
    body = [[row["corner"], row["figure"], str(row["count"]), number(row["r"], 3) or "too few samples",
             "yes" if row["own_draw"] else ""] for row in correlations]
    lines += rst_table(["corner", "figure", "samples", "r", "own draw"], body)
    if regressions:
        lines += [f"Least squares of {KEY} on the model's read of the same samples, all seeds of a corner pooled. "
                  "Beta is the coefficient scaled by the spreads of the figure and of the error.", ""]
        body = [[row["corner"], row["figure"], str(row["count"]), number(row["coefficient"], 3) or "too few samples",
                 number(row["beta"], 3), number(row["alone"], 3), number(row["joint"], 3)] for row in regressions]
        lines += rst_table(["corner", "figure", "samples", "coefficient", "beta", "r squared alone",
                            "r squared of the joint fit"], body)
    lines += ["Out at rest and at 100 uV as the benches of the chain read them in the same sample, against "
              "the spread between samples (draws.csv holds every value).", ""]
    body = [[row["corner"], "rest" if row["point"] == "rest" else "100 uV", str(row["samples"]),
             f"{row['within'] * 1e3:.3f}", f"{row['between'] * 1e3:.3f}"] for row in draws]
    lines += rst_table(["corner", "out", "samples", "largest difference in a sample (mV)",
                        "spread between samples (mV)"], body)
    pathlib.Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="tables of a Monte Carlo record from its sign-off run folders")
    parser.add_argument("root", help="folder holding the record's signoff sim output folders")
    parser.add_argument("--config", default="sweeps/montecarlo.toml", help="configuration whose rows give the limits")
    parser.add_argument("--label", default="", help="the run that made the record, for the table's heading")
    parser.add_argument("--out", help="folder for the tables (default: root)")
    parser.add_argument("--corners", nargs="+", default=[], metavar="CORNER[:SEED]",
                        help="corners, or corners and seeds, that must each hold every expected run")
    parser.add_argument("--expect", nargs="+", default=[], metavar="BENCH=COUNT",
                        help="sample runs of each bench at each corner")
    options = parser.parse_args(argv)
    if options.corners or options.expect:
        if not (options.corners and options.expect):
            raise MeasureError("--corners and --expect go together")
        check_counts(options.root, parse_parts(options.corners), parse_expected(options.expect))
    out = pathlib.Path(options.out or options.root)
    out.mkdir(parents=True, exist_ok=True)
    samples = collect(options.root)
    rows = summary(samples, read_limits(options.config))
    correlations = correlation(samples)
    regressions = regression(samples)
    draws = draw_check(options.root)
    write_samples(out / "samples.csv", samples)
    write_summary(out / "montecarlo.csv", rows)
    write_correlation(out / "correlation.csv", correlations)
    write_regression(out / "regression.csv", regressions)
    write_draws(out / "draws.csv", draws)
    write_rst(out / "montecarlo.rst", rows, correlations, draw_summary(draws), options.label, regressions)
    print(f"montecarlo: {len(samples)} samples, {len(rows)} figures at corners, tables in {out}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"montecarlo: {error}")
