import pathlib
import re
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def sdata_delays(text):
    delays = {}
    for kind, value in re.findall(r"^set_input_delay -clock read_strobe -(max|min) ([0-9.]+) \[get_ports \{sdata\[\*\]\}\]",
                                  text, re.MULTILINE):
        assert kind not in delays, f"two -{kind} delays on sdata"
        delays[kind] = float(value)
    return delays


def row_limits(config):
    rows = {row["name"]: row for row in config["spec"]}
    return {"max": rows["read_loop_slowest"]["max"], "min": rows["read_loop_fastest"]["min"]}


def test_read_loop_rows_equal_the_constraints():
    delays = sdata_delays((ROOT / "flow" / "daylong_sequencer.sdc").read_text())
    config = tomllib.loads((ROOT / "signoff" / "daylong.toml").read_text())
    assert delays == row_limits(config)


def test_delays_are_read_from_both_lines():
    text = ("set_input_delay -clock read_strobe -max 8.6 [get_ports {sdata[*]}]\n"
            "set_input_delay -clock read_strobe -min 3.125 [get_ports {sdata[*]}]\n")
    assert sdata_delays(text) == {"max": 8.6, "min": 3.125}
    assert sdata_delays(text.splitlines()[0]) == {"max": 8.6}
