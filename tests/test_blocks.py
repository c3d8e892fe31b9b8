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


def test_detector_currents_and_cell_gain_read_in_the_chain():
    parameters, _ = chain_log("chain_good.log")
    sample = parameters["sample"]
    assert sample["detector_rest_a"] == pytest.approx([2.9e-6, 2.91e-6, 2.92e-6, 2.93e-6, 2.94e-6, 2.95e-6])
    assert sample["detector_limited_v"][0][1] == pytest.approx(0.3045)
    assert sample["detector_limited_v"][1][1] == pytest.approx(-0.3275)
    assert sample["detector_limited_a"][0][5] == pytest.approx(8.1e-6)
    assert sample["detector_limited_a"][1][0] == pytest.approx(7.8e-6)

    # the case's 1 mV record was made from a cell gain of 4.7449 at -13.37 degrees and a loop feedback of 1.6e-4 at 10
    assert sample["cell1_carrier_gain"] == pytest.approx(4.7449, rel=2e-4)
    assert sample["cell1_carrier_phase_deg"] == pytest.approx(-13.366, abs=0.01)
    feedback = complex(*sample["loop_feedback"])
    assert abs(feedback) == pytest.approx(1.6e-4, rel=2e-3)
    assert math.degrees(numpy.angle(feedback)) == pytest.approx(10.0, abs=0.2)


def test_chain_log_without_detector_currents():
    with pytest.raises(SimulationError, match="no 'sense_rest' points"):
        chain_log("chain_unsensed.log")


def test_detector_currents_out_of_order_or_upside_down():
    path = CASES / "chain_good.log"
    text = path.read_text()
    swapped = text.replace("point limited 1 0 ", "point limited 1 X ").replace("point limited 1 1 ", "point limited 1 0 ")
    swapped = swapped.replace("point limited 1 X ", "point limited 1 1 ")
    with pytest.raises(SimulationError, match="not both polarities"):
        blocks.read_chain(swapped, path)
    with pytest.raises(SimulationError, match="not under its limited current"):
        blocks.read_chain(text.replace("point sense_rest 3 2.93e-06", "point sense_rest 3 9e-06"), path)
    with pytest.raises(SimulationError, match="no 'small' points"):
        blocks.read_chain("\n".join(line for line in text.splitlines() if not line.startswith("point small ")), path)


def test_carrier_fundamental_on_uneven_time_points():
    frequency = 10.7e6
    generator = numpy.random.default_rng(4)
    time = numpy.sort(generator.uniform(0.3e-6, 0.3e-6 + 5.2 / frequency, 4000))
    angle = 2 * math.pi * frequency * (time - time[0])
    wave = 0.2 + 1e-3 * numpy.cos(angle - 0.7) + 3e-4 * numpy.cos(3 * angle + 1)
    other = 2e-3 * numpy.cos(angle + 0.7)
    first, second = blocks.carrier_fundamental(time, numpy.column_stack([wave, other]), frequency)
    assert abs(first) == pytest.approx(1e-3, rel=1e-3)
    assert numpy.angle(first) == pytest.approx(-0.7, abs=1e-3)
    assert abs(second) == pytest.approx(2e-3, rel=1e-3)
    assert numpy.angle(second) == pytest.approx(0.7, abs=1e-3)


def test_carrier_fundamental_needs_four_rising_periods():
    frequency = 10.7e6
    time = numpy.linspace(0, 3.5 / frequency, 300)
    with pytest.raises(SimulationError, match="fewer than four"):
        blocks.carrier_fundamental(time, numpy.sin(2 * math.pi * frequency * time), frequency)
    time = numpy.linspace(0, 5 / frequency, 300)
    time[100] = time[99]
    with pytest.raises(SimulationError, match="rising"):
        blocks.carrier_fundamental(time, numpy.sin(2 * math.pi * frequency * time), frequency)


def sensed(text):
    ports = {block: blocks.subckt_ports(path, block) for block, path in blocks.DETECTOR_BLOCKS.items()}
    return blocks.sensed_rssi(text, ports, "made-up")


