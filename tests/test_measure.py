import math

import numpy
import pytest

from measure import floor, floor_noise, func, law, overshoot, ripple, settle
from measure.points import MeasureError, read_points, read_table

LEVELS = [10 ** ((-80 + 2 * step) / 20) for step in range(31)]


def ideal(level, slope=6e-3, intercept=-95.0):
    return slope * (20 * math.log10(level) - intercept)


def test_ideal_law_gives_its_slope_and_intercept():
    figures = law.conformance(LEVELS, [ideal(level) for level in LEVELS])
    assert figures["slope_mv_db"] == pytest.approx(6.0, rel=1e-6)
    assert figures["intercept_dbv"] == pytest.approx(-95.0, abs=1e-6)
    assert figures["conf_db"] < 1e-9


def test_bump_of_half_a_db_is_seen_where_it_is():
    readings = [ideal(level) for level in LEVELS]
    readings[0] += 0.5 * 6e-3
    figures = law.conformance(LEVELS, readings)
    worst_level, worst_error = max(figures["errors"], key=lambda pair: abs(pair[1]))
    assert worst_level == pytest.approx(100e-6)
    assert 0.4 < worst_error < 0.5


def test_falling_reading_fails():
    with pytest.raises(MeasureError):
        law.conformance(LEVELS, [-ideal(level) for level in LEVELS])


def test_narrow_window_takes_only_its_levels():
    readings = [ideal(level) for level in LEVELS]
    readings[-1] += 3 * 6e-3
    assert law.conformance(LEVELS, readings, 300e-6, 30e-3)["conf_db"] < 1e-9
    assert law.conformance(LEVELS, readings, 100e-6, 100e-3)["conf_db"] > 1.5


def with_foot(bottom_errors_db, slope=6e-3):
    """The ideal law with the given errors (dB) added from 100 uV upward."""
    readings = [ideal(level, slope=slope) for level in LEVELS]
    for index, error in enumerate(bottom_errors_db):
        readings[index] += error * slope
    return readings


def test_foot_top_is_interpolated_at_a_quarter_db():
    top, bottom = law.foot(LEVELS, with_foot([1.0, 0.5, 0.0]))
    assert top == pytest.approx(-77.0, abs=1e-9)
    assert bottom == pytest.approx(1.0, abs=1e-9)
    top, _ = law.foot(LEVELS, with_foot([1.0, 0.5, 0.0], slope=3e-3))
    assert top == pytest.approx(-77.0, abs=1e-9)
    top, _ = law.foot(LEVELS, with_foot([2.0, 1.25, 0.45, 0.05]))
    assert top == pytest.approx(-75.0, abs=1e-9)


def test_foot_under_the_range_or_below_the_line_sits_at_the_bottom():
    assert law.foot(LEVELS, with_foot([0.2, 0.1])) == (pytest.approx(-80.0), pytest.approx(0.2))
    top, bottom = law.foot(LEVELS, with_foot([-1.0, -0.5]))
    assert top == pytest.approx(-80.0)
    assert bottom == pytest.approx(-1.0)


def test_foot_ignores_the_top_of_the_range():
    readings = with_foot([0.6, 0.0])
    readings[-1] += 2.0 * 6e-3
    top, _ = law.foot(LEVELS, readings)
    assert -80.0 < top < -78.0


def test_foot_without_its_points_fails():
    with pytest.raises(MeasureError):
        law.foot(LEVELS[1:], with_foot([])[1:])
    with pytest.raises(MeasureError):
        law.foot(LEVELS[:7], with_foot([])[:7])


def write_law_log(path, readings):
    path.write_text("\n".join(f"point law {level:.6e} {reading:.6e}" for level, reading in zip(LEVELS, readings)) + "\n")


def test_law_main_prints_its_figures(tmp_path, capsys):
    write_law_log(tmp_path / "run.log", [ideal(level, slope=5e-3) for level in LEVELS])
    law.main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["slope_mv_db"]) == pytest.approx(5.0, rel=1e-4)
    assert float(printed["conf_db"]) < 1e-3
    assert float(printed["foot_dbv"]) == pytest.approx(-80.0)
    assert abs(float(printed["foot_error_db"])) < 1e-3


def test_missing_and_garbled_logs_fail(tmp_path):
    with pytest.raises(MeasureError):
        law.main(tmp_path)
    (tmp_path / "run.log").write_text("point law 1e-4\n")
    with pytest.raises(MeasureError):
        law.main(tmp_path)
    (tmp_path / "run.log").write_text("point law 1e-4 abc\n")
    with pytest.raises(MeasureError):
        law.main(tmp_path)
    (tmp_path / "run.log").write_text("nothing here\n")
    with pytest.raises(MeasureError):
        law.main(tmp_path)


