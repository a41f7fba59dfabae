import pathlib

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
