"""Input offset of the sense amplifier by bisection on the dc input difference.

The difference is RBL - VREF. SDATA is high below the offset and low above it,
so a decider returns True for a one. A decider that is high above the offset
instead is rejected, because the sense amplifier's polarity is fixed and a
reversed flip means crossed inputs.

The output latch holds SDATA from one strobe to the next, so every step of a
bisection starts it at the same level. The systematic offset is bisected once
from each level, and the one farther from zero is kept with its sign.
"""

import argparse
import math
import os
import pathlib
import queue
import re
import subprocess
import sys
import threading
import time

from measure.figures import FigureError, read_figure


class SimulationError(RuntimeError):
    pass


class SearchError(ValueError):
    pass


def bisect_offset(decide, low_mv=-40.0, high_mv=40.0, steps=12):
    if not low_mv < high_mv:
        raise SearchError(f"empty range {low_mv} to {high_mv} mV")
    if steps < 1:
        raise SearchError("at least one bisection step is needed")

    one_at_low = decide(low_mv)
    one_at_high = decide(high_mv)
    if one_at_low == one_at_high:
        level = "one" if one_at_low else "zero"
        raise SearchError(f"a {level} at both {low_mv} and {high_mv} mV: the offset is outside the range")
    if one_at_high:
        raise SearchError("a one above the offset and a zero below it: the polarity is reversed")

    for _ in range(steps):
        middle = (low_mv + high_mv) / 2
        if decide(middle):
            low_mv = middle
        else:
            high_mv = middle
    return (low_mv + high_mv) / 2


def larger_magnitude(offsets_mv):
    """The offset farthest from zero, with its sign; a tie keeps the first."""
    if len(offsets_mv) < 2:
        raise SearchError(f"two offsets or more are needed, not {len(offsets_mv)}")
    for value in offsets_mv:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SearchError(f"offset {value!r} is not a number")
    return max(offsets_mv, key=abs)


def read_level(output, name):
    """The value of the one line 'name = number' in the simulator output; anything else is a SimulationError."""
    try:
        return read_figure(output, name)
    except FigureError as error:
        raise SimulationError(f"the simulator output {error}") from None


def classify(output):
    sdata = read_level(output, "sdata_level")
    supply = read_level(output, "supply_level")
    if supply <= 0:
        raise SimulationError(f"supply level {supply} V is not positive")
    if sdata > 0.8 * supply:
        return True
    if sdata < 0.2 * supply:
        return False
    raise SimulationError(f"undecided: SDATA at {sdata:.3f} V with the supply at {supply:.3f} V")


def run_ngspice(deck, workdir, timeout=600):
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck.name} timed out after {timeout} s") from error
    output = result.stdout + result.stderr
    (workdir / (deck.stem + ".log")).write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck.name}")
    return output


def write_spiceinit(workdir, pdk_root):
    osdi = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    for name in models:
        if not (osdi / name).is_file():
            raise SimulationError(f"missing {osdi / name}")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {osdi / name}" for name in models]
    (workdir / ".spiceinit").write_text("\n".join(lines) + "\n")


STEP_END = "offset_step_end"
ERROR_LINE = re.compile(r"^\s*(?:Error\b.*|.*\bfailed!.*)$", re.MULTILINE)


class NgspiceSession:
    """One interactive ngspice process (pipe mode) with the circuit loaded once.

    step() sends control lines and returns what ngspice printed up to an end marker. Everything it
    printed, a failed or timed-out step's part too, is appended to NAME.log in the working folder.
    """

    def __init__(self, deck, workdir, timeout=120):
        self.workdir = pathlib.Path(workdir)
        self.log = self.workdir / (pathlib.Path(deck).stem + ".log")
        self.timeout = timeout
        self.log.write_text("")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=self.workdir, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def step(self, commands):
        try:
            self.process.stdin.write(commands.rstrip("\n") + f"\necho {STEP_END}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as error:
            raise SimulationError(f"ngspice has stopped: {error}") from error
        output = []
        deadline = time.monotonic() + self.timeout
        try:
            while True:
                try:
                    line = self.lines.get(timeout=max(0.0, deadline - time.monotonic()))
                except queue.Empty:
                    self.process.kill()
                    self.process.wait()
                    raise SimulationError(f"an ngspice step timed out after {self.timeout} s") from None
                if line is None:
                    self.close()
                    raise SimulationError(f"ngspice ended in a step with {self.process.returncode}")
                if line.strip() == STEP_END:
                    return "".join(output)
                output.append(line)
        finally:
            with self.log.open("a") as log:
                log.write("".join(output))

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=10)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()


