"""The one reader of 'name = number' lines, for simulator output, bench logs and the datasheet's plots."""

import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FigureError(ValueError):
    pass


def read_figure(text, name):
    """The value of the one line 'name = number' in text.

    A name that is missing or printed more than once, or a value that is not one finite number
    (an ngspice measure with trailing fields, 'nan', an empty echo), fails.
    """
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", text, re.MULTILINE)
    if not found:
        raise FigureError(f"prints no {name}")
    if len(found) > 1:
        raise FigureError(f"prints {name} {len(found)} times")
    if not re.fullmatch(NUMBER, found[0]):
        raise FigureError(f"prints {name} as {found[0]!r}, not a number")
    value = float(found[0])
    if not math.isfinite(value):
        raise FigureError(f"prints {name} as {found[0]}")
    return value
