import json
import math

import numpy
import pytest

from measure import overload
from model import records
from model.distance import distance_error_pct, distance_ratio

CASES = "tests/cases"
RAYLEIGH_LOG_MEAN_DB = -10 * 0.5772157 / math.log(10)


class StandInChain:
    """A log law of 6 mV/dB with a floor, two poles at 1 and 3 MHz."""

    filter_poles_hz = (1e6, 3e6)

    def __init__(self, floor_vrms=1e-7):
        self.floor = floor_vrms

    def law(self, levels):
        levels = numpy.asarray(levels, dtype=float)
        return 6e-3 * (10 * numpy.log10(levels ** 2 + self.floor ** 2) + 95)

    def reading(self, level_vrms, noise=False, seed=1):
        floor = math.hypot(self.floor, 20e-6) if noise else self.floor
        return float(StandInChain(floor).law([level_vrms])[0])


def test_one_db_gives_the_known_distance_errors():
    assert distance_error_pct(1.0, 2) == pytest.approx(12.2, abs=0.05)
    assert distance_error_pct(1.0, 3.5) == pytest.approx(6.8, abs=0.05)
    assert distance_error_pct(-1.0, 2) == distance_error_pct(1.0, 2)
    assert distance_error_pct(-1.0, 3.5) == distance_error_pct(1.0, 3.5)


def test_a_high_reading_shortens_the_distance():
    assert distance_ratio(1.0, 2) == pytest.approx(0.891, abs=1e-3)
    assert distance_ratio(-1.0, 2) == pytest.approx(1.122, abs=1e-3)
    with pytest.raises(ValueError):
        distance_ratio(1.0, 0)


def test_constant_envelope_reads_its_level_exactly():
    law = records.QuasiStatic(StandInChain())
    for mean in [1e-4, 3e-3, 0.1]:
        figures = records.fading_case(law, StandInChain.filter_poles_hz, mean, 100e3, seed=1,
                                      envelope=numpy.ones(4096))
        steady = law.as_level_dbv(law.read(numpy.array([mean])))[0] - 20 * math.log10(mean)
        assert figures["offset_db"] == pytest.approx(steady, abs=1e-9)
        assert abs(steady) < 1e-5
        assert figures["spread_db"] < 1e-6


@pytest.mark.parametrize("doppler", [100.0, 100e3])
def test_rayleigh_reads_two_and_a_half_db_under_its_mean_power(doppler):
    law = records.QuasiStatic(StandInChain())
    figures = records.fading_case(law, StandInChain.filter_poles_hz, 1e-3, doppler, seed=3)
    assert figures["offset_db"] == pytest.approx(RAYLEIGH_LOG_MEAN_DB, abs=0.5)


def test_slow_fading_keeps_the_log_spread_and_the_poles_narrow_a_fast_one():
    law = records.QuasiStatic(StandInChain())
    slow = records.fading_case(law, StandInChain.filter_poles_hz, 1e-3, 10.0, seed=3)
    fast = records.fading_case(law, StandInChain.filter_poles_hz, 1e-3, 1e6, seed=3)
    assert slow["spread_db"] == pytest.approx(5.57, abs=0.3)
    assert fast["spread_db"] < 0.8 * slow["spread_db"]


def test_envelope_has_unit_power_and_its_doppler_band():
    envelope = records.rayleigh_envelope(2 ** 14, 3200.0, 100.0, seed=5)
    assert numpy.mean(numpy.abs(envelope) ** 2) == pytest.approx(1.0)
    power = numpy.abs(numpy.fft.fft(envelope)) ** 2
    frequencies = numpy.abs(numpy.fft.fftfreq(envelope.size, 1 / 3200.0))
    assert power[frequencies > 100.0].sum() < 1e-20 * power.sum()


def test_one_pole_reaches_its_time_constant():
    rate, pole = 1e9, 1e6
    step = records.two_poles(numpy.concatenate([[0.0], numpy.ones(2000)]), rate, [pole])
    at_tau = int(round(rate / (2 * math.pi * pole)))
    assert step[at_tau] == pytest.approx(1 - math.exp(-1), abs=2e-3)


