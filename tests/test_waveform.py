from pathlib import Path

import pytest

from measure.waveform import WaveformError, read_table

CASES = Path(__file__).parent / "cases"


def test_clean_table_is_read():
    table = read_table(CASES / "wave_clean.txt")
    assert table.names == ["time", "v(a)", "i(vdd)"]
    assert table.time == [0.0, 1e-9, 4e-9, 5e-9]
    assert table.column("a") == [0.0, 0.2, 1.1, 1.0]
    assert table.column("vdd") == [-1e-3, -2e-3, -3e-3, -4e-3]


# the steps are 1, 3 and 1 ns, so the nearest, the earlier and the later sample each read apart
@pytest.mark.parametrize("when, expected", [
    (2e-9, 0.5),
    (3.5e-9, 0.95),
    (4.5e-9, 1.05),
    (0.25e-9, 0.05),
    (1e-9, 0.2),
    (0.0, 0.0),
    (5e-9, 1.0),
])
def test_value_between_points_is_interpolated(when, expected):
    assert read_table(CASES / "wave_clean.txt").value_at("a", when) == pytest.approx(expected, abs=1e-9)


def test_current_is_interpolated_with_its_sign():
    assert read_table(CASES / "wave_clean.txt").value_at("vdd", 2.5e-9) == pytest.approx(-2.5e-3, rel=1e-9)


@pytest.mark.parametrize("when", [-0.1e-9, 5.1e-9])
def test_time_outside_the_table_fails(when):
    with pytest.raises(WaveformError, match="outside"):
        read_table(CASES / "wave_clean.txt").value_at("a", when)


def test_unknown_column_fails():
    with pytest.raises(WaveformError, match="no column"):
        read_table(CASES / "wave_clean.txt").column("b")


# each differs from wave_clean.txt in its third row only
@pytest.mark.parametrize("case, message", [
    ("wave_extra_field.txt", "4 fields, not 3"),
    ("wave_missing_field.txt", "2 fields, not 3"),
    ("wave_nan.txt", "not finite"),
    ("wave_infinite.txt", "not finite"),
    ("wave_backwards.txt", "backwards"),
    ("wave_text.txt", "not numeric"),
])
def test_faulty_row_fails(case, message):
    with pytest.raises(WaveformError, match=message):
        read_table(CASES / case)


@pytest.mark.parametrize("case, message", [
    ("wave_empty.txt", "empty"),
    ("wave_no_time.txt", "time first"),
    ("wave_one_point.txt", "fewer than two"),
    ("absent.txt", "missing"),
])
def test_unreadable_table_fails(case, message):
    with pytest.raises(WaveformError, match=message):
        read_table(CASES / case)
