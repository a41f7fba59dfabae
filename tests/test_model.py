import math

import pytest

from measure.model import access_error_pct, compose_deck, droop_slope_v, model_parameter_lines, read_figure, threshold_from_currents
from measure.offset import SimulationError


def test_threshold_of_a_known_law():
    threshold = 0.45
    current = lambda sn: 7e-5 * (sn - threshold) ** 1.3
    assert threshold_from_currents(current(0.8), current(1.0)) == pytest.approx(threshold, abs=1e-9)


def test_threshold_needs_a_rising_current():
    with pytest.raises(ValueError):
        threshold_from_currents(40.0, 20.0)
    with pytest.raises(ValueError):
        threshold_from_currents(0.0, 20.0)


def test_error_is_the_worst_data_value_in_both_orders():
    transistors = {"one": 2.0, "zero": 4.0}
    assert access_error_pct({"one": 2.2, "zero": 4.0}, transistors) == pytest.approx(10.0)
    assert access_error_pct({"one": 2.0, "zero": 3.6}, transistors) == pytest.approx(10.0)
    assert access_error_pct({"one": 1.0, "zero": 4.4}, transistors) == pytest.approx(50.0)
    assert access_error_pct({"one": 2.0, "zero": 8.0}, transistors) == pytest.approx(100.0)


def test_error_is_relative_to_the_transistors():
    assert access_error_pct({"one": 3.0}, {"one": 2.0}) == pytest.approx(50.0)
    assert access_error_pct({"one": 2.0}, {"one": 3.0}) == pytest.approx(100 / 3)


def test_error_needs_matching_values():
    with pytest.raises(ValueError):
        access_error_pct({"one": 2.0}, {"one": 2.0, "zero": 2.0})
    with pytest.raises(ValueError):
        access_error_pct({"one": 2.0}, {"one": 0.0})


def test_figures_are_read_once_and_as_numbers():
    output = "access_one_ns = 2.25\naccess_zero_ns = 2.5e0\n"
    assert read_figure(output, "access_one_ns") == 2.25
    assert read_figure(output, "access_zero_ns") == 2.5
    with pytest.raises(SimulationError):
        read_figure(output, "access_ns")
    with pytest.raises(SimulationError):
        read_figure(output + "access_one_ns = 3\n", "access_one_ns")
    with pytest.raises(SimulationError):
        read_figure("access_one_ns = nan\n", "access_one_ns")
    with pytest.raises(SimulationError):
        read_figure("access_one_ns = 2.2.5\n", "access_one_ns")


def test_deck_gets_its_includes_after_the_title():
    deck = compose_deck("title line\n.include spice/column.spice\n.param dv=0.02\n.end\n",
                        ["/h.spice", "/n.spice"], [(".param dv=0.02", ".param dv=0.3")])
    lines = deck.splitlines()
    assert lines[0] == "title line"
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert lines[3].startswith(".include /") and lines[3].endswith("spice/column.spice")
    assert ".param dv=0.3" in lines


def test_deck_replacement_must_match_once():
    with pytest.raises(SimulationError):
        compose_deck("title\n.param dv=0.02\n", [], [(".param dv=0.05", ".param dv=0.3")])
    with pytest.raises(SimulationError):
        compose_deck("title\nx 1\nx 1\n", [], [("x 1", "x 2")])


def test_parameter_list():
    text = model_parameter_lines({"supply_v": 1.08, "offset_mv": -3.59375})
    assert text == "        .supply_v (1.08),\n        .offset_mv (-3.59375)\n"


def test_droop_slope_of_a_known_exponential():
    slope = 0.2
    rate = lambda v: 8.0 * math.exp((v - 1.3) / slope)
    assert droop_slope_v(1.3, rate(1.3), 0.8, rate(0.8)) == pytest.approx(slope)


def test_droop_slope_needs_a_falling_rate():
    with pytest.raises(ValueError):
        droop_slope_v(1.3, 2.0, 0.8, 4.0)
    with pytest.raises(ValueError):
        droop_slope_v(0.8, 4.0, 1.3, 2.0)
    with pytest.raises(ValueError):
        droop_slope_v(1.3, 4.0, 0.8, 0.0)
