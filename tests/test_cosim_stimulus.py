"""The co-simulation stimulus catches a read that is lost or wrong, wherever it falls."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests/cases/cosim_array_model.sv", ROOT / "rtl/daylong_sequencer.sv", ROOT / "rtl/daylong_cosim.sv"]


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    target = tmp_path_factory.mktemp("cosim") / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "cosim_array_model", "-o", str(target)]
                   + [str(source) for source in SOURCES], check=True)
    return target


def run(image, *plusargs):
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, check=True)
    found = re.search(r"checks=(\d+) errors=(\d+) reads=(\d+)", result.stdout)
    assert found, result.stdout
    return tuple(int(value) for value in found.groups())


def test_clean_run_has_no_errors_and_checks_every_read(image):
    checks, errors, reads = run(image)
    assert errors == 0
    # 32 reads of the pattern, the refresh write-backs and any aimed reads;
    # the last refresh may fall after done
    assert 32 < checks <= reads <= checks + 1


def test_every_lost_read_is_caught(image):
    _, _, reads = run(image)
    for read in range(1, reads):
        _, errors, _ = run(image, f"+stale={read}")
        assert errors >= 1, f"a lost read number {read} went unseen"


def test_a_wrong_bit_is_counted_once(image):
    _, errors, _ = run(image, "+flip=20")
    assert errors == 1
