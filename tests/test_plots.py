import importlib.util
import pathlib

import pytest

from measure.points import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"

specification = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "plots" / "datasheet.py")
datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet)

CONFIG = datasheet.read_config()


def test_corners_come_from_the_configuration_and_its_limits():
    corners = CONFIG["corners"]
    assert list(corners) == [
        "tt", "ss_cold", "ff_hot", "ss_cold_res_low", "ff_hot_lv_res_high", "ss_hot_res_high", "ff_cold_res_low"]
    assert [corners[name]["temp"] for name in corners] == [27, -40, 85, -40, 85, 85, -40]
    assert CONFIG["rows"]["slope"]["min"] == 4.8


def test_where_names_split_into_corner_and_sample():
    corners = CONFIG["corners"]
    assert datasheet.split_where("ss_cold_res_low sample 2", corners) == ("ss_cold_res_low", 2)
    assert datasheet.split_where("ss_cold_sample_3", corners) == ("ss_cold", 3)
    assert datasheet.split_where("ff_hot", corners) == ("ff_hot", None)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.split_where("xx_cold sample 1", corners)


def test_law_runs_keep_the_corner_order_and_fit_their_own_lines(tmp_path):
    runs = datasheet.law_runs(CASES / "good", CONFIG["corners"])
    assert [(corner, sample) for corner, sample, _, _ in runs] == [("tt", 1), ("ss_cold", 1)]
    figures = datasheet.conformance(runs[0][2], runs[0][3], 100e-6, 100e-3)
    assert figures["slope_mv_db"] == pytest.approx(5.0, rel=1e-4)
    assert figures["conf_db"] < 1e-3
    bumped = datasheet.conformance(runs[1][2], runs[1][3], 100e-6, 100e-3)
    assert max(bumped["errors"], key=lambda pair: abs(pair[1]))[0] == pytest.approx(1e-3)
    datasheet.plot_law(runs, CONFIG["corners"], tmp_path / "law.png")
    data = (tmp_path / "law.png").read_bytes()
    assert data.startswith(b"\x89PNG") and b"Creation Time" not in data and b"Software" not in data


def test_netlist_is_read_from_the_run():
    assert datasheet.netlist(CASES / "good", "law") == "chain, stage extracted"
    assert datasheet.netlist(CASES / "good", "input_noise") == "stage extracted"


def test_characteristics_take_min_tt_and_max_in_both_orders():
    values = datasheet.read_values(CASES / "good")
    table = [("Slope", ["slope", "slope_crossings"], "line", 3), ("Noise", ["noise"], "", 3),
             ("Power", ["power"], "", 3), ("Model", ["model_conformance"], "", 2)]
    lines = datasheet.characteristics(values, CONFIG, CASES / "good", table)
    assert lines[0][2:7] == ["4.90", "5.50", "7.00", "4.8 to 7.2", "mV/dB"]
    assert "4 runs with mismatch" in lines[0][1]
    assert lines[1][2:6] == ["4.00", "5.00", "6.00", "<= 8"]
    assert lines[2][2:5] == ["3.30", "", "3.40"]
    assert lines[3][2:5] == ["0.40", "0.50", "0.70"] and lines[3][-1] == "model"
    reversed_lines = datasheet.characteristics(values[::-1], CONFIG, CASES / "good", table)
    assert [line[2:5] for line in reversed_lines] == [line[2:5] for line in lines]


def test_step_and_spectrum_plots(tmp_path):
    assert datasheet.step_cases(CASES / "good") == {1: ("1m", "100m"), 2: ("100m", "1m")}
    datasheet.plot_step(CASES / "good", tmp_path / "step.png")
    datasheet.plot_spectrum(CASES / "good", tmp_path / "noise.png")
    assert (tmp_path / "step.png").stat().st_size > 1000
    assert (tmp_path / "noise.png").stat().st_size > 1000


def test_supply_curves_take_the_corners_without_mismatch(tmp_path):
    curves = datasheet.supply_curves(CASES / "good", CONFIG["corners"])
    assert [corner for corner, _, _ in curves] == ["tt", "ff_hot"]
    assert len(curves[0][1]) == 61 and curves[0][1][0] == pytest.approx(10.0)
    assert max(curves[0][2]) == pytest.approx(-21.0, abs=0.01)
    assert max(curves[1][2]) == pytest.approx(-22.0, abs=0.01)
    datasheet.plot_supply(curves, -40, tmp_path / "supply.png")
    assert (tmp_path / "supply.png").stat().st_size > 1000


def test_garbled_inputs_fail():
    with pytest.raises(MeasureError, match="not a number"):
        datasheet.law_runs(CASES / "garbled", CONFIG["corners"])
    with pytest.raises(datasheet.DatasheetError, match="names no corner"):
        datasheet.law_runs(CASES / "unknown", CONFIG["corners"])
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.read_values(CASES / "garbled")
    with pytest.raises(MeasureError, match="2 values, not 3"):
        datasheet.plot_step(CASES / "garbled", "unused.png")
    with pytest.raises(MeasureError, match="1 values, not 2"):
        datasheet.plot_spectrum(CASES / "garbled", "unused.png")
    with pytest.raises(MeasureError, match="1 columns, not 2|not a number"):
        datasheet.supply_curves(CASES / "garbled", CONFIG["corners"])


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="run.log: no such log"):
        datasheet.law_runs(CASES / "missing", CONFIG["corners"])
    with pytest.raises(datasheet.DatasheetError, match="values.csv: no such table"):
        datasheet.read_values(CASES / "missing")
    with pytest.raises(datasheet.DatasheetError, match="no such folder"):
        datasheet.plot_step(CASES / "missing", tmp_path / "step.png")
    with pytest.raises(MeasureError, match="no 'spectrum' points"):
        datasheet.plot_spectrum(CASES / "missing", tmp_path / "noise.png")
    with pytest.raises(datasheet.DatasheetError, match="no such folder"):
        datasheet.supply_curves(CASES / "missing", CONFIG["corners"])
    with pytest.raises(datasheet.DatasheetError, match="no run at a corner"):
        datasheet.supply_curves(CASES / "unknown", CONFIG["corners"])
    with pytest.raises(datasheet.DatasheetError, match="no such run folder"):
        datasheet.main(["--run", str(CASES / "absent"), "--out", str(tmp_path)])
    with pytest.raises(datasheet.DatasheetError, match="no value of row"):
        datasheet.characteristics(datasheet.read_values(CASES / "good"), CONFIG, CASES / "good",
                                  [("Ripple", ["ripple"], "", 2)])


def test_a_failed_run_writes_nothing(tmp_path):
    # the good case holds only a few rows of values.csv, so the table fails after every plot is made
    with pytest.raises(datasheet.DatasheetError, match="no value of row"):
        datasheet.main(["--run", str(CASES / "good"), "--out", str(tmp_path)])
    assert list(tmp_path.iterdir()) == []


def test_a_run_without_model_laws_fails():
    with pytest.raises(datasheet.DatasheetError, match="model bench"):
        datasheet.model_runs(CASES / "good", CONFIG["corners"])