def test_law_record_finds_the_bottom_of_a_floored_law():
    chain = StandInChain(floor_vrms=20e-6)
    levels = records.levels_db(-100, 0, 0.5)
    figures = records.law_figures(levels, chain.law(levels))
    assert figures["slope_mv_db"] == pytest.approx(6.0, rel=0.02)
    assert 30e-6 < figures["lowest_vrms"] < 50e-6
    assert figures["highest_vrms"] == pytest.approx(1.0)


def test_noise_raises_the_bottom_of_the_law():
    levels, cases = records.law_record(StandInChain())
    assert cases["without noise"][1]["lowest_vrms"] < 20e-6
    assert cases["with noise"][1]["lowest_vrms"] > 30e-6


def test_missing_blocks_fail_clearly(tmp_path):
    with pytest.raises(records.RecordError, match="no blocks.json"):
        records.find_blocks(tmp_path)
    with pytest.raises(records.RecordError, match="no such parameter file"):
        records.load_parameters(tmp_path / "blocks.json")


def test_garbled_blocks_fail_clearly():
    with pytest.raises(records.RecordError, match="not readable as JSON"):
        records.load_parameters(f"{CASES}/blocks_garbled.json")
    with pytest.raises(records.RecordError, match="missing filter"):
        records.load_parameters(f"{CASES}/blocks_no_filter.json")


def test_blocks_drawn_with_mismatch_are_refused(tmp_path):
    parameters = json.loads(open(f"{CASES}/blocks_no_filter.json").read())
    parameters["filter"] = {"current_a": [0, 1e-4], "out_v": [0.28, 0.9], "poles_hz": [1e6, 3e6]}
    parameters["corner"]["seed"] = 4
    (tmp_path / "blocks.json").write_text(json.dumps(parameters))
    with pytest.raises(records.RecordError, match="mismatch"):
        records.load_parameters(records.find_blocks(tmp_path))
    parameters["corner"]["seed"] = None
    (tmp_path / "blocks.json").write_text(json.dumps(parameters))
    assert records.load_parameters(records.find_blocks(tmp_path))["filter"]["poles_hz"] == [1e6, 3e6]


def test_ci_conformance_takes_the_worst_row_of_its_figure():
    value, row, where, netlist = records.ci_conformance(f"{CASES}/values.csv")
    assert (value, row, where) == (0.98, "conformance_crossings", "ff_hot_lv_res_high/2")
    assert records.ci_conformance(f"{CASES}/no_such_values.csv") is None


def test_carrier_average_removes_the_carrier():
    times = numpy.arange(0, 3e-6, 1e-9)
    values = 0.4 + 0.05 * numpy.sin(2 * math.pi * 10.7e6 * times)
    averaged_times, averaged = overload.carrier_average(times, values)
    assert averaged_times[0] == pytest.approx(8 / 10.7e6, rel=0.01)
    assert numpy.max(numpy.abs(averaged - 0.4)) < 1e-3


def write_overload_run(folder, settled):
    lines = ["point law 4 0.35", "point law 5 0.46", "point law 6 0.57"]
    for case in [1, 2, 3]:
        lines += [f"point final {case} {settled[case - 1]}", f"point case {case} 20.01e-6",
                  f"point partner {case} {case + 3}"]
        times = numpy.arange(19e-6, 30e-6, 1e-9)
        values = numpy.where(times < 20.01e-6, 0.9, settled[case - 1] + 0.2 * numpy.exp(-(times - 20.01e-6) / 0.3e-6))
        (folder / f"case{case}.dat").write_text("\n".join(f"{t:.6e} {v:.6e}" for t, v in zip(times, values)))
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_overload_reads_its_error_and_settling(tmp_path, capsys):
    write_overload_run(tmp_path, [0.35, 0.46 + 0.011, 0.57])
    overload.main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["slope_mv_db"]) == pytest.approx(5.5)
    assert float(printed["error_case2_db"]) == pytest.approx(2.0)
    assert float(printed["error_db"]) == pytest.approx(2.0)
    assert float(printed["settle_us"]) == pytest.approx(0.3 * math.log(0.2 / 0.0055), abs=0.01)


def test_overload_without_its_tables_fails(tmp_path):
    write_overload_run(tmp_path, [0.35, 0.46, 0.57])
    (tmp_path / "case2.dat").unlink()
    with pytest.raises(overload.MeasureError):
        overload.main(tmp_path)
