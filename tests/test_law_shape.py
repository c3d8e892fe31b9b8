import math

import numpy
import pytest

from measure.points import MeasureError
from model import law_shape


def test_pole_that_loses_the_carrier_gain():
    assert law_shape.pole_for(5.0, 5.0 / math.sqrt(2)) == pytest.approx(10.7e6)
    assert law_shape.pole_for(5.0, 2.5) == pytest.approx(10.7e6 / math.sqrt(3))
    assert math.isinf(law_shape.pole_for(5.0, 5.0))


def test_one_pole_at_the_carrier_halves_the_power_and_lags_45_degrees():
    wave = numpy.sin(law_shape.PHASE)
    filtered = law_shape.one_pole(wave, 10.7e6)
    fundamental = 2 * numpy.mean(filtered * numpy.exp(-1j * law_shape.PHASE))
    assert abs(fundamental) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert math.degrees(numpy.angle(fundamental / -1j)) == pytest.approx(-45.0, abs=1e-6)
    assert law_shape.one_pole(wave, math.inf) is wave


def test_block_laws_keep_their_own_parts():
    volts = numpy.linspace(-0.5, 0.5, 201)
    rectifier = law_shape.even_law(volts, 1e-6 + 0.5e-6 * volts + 2e-6 * volts ** 2)
    assert rectifier(numpy.array([0.0, 0.3, -0.3])) == pytest.approx([0.0, 0.18e-6, 0.18e-6], abs=1e-12)
    cell = law_shape.table_cell(volts, 0.1 + 3 * volts + volts ** 2)
    assert cell(numpy.array([-0.2, 0.0, 0.4])) == pytest.approx([-0.6, 0.0, 1.2], abs=1e-9)


def test_figures_of_an_exact_law_and_of_a_bump():
    levels = law_shape.law_levels()
    assert len(levels) == 33 and levels[0] == pytest.approx(100e-6)
    exact = 5e-3 * (20 * numpy.log10(levels) + 140)
    figures = law_shape.figures(levels, exact)
    assert figures["conf_db"] < 1e-9 and figures["narrow_db"] < 1e-9
    assert figures["foot_dbv"] == pytest.approx(-80.0)
    bumped = exact.copy()
    bumped[:2] += [1.0 * 5e-3, 0.5 * 5e-3]
    figures = law_shape.figures(levels, bumped)
    assert figures["narrow_db"] < 1e-9
    assert figures["foot_dbv"] == pytest.approx(-77.0, abs=1e-6)
    with pytest.raises(MeasureError):
        law_shape.figures(levels[1:], exact[1:])


def test_a_chain_of_ideal_blocks_rises_with_level():
    design = {"input_gain": 1.0, "cell": law_shape.tanh_cell(5.2, 0.5), "pole_hz": [math.inf] * 5,
              "input_law": lambda volts: volts ** 2, "tap_law": lambda volts: numpy.minimum(volts ** 2, 0.01)}
    levels = law_shape.law_levels()
    values = law_shape.readings(levels, design)
    assert numpy.all(numpy.diff(values) > 0)
    assert law_shape.summed_current(0.0, design) == 0.0


def test_unreadable_inputs_fail(tmp_path):
    (tmp_path / "fwr_dc.txt").write_text(" 1 2 3\n 1 2 db\n")
    with pytest.raises(MeasureError):
        law_shape.read_fwr_dc(tmp_path / "fwr_dc.txt")
    with pytest.raises(MeasureError):
        law_shape.read_fwr_dc(tmp_path / "absent.txt")
    (tmp_path / "blocks.json").write_text('{"chain_ac": {}}')
    with pytest.raises(MeasureError):
        law_shape.chain_parameters(tmp_path / "blocks.json")
    with pytest.raises(MeasureError):
        law_shape.chain_parameters(tmp_path / "absent.json")
    with pytest.raises(MeasureError):
        law_shape.main(["--blocks", "b", "--rectifier", "r", "--cell-dc", "c", "--cell-ac", "a",
                        "--candidate-cell-dc", "x"])
