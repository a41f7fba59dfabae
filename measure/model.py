"""Parameters of the macro model from block runs at one corner, and its access time against the transistors'.

Every run is made here, in SIGNOFF_DIR, from the project's block decks with the corner's header and
cells included in front of them. The model (rtl/daylong_model.sv) then reads a one and a zero in
Icarus, and the column's transistor read (benches/model_column_read.sp) reads the same, from storage
nodes at the written levels, at the same corner.
"""

import argparse
import math
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from measure import icarus
from measure.offset import (NgspiceSession, SearchError, SessionDecider, SimulationError, bisect_offset,
                            read_level as read_figure, required, run_ngspice, write_spiceinit)

ROOT = pathlib.Path(__file__).resolve().parent.parent

READ_ALPHA = 1.3
SN_LOW_V = 0.8
SN_HIGH_V = 1.0
SMALL_INPUT_MV = 20.0
LARGE_INPUT_MV = 300.0

# VREF as every bench drives it
REFERENCE_BELOW_SUPPLY_V = 0.3

# the floorplan's bitline wire: 16 cells at about 4 um pitch, 64 um of Metal2 at about 0.1 fF/um
BITLINE_WIRE_FF = 6.4


def compose_deck(text, includes, replacements=()):
    """The deck with the corner's includes after its title line, and relative includes made absolute."""
    for old, new in replacements:
        count = text.count(old)
        if count != 1:
            raise SimulationError(f"'{old}' occurs {count} times in the deck, expected once")
        text = text.replace(old, new)
    title, _, body = text.partition("\n")
    body = re.sub(r"^\.include\s+(?!/)(\S+)", lambda match: f".include {ROOT / match.group(1)}", body,
                  flags=re.MULTILINE)
    head = "".join(f".include {path}\n" for path in includes)
    return f"{title}\n{head}{body}"


def threshold_from_currents(current_low, current_high, sn_low=SN_LOW_V, sn_high=SN_HIGH_V, alpha=READ_ALPHA):
    """Threshold of I = k (V_SN - V_T)^alpha through two measured points."""
    if not 0 < current_low < current_high:
        raise ValueError(f"read currents {current_low} and {current_high} do not rise with the storage node")
    ratio = (current_high / current_low) ** (1 / alpha)
    return (sn_high - ratio * sn_low) / (1 - ratio)


def droop_slope_v(high_v, high_rate, low_v, low_rate):
    """Storage-node drop over which the droop rate of a held one falls e-fold."""
    if not (high_v > low_v and high_rate > low_rate > 0):
        raise ValueError(f"droop rates {high_rate} at {high_v} V and {low_rate} at {low_v} V do not fall with the level")
    return (high_v - low_v) / math.log(high_rate / low_rate)


def access_error_pct(model_ns, transistor_ns, lost=()):
    """Largest relative error of the model over the data values, in percent of the transistors' figure.

    For a value in lost the transistors never gave the data within the read, so their figure is a lower
    bound on their access, and the error for it, (t - m) / t, is a lower bound too while t > m.
    """
    if not transistor_ns or not set(transistor_ns) <= set(model_ns):
        raise ValueError("the transistors' data values must be among the model's")
    errors = []
    for value, measured in transistor_ns.items():
        if measured <= 0:
            raise ValueError(f"transistor access for {value} is {measured} ns")
        if value in lost and model_ns[value] >= measured:
            raise ValueError(f"the transistors lost the {value}, but the model's access does not fall short of "
                             f"the {measured} ns window, so no error can be bounded")
        errors.append(100 * abs(model_ns[value] - measured) / measured)
    return max(errors)


def transistor_access(output):
    """Access times of the column read by data value, and the values whose read was lost.

    The one is read after a zero and the zero after the one, so each right read flips SDATA. A lost
    read leaves SDATA on the wrong side of half the supply at the end of its window, and its figure is
    then the window, from RWL to the next read. After a lost one, a right zero has no edge to time and
    is left out.
    """
    supply = read_figure(output, "supply_v")
    access, lost = {}, set()
    for value, wrong_side in (("one", lambda level: level < supply / 2), ("zero", lambda level: level > supply / 2)):
        try:
            access[value] = read_figure(output, f"access_{value}_ns")
        except SimulationError:
            level = read_figure(output, f"{value}_level_v")
            if wrong_side(level):
                access[value] = read_figure(output, f"{value}_window_ns")
                lost.add(value)
            elif value == "zero" and "one" in lost:
                continue
            else:
                raise SimulationError(f"no access time for the {value}, yet SDATA ends its read at {level:.3f} V")
    return access, lost


