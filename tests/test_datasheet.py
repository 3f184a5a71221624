import math

import numpy as np
import pytest

from fogs import datasheet, inl_yield, model, sizing

UNIT = 4e-3 / 255


def ideal_elements():
    return [model.Element(name, model.WEIGHTS[name] * UNIT, 0.0, 1e-10, 5e-11) for name in model.ELEMENTS]


def test_unit_sigma_at_the_sized_area_is_the_sizing_target():
    a_vt, a_beta = 4.5e-3, 4e-3
    area = sizing.unit_area(a_vt, a_beta)
    assert inl_yield.unit_sigma(area, a_vt, a_beta) == pytest.approx(sizing.SIGMA_UNIT, rel=1e-12)
    assert inl_yield.unit_sigma(4 * area, a_vt, a_beta) == pytest.approx(sizing.SIGMA_UNIT / 2, rel=1e-12)


def test_unit_sigma_refuses_a_zero_area():
    with pytest.raises(ValueError):
        inl_yield.unit_sigma(0.0, 4.5e-3, 4e-3)


def test_ideal_elements_have_no_inl():
    elements = ideal_elements()
    assert inl_yield.static_inl(elements, [element.current for element in elements]) == pytest.approx(0.0, abs=1e-9)


def test_one_unary_element_one_percent_high():
    # T8 on from code 128: the endpoint line spans 255 units + 0.16, so code 128 sits
    # 0.16 - 128 * 0.16 / 255 above it
    elements = ideal_elements()
    currents = [element.current * (1.01 if element.name == "T8" else 1.0) for element in elements]
    expected = (0.16 - 128 * 0.16 / 255) / (255.16 / 255)
    assert inl_yield.static_inl(elements, currents) == pytest.approx(expected, rel=1e-6)


def test_draws_repeat_with_their_seed_and_vanish_without_mismatch():
    elements = ideal_elements()
    first = inl_yield.inl_draws(elements, 0.02, 5, seed=7)
    assert np.array_equal(first, inl_yield.inl_draws(elements, 0.02, 5, seed=7))
    assert not np.array_equal(first, inl_yield.inl_draws(elements, 0.02, 5, seed=8))
    assert np.allclose(inl_yield.inl_draws(elements, 0.0, 3, seed=7), 0.0, atol=1e-9)


def test_binary_element_moves_by_its_own_units():
    generator = np.random.default_rng(3)
    elements = ideal_elements()
    spread = np.array([inl_yield.draw_currents(elements, 0.1, generator) for _ in range(4000)])
    relative = spread.std(axis=0) / np.array([element.current for element in elements])
    assert relative[model.ELEMENTS.index("B0")] == pytest.approx(0.1, rel=0.05)
    assert relative[model.ELEMENTS.index("B3")] == pytest.approx(0.1 / math.sqrt(8), rel=0.05)
    assert relative[model.ELEMENTS.index("T5")] == pytest.approx(0.1 / 4, rel=0.05)


def test_yield_falls_with_the_area():
    curve = inl_yield.yield_curve(ideal_elements(), [0.02, 5.0], 40, 4.5e-3, 4e-3)
    assert curve[0][2] < 0.5
    assert curve[1][2] == 1.0
    assert curve[0][1] > curve[1][1]


@pytest.mark.parametrize("rows, expected", [
    ("inl,slow sample 1,0.2,LSB,x\ninl,fast sample 3,0.3,LSB,x\n", ("fast", 3)),
    ("inl,fast sample 3,0.3,LSB,x\ninl,slow sample 1,0.2,LSB,x\n", ("fast", 3)),
])
def test_binding_seed_is_the_largest_in_either_order(tmp_path, rows, expected):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + rows + "inl,typical,0.9,LSB,x\n")
    assert datasheet.binding_seed(path, "inl") == expected


