import csv
import math

import pytest

from measure import law_compare, montecarlo
from measure.points import MeasureError

LEVELS = [10 ** ((-80 + 2 * step) / 20) for step in range(31)]


def reading(level, slope=6e-3, intercept=-95.0):
    return slope * (20 * math.log10(level) - intercept)


def write_run(root, bench, corner, sample, lines, log="run.log"):
    folder = root / "part" / "spec" / bench / (f"{corner}_sample_{sample}" if sample else corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text("\n".join(lines) + "\n")
    return folder


def write_sample(root, corner, sample, error, floor_uv, agree=None):
    write_run(root, "law", corner, sample, ["reading = 0.3 from= 1e-06 to= 2e-06", "point law 1e-4 0.3"])
    write_run(root, "law", corner, sample, [f"conf_db = {abs(error)}", "slope_mv_db = 5.6", f"err_100u_db = {error}"],
              log="post.log")
    write_run(root, "floor", corner, sample, [f"floor_uv = {floor_uv}"], log="post.log")
    if agree is not None:
        write_run(root, "model", corner, sample, [f"agree_db = {agree}", "conf_db = 0.5"], log="command.log")


def write_config(path, limits_path):
    limits_path.write_text('[[spec]]\nname = "conformance"\nfigure = "law.conf_db"\nmax = 1.0\n\n'
                           '[[spec]]\nname = "slope"\nfigure = "law.slope_mv_db"\nmin = 4.8\nmax = 7.2\n')
    path.write_text(f'include = "{limits_path}"\n\n[[spec]]\nname = "floor_offsets"\nfigure = "floor.floor_uv"\n'
                    'max = 50\n\n[[spec]]\nname = "conformance_crossings"\nfigure = "law.conf_db"\nmax = 1.2\n')


def test_record_joins_benches_by_sample_and_leaves_nominal_runs_out(tmp_path):
    for sample, error, floor_uv in [(1, 0.4, 30.0), (2, 0.8, 40.0), (3, 0.6, 35.0)]:
        write_sample(tmp_path, "ff_hot", 70000 + sample, error, floor_uv)
    write_run(tmp_path, "floor", "ff_hot", None, ["floor_uv = 99"], log="post.log")
    samples = montecarlo.collect(tmp_path)
    assert sorted(samples) == [("ff_hot", 70001), ("ff_hot", 70002), ("ff_hot", 70003)]
    assert samples[("ff_hot", 70002)] == {"law.conf_db": 0.8, "law.slope_mv_db": 5.6, "law.err_100u_db": 0.8,
                                          "floor.floor_uv": 40.0}


def test_summary_gives_mean_sigma_worst_and_margin(tmp_path):
    for sample, error, floor_uv in [(1, 0.4, 30.0), (2, 0.8, 40.0), (3, 0.6, 35.0)]:
        write_sample(tmp_path, "ff_hot", sample, error, floor_uv)
    write_config(tmp_path / "record.toml", tmp_path / "limits.toml")
    limits = montecarlo.read_limits(tmp_path / "record.toml")
    assert limits["law.conf_db"] == (None, 1.0)
    assert limits["law.slope_mv_db"] == (4.8, 7.2)
    rows = {row["figure"]: row for row in montecarlo.summary(montecarlo.collect(tmp_path), limits)}
    conformance = rows["law.conf_db"]
    assert conformance["mean"] == pytest.approx(0.6)
    assert conformance["sigma"] == pytest.approx(0.2)
    assert conformance["worst"] == pytest.approx(0.8)
    assert conformance["margin_sigma"] == pytest.approx(2.0)
    assert conformance["budget_margin_sigma"] == pytest.approx(1.0)
    assert rows["floor.floor_uv"]["margin_sigma"] == pytest.approx(3.0)


@pytest.mark.parametrize("values, expected", [([0.9, 0.1], 0.9), ([0.1, 0.9], 0.9)])
def test_worst_under_a_maximum_in_both_orders(values, expected):
    assert montecarlo.worst(values, (None, 1.0)) == expected


@pytest.mark.parametrize("values, expected", [([5.0, 7.1, 6.0], 7.1), ([7.1, 5.0, 6.0], 7.1),
                                              ([4.9, 7.0], 4.9), ([7.0, 4.9], 4.9)])
def test_worst_between_two_bounds_is_the_nearest_to_either(values, expected):
    assert montecarlo.worst(values, (4.8, 7.2)) == expected


@pytest.mark.parametrize("values", [[-0.9, 0.5], [0.5, -0.9]])
def test_worst_without_a_bound_is_the_largest_magnitude(values):
    assert montecarlo.worst(values, (None, None)) == -0.9


def test_margin_is_negative_past_a_bound_and_takes_the_nearer_one():
    assert montecarlo.margin_sigma(1.2, 0.1, (None, 1.0)) == pytest.approx(-2.0)
    assert montecarlo.margin_sigma(5.0, 0.1, (4.8, 7.2)) == pytest.approx(2.0)
    assert montecarlo.margin_sigma(7.0, 0.1, (4.8, 7.2)) == pytest.approx(2.0)
    assert montecarlo.margin_sigma(7.0, None, (4.8, 7.2)) is None


def test_correlation_finds_sign_and_leaves_short_series_open(tmp_path):
    for sample, error, floor_uv in [(1, 0.4, 30.0), (2, 0.8, 40.0), (3, 0.6, 35.0), (4, 0.5, 31.0)]:
        write_sample(tmp_path, "ff_hot", sample, error, floor_uv, agree=1.0 - error)
    write_sample(tmp_path, "tt", 1, 0.4, 30.0)
    write_sample(tmp_path, "tt", 2, 0.5, 20.0)
    rows = {(row["corner"], row["figure"]): row for row in montecarlo.correlation(montecarlo.collect(tmp_path))}
    assert rows[("ff_hot", "floor.floor_uv")]["r"] > 0.9
    assert rows[("ff_hot", "model.agree_db")]["r"] == pytest.approx(-1.0)
    assert rows[("ff_hot", "law.slope_mv_db")]["r"] is None
    assert rows[("tt", "floor.floor_uv")]["count"] == 2
    assert rows[("tt", "floor.floor_uv")]["r"] is None


def test_main_writes_tables_with_a_sample_a_line(tmp_path):
    for sample, error, floor_uv in [(1, 0.4, 30.0), (2, 0.8, 40.0)]:
        write_sample(tmp_path, "ff_hot", sample, error, floor_uv)
    write_config(tmp_path / "record.toml", tmp_path / "limits.toml")
    montecarlo.main([str(tmp_path), "--config", str(tmp_path / "record.toml"), "--label", "test"])
    with open(tmp_path / "samples.csv") as handle:
        lines = list(csv.DictReader(handle))
    assert [line["sample"] for line in lines] == ["1", "2"]
    assert float(lines[1]["floor.floor_uv"]) == 40.0
    assert "law.conf_db" in (tmp_path / "montecarlo.rst").read_text()
    assert (tmp_path / "montecarlo.csv").is_file() and (tmp_path / "correlation.csv").is_file()


def test_missing_figure_missing_log_and_empty_record_fail(tmp_path):
    with pytest.raises(MeasureError, match="no sample runs"):
        montecarlo.collect(tmp_path)
    write_run(tmp_path, "floor", "ff_hot", 1, ["point floor 0 0.3"])
    with pytest.raises(MeasureError, match="no floor_uv"):
        montecarlo.collect(tmp_path)
    (tmp_path / "part" / "spec" / "floor" / "ff_hot_sample_1" / "run.log").unlink()
    with pytest.raises(MeasureError, match="no run.log or command.log"):
        montecarlo.collect(tmp_path)


@pytest.mark.parametrize("line, message", [("floor_uv = 3x1", "not a number"), ("floor_uv = nan", "not finite")])
def test_garbled_figures_fail(tmp_path, line, message):
    write_run(tmp_path, "floor", "ff_hot", 1, [line])
    with pytest.raises(MeasureError, match=message):
        montecarlo.collect(tmp_path)


def test_a_figure_printed_twice_with_two_values_fails(tmp_path):
    write_run(tmp_path, "floor", "ff_hot", 1, ["floor_uv = 30", "floor_uv = 31"])
    with pytest.raises(MeasureError, match="printed twice"):
        montecarlo.collect(tmp_path)


def test_missing_or_garbled_configuration_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such configuration"):
        montecarlo.read_limits(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[[spec]\n")
    with pytest.raises(MeasureError):
        montecarlo.read_limits(tmp_path / "bad.toml")


def law_points(shift_v=0.0, at=None):
    return [(level, reading(level) + (shift_v if at is None or level == at else 0.0)) for level in LEVELS]


def test_law_difference_is_the_shift_over_the_local_slope():
    rows = law_compare.differences_db(law_points(), law_points(0.6e-3, at=LEVELS[5]))
    differences = {level: difference for level, _, _, difference in rows}
    assert differences[LEVELS[5]] == pytest.approx(0.1)
    assert differences[LEVELS[6]] == pytest.approx(0.0)
    rows = law_compare.differences_db(law_points(), law_points(-1.2e-3))
    assert all(difference == pytest.approx(-0.2) for *_, difference in rows)


def test_law_compare_main_prints_the_worst_level(tmp_path, capsys):
    (tmp_path / "reference.log").write_text("\n".join(f"point law {level:.6e} {value:.6e}"
                                                      for level, value in law_points()) + "\n")
    (tmp_path / "other.log").write_text("\n".join(f"point law {level:.6e} {value:.6e}"
                                                  for level, value in law_points(-0.3e-3, at=LEVELS[0])) + "\n")
    law_compare.main([str(tmp_path / "reference.log"), str(tmp_path / "other.log")])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["worst_db"]) == pytest.approx(0.05, rel=1e-3)
    assert float(printed["worst_level_vrms"]) == pytest.approx(LEVELS[0], rel=1e-5)


def test_law_compare_fails_on_missing_levels_and_a_flat_reference():
    with pytest.raises(MeasureError, match="0 readings"):
        law_compare.differences_db(law_points(), law_points()[1:])
    with pytest.raises(MeasureError, match="levels compared"):
        law_compare.differences_db(law_points()[1:], law_points())
    with pytest.raises(MeasureError, match="does not rise"):
        law_compare.differences_db([(level, 0.3) for level in LEVELS], law_points())


def test_draw_check_compares_benches_within_a_sample(tmp_path):
    for sample, rest, bottom in [(1, 0.280, 0.354), (2, 0.290, 0.362)]:
        write_run(tmp_path, "floor", "ff_hot", sample, [f"point floor 0 {rest}", f"point floor 1e-4 {bottom}",
                                                        "point floor 1e-3 0.46"])
        write_run(tmp_path, "model_floor", "ff_hot", sample, [f"point rest_sum 1.2 {rest + 0.0001}"], log="chain.log")
        write_run(tmp_path, "law", "ff_hot", sample, [f"point law 0.0001 {bottom - 0.0002}", "point law 0.001 0.46"])
    found = montecarlo.draw_check(tmp_path)
    assert found[("ff_hot", 2)] == {"rest.floor": 0.290, "rest.model_floor": pytest.approx(0.2901),
                                    "100u.law": pytest.approx(0.3618), "100u.floor": 0.362}
    rows = {row["point"]: row for row in montecarlo.draw_summary(found)}
    assert rows["rest"]["within"] == pytest.approx(0.0001)
    assert rows["rest"]["between"] == pytest.approx(0.010)
    assert rows["100u"]["within"] == pytest.approx(0.0002)


def test_draw_check_fails_on_a_level_printed_twice(tmp_path):
    write_run(tmp_path, "law", "ff_hot", 1, ["point law 0.0001 0.35", "point law 0.0001 0.36"])
    with pytest.raises(MeasureError, match="2 'law' points"):
        montecarlo.draw_check(tmp_path)


def test_law_compare_takes_the_rest_point_apart_in_volts():
    reference = [(0.0, 0.28)] + law_points()
    other = [(0.0, 0.2805)] + law_points(0.6e-3)
    assert law_compare.rest_difference_v(reference, other) == pytest.approx(0.0005)
    assert all(difference == pytest.approx(0.1) for *_, difference in law_compare.differences_db(reference, other))
    assert law_compare.rest_difference_v(law_points(), law_points()) is None
    with pytest.raises(MeasureError, match="no-signal points"):
        law_compare.rest_difference_v(reference, law_points())


def test_benches_of_their_own_draw_give_only_their_named_figures(tmp_path):
    write_sample(tmp_path, "ff_hot", 1, 0.4, 30.0)
    write_run(tmp_path, "reference", "ff_hot", 1, ["vref_v = 0.95", "vref_eff_v = 0.96", "pm_deg = 75"])
    write_run(tmp_path, "servo", "ff_hot", 1, ["cell_gain = 5.2", "lg_dc = 48"])
    figures = montecarlo.collect(tmp_path)[("ff_hot", 1)]
    assert figures["reference.vref_eff_v"] == 0.96 and figures["servo.cell_gain"] == 5.2
    assert "reference.vref_v" not in figures and "servo.lg_dc" not in figures


def test_every_expected_run_is_there(tmp_path):
    for sample, error, floor_uv in [(1, 0.4, 30.0), (2, 0.8, 40.0)]:
        write_sample(tmp_path, "ff_hot", sample, error, floor_uv)
        write_sample(tmp_path, "ff_hot_lv_res_high", sample, error, floor_uv)
    montecarlo.check_counts(tmp_path, ["ff_hot", "ff_hot_lv_res_high"], {"law": 2, "floor": 2})
    with pytest.raises(MeasureError, match="ff_hot floor: 2 sample runs, not 3"):
        montecarlo.check_counts(tmp_path, ["ff_hot"], {"law": 2, "floor": 3})
    with pytest.raises(MeasureError, match="ss_hot_res_high law: 0 sample runs, not 2"):
        montecarlo.check_counts(tmp_path, ["ss_hot_res_high", "ff_hot"], {"law": 2})


def test_expected_counts_are_read_or_refused():
    assert montecarlo.parse_expected(["law=16", "model=4"]) == {"law": 16, "model": 4}
    for garbled in (["law"], ["law=x"], ["=4"], ["law=0"]):
        with pytest.raises(MeasureError, match="BENCH=COUNT"):
            montecarlo.parse_expected(garbled)


def write_model_floor(root, corner, sample, gains, floor_offsets, t5_offset, steps):
    lines = [f"cell{cell}_gain = {gain}" for cell, gain in enumerate(gains, 1)]
    lines += [f"floor_uv = 40", f"floor_offsets_uv = {floor_offsets}", f"t5_offset_uv = {t5_offset}"]
    lines += [f"det{detector}_step_ua = {step}" for detector, step in enumerate(steps)]
    write_run(root, "model_floor", corner, sample, lines, log="command.log")


def test_gain_to_t5_is_the_product_of_the_cells_in_db(tmp_path):
    write_sample(tmp_path, "ff_hot", 110001, 0.5, 30.0)
    write_model_floor(tmp_path, "ff_hot", 110001, [5.0, 5.0, 5.0, 4.0, 2.0], 20.0, 100.0, [4.0] * 6)
    figures = montecarlo.collect(tmp_path)[("ff_hot", 110001)]
    assert figures[montecarlo.GAIN_T5] == pytest.approx(20 * math.log10(1000.0))


def test_seeds_are_summarized_apart_and_pooled(tmp_path):
    for sample, error in [(110001, 0.4), (110002, 0.6), (210001, 1.0), (210002, 1.4)]:
        write_sample(tmp_path, "ff_hot", sample, error, 30.0)
    write_sample(tmp_path, "tt", 110001, 0.2, 30.0)
    rows = [row for row in montecarlo.summary(montecarlo.collect(tmp_path), {}) if row["figure"] == "law.conf_db"]
    found = {(row["corner"], row["seed"]): (row["count"], row["mean"], row["greatest"]) for row in rows}
    assert found[("ff_hot", "11")] == (2, pytest.approx(0.5), 0.6)
    assert found[("ff_hot", "21")] == (2, pytest.approx(1.2), 1.4)
    assert found[("ff_hot", "pooled")] == (4, pytest.approx(0.85), 1.4)
    assert ("tt", "pooled") not in found and found[("tt", "11")][0] == 1


def test_counts_are_checked_for_each_seed_of_a_corner(tmp_path):
    for sample in (110001, 110002, 210001):
        write_sample(tmp_path, "ff_hot", sample, 0.4, 30.0)
    montecarlo.check_counts(tmp_path, montecarlo.parse_parts(["ff_hot:11"]), {"law": 2})
    montecarlo.check_counts(tmp_path, montecarlo.parse_parts(["ff_hot"]), {"law": 3})
    with pytest.raises(MeasureError, match="ff_hot seed 21 law: 1 sample runs, not 2"):
        montecarlo.check_counts(tmp_path, montecarlo.parse_parts(["ff_hot:11", "ff_hot:21"]), {"law": 2})
    for garbled in (["ff_hot:"], [":11"], ["ff_hot:x"]):
        with pytest.raises(MeasureError, match="CORNER:SEED"):
            montecarlo.parse_parts(garbled)


def regression_samples(first, second):
    """Error = 0.5 + first - 2 second, exactly, over six samples."""
    xs = [(1.0, 0.0), (2.0, 1.0), (0.0, 3.0), (4.0, 1.0), (3.0, 5.0), (1.0, 2.0)]
    return {("ff_hot", 110001 + index): {montecarlo.KEY: 0.5 + a - 2 * b, first: a, second: b}
            for index, (a, b) in enumerate(xs)}


@pytest.mark.parametrize("order", [("x.a", "x.b"), ("x.b", "x.a")])
def test_regression_recovers_known_coefficients_in_either_order(order):
    samples = regression_samples("x.a", "x.b")
    rows = {row["figure"]: row for row in montecarlo.regression(samples, regressors=list(order))}
    assert rows["x.a"]["coefficient"] == pytest.approx(1.0)
    assert rows["x.b"]["coefficient"] == pytest.approx(-2.0)
    assert rows["x.a"]["joint"] == pytest.approx(1.0)
    assert rows["x.b"]["beta"] < 0 < rows["x.a"]["beta"]
    assert 0 < rows["x.a"]["alone"] < 1


def test_regression_leaves_the_joint_fit_open_with_too_few_samples():
    samples = dict(list(regression_samples("x.a", "x.b").items())[:3])
    rows = montecarlo.regression(samples, regressors=["x.a", "x.b"])
    assert [row["coefficient"] for row in rows] == [None, None]
    assert all(row["alone"] is not None for row in rows)
    assert montecarlo.regression(samples, regressors=["x.c"]) == []