def model_parameter_lines(parameters):
    return ",\n".join(f"        .{name} ({value:.6g})" for name, value in parameters.items()) + "\n"


class Corner:
    def __init__(self, workdir, header, netlist, stdcells, runner=run_ngspice):
        self.workdir = pathlib.Path(workdir)
        self.includes = [header, netlist, stdcells]
        self.runner = runner

    def run(self, name, deck, replacements=()):
        text = compose_deck((ROOT / deck).read_text(), self.includes, replacements)
        path = self.workdir / f"{name}.sp"
        path.write_text(text)
        return self.runner(path, self.workdir)


# the block runs that give the model's parameters: name, deck and the deck's replacements
BLOCK_RUNS = [
    ("cell_low", "benches/gc_cell_leakage.sp", ()),
    ("cell_high", "benches/gc_cell_leakage.sp", [(f"vwbl4 wbl4_src 0 {SN_LOW_V}", f"vwbl4 wbl4_src 0 {SN_HIGH_V}")]),
    ("leakage", "benches/model_leakage.sp", ()),
    ("timer", "benches/read_timer.sp", ()),
    ("latch_small", "benches/sa_decision.sp", ()),
    ("latch_large", "benches/sa_decision.sp", [(".param dv=0.02", f".param dv={LARGE_INPUT_MV / 1000:g}")]),
    ("bitline", "benches/model_bitline.sp", ()),
]


def block_parameters(outputs, vdd):
    """The model's parameters from the outputs of the block runs, by run name."""
    cell = outputs["cell_low"]
    read_low = read_figure(cell, "read_ua")
    read_high = read_figure(outputs["cell_high"], "read_ua")
    storage_ff = read_figure(cell, "c_sn_ff")
    droop_low = read_figure(cell, "droop_mv_per_us")
    write_device_pa = read_figure(cell, "write_device_leak_pa")

    leakage = outputs["leakage"]
    slope = droop_slope_v(read_figure(leakage, "high_level_v"), read_figure(leakage, "droop_high_level_mv_per_us"),
                          read_figure(leakage, "low_level_v"), read_figure(leakage, "droop_low_level_mv_per_us"))

    rd_to_rwl = read_figure(outputs["timer"], "rwl_ns")
    rd_to_sae = read_figure(outputs["timer"], "sae_ns")

    return {
        "supply_v": vdd,
        "reference_below_supply_v": REFERENCE_BELOW_SUPPLY_V,
        "one_written_v": read_figure(cell, "one_written_v"),
        "one_droop_wbl_low_mv_per_us": droop_low,
        "one_droop_wbl_high_mv_per_us": droop_low - write_device_pa / storage_ff,
        "one_droop_slope_v": slope,
        "zero_rise_wbl_high_mv_per_us": read_figure(cell, "zero_rise_mv_per_us"),
        "read_current_ua": read_low,
        "read_current_sn_v": SN_LOW_V,
        "read_threshold_v": threshold_from_currents(read_low, read_high),
        "read_alpha": READ_ALPHA,
        "bitline_devices_ff": read_figure(outputs["bitline"], "bitline_devices_ff"),
        "bitline_wire_ff": BITLINE_WIRE_FF,
        "decision_small_ns": read_figure(outputs["latch_small"], "decision_nominal_ns"),
        "small_input_mv": SMALL_INPUT_MV,
        "decision_large_ns": read_figure(outputs["latch_large"], "decision_nominal_ns"),
        "large_input_mv": LARGE_INPUT_MV,
        "rd_to_rwl_ns": rd_to_rwl,
        "rwl_to_sae_ns": rd_to_sae - rd_to_rwl,
    }


def nominal_offset_mv(corner, fields, steps, session_factory=NgspiceSession):
    template = (ROOT / "benches" / "sa_offset.sp").read_text()
    decider = SessionDecider(template, fields, corner.workdir, session_factory)
    try:
        # the bisection finds the RBL - VREF difference at which SDATA flips; the model takes
        # VREF - RBL, so the sign turns
        return -bisect_offset(decider, -40.0, 40.0, steps)
    finally:
        decider.close()


def column_read(corner, one_written_v):
    return corner.run("column_read", "benches/model_column_read.sp",
                      [("@SN_ONE@", f"{one_written_v:.4f}"), ("@SN_ZERO@", "0")])


