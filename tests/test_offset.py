import pathlib
import re

import pytest

from fake_ngspice import FakeSession
from measure import offset

CASES = pathlib.Path(__file__).parent / "cases"
RESOLUTION_MV = 80 / 2**12


def threshold_decider(threshold_mv):
    return lambda difference_mv: difference_mv < threshold_mv


@pytest.mark.parametrize("threshold_mv", [3.7, -12.3, 0.0, 39.5, -39.5])
def test_known_offset_is_found(threshold_mv):
    found = offset.bisect_offset(threshold_decider(threshold_mv), -40, 40, 12)
    assert abs(found - threshold_mv) <= RESOLUTION_MV


def test_offset_sign_and_scale():
    # a swapped sign or a factor of 2 would land far outside the resolution
    assert offset.bisect_offset(threshold_decider(6.0)) == pytest.approx(6.0, abs=0.05)
    assert offset.bisect_offset(threshold_decider(-6.0)) == pytest.approx(-6.0, abs=0.05)


def test_step_count():
    calls = []

    def decide(difference_mv):
        calls.append(difference_mv)
        return difference_mv < 1.0

    offset.bisect_offset(decide, -40, 40, 12)
    assert len(calls) == 14
    assert calls[:2] == [-40, 40]


def test_reversed_polarity_is_rejected():
    with pytest.raises(offset.SearchError, match="reversed"):
        offset.bisect_offset(lambda difference_mv: difference_mv > 2.0)


@pytest.mark.parametrize("level", [True, False])
def test_offset_outside_range_fails(level):
    with pytest.raises(offset.SearchError, match="outside"):
        offset.bisect_offset(lambda difference_mv: level)


def test_empty_range_fails():
    with pytest.raises(offset.SearchError):
        offset.bisect_offset(threshold_decider(0), 10, -10)


def test_levels_are_read_from_the_log():
    assert offset.classify((CASES / "offset_one.log").read_text()) is True
    assert offset.classify((CASES / "offset_zero.log").read_text()) is False


@pytest.mark.parametrize("case", ["offset_undecided.log", "offset_garbled.log"])
def test_bad_output_fails(case):
    with pytest.raises(offset.SimulationError):
        offset.classify((CASES / case).read_text())


@pytest.mark.parametrize("text", ["", "supply_level = 1.2\n", "sdata_level = 1.2\nsdata_level = 0\nsupply_level = 1.2\n"])
def test_missing_or_repeated_lines_fail(text):
    with pytest.raises(offset.SimulationError):
        offset.classify(text)


@pytest.fixture
def signoff_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    return tmp_path


def test_command_prints_offset(signoff_environment, capsys):
    session = FakeSession(-2.5)
    assert offset.main([], session_factory=session) == 0
    printed = capsys.readouterr().out
    value = float(printed.split("offset_mv =")[1].split()[0])
    assert abs(value + 2.5) <= RESOLUTION_MV
    deck = session.deck.read_text()
    assert str(signoff_environment / "cells.spice") in deck
    assert "@" not in deck and ".control" not in deck
    # the first two steps are the range's ends, in volts on vdv
    assert session.commands[0].startswith("alter vdv dc = -0.04\n")
    assert session.commands[1].startswith("alter vdv dc = 0.04\n")
    assert "echo sdata_level" in session.commands[0]
    assert session.closed


def test_command_fails_on_garbled_output(signoff_environment, capsys):
    session = FakeSession(0, answer=(CASES / "offset_garbled.log").read_text())
    assert offset.main([], session_factory=session) != 0
    assert "offset_mv" not in capsys.readouterr().out
    assert session.closed


def test_command_fails_on_an_error_line(signoff_environment, capsys):
    answer = (CASES / "offset_one.log").read_text() + "Error: no such vector level\n"
    assert offset.main([], session_factory=FakeSession(0, answer=answer)) != 0
    assert "no such vector" in capsys.readouterr().err


def test_command_fails_when_the_simulator_fails(signoff_environment):
    class Crashing(FakeSession):
        def step(self, commands):
            raise offset.SimulationError("ngspice ended in a step with 1")

    assert offset.main([], session_factory=Crashing(0)) != 0


def test_command_fails_without_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert offset.main([], session_factory=FakeSession(0)) != 0


def test_unfilled_template_field_fails(tmp_path):
    template = "title\nvdv a b @DV@\nx @HEADER@ @OTHER@\n.control\nrun\n.endc\n.end\n"
    with pytest.raises(offset.SimulationError, match="OTHER"):
        offset.SessionDecider(template, {"HEADER": "h"}, tmp_path, FakeSession(0))


def test_deck_without_the_difference_source_fails(tmp_path):
    template = "title\nvrbl a b @DV@\n.control\nrun\n.endc\n.end\n"
    with pytest.raises(offset.SimulationError, match="vdv"):
        offset.SessionDecider(template, {}, tmp_path, FakeSession(0))


def test_deck_without_control_lines_fails(tmp_path):
    with pytest.raises(offset.SimulationError, match="control"):
        offset.SessionDecider("title\nvdv a 0 @DV@\n.end\n", {}, tmp_path, FakeSession(0))


DIVIDER = """divider: out is half of vdv
vdv in 0 @DV@
r1 in out 1k
r2 out 0 1k
.control
op
echo half = $&v(out)
.endc
.end
"""


def test_ngspice_session_keeps_one_process(tmp_path):
    decider = offset.SessionDecider(DIVIDER, {}, tmp_path, offset.NgspiceSession)
    try:
        # unequal values in both orders: each step answers its own input
        for difference_mv in (300.0, -120.0, 300.0):
            output = decider.session.step(decider.commands(difference_mv))
            assert offset.read_level(output, "half") == pytest.approx(difference_mv / 2000, abs=1e-9)
        process = decider.session.process
        assert process.poll() is None
    finally:
        decider.close()
    assert process.poll() is not None
    assert "half =" in (tmp_path / "offset_session.log").read_text()


