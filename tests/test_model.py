import json
import math

import numpy
import pytest

from measure.law import conformance
from model import rssi_model
from model.bench import floor_uv, largest_difference, print_sample
from model.rssi_model import Chain, ModelError, shaped_noise

RESISTANCE = 1e3
REST_OUT = 0.2
LIMITED = 0.5


def parameters(gain=5.2, limit=None, law=lambda v: 1e-3 * v ** 2, density=0.0, offsets=None):
    """A chain of known cells and detectors: linear or hard-limited cells with no pole, a 1 kohm filter."""
    cell_in = numpy.linspace(-0.3, 0.3, 1201)
    cell_out = gain * cell_in if limit is None else numpy.clip(gain * cell_in, -limit, limit)
    detector_in = numpy.linspace(-2, 2, 4001)
    peaks = numpy.geomspace(1e-4, 1, 60)
    phase = numpy.linspace(0, 2 * math.pi, 512, endpoint=False)
    carrier = [law(peak * numpy.sin(phase)).mean() for peak in peaks]
    frequencies = [1e3, 1e6, 1e8, 1e9]
    rest = 6 * law(numpy.array(0.0))
    return {
        "corner": {"name": "known", "process": "tt", "vdd": 1.8, "temp": 27, "seed": None},
        "carrier_hz": 10.7e6,
        "chain": {"tap_offset_v": offsets or [0.0] * 6, "tap_common_v": [0.9] * 6, "isum_v": 0.8,
                  "out_v": REST_OUT + RESISTANCE * float(rest)},
        "chain_ac": {"freq_hz": frequencies, "tap_gain": [[gain ** tap] * 4 for tap in range(6)],
                     "tap_phase_deg": [[0.0] * 4 for _ in range(6)]},
        "noise": {"freq_hz": frequencies, "tap_density_v": [[density * gain ** tap] * 4 for tap in range(6)]},
        "cell": {"input_v": cell_in.tolist(), "output_v": cell_out.tolist(), "gain": gain, "carrier_gain": gain,
                 "carrier_phase_deg": 0.0, "pole_hz": math.inf,
                 "tone": {"input_peak_v": [0.01, 0.1, 1.0], "output_peak_v": [gain * 0.01, gain * 0.1, gain],
                          "detector_rest_a": 0.0, "detector_a": [1e-9, 1e-7, 1e-5]}},
        "detector": {
            "input": {"input_v": detector_in.tolist(), "current_a": law(detector_in).tolist()},
            "tap": {"input_v": detector_in.tolist(), "current_a": law(detector_in).tolist()},
            "carrier": {"peak_v": peaks.tolist(), "current_a": carrier},
        },
        "filter": {"current_a": [0.0, 0.5, 1.0], "out_v": [REST_OUT, REST_OUT + RESISTANCE / 2, REST_OUT + RESISTANCE],
                   "poles_hz": [1e6, 5e6]},
        "sample": {"detector_rest_a": [float(law(numpy.array(0.0)))] * 6,
                   "detector_limited_v": [[LIMITED] * 6, [-LIMITED] * 6],
                   "detector_limited_a": [[float(law(numpy.array(LIMITED)))] * 6, [float(law(numpy.array(-LIMITED)))] * 6],
                   "cell1_carrier_gain": gain, "cell1_carrier_phase_deg": 0.0, "loop_feedback": [0.0, 0.0]},
    }


def test_square_law_detectors_on_a_linear_chain():
    chain = Chain(parameters())
    level = 20e-6
    peak = level * math.sqrt(2)
    expected = REST_OUT + RESISTANCE * sum(1e-3 * (peak * 5.2 ** tap) ** 2 / 2 for tap in range(6))
    assert chain.reading(level) == pytest.approx(expected, rel=1e-3)


def test_limiters_give_a_slope_of_one_detector_step_a_stage():
    limit = 0.2
    chain = Chain(parameters(limit=limit, law=lambda v: 1e-3 * numpy.minimum(numpy.abs(v), limit)))
    levels = numpy.geomspace(1e-4, 1e-2, 21)
    line = conformance(levels, chain.law(levels), 1e-4, 1e-2)
    step_v = RESISTANCE * 1e-3 * limit
    assert line["slope_mv_db"] == pytest.approx(step_v / (20 * math.log10(5.2)) * 1e3, rel=0.1)


def test_shaped_noise_has_the_power_of_its_density():
    frequencies = numpy.array([0.0, 1e6, 1e6 + 1, 50e6, 50e6 + 1, 1e9])
    density = numpy.array([0.0, 0.0, 1e-8, 1e-8, 0.0, 0.0])
    record = shaped_noise(density, frequencies, 2 ** 17, 342.4e6, seed=3)
    assert numpy.var(record) == pytest.approx(1e-16 * 49e6, rel=0.03)


