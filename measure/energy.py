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


def parse_supply(text):
    parts = text.split(":")
    if len(parts) != 3 or not all(parts):
        raise argparse.ArgumentTypeError(f"supply {text!r} is not NAME:VOLTAGE:CURRENT")
    return parts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table")
    parser.add_argument("--start-ns", type=float, required=True)
    parser.add_argument("--stop-ns", type=float, required=True)
    parser.add_argument("--supply", type=parse_supply, action="append", required=True,
                        help="NAME:VOLTAGE_COLUMN:CURRENT_COLUMN, repeated for each supply")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.table)
        energies = {name: supply_energy(table, voltage, current, args.start_ns * 1e-9, args.stop_ns * 1e-9)
                    for name, voltage, current in args.supply}
    except WaveformError as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    for name, energy in energies.items():
        print(f"energy_{name}_pj = {energy * 1e12:.4f}")
    print(f"energy_pj = {sum(energies.values()) * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