def corner_runs(corner, fields, offset_steps, workers, with_column=True, session_factory=NgspiceSession):
    """Every simulation of one corner, independent ones side by side in up to `workers` processes.

    The column's transistor read needs the written level of a one from cell_low (the first block
    run) and is the longest run, so the pool is first filled with block runs only, and the column
    takes the first worker that comes free after cell_low has finished. Returns the block outputs by
    name, the offset and the column's output (None without the column).
    """
    if workers < 1:
        raise ValueError(f"at least one worker is needed, not {workers}")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        first = BLOCK_RUNS[:workers]
        runs = {name: pool.submit(corner.run, name, deck, replacements) for name, deck, replacements in first}
        one_written_v = read_figure(runs["cell_low"].result(), "one_written_v")
        column = pool.submit(column_read, corner, one_written_v) if with_column else None
        for name, deck, replacements in BLOCK_RUNS[len(first):]:
            runs[name] = pool.submit(corner.run, name, deck, replacements)
        offset = pool.submit(nominal_offset_mv, corner, fields, offset_steps, session_factory)
        outputs = {name: run.result() for name, run in runs.items()}
        return outputs, offset.result(), column.result() if column else None


def run_icarus(workdir, bench, parameters, timeout=300):
    (workdir / "model_parameters.svh").write_text(model_parameter_lines(parameters))
    sources = [ROOT / "benches" / f"{bench}.sv", ROOT / "rtl" / "daylong_model.sv"]
    if bench == "model_records":
        sources.append(ROOT / "rtl" / "daylong_sequencer.sv")
    try:
        return icarus.run_bench(workdir, bench, sources, include_dirs=[workdir], timeout=timeout)
    except icarus.IcarusError as error:
        raise SimulationError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model",
                                     description="macro model against the transistors at one corner")
    parser.add_argument("--offset-steps", type=int, default=8)
    parser.add_argument("--workers", type=int, default=3,
                        help="simulations run side by side at this corner (each ngspice on one thread)")
    parser.add_argument("--records", action="store_true",
                        help="run the model's long records (100 us hold, 1 ms of refresh) instead of the access")
    arguments = parser.parse_args(argv)

    try:
        workdir = pathlib.Path(required("SIGNOFF_DIR"))
        header = required("SIGNOFF_HEADER")
        netlist = required("SIGNOFF_NETLIST")
        stdcells = (pathlib.Path(required("PDK_ROOT")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
                    / "sg13g2_stdcell.spice")
        vdd = float(required("SIGNOFF_VDD"))
        write_spiceinit(workdir, required("PDK_ROOT"))
        corner = Corner(workdir, header, netlist, stdcells)
        fields = {"HEADER": header, "NETLIST": netlist, "STDCELLS": stdcells}

        outputs, offset_mv, column = corner_runs(corner, fields, arguments.offset_steps, arguments.workers,
                                                 with_column=not arguments.records)
        parameters = block_parameters(outputs, vdd)
        parameters["offset_mv"] = offset_mv
        for name, value in parameters.items():
            print(f"{name} = {value:.6g}")

        if arguments.records:
            output = run_icarus(workdir, "model_records", parameters, timeout=1800)
            print(output.strip())
            return 0

        model = run_icarus(workdir, "model_read", parameters)
        model_ns = {value: read_figure(model, f"model_access_{value}_ns") for value in ("one", "zero")}

        transistor_ns, lost = transistor_access(column)
        error_pct = access_error_pct(model_ns, transistor_ns, lost)
    except (SimulationError, SearchError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for value in ("one", "zero"):
        print(f"model_access_{value}_ns = {model_ns[value]:.4f}")
        if value not in transistor_ns:
            print(f"model: the transistors' read of a {value} had no edge to time after the lost one",
                  file=sys.stderr)
        elif value in lost:
            print(f"model: the transistors lost the read of a {value}; their access is longer than its window",
                  file=sys.stderr)
            print(f"transistor_read_lost_{value} = 1")
            print(f"transistor_access_{value}_bound_ns = {transistor_ns[value]:.4f}")
        else:
            print(f"transistor_access_{value}_ns = {transistor_ns[value]:.4f}")
    print(f"model_access_ns = {max(model_ns.values()):.4f}")
    print(f"transistor_access_ns = {max(transistor_ns.values()):.4f}")
    print(f"access_error_pct = {error_pct:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
