from pathlib import Path

import pytest

from measure import energy
from measure.waveform import WaveformError, read_table

CASES = Path(__file__).parent / "cases"
TABLE = CASES / "energy_square.txt"


def test_square_pulse_energy():
    table = read_table(TABLE)
    # 1 mA for 10 ns with 1 ns ramps at 1.2 V
    assert energy.supply_energy(table, "vdd_pin", "vvdd", 0, 30e-9) == pytest.approx(12e-12, rel=1e-6)


def test_window_cuts_the_steady_supply():
    table = read_table(TABLE)
    assert energy.supply_energy(table, "vddh_pin", "vvddh", 5e-9, 25e-9) == pytest.approx(10e-12, rel=1e-6)
    assert energy.supply_energy(table, "vddh_pin", "vvddh", 0, 30e-9) == pytest.approx(15e-12, rel=1e-6)


def test_supplies_add_up(capsys):
    status = energy.main([str(TABLE), "--start-ns", "5", "--stop-ns", "25",
                          "--supply", "vdd:vdd_pin:vvdd", "--supply", "vddh:vddh_pin:vvddh"])
    out = capsys.readouterr().out
    assert status == 0
    assert "energy_vdd_pj = 12.0000" in out
    assert "energy_vddh_pj = 10.0000" in out
    assert "energy_pj = 22.0000" in out


def test_a_sink_counts_negative():
    # the sign follows ngspice's convention, so a swapped current reads as energy returned
    table = read_table(TABLE)
    table.columns["i(vvdd)"] = [-value for value in table.columns["i(vvdd)"]]
    assert energy.supply_energy(table, "vdd_pin", "vvdd", 0, 30e-9) == pytest.approx(-12e-12, rel=1e-6)


def test_window_outside_the_table_fails():
    table = read_table(TABLE)
    with pytest.raises(WaveformError):
        energy.supply_energy(table, "vdd_pin", "vvdd", 20e-9, 40e-9)
    with pytest.raises(WaveformError):
        energy.supply_energy(table, "vdd_pin", "vvdd", 25e-9, 5e-9)


def test_missing_column_or_file_fails(tmp_path):
    assert energy.main([str(TABLE), "--start-ns", "0", "--stop-ns", "10", "--supply", "x:vdd_pin:vnone"]) == 1
    assert energy.main([str(tmp_path / "absent.txt"), "--start-ns", "0", "--stop-ns", "10",
                        "--supply", "vdd:vdd_pin:vvdd"]) == 1
