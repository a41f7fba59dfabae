"""Counts read bit errors of a macro run from its monitor table.

The co-simulated stimulus raises `check` for half a clock cycle after each read has
loaded DOUT and in the write-back cycle of each refresh, with the word under check
(DOUT, or the refresh's WDATA) on `seen0` to `seen15` and the word it expects on
`expect0` to `expect15`.  Every bit is sampled at the middle of each check pulse.
"""

import argparse
import sys

from measure.waveform import WaveformError, read_table

BITS = 16


def rising_edges(time, values, threshold):
    edges = []
    for index in range(1, len(values)):
        if values[index - 1] < threshold <= values[index]:
            share = (threshold - values[index - 1]) / (values[index] - values[index - 1])
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return edges


def falling_edges(time, values, threshold):
    inverted = [-value for value in values]
    return rising_edges(time, inverted, -threshold)


def logic_level(value, high, name, when):
    if value <= 0.2 * high:
        return 0
    if value >= 0.8 * high:
        return 1
    raise WaveformError(f"{name} is {value:.3f} V at {when * 1e9:.3f} ns, neither 0 nor 1")


def count(table, high=1.0, bits=BITS):
    time = table.time
    threshold = high / 2
    check = table.column("check")
    rises = rising_edges(time, check, threshold)
    falls = falling_edges(time, check, threshold)
    errors = 0
    strobes = 0
    for rise in rises:
        fall = next((edge for edge in falls if edge > rise), time[-1])
        middle = (rise + fall) / 2
        for bit in range(bits):
            read = logic_level(table.value_at(f"seen{bit}", middle), high, f"seen{bit}", middle)
            expected = logic_level(table.value_at(f"expect{bit}", middle), high, f"expect{bit}", middle)
            errors += read != expected
        strobes += 1
    done = table.column("done")
    finished = done[-1] >= threshold
    return {"bit_errors": errors, "bits_read": strobes * bits, "finished": finished}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table", help="wrdata table with check, done, seen* and expect*")
    parser.add_argument("--high", type=float, default=1.0, help="monitor logic high in volts")
    args = parser.parse_args(argv)
    try:
        result = count(read_table(args.table), high=args.high)
    except WaveformError as error:
        print(f"bit_errors: {error}", file=sys.stderr)
        return 1
    print(f"bit_errors = {result['bit_errors']}")
    print(f"bits_read = {result['bits_read']}")
    if not result["finished"]:
        print("note: the sequence's done flag never rose", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
