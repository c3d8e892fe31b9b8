"""Command benches `model` and `model_floor`: block simulations of this corner and sample, then the model."""

import math
import os
import pathlib
import sys

from measure.law import conformance
from measure.points import MeasureError

from . import blocks
from .distance import distance_error_pct
from .rssi_model import Chain, ModelError

LOW, HIGH = 100e-6, 100e-3
NOISE_SEED = 1


def largest_difference(first, second):
    """Largest |a - b| over two error curves on the same levels."""
    if len(first) != len(second) or not first:
        raise ModelError("two error curves must have the same, non-zero number of levels")
    return max(abs(a - b) for a, b in zip(first, second))


def in_range(levels):
    return [level for level in levels if LOW * (1 - 1e-6) <= level <= HIGH * (1 + 1e-6)]


def floor_uv(line, rest_reading):
    slope, intercept = line["slope_mv_db"] / 1e3, line["intercept_dbv"]
    return 10 ** ((rest_reading / slope + intercept) / 20) * 1e6


def print_sample(chain):
    """Each detector's own rest current and step, each cell's carrier gain and each tap's offset at rest, as the chain of this sample shows them."""
    for index in range(6):
        print(f"det{index}_rest_ua = {chain.detector_rest[index] * 1e6:.4f}")
        print(f"det{index}_step_ua = {chain.detector_step[index] * 1e6:.4f}")
    print(f"cell1_gain = {chain.stage_carrier_gain[0]:.4f}")
    for index in range(1, 5):
        print(f"cell{index + 1}_gain = {chain.stage_carrier_gain[index]:.4f}")
    for index in range(6):
        print(f"t{index}_offset_uv = {chain.tap_offset[index] * 1e6:.2f}")
    print(f"loop_lift_pct = {(abs(1 / (1 - chain.loop_feedback * chain.onward_gain)) - 1) * 100:.3f}")


def model_laws(folder, header, netlist):
    """The model of this corner and sample, its levels, and its law with and without noise."""
    chain = Chain(blocks.simulate_blocks(folder, header, netlist))
    levels = in_range(blocks.law_grid())
    noisy = conformance(levels, chain.law(levels, noise=True, seed=NOISE_SEED), LOW, HIGH)
    clean = conformance(levels, chain.law(levels), LOW, HIGH)
    return chain, levels, noisy, clean


def run_model(folder, header, netlist):
    chain, levels, noisy, clean = model_laws(folder, header, netlist)
    print_sample(chain)
    print(f"conf_db = {noisy['conf_db']:.4f}")
    print(f"slope_mv_db = {noisy['slope_mv_db']:.4f}")
    print(f"conf_clean_db = {clean['conf_db']:.4f}")
    print(f"dist_err_pct = {distance_error_pct(noisy['conf_db'], 2):.3f}")
    print(f"ripple_db = {chain.ripple_db(HIGH, clean['slope_mv_db'] / 1e3):.4f}")

    # Agreement is judged on mismatch samples only, so the transistor law, which is most of this
    # bench's time, is simulated only when the run draws a sample.
    if not os.environ.get("SIGNOFF_SEED"):
        return
    transistors = blocks.simulate_law(folder, header, netlist)
    readings = []
    for level in levels:
        found = [reading for measured, reading in zip(transistors["level_vrms"], transistors["reading_v"])
                 if math.isclose(measured, level, rel_tol=1e-6)]
        if len(found) != 1:
            raise ModelError(f"the transistor law has {len(found)} readings at {level:g} V rms, not one")
        readings.append(found[0])
    law = conformance(levels, readings, LOW, HIGH)
    agree = largest_difference([error for _, error in clean["errors"]], [error for _, error in law["errors"]])
    print(f"agree_db = {agree:.4f}")
    print(f"conf_transistors_db = {law['conf_db']:.4f}")
    print(f"slope_transistors_mv_db = {law['slope_mv_db']:.4f}")


def run_floor(folder, header, netlist):
    chain, _, noisy, clean = model_laws(folder, header, netlist)
    print_sample(chain)
    print(f"floor_uv = {floor_uv(noisy, chain.reading(0.0, noise=True, seed=NOISE_SEED)):.3f}")
    print(f"conf_db = {noisy['conf_db']:.4f}")
    print(f"slope_mv_db = {noisy['slope_mv_db']:.4f}")
    print(f"floor_offsets_uv = {floor_uv(clean, chain.reading(0.0)):.3f}")
    print(f"noise_t5_mv = {chain.tap_noise_rms(5) * 1e3:.3f}")


def main(which):
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        sys.exit(f"{which}: {missing} is not set; run it as a signoff command bench")
    runs = {"model": run_model, "model_floor": run_floor}
    if which not in runs:
        sys.exit(f"unknown model bench {which!r}: one of {', '.join(runs)}")
    try:
        runs[which](folder, header, netlist)
    except (blocks.SimulationError, ModelError, MeasureError) as error:
        sys.exit(f"{which}: {error}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "")
