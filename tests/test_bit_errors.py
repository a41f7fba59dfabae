from pathlib import Path

import pytest

from measure import bit_errors
from measure.waveform import WaveformError, read_table

CASES = Path(__file__).parent / "cases"


def run(name, capsys):
    status = bit_errors.main([str(CASES / name)])
    return status, capsys.readouterr().out


def test_clean_reads_count_every_bit(capsys):
    status, out = run("bits_clean.txt", capsys)
    assert status == 0
    assert "bit_errors = 0" in out
    assert "bits_read = 48" in out


def test_errors_are_counted_bit_by_bit(capsys):
    # one flipped bit in the first word, two cleared bits in the third
    status, out = run("bits_three_errors.txt", capsys)
    assert status == 0
    assert "bit_errors = 3" in out
    assert "bits_read = 48" in out


def test_bits_are_sampled_in_the_middle_of_the_check_pulse(capsys):
    # seen differs from expect everywhere but 15 to 24 ns of each cycle, around the 19.5 ns middle
    status, out = run("bits_settling.txt", capsys)
    assert status == 0
    assert "bit_errors = 0" in out
    assert "bits_read = 32" in out


def test_a_wrong_word_at_the_sampling_instant_is_counted(capsys):
    # the twin, wrong from 15 to 24 ns only
    status, out = run("bits_settling_wrong.txt", capsys)
    assert status == 0
    assert "bit_errors = 3" in out
    assert "bits_read = 32" in out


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