def test_sensed_chain_keeps_the_instance_order():
    original = blocks.RSSI.read_text()
    text = sensed(original)
    instances = lambda netlist: [line.split()[0] for line in netlist.splitlines()
                                 if line.strip() and line.split()[0][0].lower() in "xcr"]
    assert instances(text) == instances(original)
    lines = text.splitlines()
    assert "xdetector0 vdd vss t0pdrive t0ndrive isum0 nbd fwr" in lines
    assert "xstage1 vdd vss t0pdrive t0ndrive t1p t1n isum1 nbl nbd stage" in lines
    assert "xstage5 vdd vss t4p t4n t5p t5n isum5 nbl nbd stage" in lines
    assert lines.index("vsense5 isum isum5 0") == lines.index("xstage5 vdd vss t4p t4n t5p t5n isum5 nbl nbd stage") + 1
    assert lines.index("vdrivep t0pdrive t0p 0") < lines.index("xdetector0 vdd vss t0pdrive t0ndrive isum0 nbd fwr")
    assert "xfilter vdd vss isum out nbx out_filter" in lines
    assert sum(line.startswith("vsense") for line in lines) == 6


def test_sensed_chain_needs_six_detectors_on_the_sum():
    original = blocks.RSSI.read_text()
    with pytest.raises(SimulationError, match="5 detectors on isum"):
        sensed("\n".join(line for line in original.splitlines() if not line.startswith("xstage4")))
    with pytest.raises(SimulationError, match="does not put its iout on isum"):
        sensed(original.replace("t3p t3n isum nbl", "t3p t3n isum3x nbl"))
    with pytest.raises(SimulationError, match="nodes"):
        sensed(original.replace("t0p t0n isum nbd fwr", "t0p t0n isum fwr"))


def tone_log(gain=4.0, input_scale=1.0, rest=3e-6):
    """A tone record of a linear cell whose detector sinks its rest plus 1 uA per volt of input peak."""
    hold = blocks.TONE_HOLD_PERIODS / blocks.CARRIER_HZ
    stop = hold * len(blocks.TONE_PEAKS_V)
    lines = []
    for time_s in numpy.arange(0, stop + 0.5e-9, 1e-9):
        peak = blocks.TONE_PEAKS_V[min(int(time_s / hold), len(blocks.TONE_PEAKS_V) - 1)]
        value = input_scale * peak * math.sin(2 * math.pi * blocks.CARRIER_HZ * time_s)
        current = rest + 1e-6 * peak
        lines.append(f"point cell_tone {time_s:.12g} {value:.9g} {gain * value:.9g} {-current:.9g}")
    return "\n".join(lines + ["point end 1"]) + "\n"


def test_tone_reads_each_held_peak_at_the_carrier():
    tone = blocks.read_tone(tone_log(), "tone.log")
    peaks = blocks.TONE_PEAKS_V[1:]
    assert tone["input_peak_v"] == pytest.approx(peaks, rel=1e-3)
    assert tone["output_peak_v"] == pytest.approx([4.0 * peak for peak in peaks], rel=1e-3)
    assert tone["detector_rest_a"] == pytest.approx(3e-6)
    assert tone["detector_a"] == pytest.approx([3e-6 + 1e-6 * peak for peak in peaks], rel=1e-6)


def test_tone_with_the_wrong_input_or_no_end_fails():
    with pytest.raises(blocks.SimulationError, match="input at the carrier"):
        blocks.read_tone(tone_log(input_scale=0.5), "tone.log")
    with pytest.raises(blocks.SimulationError, match="no 'end' points"):
        blocks.read_tone(tone_log().replace("point end 1\n", ""), "tone.log")


def test_tone_deck_holds_every_peak():
    deck = blocks.tone_deck("header.spice", "cells.spice", {"nbl": 0.8, "nbd": 0.7, "cell_cm": 1.6, "isum": 1.6})
    envelope = deck.split("pwl(")[1].split(")")[0].split()
    peaks = [float(value) for value in envelope[1::2]]
    assert peaks == [peak for peak in blocks.TONE_PEAKS_V for _ in range(2)]
    assert "@" not in deck
