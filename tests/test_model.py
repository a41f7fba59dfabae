import math

import pytest

from measure.model import (BLOCK_RUNS, access_error_pct, block_parameters, compose_deck, corner_runs, droop_slope_v,
                           find_weak_one, main, model_latch_input_mv, model_parameter_lines, read_figure, read_law,
                           transistor_access, weak_access, weak_start_v)
from fake_ngspice import FakeSession
from measure.offset import SearchError, SimulationError


@pytest.mark.parametrize("threshold, alpha", [(0.45, 1.3), (0.52, 1.6), (0.3, 2.0)])
def test_read_law_of_a_known_law(threshold, alpha):
    current = lambda sn: 70.0 * (sn - threshold) ** alpha
    points = [(0.6, current(0.6)), (1.0, current(1.0)), (0.8, current(0.8))]
    fitted = read_law(points)
    assert fitted == pytest.approx((threshold, alpha), abs=1e-6)


def test_read_law_needs_a_rising_current():
    with pytest.raises(ValueError):
        read_law([(0.6, 10.0), (0.8, 40.0), (1.0, 20.0)])
    with pytest.raises(ValueError):
        read_law([(0.6, 0.0), (0.8, 20.0), (1.0, 40.0)])


def test_read_law_needs_a_threshold_below_the_points():
    # an exponential has no alpha-power fit, however low the threshold
    with pytest.raises(ValueError):
        read_law([(0.6, 5.0), (0.8, 10.0), (1.0, 20.0)])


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
    """Answers each run with the hand-written block figures, and a weak read with a latch input that
    rises 3 mV per mV of storage level from 0.6 V; records the order of the runs."""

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
        if name.startswith("weak_read_"):
            level = float(replacements[0][1])
            return WEAK_READ.format(level=1.2).replace("latch_input_mv = 60", f"latch_input_mv = {3000 * (level - 0.6)}")
        text = BLOCKS[name].replace("one_written_v = 1.15", "one_written_v = 0.95") if name == "cell" else BLOCKS[name]
        return f"{text}name = {name}\n"


FIELDS = {"HEADER": "h.spice", "NETLIST": "n.spice", "STDCELLS": "s.spice"}


@pytest.mark.parametrize("workers", [1, 3])
def test_corner_runs_make_every_run_once(tmp_path, workers):
    corner = FakeCorner(tmp_path)
    outputs, parameters, offset_mv, column, weak = corner_runs(corner, FIELDS, 10, workers, 1.2,
                                                               session_factory=FakeSession(-3.0))
    names = [name for name, _, _ in BLOCK_RUNS]
    weak_runs = [name for name in corner.started if name.startswith("weak_read_")]
    assert sorted(corner.started) == sorted(names + ["column_read"] + weak_runs)
    assert {name: f"name = {name}" in text for name, text in outputs.items()} == dict.fromkeys(names, True)
    # the column starts from the written one of the first cell run, and after it
    assert corner.column_level == "0.9500"
    assert corner.started.index("column_read") > corner.started.index("cell")
    assert column == "column\n"
    assert parameters["read_alpha"] == pytest.approx(1.5, abs=1e-6)
    # the weak one is searched on the transistors after every block run
    level, output, count = weak
    assert 30 <= 3000 * (level - 0.6) <= 100 and count == len(weak_runs) >= 1
    assert min(corner.started.index(name) for name in weak_runs) > max(corner.started.index(name) for name in names)
    # VREF - RBL: the sign of the bisection's RBL - VREF difference turns
    assert offset_mv == pytest.approx(3.0, abs=80 / 2**10)


def test_corner_runs_without_the_column(tmp_path):
    corner = FakeCorner(tmp_path)
    _, _, _, column, weak = corner_runs(corner, FIELDS, 4, 2, 1.2, with_column=False,
                                        session_factory=FakeSession(1.0))
    assert column is None and weak is None
    assert not [name for name in corner.started if name.startswith(("column_read", "weak_read"))]


@pytest.mark.parametrize("fail", ["cell", "cell_read", "bitline", "column_read", "weak_read_1"])
def test_a_failed_run_fails_the_corner(tmp_path, fail):
    with pytest.raises(SimulationError, match=fail):
        corner_runs(FakeCorner(tmp_path, fail), FIELDS, 4, 3, 1.2, session_factory=FakeSession(1.0))


def test_corner_runs_need_a_worker(tmp_path):
    with pytest.raises(ValueError):
        corner_runs(FakeCorner(tmp_path), FIELDS, 4, 0, 1.2, session_factory=FakeSession(1.0))