def test_binding_seed_of_a_minimum_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nsfdr,slow sample 1,60,dBc,x\nsfdr,slow sample 2,55,dBc,x\n"
                    "sfdr,fast sample 5,40,dBc,x\n")
    assert datasheet.binding_seed(path, "sfdr", lowest=True, corner="slow") == ("slow", 2)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.binding_seed(path, "inl")


def test_garbled_value_is_refused(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ninl,typical,n/a,LSB,x\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


@pytest.mark.parametrize("row, found, expected", [
    ({"max": 1}, [0.2, 0.5], 0.5),
    ({"max": 1}, [0.5, 0.2], 0.5),
    ({"min": 50}, [68.0, 55.0], 55.0),
    ({"min": 50}, [55.0, 68.0], 55.0),
])
def test_worst_value_binds_the_limit(row, found, expected):
    assert datasheet.worst(row, found) == expected


def test_results_table_says_what_was_not_run():
    rows = [{"name": "power", "figure": "power.total_mw", "max": 35.0, "unit": "mW", "corners": ["typical"]},
            {"name": "startup", "figure": "startup.time_us", "max": 5.0, "unit": "us"}]
    lines = datasheet.results_table(rows, {"power": {"typical": [14.0]}, "startup": {"slow": [0.37]}})
    text = "\n".join(lines)
    assert "     - 14\n     - \n     - \n" in text
    assert "     - not run\n     - 0.37\n     - not run\n" in text


def test_unknown_figure_has_no_source():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source_of("nokit.figure")


def test_missing_lsb_element_gives_a_dnl_of_one():
    # B0 at zero: the endpoint line spans 254 units, and the step from code 1 to 2 is 2 units
    elements = ideal_elements()
    currents = [0.0 if element.name == "B0" else element.current for element in elements]
    inl, dnl = inl_yield.static_figures(elements, currents)
    assert dnl == pytest.approx(2 * 255 / 254 - 1, rel=1e-9)
    assert inl < 1.0


def test_joint_yield_counts_both_limits():
    curve = inl_yield.yield_curve(ideal_elements(), [0.05, 0.2, 5.0], 200, 4.5e-3, 4e-3)
    for point in curve:
        assert point[4] <= min(point[2], point[3])
    assert curve[-1][2:5] == (1.0, 1.0, 1.0)
    assert curve[0][3] < curve[1][3]


def test_area_for_joint_yield_lies_between_a_failing_and_a_passing_area():
    a_vt, a_beta = 4.5e-3, 4e-3
    area = inl_yield.area_for_joint_yield(ideal_elements(), 0.999, 2000, a_vt, a_beta, seed=3)
    curve = inl_yield.yield_curve(ideal_elements(), [area / 3, area * 3], 2000, a_vt, a_beta, seed=3)
    assert curve[0][4] < 0.999
    assert curve[1][4] >= 0.999
    with pytest.raises(ValueError, match="joint yield"):
        inl_yield.area_for_joint_yield(ideal_elements(), 0.999, 200, a_vt, a_beta, seed=3, high_um2=1e-3, low_um2=1e-4)


def test_encoder_figures_are_added_to_the_power_rows(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("violations = 0\nencoder_power_mw = 0.5\nencoder_powerdown_ua = 2.5\n")
    values = {"power": {"typical": [14.0]}, "powerdown_current": {"typical": [1.0], "slow": [4.0], "fast": [2.0]}}
    text = " ".join(datasheet.sum_lines(values, log))
    assert "14.5 mW at typical" in text and "6.5 uA in power-down" in text


@pytest.mark.parametrize("text", ["encoder_power_mw = 0.5\n", "encoder_power_mw = 0.5\nencoder_power_mw = 0.6\n"
                                  "encoder_powerdown_ua = 1\n", "encoder_power_mw = x\nencoder_powerdown_ua = 1\n"])
def test_missing_or_garbled_encoder_figure_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    values = {"power": {"typical": [14.0]}, "powerdown_current": {corner: [1.0] for corner in datasheet.CORNERS}}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.sum_lines(values, log)
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.sum_lines(values, tmp_path / "none.log")
