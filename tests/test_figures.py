import pytest

from measure.figures import FigureError, read_figure

OUTPUT = """level               =  1.199955e+00
sdata_level = 1.19996
window = 1.5e-09 targ= 8e-09 trig= 6e-09
count = 14
negative = -4.2676
"""


def test_values_are_read_with_their_sign_and_exponent():
    assert read_figure(OUTPUT, "sdata_level") == 1.19996
    assert read_figure(OUTPUT, "level") == 1.199955
    assert read_figure(OUTPUT, "negative") == -4.2676
    assert read_figure(OUTPUT, "count") == 14


@pytest.mark.parametrize("text, name, message", [
    (OUTPUT, "missing", "prints no missing"),
    (OUTPUT + "count = 15\n", "count", "2 times"),
    (OUTPUT, "window", "not a number"),
    ("x = nan\n", "x", "not a number"),
    ("x = inf\n", "x", "not a number"),
    ("x =\n", "x", "not a number"),
    ("x = 1e999\n", "x", "prints x as 1e999"),
])
def test_missing_repeated_or_garbled_values_fail(text, name, message):
    with pytest.raises(FigureError, match=message):
        read_figure(text, name)


def test_a_name_is_matched_whole():
    # sdata_level must not be read as level, nor a name's regex characters as a pattern
    assert read_figure("sdata_level = 2\nlevel = 1\n", "level") == 1
    with pytest.raises(FigureError):
        read_figure("axb = 1\n", "a.b")
