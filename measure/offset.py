"""Input offset of the sense amplifier by bisection on the dc input difference.

The difference is RBL - VREF. SDATA is high below the offset and low above it,
so a decider returns True for a one. A decider that is high above the offset
instead is rejected, because the sense amplifier's polarity is fixed and a
reversed flip means crossed inputs.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys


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


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_level(output, name):
    found = re.findall(rf"^\s*{name}\s*=\s*({NUMBER})\s*$", output, re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"expected one line '{name} = number' in the simulator output, found {len(found)}")
    return float(found[0])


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


def run_ngspice(deck, workdir, timeout=120):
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


class DeckDecider:
    def __init__(self, template, fields, workdir, runner=run_ngspice):
        self.template = template
        self.fields = fields
        self.workdir = pathlib.Path(workdir)
        self.runner = runner
        self.steps = 0

    def deck_text(self, difference_mv):
        text = self.template
        for key, value in {**self.fields, "DV": f"{difference_mv / 1000:.9g}"}.items():
            text = text.replace(f"@{key}@", str(value))
        left = re.findall(r"@[A-Z_]+@", text)
        if left:
            raise SimulationError(f"template fields left unfilled: {', '.join(sorted(set(left)))}")
        return text

    def __call__(self, difference_mv):
        self.steps += 1
        deck = self.workdir / f"offset_step_{self.steps:02d}.sp"
        deck.write_text(self.deck_text(difference_mv))
        return classify(self.runner(deck, self.workdir))


def required(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set")
    return value


def main(argv=None, runner=run_ngspice):
    parser = argparse.ArgumentParser(prog="python3 -m measure.offset",
                                     description="bisect the sense amplifier's input offset")
    parser.add_argument("--template", default="benches/sa_offset.sp")
    parser.add_argument("--low-mv", type=float, default=-40.0)
    parser.add_argument("--high-mv", type=float, default=40.0)
    parser.add_argument("--steps", type=int, default=12)
    arguments = parser.parse_args(argv)

    try:
        workdir = pathlib.Path(required("SIGNOFF_DIR"))
        fields = {
            "HEADER": required("SIGNOFF_HEADER"),
            "NETLIST": required("SIGNOFF_NETLIST"),
            "STDCELLS": pathlib.Path(required("PDK_ROOT")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
            / "spice" / "sg13g2_stdcell.spice",
        }
        template = pathlib.Path(arguments.template).read_text()
        if runner is run_ngspice:
            write_spiceinit(workdir, required("PDK_ROOT"))
        decider = DeckDecider(template, fields, workdir, runner)
        offset = bisect_offset(decider, arguments.low_mv, arguments.high_mv, arguments.steps)
    except (SimulationError, SearchError, OSError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    print(f"offset_mv = {offset:.4f}")
    print(f"offset_simulations = {decider.steps}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