# hand-written outputs of the block runs, the answers worked out below
CELL = """c_sn_ff = 5.0
droop_mv_per_us = 2.0
write_device_leak_pa = 4.0
one_written_v = 1.15
zero_rise_mv_per_us = 0.05
read_ua = {read}
"""
BLOCKS = {
    "cell": CELL.format(read=40.0),
    "cell_read": f"read_low_ua = {40.0 * (0.05 / 0.2) ** 1.5}\nread_mid_ua = 40.0\nread_high_ua = {40.0 * (0.35 / 0.2) ** 1.5}\n",
    "leakage": "high_level_v = 1.1\ndroop_high_level_mv_per_us = 2.0\nlow_level_v = 0.9\ndroop_low_level_mv_per_us = 0.5\n",
    "timer": "rwl_ns = 2.5\nsae_ns = 3.7\n",
    "latch_small": "decision_nominal_ns = 0.9\n",
    "latch_large": "decision_nominal_ns = 0.6\n",
    "bitline": "bitline_devices_ff = 53.6\n",
}


def test_block_parameters_of_known_blocks():
    parameters = block_parameters(BLOCKS, 1.2)
    # the write device's 4 pA on 5 fF lift a one by 0.8 mV/us while WBL is high
    assert parameters["one_droop_wbl_low_mv_per_us"] == pytest.approx(2.0)
    assert parameters["one_droop_wbl_high_mv_per_us"] == pytest.approx(1.2)
    assert parameters["one_droop_slope_v"] == pytest.approx(0.2 / math.log(4.0))
    assert parameters["read_current_ua"] == pytest.approx(40.0) and parameters["read_current_sn_v"] == 0.7
    assert parameters["read_threshold_v"] == pytest.approx(0.5, abs=1e-6)
    assert parameters["read_alpha"] == pytest.approx(1.5, abs=1e-6)
    assert parameters["rd_to_rwl_ns"] == pytest.approx(2.5)
    assert parameters["rwl_to_sae_ns"] == pytest.approx(1.2)
    assert parameters["decision_small_ns"] == 0.9 and parameters["decision_large_ns"] == 0.6
    assert parameters["bitline_devices_ff"] == 53.6 and parameters["supply_v"] == 1.2


@pytest.mark.parametrize("run, figure", [("cell_read", "read_high_ua"), ("timer", "sae_ns"), ("leakage", "low_level_v"),
                                         ("cell", "write_device_leak_pa")])
def test_block_parameters_need_every_figure(run, figure):
    outputs = dict(BLOCKS)
    outputs[run] = "\n".join(line for line in outputs[run].splitlines() if not line.startswith(figure))
    with pytest.raises(SimulationError, match=figure):
        block_parameters(outputs, 1.2)


MODEL = {"supply_v": 1.2, "reference_below_supply_v": 0.3, "one_written_v": 1.15, "read_current_ua": 40.0,
         "read_current_sn_v": 0.8, "read_threshold_v": 0.5, "read_alpha": 1.5, "bitline_devices_ff": 53.6,
         "bitline_wire_ff": 6.4, "rwl_to_sae_ns": 1.2}


def test_model_latch_input_of_known_currents():
    # 40 uA for 1.2 ns on 60 fF is 0.8 V, less VREF's 0.3 V
    assert model_latch_input_mv(MODEL, 0.8) == pytest.approx(500.0)
    # a quarter of the overdrive gives an eighth of the current
    assert model_latch_input_mv(MODEL, 0.575) == pytest.approx(100.0 - 300.0)
    # no current below the threshold, and no fall beyond the supply
    assert model_latch_input_mv(MODEL, 0.4) == pytest.approx(-300.0)
    assert model_latch_input_mv(MODEL, 1.15) == pytest.approx(900.0)


def test_weak_start_gives_the_aimed_input():
    start = weak_start_v(MODEL)
    assert model_latch_input_mv(MODEL, start) == pytest.approx(65.0, abs=1e-6)
    assert 0.5 < start < 0.8
    with pytest.raises(SearchError):
        weak_start_v(MODEL, aim_mv=950.0)


def linear_transistors(slope_mv_per_v, zero_at_v):
    runs = []

    def read(sn_v):
        runs.append(sn_v)
        return slope_mv_per_v * (sn_v - zero_at_v), f"read {sn_v}"
    return read, runs


def test_weak_one_found_by_secant_from_a_wrong_slope():
    read, runs = linear_transistors(3000.0, 0.62)
    level, output, count = find_weak_one(read, 0.7, 1000.0)
    assert 30.0 <= 3000.0 * (level - 0.62) <= 100.0
    assert count == len(runs) == 3 and output == f"read {level}"
    # from below as well
    read, runs = linear_transistors(3000.0, 0.62)
    level, _, count = find_weak_one(read, 0.55, 500.0)
    assert 30.0 <= 3000.0 * (level - 0.62) <= 100.0 and count <= 3


