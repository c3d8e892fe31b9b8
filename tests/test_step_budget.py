import statistics

import pytest

from measure import step_budget

PARTS = step_budget.PARTS


def write_run(root, corner, sample, values):
    folder = root / "spec" / "fwr_parts" / f"{corner}_sample_{sample}"
    folder.mkdir(parents=True)
    lines = [f"{name} = {value}" for name, value in values.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def run_values(scale_lone, scale_common):
    values = {"tail_a_ua": 7.5, "tail_b_ua": 7.5, "split_a": 0.19, "split_b": 0.19}
    for part in PARTS:
        scale = scale_common * (scale_lone if part == "lone" else 1.0)
        values[f"rest_ua_{part}"] = 2.8 * scale
        values[f"pos_ua_{part}"] = 7.5 * scale
        values[f"neg_ua_{part}"] = 7.5 * scale
    return values


def test_shared_part_drops_out_of_own_spread(tmp_path):
    own = [1.0, 1.01, 0.99, 1.02]
    common = [1.0, 1.05, 0.95, 0.97]
    for sample, (a, b) in enumerate(zip(own, common), 1):
        write_run(tmp_path, "tt", sample, run_values(a, b))
    runs = [parts for parts, _ in step_budget.collect(tmp_path)["tt"]]
    table = step_budget.budget(runs)
    expected = 100 * statistics.stdev(own) / statistics.mean(own)
    assert table["step"]["own"] == pytest.approx(expected)
    assert table["full"]["pairs"] == pytest.approx(0.0, abs=1e-9)
    assert table["rest"]["common"] == pytest.approx(100 * statistics.stdev(common) / statistics.mean(common))


def test_missing_figure_fails(tmp_path, capsys):
    values = run_values(1.0, 1.0)
    del values["neg_ua_tails"]
    for sample in range(1, 4):
        write_run(tmp_path, "tt", sample, values)
    assert step_budget.main([str(tmp_path)]) == 1
    assert "neg_ua_tails" in capsys.readouterr().err


def test_spread_over_budget_fails(tmp_path):
    for sample, scale in enumerate([1.0, 1.03, 0.97, 1.02], 1):
        write_run(tmp_path, "tt", sample, run_values(scale, 1.0))
    assert step_budget.main([str(tmp_path)]) == 1