def test_min_decade_picks_the_least_in_both_orders():
    flat = [(level, ideal(level)) for level in func.DECADES]
    assert func.min_decade_mv(flat) == pytest.approx(120.0)
    low_first = [(1e-4, 0.30), (1e-3, 0.35), (1e-2, 0.47), (1e-1, 0.59)]
    low_last = [(1e-4, 0.30), (1e-3, 0.42), (1e-2, 0.54), (1e-1, 0.59)]
    assert func.min_decade_mv(low_first) == pytest.approx(50.0)
    assert func.min_decade_mv(low_last) == pytest.approx(50.0)
    assert func.min_decade_mv(list(reversed(low_first))) == pytest.approx(50.0)


def test_min_decade_needs_every_level_once():
    with pytest.raises(MeasureError):
        func.min_decade_mv([(1e-4, 0.3), (1e-3, 0.4), (1e-2, 0.5)])
    with pytest.raises(MeasureError):
        func.min_decade_mv([(1e-4, 0.3), (1e-4, 0.3), (1e-3, 0.4), (1e-2, 0.5), (1e-1, 0.6)])


def test_rail_margins_take_the_worst_of_each_side():
    assert func.rail_margins([0.31, 0.25], [0.9, 1.4], 1.8) == pytest.approx((0.25, 0.4))
    assert func.rail_margins([0.25, 0.31], [1.4, 0.9], 1.8) == pytest.approx((0.25, 0.4))
    with pytest.raises(MeasureError):
        func.rail_margins([], [1.0], 1.8)


def test_floor_reads_a_known_level():
    points = [(level, ideal(level)) for level in func.DECADES] + [(0, ideal(20e-6))]
    assert floor.floor_uv(points) == pytest.approx(20.0, rel=1e-6)
    points[-1] = (0, ideal(40e-6))
    assert floor.floor_uv(points) == pytest.approx(40.0, rel=1e-6)


def test_floor_needs_one_idle_reading():
    points = [(level, ideal(level)) for level in func.DECADES]
    with pytest.raises(MeasureError):
        floor.floor_uv(points)
    with pytest.raises(MeasureError):
        floor.floor_uv(points + [(0, 0.1), (0, 0.2)])


def test_ripple_takes_the_larger_side_over_the_local_slope():
    slope = 0.006
    mean_low = 0.8 - slope * 20 * math.log10(2)
    assert ripple.ripple_db(0.8, 0.803, 0.799, 0.1, mean_low, 0.05) == pytest.approx(0.5, rel=1e-6)
    assert ripple.ripple_db(0.8, 0.801, 0.797, 0.1, mean_low, 0.05) == pytest.approx(0.5, rel=1e-6)
    with pytest.raises(MeasureError):
        ripple.ripple_db(0.8, 0.803, 0.799, 0.1, 0.9, 0.05)


def test_settle_time_of_a_known_exponential():
    times = numpy.linspace(0, 4e-6, 40001)
    values = numpy.where(times < 1e-6, 0.3, 0.6 - 0.3 * numpy.exp(-(times - 1e-6) / 0.2e-6))
    took = settle.settle_time(times, values, 1e-6, 0.6, 0.006)
    assert took == pytest.approx(0.2e-6 * math.log(50), rel=1e-3)
    falling = 0.9 - values
    assert settle.settle_time(times, falling, 1e-6, 0.3, 0.006) == pytest.approx(took, rel=1e-6)


def test_settle_time_fails_when_never_settled_or_step_outside():
    times = numpy.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        settle.settle_time(times, times * 1e6, 0.5e-6, 0.0, 1e-3)
    with pytest.raises(MeasureError):
        settle.settle_time(times, times * 0, 2e-6, 0.0, 1e-3)


def test_read_points_and_table(tmp_path):
    (tmp_path / "run.log").write_text("point a 1 2\nother\npoint b 3 4\npoint a 5 6\n")
    assert read_points(tmp_path / "run.log", "a") == [(1.0, 2.0), (5.0, 6.0)]
    (tmp_path / "t.dat").write_text(" 0 1\n 1 2\n 2 x\n")
    with pytest.raises(MeasureError):
        read_table(tmp_path / "t.dat", 2)
    (tmp_path / "t.dat").write_text(" 0 1\n 1 2\n")
    assert read_table(tmp_path / "t.dat", 2) == [[0.0, 1.0], [1.0, 2.0]]
    with pytest.raises(MeasureError):
        read_table(tmp_path / "missing.dat", 2)


def write_settle_case(folder, number, final, step_from, tau=0.2e-6):
    times = numpy.linspace(0, 6e-6, 6001)
    values = final + (step_from - final) * numpy.exp(-times / tau)
    numpy.savetxt(folder / f"case{number}.dat", numpy.column_stack([times, values]))


