"""Compile and run an Icarus Verilog bench, and fail whatever it leaves unfinished.

`python3 -m measure.icarus BENCH`, from the project's root with SIGNOFF_DIR set, runs one of the
sequencer's benches there and prints its log, whose figures signoff reads. measure.model runs the
model's benches through run_bench() as well.
"""

import os
import pathlib
import re
import subprocess
import sys

from measure.figures import FigureError, read_figure

# the sequencer's command benches: the sources beside the bench, and the figures each must print once
BENCHES = {
    "seq_reset": (["rtl/daylong_sequencer.sv"], ["unknown_outputs", "x_bits", "z_bits"]),
    "seq_bench": (["rtl/daylong_sequencer.sv", "rtl/daylong_model.sv"],
                  ["failures", "max_refresh_interval_us", "reads_checked"]),
}

FAILED_LINE = re.compile(r"^(?:ERROR|FATAL).*$|^.*: \$stop called.*$", re.MULTILINE)


class IcarusError(RuntimeError):
    pass


def run_bench(workdir, bench, sources, figures=(), include_dirs=(), timeout=900):
    """Compile the sources (top module BENCH), run it in workdir and return its log.

    A failed compile, a non-zero exit, a time-out, an ERROR, FATAL or $stop line, a run without
    $finish, or a figure not printed exactly once as a number fails. The compiler's output is kept
    in BENCH_compile.log and the run's in BENCH.log in workdir.
    """
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / f"{bench}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", bench, "-o", str(image)]
    for folder in include_dirs:
        command += ["-I", str(folder)]
    command += [str(path) for path in sources]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (workdir / f"{bench}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise IcarusError(f"{bench} did not compile: {compiled.stderr.strip()[-300:]}")
    try:
        result = subprocess.run(["vvp", "-n", str(image)], cwd=workdir, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise IcarusError(f"{bench} timed out after {timeout} s") from None
    output = result.stdout + result.stderr
    (workdir / f"{bench}.log").write_text(output)
    if result.returncode != 0:
        raise IcarusError(f"vvp exited with {result.returncode} on {bench}")
    failed = FAILED_LINE.search(output)
    if failed:
        raise IcarusError(f"{bench} reported an error: {failed.group(0).strip()}")
    if "$finish called" not in output:
        raise IcarusError(f"{bench} ended without $finish")
    for name in figures:
        try:
            read_figure(output, name)
        except FigureError as error:
            raise IcarusError(f"{bench} {error}") from None
    return output


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m measure.icarus {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = arguments[0]
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("icarus: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    sources, figures = BENCHES[bench]
    try:
        limit = float(os.environ.get("ICARUS_TIME_LIMIT", "900"))
        output = run_bench(run_dir, bench, [f"benches/{bench}.sv"] + sources, figures, timeout=limit)
    except (IcarusError, OSError, ValueError) as error:
        log = pathlib.Path(run_dir) / f"{bench}.log"
        if log.is_file():
            print(log.read_text(), end="", file=sys.stderr)
        print(f"icarus: {error}", file=sys.stderr)
        return 1
    print(output, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
