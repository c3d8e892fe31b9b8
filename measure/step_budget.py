"""Spread of a lone detector's rest current and step over mismatch samples, split into its parts.

Reads the runs of sweeps/fwr_parts.sp. Each part's spread is the sample's detector over the copy
whose devices are all drawn without mismatch, so the shared bias and its copies drop out."""

import argparse
import pathlib
import re
import statistics
import sys

from .montecarlo import read_figures
from .points import MeasureError

RUN = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")
PARTS = ("lone", "pairs", "tails", "common")
BUDGET_PCT = 1.2


def figures_of(run):
    """rest, full (mean of both ends less rest) and step (positive end less rest) of each part"""
    out = {}
    for part in PARTS:
        try:
            rest = run[f"rest_ua_{part}"]
            pos, neg = run[f"pos_ua_{part}"], run[f"neg_ua_{part}"]
        except KeyError as error:
            raise MeasureError(f"no figure {error.args[0]}") from None
        out[part] = {"rest": rest, "full": (pos + neg) / 2 - rest, "step": pos - rest}
    return out


def spread_pct(values):
    return 100 * statistics.stdev(values) / statistics.mean(values)


def budget(runs):
    """{figure: {column: value}} over the samples of one corner"""
    table = {}
    for figure in ("rest", "full", "step"):
        column = {part: [run[part][figure] for run in runs] for part in PARTS}
        ideal = column["common"]
        row = {"mean_ua": statistics.mean(column["lone"]), "lone": spread_pct(column["lone"]),
               "own": spread_pct([a / b for a, b in zip(column["lone"], ideal)]),
               "pairs": spread_pct([a / b for a, b in zip(column["pairs"], ideal)]),
               "tails": spread_pct([a / b for a, b in zip(column["tails"], ideal)]),
               "common": spread_pct(ideal)}
        table[figure] = row
    return table


def collect(root):
    corners = {}
    for folder in sorted(pathlib.Path(root).glob("spec/fwr_parts/*/")):
        match = RUN.match(folder.name)
        if match:
            figures = read_figures(folder)
            corners.setdefault(match["corner"], []).append((figures_of(figures), figures))
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("root", help="the --out folder of a signoff sim run of sweeps/step.toml")
    args = parser.parse_args(argv)
    try:
        corners = collect(args.root)
    except MeasureError as error:
        print(f"step_budget: {error}", file=sys.stderr)
        return 1
    if not corners:
        print(f"step_budget: no sample runs of fwr_parts under {args.root}", file=sys.stderr)
        return 1
    over = False
    for corner, runs in corners.items():
        if len(runs) < 3:
            print(f"step_budget: {corner} has {len(runs)} samples, at least 3 are needed", file=sys.stderr)
            return 1
        table = budget([parts for parts, _ in runs])
        print(f"{corner}, {len(runs)} samples, sigma over mean in %")
        print(f"  {'figure':6} {'mean uA':>8} {'lone':>6} {'own':>6} {'pairs':>6} {'tails':>6} {'common':>6}")
        for figure, row in table.items():
            print(f"  {figure:6} {row['mean_ua']:8.4f} {row['lone']:6.2f} {row['own']:6.2f} {row['pairs']:6.2f}"
                  f" {row['tails']:6.2f} {row['common']:6.2f}")
        raw = [figures for _, figures in runs]
        ratio = [run["tail_a_ua"] / run["tail_b_ua"] for run in raw]
        split = {side: [run[f"split_{side}"] for run in raw] for side in "ab"}
        print(f"  tail a over tail b {spread_pct(ratio):.2f} %, idle split a {statistics.mean(split['a']):.4f}"
              f" ({spread_pct(split['a']):.2f} %), b {statistics.mean(split['b']):.4f} ({spread_pct(split['b']):.2f} %)")
        for figure in ("full", "step"):
            if table[figure]["own"] > BUDGET_PCT:
                over = True
                print(f"  {figure}: own spread {table[figure]['own']:.2f} % over the budget of {BUDGET_PCT} %")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