def test_noise_adds_its_power_on_a_square_law_chain():
    density = 1e-9
    chain = Chain(parameters(density=density))
    rise = chain.reading(0.0, noise=True) - chain.reading(0.0)
    band = 1e9 - 1e3
    power = sum((density * 5.2 ** tap) ** 2 * band for tap in range(6))
    sample_rate = rssi_model.SAMPLES_PER_PERIOD * 10.7e6
    power *= (sample_rate / 2) / band
    assert rise == pytest.approx(RESISTANCE * 1e-3 * power, rel=0.05)


def test_limiter_shares_its_swing_between_signal_and_noise():
    limit = 0.05
    law = lambda v: 1e-3 * numpy.minimum(numpy.abs(v), limit)
    chain = Chain(parameters(limit=limit, law=law, density=2e-9))
    quiet = chain.reading(0.0, noise=True) - chain.reading(0.0)
    strong = chain.reading(0.1, noise=True) - chain.reading(0.1)
    assert quiet > 0
    assert abs(strong) < 0.1 * quiet


def test_offsets_are_balanced_by_the_loop():
    offsets = [0.0, 2e-3, 1e-3, 0.5e-3, -0.2e-3, 0.1e-3]
    chain = Chain(parameters(limit=0.2, law=lambda v: 1e-3 * numpy.minimum(numpy.abs(v), 0.2), offsets=offsets))
    sample_rate = rssi_model.SAMPLES_PER_PERIOD * 10.7e6
    taps, _ = chain.balanced_taps(chain.carrier_wave(1e-3, 1), sample_rate)
    assert taps[5].mean() == pytest.approx(offsets[5], abs=1e-6)
    assert chain.reading(0.0) == pytest.approx(chain.parameters["chain"]["out_v"], abs=1e-9)


def test_largest_difference_in_both_orders():
    assert largest_difference([0.1, -0.4, 0.2], [0.0, 0.1, 0.2]) == pytest.approx(0.5)
    assert largest_difference([0.0, 0.1, 0.2], [0.1, -0.4, 0.2]) == pytest.approx(0.5)
    with pytest.raises(ModelError):
        largest_difference([0.1], [0.1, 0.2])


def test_floor_reads_the_rest_through_the_line():
    line = {"slope_mv_db": 5.0, "intercept_dbv": -100.0}
    assert floor_uv(line, 0.0) == pytest.approx(10.0)
    assert floor_uv(line, 0.1) == pytest.approx(10.0 * 10 ** (20 / 20))


def test_missing_and_garbled_parameters_fail(tmp_path):
    broken = tmp_path / "blocks.json"
    broken.write_text('{"carrier_hz": 10.7e6, "chain": ')
    with pytest.raises(ModelError, match="not readable as JSON"):
        rssi_model.load(broken)
    with pytest.raises(ModelError, match="no such parameter file"):
        rssi_model.load(tmp_path / "absent.json")
    incomplete = parameters()
    del incomplete["filter"]
    with pytest.raises(ModelError, match="filter"):
        Chain(incomplete)
    nan = parameters()
    nan["cell"]["output_v"][5] = float("nan")
    with pytest.raises(ModelError, match="not finite"):
        Chain(json.loads(json.dumps(nan)))
    short = parameters()
    short["chain"]["tap_offset_v"] = [0.0] * 5
    with pytest.raises(ModelError, match="six taps"):
        Chain(short)


def test_blocks_take_the_corner_without_mismatch(tmp_path):
    from model.blocks import SimulationError, nominal_header
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=3\n")
    text = nominal_header(tmp_path, header).read_text()
    assert ".param MC_MM_SWITCH=0" in text and "MC_MM_SWITCH=1" not in text
    assert ".option seed=3" in text
    header.write_text("* tt\n.option seed=3\n")
    with pytest.raises(SimulationError, match="MC_MM_SWITCH"):
        nominal_header(tmp_path, header)


def test_pole_from_the_phase_and_scale_from_the_gain_at_the_carrier():
    known = parameters()
    known["chain_ac"]["tap_phase_deg"] = [[-45.0 * tap] * 4 for tap in range(6)]
    known["sample"]["cell1_carrier_phase_deg"] = -45.0
    chain = Chain(known)
    assert chain.stage_pole_hz == pytest.approx([10.7e6] * 5)
    assert chain.input_scale == pytest.approx([math.sqrt(2)] * 5)
    response = chain.linear_response(numpy.array([10.7e6]), 0, 1)
    assert abs(response[0]) == pytest.approx(5.2)
    assert math.degrees(numpy.angle(response[0])) == pytest.approx(-45.0)


