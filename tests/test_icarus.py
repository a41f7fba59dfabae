"""The Icarus runner fails whatever a bench leaves unfinished, and the sequencer's benches catch a wrong refresh cadence and an unknown output."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

STUB_SEQUENCER = "module daylong_sequencer; endmodule\n"

# decays each node from its written level with a 20 us time constant
STAND_IN_MODEL = """\
`timescale 1ns / 1ps
module daylong_model (
    input  logic [15:0] wwlen,
    input  logic [15:0] rwlen,
    input  logic [15:0] wdata,
    input  logic        rd,
    output logic [15:0] sdata
);
    real     level   [256];
    realtime written [256];
    logic [15:0] last = '0;
    initial for (int i = 0; i < 256; i++) begin level[i] = 0.0; written[i] = 0.0; end
    always @(wwlen) begin
        for (int w = 0; w < 16; w++)
            if (last[w] && !wwlen[w])
                for (int b = 0; b < 16; b++) begin
                    level[w * 16 + b] = wdata[b] ? 1.0 : 0.0;
                    written[w * 16 + b] = $realtime;
                end
        last = wwlen;
    end
    always @(posedge rd) begin
        int word;
        #1 word = -1;
        for (int w = 0; w < 16; w++) if (rwlen[w]) word = w;
        #6 if (word >= 0)
            for (int b = 0; b < 16; b++)
                sdata[b] = level[word * 16 + b] * $exp(-($realtime - written[word * 16 + b]) / 20000.0) > 0.5;
    end
endmodule
"""

GOOD_RESET = """\
module seq_reset;
    initial begin
        #10;
        $display("unknown_outputs = 0");
        $display("x_bits = 0");
        $display("z_bits = 3");
        $finish;
    end
endmodule
"""


def project(tmp_path, reset_bench=GOOD_RESET, sequencer=STUB_SEQUENCER, model=None, bench=None):
    (tmp_path / "benches").mkdir()
    (tmp_path / "rtl").mkdir()
    (tmp_path / "benches/seq_reset.sv").write_text(reset_bench)
    (tmp_path / "rtl/daylong_sequencer.sv").write_text(sequencer)
    if model is not None:
        (tmp_path / "rtl/daylong_model.sv").write_text(model)
    if bench is not None:
        shutil.copy(ROOT / "benches" / f"{bench}.sv", tmp_path / "benches")
    return tmp_path


def run(root, bench="seq_reset", limit=None, signoff_dir=True):
    environment = {"PATH": os.environ["PATH"], "PYTHONPATH": str(ROOT)}
    if signoff_dir:
        environment["SIGNOFF_DIR"] = str(root / "run")
    if limit is not None:
        environment["ICARUS_TIME_LIMIT"] = str(limit)
    result = subprocess.run([sys.executable, "-m", "measure.icarus", bench], cwd=root, env=environment,
                            capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout


def figures(out):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE)}


def test_a_finished_bench_passes_its_figures_through(tmp_path):
    status, out = run(project(tmp_path))
    assert status == 0
    assert figures(out) == {"unknown_outputs": 0, "x_bits": 0, "z_bits": 3}


@pytest.mark.parametrize("change", [
    ('$display("x_bits = 0");', ""),
    ('$display("x_bits = 0");', '$display("x_bits = many");'),
    ('$display("x_bits = 0");', '$display("x_bits = 0 bits");'),
    ('$display("x_bits = 0");', '$display("x_bits = 0"); $display("x_bits = 1");'),
    ("$finish;", ""),
    ("$finish;", "$stop;"),
    ("#10;", '#10 $fatal(1, "broken");'),
    ("#10;", '#10 $error("broken");'),
    ("#10;", "#10 foo;"),
], ids=["missing", "garbled", "unit", "twice", "no_finish", "stop", "fatal", "error", "compile"])
def test_an_unfinished_or_broken_bench_fails(tmp_path, change):
    bench = GOOD_RESET.replace(*change)
    assert bench != GOOD_RESET
    status, _ = run(project(tmp_path, reset_bench=bench))
    assert status != 0


def test_a_hung_simulation_times_out(tmp_path):
    bench = GOOD_RESET.replace("#10;", "forever #1;")
    status, _ = run(project(tmp_path, reset_bench=bench), limit=2)
    assert status != 0


def test_a_missing_source_fails(tmp_path):
    status, _ = run(project(tmp_path, bench="seq_bench"), bench="seq_bench")
    assert status != 0


def test_an_unknown_bench_or_run_folder_fails(tmp_path):
    root = project(tmp_path)
    assert run(root, bench="nobench")[0] != 0
    assert run(root, signoff_dir=False)[0] != 0


# the sequencer's benches on the sequencer itself and on mutants of it

SEQUENCER = (ROOT / "rtl/daylong_sequencer.sv").read_text()
DUE = "(interval_count == 5'(REFRESH_PERIOD - 1))"


def sequencer_with(old, new):
    assert old in SEQUENCER
    return SEQUENCER.replace(old, new)


def sequencer_bench(tmp_path, sequencer=SEQUENCER):
    root = project(tmp_path, sequencer=sequencer, model=STAND_IN_MODEL, bench="seq_bench")
    status, out = run(root, bench="seq_bench")
    assert status == 0, out
    return figures(out)


def test_the_sequencer_refreshes_every_word_every_384_cycles(tmp_path):
    result = sequencer_bench(tmp_path)
    assert result["failures"] == 0
    assert result["max_refresh_interval_us"] == pytest.approx(7.68, abs=0.001)
    assert result["reads_checked"] > 5000


@pytest.mark.parametrize("period, interval_us", [(25, 8.00), (23, 7.36)])
def test_a_refresh_period_one_cycle_off_fails_either_way(tmp_path, period, interval_us):
    result = sequencer_bench(tmp_path, sequencer_with(DUE, f"(interval_count == 5'({period - 1}))"))
    assert result["failures"] > 0
    assert result["max_refresh_interval_us"] == pytest.approx(interval_us, abs=0.001)


def test_a_skipped_word_sets_the_longest_interval(tmp_path):
    result = sequencer_bench(tmp_path, sequencer_with(
        "refresh_address <= refresh_address + 4'd1;", "refresh_address <= refresh_address + 4'd2;"))
    assert result["failures"] > 0
    assert result["max_refresh_interval_us"] > 100


def test_a_wrong_read_is_counted(tmp_path):
    result = sequencer_bench(tmp_path, sequencer_with("dout <= sdata;", "dout <= ~sdata;"))
    assert result["failures"] >= result["reads_checked"] > 5000


def test_a_request_taken_during_a_refresh_is_counted(tmp_path):
    result = sequencer_bench(tmp_path, sequencer_with(
        "assign ready = awake && !refresh_due && ", "assign ready = awake && "))
    assert result["failures"] > 0


def reset_test(tmp_path, sequencer=SEQUENCER):
    root = project(tmp_path, sequencer=sequencer)
    shutil.copy(ROOT / "benches/seq_reset.sv", root / "benches")
    status, out = run(root)
    assert status == 0, out
    return figures(out)


def test_the_reset_leaves_no_output_unknown(tmp_path):
    result = reset_test(tmp_path)
    assert result == {**result, "unknown_outputs": 0, "x_bits": 0, "z_bits": 0}
    assert result["unknown_at_powerup"] > 0


def test_an_unreset_register_is_counted_bit_by_bit(tmp_path):
    result = reset_test(tmp_path, sequencer_with("dout  <= '0;", ""))
    assert result["unknown_outputs"] == 16
    assert result["x_bits"] > 0
