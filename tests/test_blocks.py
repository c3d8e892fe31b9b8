import math
import pathlib

import numpy
import pytest

from model import blocks
from model.blocks import SimulationError

CASES = pathlib.Path(__file__).parent / "cases"


def chain_log(name):
    path = CASES / name
    text = path.read_text()
    blocks.check_log(text, path)
    return blocks.read_chain(text, path)


def test_good_chain_log():
    parameters, bench = chain_log("chain_good.log")
    chain = parameters["chain"]
    assert chain["tap_offset_v"][5] == pytest.approx(-0.12e-3)
    assert chain["tap_common_v"][1] == pytest.approx(1.48784)
    assert chain["out_v"] == pytest.approx(0.279242)
    assert parameters["chain_ac"]["tap_gain"][1][0] == pytest.approx(5.2, rel=1e-3)
    assert len(parameters["noise"]["tap_density_v"]) == 6
    assert bench["tap_cm"] == pytest.approx(1.54766)
    assert bench["nbd"] == pytest.approx(0.695504)


def test_missing_group():
    with pytest.raises(SimulationError, match="no 'noise' points"):
        chain_log("chain_missing.log")


def test_garbled_number():
    with pytest.raises(SimulationError, match="not a number"):
        chain_log("chain_garbled.log")


def test_transient_op():
    with pytest.raises(SimulationError, match="transient one"):
        chain_log("chain_transient_op.log")


def test_exit_status():
    with pytest.raises(SimulationError, match="status 1"):
        blocks.check_log((CASES / "chain_good.log").read_text(), "chain_good.log", 1)


def test_ngspice_error():
    with pytest.raises(SimulationError, match="reported an error"):
        blocks.check_log("point end 1\nError: no such vector v(xdut.t6p)\n", "made-up")


def test_cell_pole_of_first_order_response():
    gain, pole = 5.2, 30e6

    def response(freq):
        return gain / abs(1 + 1j * freq / pole)

    assert blocks.cell_pole_hz(response(1e3), response(blocks.CARRIER_HZ)) == pytest.approx(pole, rel=1e-3)


def test_two_pole_fit():
    freq = numpy.geomspace(1e3, 1e8, 101)
    response = 17e3 / ((1 + 1j * freq / 0.4e6) * (1 + 1j * freq / 3e6))
    assert blocks.fit_two_poles(freq, response) == pytest.approx([0.4e6, 3e6], rel=1e-3)


def test_detector_current_is_sunk():
    path = CASES / "blocks_good.log"
    parameters = blocks.read_blocks(path.read_text(), path)
    detector = parameters["detector"]
    assert min(detector["tap"]["current_a"]) > 0
    assert detector["tap"]["current_a"][-1] > detector["tap"]["current_a"][2]
    assert min(detector["carrier"]["current_a"]) > 0
    assert parameters["filter"]["current_a"][0] == pytest.approx(17.5e-6)
    assert parameters["filter"]["poles_hz"] == pytest.approx([0.8e6, 2.5e6], rel=1e-2)


def test_ramps_averaged():
    time = numpy.linspace(0, 2, 401)
    drive = numpy.where(time < 1, -0.3 + 0.6 * time, 0.3 - 0.6 * (time - 1))
    lag = numpy.where(time < 1, -0.001, 0.001)
    rows = numpy.column_stack([time, drive, 5 * numpy.tanh(drive + lag)])
    grid, output = blocks.average_ramps(rows, "made-up")
    assert numpy.interp(0.0, grid, output) == pytest.approx(0.0, abs=1e-6)


def test_law_grid_from_bench():
    grid = blocks.law_grid()
    assert grid[0] == pytest.approx(100e-6)
    assert grid[-1] == pytest.approx(0.1)
    assert len(grid) == 33


def test_law_missing_level():
    grid = [1e-4, 1e-3, 1e-2]
    text = "point law 0.0001 0.35\npoint law 0.01 0.5\n"
    with pytest.raises(SimulationError, match="no law point at 0.001"):
        blocks.read_law(text, "made-up", grid)


def test_second_order_fit():
    freq = numpy.geomspace(1e3, 1e8, 101)
    natural, quality = 1.28e6, 0.72
    shape = 1j * freq / natural
    response = 17e3 / (1 + shape / quality + shape ** 2)
    assert blocks.fit_second_order(freq, response) == pytest.approx((natural, quality), rel=1e-6)