def test_each_detector_takes_its_own_step():
    level = 20e-6
    peak = level * math.sqrt(2)
    terms = [1e-3 * (peak * 5.2 ** tap) ** 2 / 2 for tap in range(6)]
    known = parameters()
    known["sample"]["detector_limited_a"][0][5] *= 2
    known["sample"]["detector_limited_a"][1][5] *= 2
    doubled = Chain(known)
    assert doubled.detector_scale == pytest.approx([1, 1, 1, 1, 1, 2])
    assert doubled.reading(level) - REST_OUT == pytest.approx(RESISTANCE * (sum(terms) + terms[5]), rel=1e-3)
    known = parameters()
    known["sample"]["detector_limited_a"][0][2] *= 0.5
    known["sample"]["detector_limited_a"][1][2] *= 0.5
    halved = Chain(known)
    assert halved.reading(level) - REST_OUT == pytest.approx(RESISTANCE * (sum(terms) - terms[2] / 2), rel=1e-3)


def test_rest_currents_move_only_the_pedestal():
    law = lambda v: 1e-6 + 1e-3 * v ** 2
    known = parameters(law=law)
    rest = known["sample"]["detector_rest_a"]
    known["sample"]["detector_rest_a"] = [rest[0] * 1.2] + rest[1:]
    known["sample"]["detector_limited_a"] = [[current + (0.2e-6 if index == 0 else 0.0) for index, current in enumerate(row)]
                                             for row in known["sample"]["detector_limited_a"]]
    assert Chain(known).reading(1e-4) == pytest.approx(Chain(parameters(law=law)).reading(1e-4), abs=1e-9)


def test_loop_lift_at_the_carrier():
    gain, loop = 5.2, 0.05
    known = parameters()
    known["sample"]["loop_feedback"] = [loop / gain ** 4, 0.0]
    chain = Chain(known)
    sample_rate = rssi_model.SAMPLES_PER_PERIOD * 10.7e6
    taps, _ = chain.lifted_taps(chain.carrier_wave(1e-6, 1), sample_rate, 1)
    fundamental = lambda wave: abs(numpy.fft.rfft(wave)[1])
    assert fundamental(taps[1]) / fundamental(taps[0]) == pytest.approx(gain / (1 - loop), rel=1e-4)
    known["sample"]["loop_feedback"] = [-loop / gain ** 4, 0.0]
    taps, _ = Chain(known).lifted_taps(chain.carrier_wave(1e-6, 1), sample_rate, 1)
    assert fundamental(taps[1]) / fundamental(taps[0]) == pytest.approx(gain / (1 + loop), rel=1e-4)


def test_missing_and_garbled_sample_fail():
    known = parameters()
    del known["sample"]["loop_feedback"]
    with pytest.raises(ModelError, match="sample.loop_feedback"):
        Chain(known)
    known = parameters()
    known["sample"]["detector_limited_a"] = known["sample"]["detector_limited_a"][:1]
    with pytest.raises(ModelError, match="limited both ways"):
        Chain(known)
    known = parameters()
    known["sample"]["detector_limited_a"][0][3] = known["sample"]["detector_limited_a"][1][3] = -1.0
    with pytest.raises(ModelError, match="not over its rest current"):
        Chain(known)
    known = parameters()
    known["sample"]["detector_rest_a"][1] = float("nan")
    with pytest.raises(ModelError, match="not finite"):
        Chain(known)


def test_sample_figures_printed(capsys):
    known = parameters(law=lambda v: 2e-6 + 1e-5 * numpy.minimum(v ** 2, 0.01),
                       offsets=[0.0, 2e-5, 0.0, 0.0, 0.0, -1.5e-4])
    known["sample"]["detector_rest_a"][4] = 2.05e-6
    print_sample(Chain(known))
    lines = capsys.readouterr().out.splitlines()
    assert "det4_rest_ua = 2.0500" in lines and "det4_step_ua = 0.0500" in lines
    assert "det0_rest_ua = 2.0000" in lines and "det0_step_ua = 0.1000" in lines
    assert "cell1_gain = 5.2000" in lines and "loop_lift_pct = 0.000" in lines
    assert "cell4_gain = 5.2000" in lines
    assert "t1_offset_uv = 20.00" in lines and "t5_offset_uv = -150.00" in lines and "t0_offset_uv = 0.00" in lines


