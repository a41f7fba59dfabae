"""Reader for tables written by ngspice's wrdata with wr_singlescale and wr_vecnames."""

import math
from pathlib import Path


class WaveformError(ValueError):
    pass


class Table:
    def __init__(self, names, rows):
        self.names = names
        self.columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}

    @property
    def time(self):
        return self.columns[self.names[0]]

    def column(self, name):
        for key in (name, f"v({name})", f"i({name})"):
            if key in self.columns:
                return self.columns[key]
        raise WaveformError(f"no column {name!r}; the table has {', '.join(self.names)}")

    def value_at(self, name, when):
        """Linear interpolation of a column at a time inside the table."""
        time = self.time
        values = self.column(name)
        if not time[0] <= when <= time[-1]:
            raise WaveformError(f"{when:g} s lies outside the table ({time[0]:g} to {time[-1]:g} s)")
        low, high = 0, len(time) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if time[middle] <= when:
                low = middle
            else:
                high = middle
        span = time[high] - time[low]
        if span <= 0:
            return values[low]
        share = (when - time[low]) / span
        return values[low] + share * (values[high] - values[low])


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path} is empty")
    names = [name.lower() for name in lines[0]]
    if names[0] != "time":
        raise WaveformError(f"{path} has no header naming time first")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number} has {len(fields)} fields, not {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number} is not numeric") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number} holds a value that is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path} holds fewer than two points")
    time = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path} has time running backwards")
    return Table(names, rows)
