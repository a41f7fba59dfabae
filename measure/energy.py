"""Energy drawn from the macro's supplies over a time window.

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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table")
    parser.add_argument("--start-ns", type=float, required=True)
    parser.add_argument("--stop-ns", type=float, required=True)
    parser.add_argument("--supply", type=parse_supply, action="append", required=True,
                        help="NAME:VOLTAGE_COLUMN:CURRENT_COLUMN, repeated for each supply")
    parser.add_argument("--part", type=parse_part, action="append", default=[],
                        help="NAME:VOLTAGE_COLUMN:CURRENT_COLUMN[:GATE], a supply, or a supply while GATE is high (!GATE: low)")
    parser.add_argument("--charge", type=parse_charge, action="append", default=[],
                        help="NAME:CURRENT_COLUMN, charge drawn from a source that is not a supply")
    args = parser.parse_args(argv)
    start, stop = args.start_ns / 1e9, args.stop_ns / 1e9
    try:
        table = read_table(args.table)
        energies = {name: supply_energy(table, voltage, current, start, stop)
                    for name, voltage, current in args.supply}
        parts = {name: gated_energy(table, voltage, current, gate, start, stop)
                 for name, voltage, current, gate in args.part}
        charges = {name: drawn_charge(table, current, start, stop) for name, current in args.charge}
    except WaveformError as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    for name, energy in energies.items():
        print(f"energy_{name}_pj = {energy * 1e12:.4f}")
    for name, energy in parts.items():
        print(f"part_{name}_pj = {energy * 1e12:.4f}")
    for name, charge in charges.items():
        print(f"charge_{name}_fc = {charge * 1e15:.2f}")
    print(f"energy_pj = {sum(energies.values()) * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