def test_carrier_ratio_between_swept_peaks():
    known = parameters()
    peaks = numpy.geomspace(1e-3, 0.4, 17)
    phase = numpy.linspace(0, 2 * math.pi, 512, endpoint=False)
    known["detector"]["carrier"] = {"peak_v": peaks.tolist(),
                                    "current_a": [1.01 * (1e-3 * (peak * numpy.sin(phase)) ** 2).mean() for peak in peaks]}
    chain = Chain(known)
    between = math.sqrt(peaks[12] * peaks[13])
    assert chain.carrier_ratio(between) == pytest.approx(1.01, rel=1e-3)
    assert chain.carrier_ratio(2.0) == pytest.approx(1.01, rel=1e-3)
    known["detector"]["carrier"]["current_a"] = [0.0] * len(peaks)
    with pytest.raises(ModelError, match="no step"):
        Chain(known).carrier_ratio(0.1)


def tone_case(ratios=(1.0, 1.0, 1.5, 2.0), scale=1.0):
    """A cell limited at 0.15 V with its pole at the carrier, whose detector steps are those of the given
    pole ratios, times scale."""
    known = parameters(limit=0.15)
    known["chain_ac"]["tap_phase_deg"] = [[-45.0 * tap] * 4 for tap in range(6)]
    known["sample"]["cell1_carrier_phase_deg"] = -45.0
    known["cell"]["carrier_phase_deg"] = -45.0
    known["cell"]["carrier_gain"] = 5.2 / math.sqrt(2)
    angle = 2 * math.pi * numpy.arange(64) / 64
    harmonics = numpy.arange(33)
    peaks = [0.01, 0.02, 0.05, 0.2]
    steps = []
    for peak, ratio in zip(peaks, ratios):
        spectrum = numpy.fft.rfft(numpy.clip(5.2 * peak * numpy.sin(angle), -0.15, 0.15))
        wave = numpy.fft.irfft(spectrum / (1 + 1j * harmonics / ratio), 64)
        steps.append(scale * 1e-3 * numpy.mean(wave ** 2))
    known["cell"]["tone"] = {"input_peak_v": peaks, "output_peak_v": [0.05, 0.1, 0.15, 0.15], "detector_rest_a": 2e-6,
                             "detector_a": [2e-6 + step for step in steps]}
    return known


def test_load_table_gives_the_pole_ratio_of_the_measured_step_and_never_lowers_it():
    chain = Chain(tone_case())
    assert list(chain.load_peak_v) == [0.01, 0.02, 0.05, 0.2]
    assert chain.load_ratio == pytest.approx([1.0, 1.0, 1.5, 2.0], rel=1e-4)
    assert Chain(tone_case((1.0, 1.0, 0.5, 0.8))).load_ratio == pytest.approx([1.0, 1.0, 1.0, 1.0], rel=1e-4)
    assert Chain(tone_case((1.0, 1.0, 2.0, 1.5))).load_ratio == pytest.approx([1.0, 1.0, 2.0, 2.0], rel=1e-3)


def test_load_table_takes_the_detector_scale_from_the_linear_peaks():
    assert Chain(tone_case(scale=1.1)).load_ratio == pytest.approx([1.0, 1.0, 1.5, 2.0], rel=1e-4)


def test_only_cells_that_drive_a_pair_take_the_load_ratio(monkeypatch):
    monkeypatch.setattr(rssi_model, "LOADED_CELLS", 4)
    chain = Chain(tone_case())
    count = 64 * 4
    time_s = numpy.arange(count) / (64 * 10.7e6)
    wave = 0.2 * numpy.sin(2 * math.pi * 10.7e6 * time_s)
    fundamentals = []
    for index in (0, 4):
        output = chain.cell_output(index, wave, 64 * 10.7e6)
        fundamentals.append(2 * abs(numpy.fft.rfft(output)[4]) / count)
    before = 2 * abs(numpy.fft.rfft(chain.transfer(chain.input_scale[0] * wave))[4]) / count
    assert fundamentals[0] == pytest.approx(before / abs(1 + 0.5j), rel=1e-3)
    assert chain.load_ratio[-1] == pytest.approx(2.0, rel=1e-4)
    assert fundamentals[1] == pytest.approx(before / abs(1 + 1j), rel=1e-6)


def test_missing_or_garbled_tone_fails():
    known = tone_case()
    known["cell"]["tone"]["detector_a"][1] = 1e-6
    with pytest.raises(ModelError, match="at or below its rest"):
        Chain(known)
    known = tone_case()
    known["cell"]["tone"]["input_peak_v"] = [0.03, 0.04, 0.05, 0.2]
    with pytest.raises(ModelError, match="no peak where the cell is linear"):
        Chain(known)
    del known["cell"]["tone"]
    with pytest.raises(ModelError, match="cell.tone"):
        Chain(known)
