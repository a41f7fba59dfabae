"""Writes the small monitor tables that the measurement tests read."""

from pathlib import Path

HERE = Path(__file__).parent


def write(name, header, rows):
    text = " ".join(header) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n"
    (HERE / name).write_text(text)


def bit_table(name, reads, done=True):
    """reads: list of (seen, expect) words; one 20 ns cycle each, check high from 10 to 30 ns."""
    header = ["time", "v(check)", "v(done)"] + [f"v(seen{b})" for b in range(16)] + [f"v(expect{b})" for b in range(16)]
    rows = []
    step = 1e-9
    total = 40 * (len(reads) + 1)
    for tick in range(total + 1):
        when = tick * step
        cycle, phase = divmod(tick, 40)
        check = 1.0 if cycle < len(reads) and 10 <= phase < 30 else 0.0
        index = min(cycle, len(reads) - 1)
        seen, expect = reads[index]
        finished = 1.0 if done and cycle >= len(reads) else 0.0
        rows.append([when, check, finished]
                    + [float((seen >> b) & 1) for b in range(16)]
                    + [float((expect >> b) & 1) for b in range(16)])
    write(name, header, rows)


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