def test_settle_main_takes_the_slower_case_in_both_orders(tmp_path, capsys):
    (tmp_path / "run.log").write_text("point case 1 0\npoint case 2 0\npoint final 1 0.4\npoint final 2 0.64\n"
                                      "point span 1 2\npoint span 2 1\n")
    for first, second in ((0.2e-6, 0.3e-6), (0.3e-6, 0.2e-6)):
        write_settle_case(tmp_path, 1, 0.4, 0.7, first)
        write_settle_case(tmp_path, 2, 0.64, 0.4, second)
        settle.main(tmp_path)
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        slow = max(first * math.log(0.3 / 0.006), second * math.log(0.24 / 0.006)) * 1e6
        assert float(printed["settle_us"]) == pytest.approx(slow, rel=3e-3)


def test_settle_main_needs_a_partner_case(tmp_path):
    write_settle_case(tmp_path, 1, 0.4, 0.7)
    (tmp_path / "run.log").write_text("point case 1 0\npoint final 1 0.4\n")
    with pytest.raises(MeasureError):
        settle.main(tmp_path)


def write_floor_noise_log(path, injected, expected, idle=0.3):
    lines = [f"point floor {level:g} {0.35 + 0.12 * step}" for step, level in enumerate(func.DECADES)]
    lines += [f"point floor 0 {idle}", f"injected_uv = {injected}", f"expected_uv = {expected}"]
    path.write_text("\n".join(lines) + "\n")


def test_floor_noise_converts_once_the_noise_is_there(tmp_path, capsys):
    write_floor_noise_log(tmp_path / "run.log", 204.0, 205.0, idle=0.35 - 0.12 * math.log10(2))
    floor_noise.main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["floor_uv"]) == pytest.approx(50.0, rel=1e-6)


def test_floor_noise_fails_without_its_noise(tmp_path):
    for injected, expected in ((0.0, 205.0), (102.5, 205.0), (410.0, 205.0), (0.0, 0.0)):
        write_floor_noise_log(tmp_path / "run.log", injected, expected)
        with pytest.raises(MeasureError):
            floor_noise.main(tmp_path)
    (tmp_path / "run.log").write_text("point floor 0 0.3\ninjected_uv = 204\n")
    with pytest.raises(MeasureError):
        floor_noise.main(tmp_path)
    (tmp_path / "run.log").write_text("point floor 0 0.3\ninjected_uv = x\nexpected_uv = 205\n")
    with pytest.raises(MeasureError):
        floor_noise.main(tmp_path)


def second_order(damping, frequency=3e6, step_at=1e-6, end=4e-6, size=2e-3, rest=0.7):
    times = numpy.linspace(0, end, 8001)
    omega = 2 * math.pi * frequency
    after = numpy.clip(times - step_at, 0, None)
    damped = omega * math.sqrt(1 - damping**2)
    envelope = numpy.exp(-damping * omega * after)
    shape = 1 - envelope * (numpy.cos(damped * after) + damping / math.sqrt(1 - damping**2) * numpy.sin(damped * after))
    return times, rest + size * shape


@pytest.mark.parametrize("damping", [0.3, 0.6, 0.8])
def test_overshoot_of_a_second_order_step(damping):
    times, values = second_order(damping)
    expected = math.exp(-math.pi * damping / math.sqrt(1 - damping**2))
    assert overshoot.overshoot(times, values, 1e-6) == pytest.approx(expected, abs=0.005)
    times, values = second_order(damping, size=-2e-3)
    assert overshoot.overshoot(times, values, 1e-6) == pytest.approx(expected, abs=0.005)


def test_overshoot_fails_when_the_response_has_not_settled():
    times, values = second_order(0.05, frequency=1e6)
    with pytest.raises(MeasureError):
        overshoot.overshoot(times, values, 1e-6)
    with pytest.raises(MeasureError):
        overshoot.overshoot(times, numpy.full(times.size, 0.7), 1e-6)


def write_loop_case(folder, number, damping):
    times, values = second_order(damping)
    (folder / f"loop{number}.dat").write_text("".join(f"{t:.6e} {v:.9e}\n" for t, v in zip(times, values)))


def test_overshoot_main_takes_the_worst_loop_in_both_orders(tmp_path, capsys):
    for dampings in ((0.4, 0.8), (0.8, 0.4)):
        for number, damping in enumerate(dampings, 1):
            write_loop_case(tmp_path, number, damping)
        (tmp_path / "run.log").write_text("".join(f"point loop {n} 1e-6\npoint until {n} 4e-6\n" for n in (1, 2)))
        overshoot.main(tmp_path)
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["overshoot_pct"]) == pytest.approx(25.4, abs=0.5)


def test_overshoot_main_needs_each_window_and_table(tmp_path):
    write_loop_case(tmp_path, 1, 0.5)
    (tmp_path / "run.log").write_text("point loop 1 1e-6\n")
    with pytest.raises(MeasureError):
        overshoot.main(tmp_path)
    (tmp_path / "run.log").write_text("point loop 2 1e-6\npoint until 2 4e-6\n")
    with pytest.raises(MeasureError):
        overshoot.main(tmp_path)