def test_ngspice_session_reports_a_failed_command(tmp_path):
    decider = offset.SessionDecider(DIVIDER.replace("$&v(out)", "$&nosuch"), {}, tmp_path, offset.NgspiceSession)
    try:
        with pytest.raises(offset.SimulationError):
            decider(10.0)
    finally:
        decider.close()
    # the failed step's own output stays in the session's log
    assert "nosuch" in (tmp_path / "offset_session.log").read_text()


def test_ngspice_session_that_ends_fails(tmp_path):
    decider = offset.SessionDecider(DIVIDER.replace("op\n", "quit\n"), {}, tmp_path, offset.NgspiceSession)
    try:
        with pytest.raises(offset.SimulationError, match="ended"):
            decider(10.0)
    finally:
        decider.close()


def test_ngspice_session_times_out(tmp_path):
    slow = DIVIDER.replace("r2 out 0 1k", "r2 out 0 1k\nc1 out 0 1n").replace("op\n", "tran 1p 10m\n")
    decider = offset.SessionDecider(slow, {}, tmp_path,
                                    lambda deck, workdir: offset.NgspiceSession(deck, workdir, timeout=0.5))
    try:
        with pytest.raises(offset.SimulationError, match="timed out"):
            decider(10.0)
    finally:
        decider.close()


@pytest.mark.parametrize("offsets_mv, expected_mv", [
    ([-1.2, 0.8], -1.2),
    ([0.8, -1.2], -1.2),
    ([1.2, -0.8], 1.2),
    ([-0.8, 1.2], 1.2),
    ([-3.5, -2.9], -3.5),
    ([-2.9, -3.5], -3.5),
    ([0.4, 2.0], 2.0),
    ([1.0, -1.0], 1.0),
])
def test_larger_magnitude_keeps_its_sign(offsets_mv, expected_mv):
    assert offset.larger_magnitude(offsets_mv) == expected_mv


@pytest.mark.parametrize("offsets_mv", [
    [None, 0.8], [-1.2, None], ["-1.2", 0.8], [float("nan"), 0.8], [0.8, float("inf")], [True, 0.5], [-1.2], [],
])
def test_larger_magnitude_of_a_missing_or_garbled_offset_fails(offsets_mv):
    with pytest.raises(offset.SearchError):
        offset.larger_magnitude(offsets_mv)


START_LINE = re.compile(r"^\.ic v\(sdata\)=(\S+)$", re.MULTILINE)
TEMPLATE = pathlib.Path(__file__).parents[1] / "benches" / "sa_offset.sp"


def sdata_start(deck):
    found = START_LINE.findall(pathlib.Path(deck).read_text())
    assert len(found) == 1
    return found[0]


def by_start(low_start, high_start):
    """A fake session for each start of SDATA, chosen by the deck's .ic line."""
    sessions = {"0": low_start, "{vdd}": high_start}
    return lambda deck, workdir: sessions[sdata_start(deck)](deck, workdir)


@pytest.mark.parametrize("start, level", [("low", "0"), ("high", "{vdd}")])
def test_sdata_start_is_set_in_the_deck(tmp_path, start, level):
    session = FakeSession(0)
    offset.SessionDecider(TEMPLATE.read_text(), {"HEADER": "h", "NETLIST": "n", "STDCELLS": "s"}, tmp_path,
                          session, start=start)
    assert sdata_start(session.deck) == level


def test_unknown_sdata_start_fails(tmp_path):
    with pytest.raises(offset.SearchError, match="middle"):
        offset.SessionDecider(TEMPLATE.read_text(), {}, tmp_path, FakeSession(0), start="middle")


def test_single_bisection_starts_low(signoff_environment):
    session = FakeSession(1.0)
    assert offset.main([], session_factory=session) == 0
    assert sdata_start(session.deck) == "0"


def printed_figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


@pytest.mark.parametrize("low_mv, high_mv, systematic_mv", [
    (-1.2, 0.8, -1.2), (0.8, -1.2, -1.2), (2.5, -0.6, 2.5), (-0.6, 2.5, 2.5), (-3.5, -2.9, -3.5),
])
def test_both_starts_print_the_larger_offset(signoff_environment, capsys, low_mv, high_mv, systematic_mv):
    low, high = FakeSession(low_mv), FakeSession(high_mv)
    assert offset.main(["--steps", "11", "--both-starts"], session_factory=by_start(low, high)) == 0
    figures = printed_figures(capsys.readouterr().out)
    resolution_mv = 80 / 2**11
    assert abs(figures["offset_low_start_mv"] - low_mv) <= resolution_mv
    assert abs(figures["offset_high_start_mv"] - high_mv) <= resolution_mv
    assert abs(figures["systematic_offset_mv"] - systematic_mv) <= resolution_mv
    assert figures["offset_simulations"] == 26
    assert len(low.commands) == len(high.commands) == 13
    assert low.closed and high.closed
    assert {path.name for path in signoff_environment.glob("*.sp")} == {"offset_low_start.sp", "offset_high_start.sp"}


@pytest.mark.parametrize("garbled", ["low", "high"])
def test_both_starts_fail_on_garbled_output(signoff_environment, capsys, garbled):
    answer = (CASES / "offset_garbled.log").read_text()
    sessions = {start: FakeSession(-1.2, answer=answer if start == garbled else None) for start in ("low", "high")}
    assert offset.main(["--both-starts"], session_factory=by_start(sessions["low"], sessions["high"])) != 0
    assert "systematic_offset_mv" not in capsys.readouterr().out
    assert sessions[garbled].closed
