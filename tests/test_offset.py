import pathlib

import pytest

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


def fake_runner(threshold_mv):
    def run(deck, workdir):
        text = deck.read_text()
        difference_v = float(text.split(".param dv=")[1].split()[0])
        name = "offset_one.log" if difference_v * 1000 < threshold_mv else "offset_zero.log"
        return (CASES / name).read_text()
    return run


@pytest.fixture
def signoff_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    return tmp_path


def test_command_prints_offset(signoff_environment, capsys):
    assert offset.main([], runner=fake_runner(-2.5)) == 0
    printed = capsys.readouterr().out
    value = float(printed.split("offset_mv =")[1].split()[0])
    assert abs(value + 2.5) <= RESOLUTION_MV
    deck = (signoff_environment / "offset_step_01.sp").read_text()
    assert str(signoff_environment / "cells.spice") in deck
    assert "@" not in deck.split(".control")[0]


def test_command_fails_on_garbled_output(signoff_environment, capsys):
    def garbled(deck, workdir):
        return (CASES / "offset_garbled.log").read_text()

    assert offset.main([], runner=garbled) != 0
    assert "offset_mv" not in capsys.readouterr().out


def test_command_fails_when_the_simulator_fails(signoff_environment):
    def crash(deck, workdir):
        raise offset.SimulationError("ngspice exited with 1")

    assert offset.main([], runner=crash) != 0


def test_command_fails_without_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert offset.main([], runner=fake_runner(0)) != 0


def test_unfilled_template_field_fails(tmp_path):
    decider = offset.DeckDecider("x @HEADER@ @OTHER@ @DV@", {"HEADER": "h"}, tmp_path, fake_runner(0))
    with pytest.raises(offset.SimulationError, match="OTHER"):
        decider(1.0)
