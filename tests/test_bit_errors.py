from pathlib import Path

import pytest

from measure import bit_errors
from measure.waveform import WaveformError, read_table

CASES = Path(__file__).parent / "cases"


def run(name, capsys):
    status = bit_errors.main([str(CASES / name)])
    return status, capsys.readouterr().out


# bits_three_errors.txt has one flipped bit in its first word and two cleared bits in its third.
# bits_settling.txt differs from its expected data everywhere but 15 to 24 ns of each cycle, around
# the 19.5 ns middle of the check pulse, and its twin bits_settling_wrong.txt only there
@pytest.mark.parametrize("case, errors, bits", [
    ("bits_clean.txt", 0, 48),
    ("bits_three_errors.txt", 3, 48),
    ("bits_settling.txt", 0, 32),
    ("bits_settling_wrong.txt", 3, 32),
])
def test_bits_are_counted_at_the_middle_of_the_check_pulse(capsys, case, errors, bits):
    status, out = run(case, capsys)
    assert status == 0
    assert f"bit_errors = {errors}" in out
    assert f"bits_read = {bits}" in out


def test_unfinished_run_still_counts_what_was_read():
    result = bit_errors.count(read_table(CASES / "bits_unfinished.txt"))
    assert result == {"bit_errors": 0, "bits_read": 16, "finished": False}


def test_a_level_between_rails_is_undecided(tmp_path):
    lines = (CASES / "bits_clean.txt").read_text().splitlines()
    header = lines[0].split()
    column = header.index("v(seen3)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "0.5"
    garbled = tmp_path / "half.txt"
    garbled.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(WaveformError, match="seen3"):
        bit_errors.count(read_table(garbled))


def test_missing_column_fails(tmp_path):
    lines = (CASES / "bits_clean.txt").read_text().splitlines()
    table = tmp_path / "short.txt"
    table.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    assert bit_errors.main([str(table)]) == 1


def test_missing_or_garbled_file_fails(tmp_path):
    assert bit_errors.main([str(tmp_path / "absent.txt")]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(check)\n0 1\n1e-9 nonsense\n")
    assert bit_errors.main([str(garbled)]) == 1
