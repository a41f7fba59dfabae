import math

import pytest

from measure.model import (BLOCK_RUNS, access_error_pct, compose_deck, corner_runs, droop_slope_v, model_parameter_lines,
                           read_figure, threshold_from_currents, transistor_access)
from fake_ngspice import FakeSession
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
        access_error_pct({"one": 2.0}, {})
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


COLUMN_READ = """one_window_ns = 15.5
zero_window_ns = 15.6
one_level_v = {one}
zero_level_v = {zero}
supply_v = 1.2
"""


def test_column_read_with_both_edges():
    output = COLUMN_READ.format(one=1.2, zero=0.0) + "access_one_ns = 2.3\naccess_zero_ns = 2.1\n"
    assert transistor_access(output) == ({"one": 2.3, "zero": 2.1}, set())


def test_lost_one_gives_its_window_as_a_bound():
    output = COLUMN_READ.format(one=0.0, zero=0.0) + "access_zero_ns = 2.1\n"
    access, lost = transistor_access(output)
    assert access == {"one": 15.5, "zero": 2.1}
    assert lost == {"one"}
    # (15.5 - 2.2) / 15.5
    assert access_error_pct({"one": 2.2, "zero": 2.1}, access, lost) == pytest.approx(100 * 13.3 / 15.5)


def test_lost_zero_is_found_too():
    output = COLUMN_READ.format(one=1.2, zero=1.2) + "access_one_ns = 2.3\n"
    access, lost = transistor_access(output)
    assert lost == {"zero"} and access["zero"] == 15.6


def test_missing_edge_with_the_right_level_is_undecided():
    with pytest.raises(SimulationError):
        transistor_access(COLUMN_READ.format(one=1.2, zero=0.0) + "access_zero_ns = 2.1\n")
    with pytest.raises(SimulationError):
        transistor_access(COLUMN_READ.format(one=1.2, zero=0.0) + "access_one_ns = 2.1\n")


def test_lost_read_needs_a_model_inside_the_window():
    with pytest.raises(ValueError):
        access_error_pct({"one": 16.0}, {"one": 15.5}, {"one"})


def test_zero_after_a_lost_one_is_left_out():
    access, lost = transistor_access(COLUMN_READ.format(one=0.0, zero=0.0))
    assert access == {"one": 15.5} and lost == {"one"}


def test_zero_without_an_edge_after_a_right_one_is_undecided():
    with pytest.raises(SimulationError):
        transistor_access(COLUMN_READ.format(one=1.2, zero=0.0) + "access_one_ns = 2.3\n")


class FakeCorner:
    """Answers each block run with fixed figures and records the order of the runs."""

    def __init__(self, workdir, fail=None):
        self.workdir = workdir
        self.fail = fail
        self.started = []
        self.column_level = None

    def run(self, name, deck, replacements=()):
        self.started.append(name)
        if name == self.fail:
            raise SimulationError(f"ngspice exited with 1 on {name}.sp")
        if name == "column_read":
            self.column_level = replacements[0][1]
            return "column\n"
        return f"one_written_v = {0.95 if name == 'cell_low' else 0.5}\nname = {name}\n"


FIELDS = {"HEADER": "h.spice", "NETLIST": "n.spice", "STDCELLS": "s.spice"}


@pytest.mark.parametrize("workers", [1, 3])
def test_corner_runs_make_every_run_once(tmp_path, workers):
    corner = FakeCorner(tmp_path)
    outputs, offset_mv, column = corner_runs(corner, FIELDS, 10, workers, session_factory=FakeSession(-3.0))
    names = [name for name, _, _ in BLOCK_RUNS]
    assert sorted(corner.started) == sorted(names + ["column_read"])
    assert {name: f"name = {name}" in text for name, text in outputs.items()} == dict.fromkeys(names, True)
    # the column starts from the written one of cell_low, and after it
    assert corner.column_level == "0.9500"
    assert corner.started.index("column_read") > corner.started.index("cell_low")
    assert column == "column\n"
    # VREF - RBL: the sign of the bisection's RBL - VREF difference turns
    assert offset_mv == pytest.approx(3.0, abs=80 / 2**10)


def test_corner_runs_without_the_column(tmp_path):
    corner = FakeCorner(tmp_path)
    _, _, column = corner_runs(corner, FIELDS, 4, 2, with_column=False, session_factory=FakeSession(1.0))
    assert column is None and "column_read" not in corner.started


@pytest.mark.parametrize("fail", ["cell_low", "bitline", "column_read"])
def test_a_failed_run_fails_the_corner(tmp_path, fail):
    with pytest.raises(SimulationError, match=fail):
        corner_runs(FakeCorner(tmp_path, fail), FIELDS, 4, 3, session_factory=FakeSession(1.0))


def test_corner_runs_need_a_worker(tmp_path):
    with pytest.raises(ValueError):
        corner_runs(FakeCorner(tmp_path), FIELDS, 4, 0, session_factory=FakeSession(1.0))
