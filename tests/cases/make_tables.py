"""Writes the small monitor tables that the measurement tests read."""

from pathlib import Path

HERE = Path(__file__).parent


def write(name, header, rows):
    lines = [" ".join(value if isinstance(value, str) else f"{value:.6e}" for value in row) for row in rows]
    text = " ".join(header) + "\n" + "\n".join(lines) + "\n"
    (HERE / name).write_text(text)


def bit_table(name, reads, done=True):
    """reads: list of (seen, expect) words; one 40 ns cycle each, check high from 10 to 30 ns."""
    monitor_table(name, len(reads), lambda cycle, phase: reads[cycle], done)


def settling_table(name, reads):
    """reads: list of (expect, seen from 15 to 24 ns, seen in the rest of the cycle).

    The check pulse's edges cross at 9.5 and 29.5 ns, so the bits are sampled at 19.5 ns.
    """
    def words(cycle, phase):
        expect, middle, elsewhere = reads[cycle]
        return (middle if 15 <= phase <= 24 else elsewhere), expect

    monitor_table(name, len(reads), words)


def monitor_table(name, cycles, words, done=True):
    header = ["time", "v(check)", "v(done)"] + [f"v(seen{b})" for b in range(16)] + [f"v(expect{b})" for b in range(16)]
    rows = []
    step = 1e-9
    total = 40 * (cycles + 1)
    for tick in range(total + 1):
        when = tick * step
        cycle, phase = divmod(tick, 40)
        check = 1.0 if cycle < cycles and 10 <= phase < 30 else 0.0
        seen, expect = words(min(cycle, cycles - 1), phase)
        finished = 1.0 if done and cycle >= cycles else 0.0
        rows.append([when, check, finished]
                    + [float((seen >> b) & 1) for b in range(16)]
                    + [float((expect >> b) & 1) for b in range(16)])
    write(name, header, rows)


WAVE_HEADER = ["time", "v(a)", "i(vdd)"]
WAVE_ROWS = [[0.0, 0.0, -1e-3], [1e-9, 0.2, -2e-3], [4e-9, 1.1, -3e-3], [5e-9, 1.0, -4e-3]]


def wave_table(name, change=None):
    """The table of WAVE_ROWS, with one row replaced by change = (index, row)."""
    rows = [list(row) for row in WAVE_ROWS]
    if change:
        index, row = change
        rows[index] = row
    write(name, WAVE_HEADER, rows)


if __name__ == "__main__":
    bit_table("bits_clean.txt", [(0xAAAA, 0xAAAA), (0x5555, 0x5555), (0xAAAA, 0xAAAA)])
    bit_table("bits_three_errors.txt", [(0xAAAB, 0xAAAA), (0x5555, 0x5555), (0x0AAA, 0xAAAA)])
    bit_table("bits_unfinished.txt", [(0xAAAA, 0xAAAA)], done=False)

    write("energy_square.txt", ["time", "v(vdd_pin)", "i(vvdd)", "v(vddh_pin)", "i(vvddh)"],
          [[t * 1e-9, 1.2, -1e-3 if 10 <= t < 20 else 0.0, 2.5, -2e-4] for t in range(31)])

    # the same 1 mA supply pulse with a gate high from 12.5 to 15.5 ns, crossings between points,
    # and 2 uA drawn from a reference from 12 to 17 ns
    gate = {13: 1.2, 14: 1.2, 15: 1.2}
    write("energy_gated.txt", ["time", "v(vdd_pin)", "i(vvdd)", "v(pae)", "i(vvref)"],
          [[t * 1e-9, 1.2, -1e-3 if 10 <= t < 20 else 0.0, gate.get(t, 0.0), -2e-6 if 12 <= t <= 17 else 0.0]
           for t in range(31)])

    # two reads: 1 mA from 10 to 20 ns and 3 mA from 30 to 40 ns, the gate high from 12.5 to 15.5 ns and
    # from 32.5 to 36.5 ns, 2 uA drawn from the reference from 12 to 17 ns and 5 uA from 32 to 35 ns
    def read_current(t):
        return -1e-3 if 10 <= t < 20 else -3e-3 if 30 <= t < 40 else 0.0

    def reference_current(t):
        return -2e-6 if 12 <= t <= 17 else -5e-6 if 32 <= t <= 35 else 0.0

    write("energy_windows.txt", ["time", "v(vdd_pin)", "i(vvdd)", "v(pae)", "i(vvref)"],
          [[t * 1e-9, 1.2, read_current(t), 1.2 if t in (13, 14, 15, 33, 34, 35, 36) else 0.0, reference_current(t)]
           for t in range(51)])

    # right only around the sampling instant, and its twin wrong only there (1 and 2 bits)
    settling_table("bits_settling.txt", [(0xAAAA, 0xAAAA, 0x5555), (0x1234, 0x1234, 0xFFFF)])
    settling_table("bits_settling_wrong.txt", [(0xAAAA, 0xAAAB, 0xAAAA), (0x1234, 0x1134, 0x1234)])

    # a clean table with uneven steps and each of its faults in the third row
    wave_table("wave_clean.txt")
    wave_table("wave_extra_field.txt", (2, [4e-9, 1.1, -3e-3, 0.5]))
    wave_table("wave_missing_field.txt", (2, [4e-9, 1.1]))
    wave_table("wave_nan.txt", (2, [4e-9, float("nan"), -3e-3]))
    wave_table("wave_infinite.txt", (2, [4e-9, 1.1, float("-inf")]))
    wave_table("wave_backwards.txt", (2, [0.5e-9, 1.1, -3e-3]))
    wave_table("wave_text.txt", (2, [4e-9, "high", -3e-3]))

    # tables too short or without time first
    write("wave_no_time.txt", ["v(a)", "time"], [[0.0, 0.0], [1.0, 1e-9]])
    write("wave_one_point.txt", WAVE_HEADER, WAVE_ROWS[:1])
    (HERE / "wave_empty.txt").write_text("")