def test_weak_one_in_range_at_the_start_takes_one_run():
    read, runs = linear_transistors(3000.0, 0.62)
    assert find_weak_one(read, 0.64, 1000.0)[2] == 1


def test_weak_one_search_gives_up():
    read, _ = linear_transistors(-3000.0, 0.62)
    with pytest.raises(SearchError):
        find_weak_one(read, 0.7, 1000.0)
    read, _ = linear_transistors(3000.0, 0.62)
    with pytest.raises(SearchError):
        find_weak_one(read, 0.9, 10.0, runs=2)
    with pytest.raises(SearchError):
        find_weak_one(read, 0.7, -1000.0)


WEAK_READ = "supply_v = 1.2\nweak_window_ns = 17.2\nweak_level_v = {level}\nlatch_input_mv = 60\n"


def test_weak_access():
    assert weak_access(WEAK_READ.format(level=1.2) + "access_weak_ns = 2.1\n") == (2.1, False)
    assert weak_access(WEAK_READ.format(level=0.0)) == (17.2, True)
    with pytest.raises(SimulationError):
        weak_access(WEAK_READ.format(level=1.2))


def fake_ngspice(deck, workdir):
    """Block figures by run name; the latch's decision from the input difference in its deck."""
    name, text = deck.stem, deck.read_text()
    if name.startswith("latch_"):
        dv = float(text.split(".param dv=")[1].split()[0])
        return f"decision_nominal_ns = {0.6 + 0.2 * math.log(0.3 / dv):.6f}\n"
    if name == "column_read":
        return COLUMN_READ.format(one=1.2, zero=0.0) + "access_one_ns = 2.0\naccess_zero_ns = 1.5\n"
    if name.startswith("weak_read_"):
        level = float(text.split("xcell0.sn)=")[1].split()[0])
        return WEAK_READ.format(level=1.2).replace("latch_input_mv = 60", f"latch_input_mv = {3000 * (level - 0.6)}") \
            + "access_weak_ns = 2.4\n"
    return BLOCKS[name]


def fake_icarus(workdir, bench, parameters, levels=None, timeout=300):
    assert bench == "model_read" and 0.6 < levels["weak_one_v"] < 0.65
    return ("model_access_one_ns = 1.8\nmodel_access_zero_ns = 1.9\nmodel_access_weak_ns = 2.1\n"
            "model_latch_input_weak_mv = 70.0\nmodel_bitline_clipped_one = 1\nmodel_bitline_clipped_zero = 0\n"
            "model_bitline_clipped_weak = 0\n")


def test_main_with_fakes(tmp_path, monkeypatch, capsys):
    osdi = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    for name in ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]:
        (osdi / name).write_text("")
    run = tmp_path / "run"
    run.mkdir()
    for name, value in {"SIGNOFF_DIR": run, "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice",
                        "PDK_ROOT": tmp_path / "pdk", "SIGNOFF_VDD": "1.2"}.items():
        monkeypatch.setenv(name, str(value))

    assert main([], runner=fake_ngspice, session_factory=FakeSession(-2.0), icarus_runner=fake_icarus) == 0
    output = capsys.readouterr().out
    assert read_figure(output, "decision_large_ns") == pytest.approx(0.6)
    assert read_figure(output, "decision_small_ns") == pytest.approx(0.6 + 0.2 * math.log(15))
    assert read_figure(output, "offset_mv") == pytest.approx(2.0, abs=0.4)
    assert read_figure(output, "transistor_access_ns") == pytest.approx(2.4)
    assert read_figure(output, "model_access_ns") == pytest.approx(2.1)
    # the zero's 0.4 ns against the transistors' 1.5 ns is the worst
    assert read_figure(output, "access_error_pct") == pytest.approx(100 * 0.4 / 1.5, abs=1e-3)
    weak_input = read_figure(output, "transistor_latch_input_weak_mv")
    assert 30 <= weak_input <= 100
    assert read_figure(output, "latch_input_error_mv") == pytest.approx(abs(70.0 - weak_input), abs=1e-3)
    assert read_figure(output, "model_bitline_clipped_one") == 1
    assert read_figure(output, "model_bitline_clipped_weak") == 0


def test_main_fails_on_a_missing_figure(tmp_path, monkeypatch, capsys):
    def no_weak_input(workdir, bench, parameters, levels=None, timeout=300):
        return fake_icarus(workdir, bench, parameters, levels).replace("model_latch_input_weak_mv", "other")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, value in {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "1.2"}.items():
        monkeypatch.setenv(name, value)
    osdi = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    for name in ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]:
        (osdi / name).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    assert main([], runner=fake_ngspice, session_factory=FakeSession(-2.0), icarus_runner=no_weak_input) == 1
    assert "model_latch_input_weak_mv" in capsys.readouterr().err
