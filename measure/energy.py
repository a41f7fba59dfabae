"""Energy drawn from the macro's supplies over one or more time windows.

Each supply is a pair of columns: the voltage at the macro's pin and the current of
the ngspice source that feeds it.  ngspice counts a source's current from its plus
node through the source, so a supply that delivers power shows a negative current,
and the energy drawn is the integral of -v * i.
"""

import argparse
import sys

from measure.waveform import WaveformError, read_table


def integrate(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:g} to {stop:g} s is not inside the table ({time[0]:g} to {time[-1]:g} s)")
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]

        def at(when):
            return values[index - 1] + (values[index] - values[index - 1]) * (when - time[index - 1]) / span

        total += (at(left) + at(right)) / 2 * (right - left)
    return total


def supply_energy(table, voltage, current, start, stop):
    volts = table.column(voltage)
    amps = table.column(current)
    power = [-v * i for v, i in zip(volts, amps)]
    return integrate(table.time, power, start, stop)


def drawn_charge(table, current, start, stop):
    return -integrate(table.time, table.column(current), start, stop)


def high_intervals(time, values, threshold, start, stop):
    """Spans of [start, stop] where values lie above threshold, edges interpolated."""
    spans, opened = [], None
    for index in range(len(time)):
        when, high = time[index], values[index] > threshold
        if index == 0:
            opened = time[0] if high else None
            continue
        was_high = values[index - 1] > threshold
        if high != was_high:
            share = (threshold - values[index - 1]) / (values[index] - values[index - 1])
            crossing = time[index - 1] + share * (when - time[index - 1])
            if high:
                opened = crossing
            else:
                spans.append((opened, crossing))
                opened = None
    if opened is not None:
        spans.append((opened, time[-1]))
    clipped = [(max(left, start), min(right, stop)) for left, right in spans]
    return [(left, right) for left, right in clipped if right > left]


def gated_energy(table, voltage, current, gate, start, stop):
    """Energy of one supply while a logic signal is high, or low for a gate written !NAME."""
    if gate is None:
        return supply_energy(table, voltage, current, start, stop)
    inverted = gate.startswith("!")
    signal = table.column(gate.lstrip("!"))
    threshold = table.value_at(voltage, start) / 2
    spans = high_intervals(table.time, signal, threshold, start, stop)
    high = sum(supply_energy(table, voltage, current, left, right) for left, right in spans)
    if inverted:
        return supply_energy(table, voltage, current, start, stop) - high
    return high


def parse_supply(text):
    parts = text.split(":")
    if len(parts) != 3 or not all(parts):
        raise argparse.ArgumentTypeError(f"supply {text!r} is not NAME:VOLTAGE:CURRENT")
    return parts


def parse_part(text):
    parts = text.split(":")
    if len(parts) not in (3, 4) or not all(parts) or not parts[-1].lstrip("!"):
        raise argparse.ArgumentTypeError(f"part {text!r} is not NAME:VOLTAGE:CURRENT[:GATE]")
    return parts if len(parts) == 4 else parts + [None]


def parse_charge(text):
    parts = text.split(":")
    if len(parts) != 2 or not all(parts):
        raise argparse.ArgumentTypeError(f"charge {text!r} is not NAME:CURRENT")
    return parts


def parse_window(text):
    parts = text.split(":")
    if len(parts) != 3 or not parts[0].isidentifier():
        raise argparse.ArgumentTypeError(f"window {text!r} is not NAME:START_NS:STOP_NS")
    try:
        start, stop = float(parts[1]), float(parts[2])
    except ValueError:
        raise argparse.ArgumentTypeError(f"window {text!r} has a time that is not a number") from None
    if not start < stop:
        raise argparse.ArgumentTypeError(f"window {text!r} does not start before it stops")
    return parts[0], start, stop


def overlapping(windows):
    """The first pair of windows that share some time, or None; windows may touch."""
    ordered = sorted(windows, key=lambda window: window[1])
    for earlier, later in zip(ordered, ordered[1:]):
        if later[1] < earlier[2]:
            return earlier, later
    return None


def window_figures(table, args, prefix, start, stop):
    """The figure lines of one window; every name carries the window's prefix after its kind."""
    tag = f"{prefix}_" if prefix else ""
    energies = {name: supply_energy(table, voltage, current, start, stop) for name, voltage, current in args.supply}
    lines = [(f"energy_{tag}{name}_pj", f"{energy * 1e12:.4f}") for name, energy in energies.items()]
    lines += [(f"part_{tag}{name}_pj", f"{gated_energy(table, voltage, current, gate, start, stop) * 1e12:.4f}")
              for name, voltage, current, gate in args.part]
    lines += [(f"charge_{tag}{name}_fc", f"{drawn_charge(table, current, start, stop) * 1e15:.2f}")
              for name, current in args.charge]
    lines.append((f"energy_{prefix}_pj" if prefix else "energy_pj", f"{sum(energies.values()) * 1e12:.4f}"))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table")
    parser.add_argument("--start-ns", type=float, required=True)
    parser.add_argument("--stop-ns", type=float, required=True)
    parser.add_argument("--window", type=parse_window, action="append", default=[],
                        help="NAME:START_NS:STOP_NS, a further window whose figures carry NAME after their kind")
    parser.add_argument("--supply", type=parse_supply, action="append", required=True,
                        help="NAME:VOLTAGE_COLUMN:CURRENT_COLUMN, repeated for each supply")
    parser.add_argument("--part", type=parse_part, action="append", default=[],
                        help="NAME:VOLTAGE_COLUMN:CURRENT_COLUMN[:GATE], a supply, or a supply while GATE is high (!GATE: low)")
    parser.add_argument("--charge", type=parse_charge, action="append", default=[],
                        help="NAME:CURRENT_COLUMN, charge drawn from a source that is not a supply")
    args = parser.parse_args(argv)
    if not args.start_ns < args.stop_ns:
        parser.error(f"the window {args.start_ns:g} to {args.stop_ns:g} ns does not start before it stops")
    windows = [("", args.start_ns, args.stop_ns)] + args.window
    if clash := overlapping(windows):
        first, second = (name or "unnamed" for name, _, _ in clash)
        parser.error(f"windows {first} and {second} overlap")

    try:
        table = read_table(args.table)
        lines = [line for prefix, start, stop in windows
                 for line in window_figures(table, args, prefix, start / 1e9, stop / 1e9)]
    except WaveformError as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1

    names = [name for name, _ in lines]
    if repeated := sorted({name for name in names if names.count(name) > 1}):
        print(f"energy: figures {', '.join(repeated)} would be printed twice; rename a window or a supply",
              file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
