"""Standby power of the analog macro: its idle power and its refreshes at two refresh settings.

The bench runs benches/refresh_energy.sp and benches/idle_power.sp itself at the corner, side by
side, and takes both figures from their tables with measure.energy. A refresh every N cycles of
the 50 MHz clock adds its energy divided by N x 20 ns.
"""

import argparse
import contextlib
import io
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

from measure import energy
from measure.model import compose_deck
from measure.offset import SimulationError, read_level, required, run_ngspice, write_spiceinit

ROOT = pathlib.Path(__file__).resolve().parent.parent

CLOCK_NS = 20.0
DEFAULT_GAP_CYCLES = 24

COLUMNS = 16

# the refresh of a one after a zero (65 to 105 ns) and of a zero after a one (105 to 145 ns);
# the column's parts stand for every column of the word, the timer and wordline parts for themselves
REFRESH_ARGS = [
    "--start-ns", "65", "--stop-ns", "105", "--window", "zero:105:145",
    "--supply", "vdd:vdd_pin:vvdd", "--supply", "vddh:vddh_pin:vvddh",
    "--part", "preamp_tails:vdd_pin:vvddp:pae", "--part", "output_resets:vdd_pin:vvddp:!pae",
    "--part", "latch:vdd_pin:vvddc:pre_n", "--part", "restore:vdd_pin:vvddc:!pre_n",
    "--part", "write:vdd_pin:vvddwr",
    "--part", "timer:vdd_pin:vvddt", "--part", "wordline:vdd_pin:vvddw", "--part", "wordline_high:vddh_pin:vvddh",
    *[argument for part in ("preamp_tails", "output_resets", "latch", "restore", "write")
      for argument in ("--times", f"{part}:{COLUMNS}")],
    "--most", "refresh",
]

# the last 2.5 us of a 10 us idle; drift_pct compares it with the 2.5 us before, because at tt the
# preamplifiers' current still falls slowly for microseconds after the last read
IDLE_ARGS = [
    "--start-ns", "7600", "--stop-ns", "10100", "--drift", "5100:7600",
    "--supply", "vdd:vdd_pin:vvdd", "--supply", "vddh:vddh_pin:vvddh",
    "--part", "columns:vdd_pin:vvddc", "--part", "preamps:vdd_pin:vvddp", "--part", "timer:vdd_pin:vvddt",
    "--part", "wordline:vdd_pin:vvddw", "--part", "wordline_high:vddh_pin:vvddh",
    "--power", "--most", "idle",
]

BENCHES = {
    "refresh_energy": ("benches/refresh_energy.sp", "refresh_energy.txt", REFRESH_ARGS, "refresh_read_errors"),
    "idle_power": ("benches/idle_power.sp", "idle_power.txt", IDLE_ARGS, "idle_read_errors"),
}


def table_figures(table, arguments):
    """The figure lines that measure.energy prints for a table; a failure there is a SimulationError."""
    printed, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(errors):
        try:
            status = energy.main([str(table)] + arguments)
        except SystemExit as error:
            status = error.code
    if status != 0:
        raise SimulationError(f"measure.energy failed on {table}: {errors.getvalue().strip()}")
    return printed.getvalue()


def standby_uw(idle_uw, refresh_pj, gap_cycles):
    if not gap_cycles > 0:
        raise ValueError(f"a refresh every {gap_cycles} cycles")
    return idle_uw + refresh_uw(refresh_pj, gap_cycles)


def refresh_uw(refresh_pj, gap_cycles):
    return 1e6 * refresh_pj * 1e-12 / (gap_cycles * CLOCK_NS * 1e-9)


def simulate(name, workdir, includes, runner):
    deck = BENCHES[name][0]
    path = workdir / f"{name}.sp"
    path.write_text(compose_deck((ROOT / deck).read_text(), includes))
    return runner(path, workdir)


def bench_figures(name, workdir, output):
    _, table, arguments, errors = BENCHES[name]
    return f"{errors} = {read_level(output, errors):g}\n" + table_figures(workdir / table, arguments)


def standby_figures(refresh, idle, slow_cycles):
    refresh_pj = read_level(refresh, "refresh_energy_pj")
    idle_uw = read_level(idle, "idle_power_uw")
    return {
        "standby_default_uw": standby_uw(idle_uw, refresh_pj, DEFAULT_GAP_CYCLES),
        "standby_slow_uw": standby_uw(idle_uw, refresh_pj, slow_cycles),
        "standby_default_refresh_uw": refresh_uw(refresh_pj, DEFAULT_GAP_CYCLES),
        "standby_slow_refresh_uw": refresh_uw(refresh_pj, slow_cycles),
        "standby_idle_uw": idle_uw,
        "slow_cycles": slow_cycles,
    }


def main(argv=None, runner=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.standby",
                                     description="standby power of the analog macro at one corner")
    parser.add_argument("--slow-cycles", type=int, default=None,
                        help="cycles of 20 ns between refreshes in the slow setting")
    parser.add_argument("--post", choices=sorted(BENCHES),
                        help="print the figures of one bench's table in $SIGNOFF_DIR, after signoff ran its deck")
    arguments = parser.parse_args(argv)
    if arguments.post is None and (arguments.slow_cycles is None or arguments.slow_cycles < 1):
        parser.error("--slow-cycles must be a positive number of cycles")
    runner = runner or (lambda deck, workdir: run_ngspice(deck, workdir, timeout=3600))

    try:
        workdir = pathlib.Path(required("SIGNOFF_DIR"))
        if arguments.post:
            _, table, energy_arguments, _ = BENCHES[arguments.post]
            print(table_figures(workdir / table, energy_arguments).strip())
            return 0

        stdcells = (pathlib.Path(required("PDK_ROOT")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
                    / "sg13g2_stdcell.spice")
        includes = [required("SIGNOFF_HEADER"), required("SIGNOFF_NETLIST"), stdcells]
        write_spiceinit(workdir, required("PDK_ROOT"))
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = {name: pool.submit(simulate, name, workdir, includes, runner) for name in BENCHES}
            simulated = {name: run.result() for name, run in runs.items()}

        # the tables are read one at a time, because table_figures swaps the process's sys.stdout
        outputs = {name: bench_figures(name, workdir, output) for name, output in simulated.items()}
        figures = standby_figures(outputs["refresh_energy"], outputs["idle_power"], arguments.slow_cycles)
    except (SimulationError, ValueError, OSError) as error:
        print(f"standby: {error}", file=sys.stderr)
        return 1

    for name in BENCHES:
        print(outputs[name].strip())
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