def split_control(template):
    """The deck's circuit (ended by .end) and the control lines of one step."""
    found = re.search(r"^\.control\s*\n(.*?)^\.endc\s*$", template, re.MULTILINE | re.DOTALL)
    if not found:
        raise SimulationError("the deck has no .control block")
    circuit = template[:found.start()] + ".end\n"
    return circuit, found.group(1)


SDATA_STARTS = {"low": "0", "high": "{vdd}"}


class SessionDecider:
    """Each bisection step in one ngspice process: the circuit is loaded once, and every step sets the
    input difference on the deck's source vdv and runs the deck's control lines again, so the
    sample's mismatch and the parsed circuit are shared by all steps. SDATA starts every step at the
    level named by start."""

    def __init__(self, template, fields, workdir, session_factory=NgspiceSession, name="offset_session",
                 start="low"):
        self.workdir = pathlib.Path(workdir)
        if start not in SDATA_STARTS:
            raise SearchError(f"SDATA cannot start {start!r}, only {' or '.join(SDATA_STARTS)}")
        circuit, self.control = split_control(template)
        for key, value in {**fields, "DV": "0", "SDATA_START": SDATA_STARTS[start]}.items():
            circuit = circuit.replace(f"@{key}@", str(value))
        left = re.findall(r"@[A-Z_]+@", circuit + self.control)
        if left:
            raise SimulationError(f"template fields left unfilled: {', '.join(sorted(set(left)))}")
        if not re.search(r"^vdv\s", circuit, re.MULTILINE | re.IGNORECASE):
            raise SimulationError("the deck has no source vdv for the input difference")
        deck = self.workdir / f"{name}.sp"
        deck.write_text(circuit)
        self.session = session_factory(deck, self.workdir)
        self.steps = 0

    def commands(self, difference_mv):
        return f"alter vdv dc = {difference_mv / 1000:.9g}\n{self.control}destroy all\n"

    def __call__(self, difference_mv):
        self.steps += 1
        output = self.session.step(self.commands(difference_mv))
        failed = ERROR_LINE.search(output)
        if failed:
            raise SimulationError(f"step {self.steps} at {difference_mv:g} mV: {failed.group(0).strip()}")
        return classify(output)

    def close(self):
        self.session.close()


def required(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set")
    return value


def bisect_from(start, template, fields, workdir, session_factory, low_mv, high_mv, steps, name):
    decider = SessionDecider(template, fields, workdir, session_factory, name, start)
    try:
        return bisect_offset(decider, low_mv, high_mv, steps), decider.steps
    finally:
        decider.close()


def main(argv=None, session_factory=NgspiceSession):
    parser = argparse.ArgumentParser(prog="python3 -m measure.offset",
                                     description="bisect the sense amplifier's input offset")
    parser.add_argument("--template", default="benches/sa_offset.sp")
    parser.add_argument("--low-mv", type=float, default=-40.0)
    parser.add_argument("--high-mv", type=float, default=40.0)
    parser.add_argument("--steps", type=int, default=12)
    parser.add_argument("--both-starts", action="store_true",
                        help="bisect once with SDATA starting low and once starting high, and print the larger offset")
    arguments = parser.parse_args(argv)
    search = (arguments.low_mv, arguments.high_mv, arguments.steps)

    try:
        workdir = pathlib.Path(required("SIGNOFF_DIR"))
        fields = {
            "HEADER": required("SIGNOFF_HEADER"),
            "NETLIST": required("SIGNOFF_NETLIST"),
            "STDCELLS": pathlib.Path(required("PDK_ROOT")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
            / "spice" / "sg13g2_stdcell.spice",
        }
        template = pathlib.Path(arguments.template).read_text()
        if session_factory is NgspiceSession:
            write_spiceinit(workdir, required("PDK_ROOT"))
        if arguments.both_starts:
            offsets = {}
            simulations = 0
            for start in SDATA_STARTS:
                offsets[start], count = bisect_from(start, template, fields, workdir, session_factory, *search,
                                                    name=f"offset_{start}_start")
                simulations += count
            systematic = larger_magnitude([offsets["low"], offsets["high"]])
        else:
            offset, simulations = bisect_from("low", template, fields, workdir, session_factory, *search,
                                              name="offset_session")
    except (SimulationError, SearchError, OSError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    if arguments.both_starts:
        print(f"offset_low_start_mv = {offsets['low']:.4f}")
        print(f"offset_high_start_mv = {offsets['high']:.4f}")
        print(f"systematic_offset_mv = {systematic:.4f}")
    else:
        print(f"offset_mv = {offset:.4f}")
    print(f"offset_simulations = {simulations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
