import math
import pathlib
import subprocess
import sys

import klayout.db as kdb
import pytest

from measure import kit_rules

ROOT = pathlib.Path(__file__).resolve().parents[1]

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
DIGISUB = (60, 0)
METAL1 = (8, 0)
METALN = {"metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0)}
TOPMETAL2 = (134, 0)
IND = (27, 0)


def write_gds(path, boxes, cell_name="TOP"):
    layout = kdb.Layout()
    cell = layout.create_cell(cell_name)
    for layer, box in boxes:
        cell.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    layout.write(str(path))
    return str(path)


def measure(path):
    layout, cell = kit_rules.load(path)
    return kit_rules.lu_b(layout, cell), kit_rules.wide_metal_space(layout, cell)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.kit_rules", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


# latch-up
TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2))]


def nplus(x_left, x_right, y_bottom=0.0, y_top=1.0):
    return [(ACTIV, (x_left, y_bottom, x_right, y_top))]


def lu_b_of(tmp_path, boxes):
    return measure(write_gds(tmp_path / "lu.gds", boxes))[0]


def test_area_15_um_from_tie_passes(tmp_path):
    # the far edge is 17 um away
    violations, worst_um = lu_b_of(tmp_path, TIE + nplus(16, 18))
    assert violations == 0
    assert worst_um == pytest.approx(17.0, abs=0.02)


def test_area_25_um_from_tie_fails(tmp_path):
    violations, worst_um = lu_b_of(tmp_path, TIE + nplus(26, 28))
    assert violations == 1
    assert worst_um == pytest.approx(27.0, abs=0.02)


def test_area_in_nwell_is_not_counted(tmp_path):
    violations, worst_um = lu_b_of(tmp_path, TIE + nplus(26, 28) + [(NWELL, (25, -1, 29, 2))])
    assert (violations, worst_um) == (0, 0.0)


def test_long_strip_with_far_end_fails(tmp_path):
    violations, worst_um = lu_b_of(tmp_path, TIE + nplus(3, 26))
    assert violations == 1
    assert worst_um == pytest.approx(25.0, abs=0.02)


def test_short_strip_twin_passes(tmp_path):
    violations, worst_um = lu_b_of(tmp_path, TIE + nplus(3, 19))
    assert violations == 0
    assert worst_um == pytest.approx(18.0, abs=0.02)


def test_distance_is_euclidean(tmp_path):
    # far corner (17, 17) to tie corner (1, 1); manhattan would read 32 and chebyshev 16
    violations, worst_um = lu_b_of(tmp_path, TIE + nplus(16, 17, 16, 17))
    assert violations == 1
    assert worst_um == pytest.approx(16 * math.sqrt(2), abs=0.02)


def test_each_area_is_counted(tmp_path):
    violations, _ = lu_b_of(tmp_path, TIE + nplus(26, 28) + nplus(26, 28, 5, 6) + nplus(5, 6))
    assert violations == 2


def test_psd_over_nwell_is_no_tie(tmp_path):
    violations, worst_um = lu_b_of(tmp_path, TIE + [(NWELL, (-1, -1, 2, 2))] + nplus(16, 18))
    assert violations == 1
    assert worst_um == math.inf


@pytest.mark.parametrize("right, violations, worst_um", [(21.01, 1, 20.01), (20.99, 0, 19.99)])
def test_area_just_beyond_20_um_fails(tmp_path, right, violations, worst_um):
    found, worst = lu_b_of(tmp_path, TIE + nplus(3, right))
    assert found == violations
    assert worst == pytest.approx(worst_um, abs=0.005)


@pytest.mark.parametrize("blocked, violations, worst_um", [(True, 0, 18.0), (False, 1, 25.0)])
def test_nsd_block_is_no_nplus(tmp_path, blocked, violations, worst_um):
    # the block leaves N+ from 3 to 19 um of a strip that reaches 26 um
    boxes = TIE + nplus(3, 26) + ([(NSD_BLOCK, (19, -1, 27, 2))] if blocked else [])
    found, worst = lu_b_of(tmp_path, boxes)
    assert found == violations
    assert worst == pytest.approx(worst_um, abs=0.02)


@pytest.mark.parametrize("digisub, violations", [(True, 2), (False, 1)])
def test_digisub_edge_splits_an_area(tmp_path, digisub, violations):
    # as in the kit's deck, the edge of DigiSub is a gap in PWell, so a far area across it counts twice
    boxes = TIE + nplus(26, 30) + ([(DIGISUB, (28, -5, 40, 5))] if digisub else [])
    found, worst = lu_b_of(tmp_path, boxes)
    assert found == violations
    assert worst == pytest.approx(29.0, abs=0.02)


# wide-metal spacing
def pair(layer, width, run, space):
    return [(layer, (0, 0, run, width)), (layer, (0, width + space, run, 2 * width + space))]


def spacing_of(tmp_path, boxes):
    return measure(write_gds(tmp_path / "metal.gds", boxes))[1]


@pytest.mark.parametrize("space, expected", [(0.20, 1), (0.23, 0)])
def test_metal1_wide_lines(tmp_path, space, expected):
    counts = spacing_of(tmp_path, pair(METAL1, 0.4, 2, space))
    assert counts["metal1"] == expected
    assert sum(counts.values()) == expected


def test_metal1_narrow_lines_are_not_counted(tmp_path):
    assert spacing_of(tmp_path, pair(METAL1, 0.25, 2, 0.20))["metal1"] == 0


def test_metal1_wide_beside_narrow_fails(tmp_path):
    boxes = [(METAL1, (0, 0, 2, 0.4)), (METAL1, (0, 0.6, 2, 0.85))]
    assert spacing_of(tmp_path, boxes)["metal1"] == 1


@pytest.mark.parametrize("name", sorted(METALN))
@pytest.mark.parametrize("width, space, expected", [(0.4, 0.22, 1), (0.4, 0.25, 0), (0.3, 0.22, 0)])
def test_metaln_wide_lines(tmp_path, name, width, space, expected):
    counts = spacing_of(tmp_path, pair(METALN[name], width, 2, space))
    assert counts[name] == expected
    assert sum(counts.values()) == expected


@pytest.mark.parametrize("layer, name", [(METAL1, "metal1"), (METALN["metal2"], "metal2")])
@pytest.mark.parametrize("space, expected", [(0.5, 1), (0.65, 0)])
def test_10_um_lines(tmp_path, layer, name, space, expected):
    assert spacing_of(tmp_path, pair(layer, 12, 20, space))[name] == expected


def test_10_um_rule_needs_the_run(tmp_path):
    assert spacing_of(tmp_path, pair(METALN["metal2"], 12, 8, 0.5))["metal2"] == 0


@pytest.mark.parametrize("run, expected", [(0.8, 0), (1.2, 1)])
def test_short_run_is_not_counted(tmp_path, run, expected):
    assert spacing_of(tmp_path, pair(METAL1, 0.4, run, 0.20))["metal1"] == expected


@pytest.mark.parametrize("space, expected", [(4.0, 1), (5.5, 0)])
def test_topmetal2_wide_lines(tmp_path, space, expected):
    counts = spacing_of(tmp_path, pair(TOPMETAL2, 6, 60, space))
    assert counts["topmetal2"] == expected
    assert sum(counts.values()) == expected


def test_topmetal2_inductor_is_not_wide(tmp_path):
    boxes = pair(TOPMETAL2, 6, 60, 4.0) + [(IND, (-1, -1, 61, 17))]
    assert spacing_of(tmp_path, boxes)["topmetal2"] == 0


# a wide line and a narrow one facing it over the run
def facing(layer, width, run, space):
    return [(layer, (-1, -width, run + 1, 0)), (layer, (0, space, run, space + 0.2))]


# name, layer, wider than, run above, space in um
RULES = [("metal1", METAL1, 0.30, 1.0, 0.22), ("metal1", METAL1, 10.0, 10.0, 0.60)]
RULES += [(name, layer, width, run, space) for name, layer in sorted(METALN.items())
          for width, run, space in [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]]
RULES += [("topmetal2", TOPMETAL2, 5.0, 50.0, 5.0)]

# signs of the steps from each threshold, 5 nm each, so a threshold moved by 10 nm fails one case
STEPS = {"flagged": (1, 1, -1, 1), "narrow": (-1, 1, -1, 0), "short": (1, -1, -1, 0), "spaced": (1, 1, 1, 0)}


@pytest.mark.parametrize("case", sorted(STEPS))
@pytest.mark.parametrize("name, layer, width, run, space", RULES,
                         ids=[f"{rule[0]}-{rule[2]:g}" for rule in RULES])
def test_each_rule_at_its_thresholds(tmp_path, case, name, layer, width, run, space):
    width_sign, run_sign, space_sign, expected = STEPS[case]
    step = 0.005
    boxes = facing(layer, width + width_sign * step, run + run_sign * step, space + space_sign * step)
    counts = spacing_of(tmp_path, boxes)
    assert counts[name] == expected
    assert sum(counts.values()) == expected


# command line
def figures(output):
    return dict(line.split(" = ") for line in output.splitlines())


def test_command_line_prints_every_figure(tmp_path):
    boxes = TIE + nplus(26, 28) + pair(METAL1, 0.4, 2, 0.20) + pair(TOPMETAL2, 6, 60, 4.0)
    result = run(write_gds(tmp_path / "both.gds", boxes))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["lu_b_violations"] == "1"
    assert float(found["lu_b_worst_um"]) == pytest.approx(27.0, abs=0.02)
    assert found["wide_metal_space_violations"] == "2"
    assert found["wide_metal_space_violations_metal1"] == "1"


def test_command_line_picks_the_cell(tmp_path):
    layout = kdb.Layout()
    for name, space in [("CLEAN", 0.3), ("TIGHT", 0.2)]:
        cell = layout.create_cell(name)
        for layer, box in pair(METAL1, 0.4, 2, space):
            cell.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    path = str(tmp_path / "two.gds")
    layout.write(path)

    assert figures(run(path, "--cell", "TIGHT").stdout)["wide_metal_space_violations"] == "1"
    assert figures(run(path, "--cell", "CLEAN").stdout)["wide_metal_space_violations"] == "0"
    result = run(path)
    assert result.returncode != 0
    assert "--cell" in result.stderr


def refused(result):
    return result.returncode != 0 and result.stdout == "" and result.stderr.strip() != ""


def test_missing_file_fails(tmp_path):
    assert refused(run(str(tmp_path / "absent.gds")))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\n" * 8)
    assert refused(run(str(path)))


def test_layout_without_shapes_fails(tmp_path):
    assert refused(run(write_gds(tmp_path / "empty.gds", [])))


def test_missing_cell_fails(tmp_path):
    assert refused(run(write_gds(tmp_path / "lu.gds", TIE), "--cell", "NOCELL"))


# port labels against the netlist
def labelled_gds(path, names):
    layout = kdb.Layout()
    cell = layout.create_cell("block")
    cell.shapes(layout.layer(*METAL1)).insert(kdb.DBox(0, 0, 5, 5))
    label_layer = layout.layer(8, 25)
    for index, name in enumerate(names):
        cell.shapes(label_layer).insert(kdb.DText(name, index * 0.5, 0.5))
    layout.write(str(path))
    return str(path)


def netlist(path, body):
    path.write_text(body)
    return str(path)


def test_every_port_labelled(tmp_path):
    gds = labelled_gds(tmp_path / "a.gds", ["IN", "OUT", "VDD", "VSS"])
    spice = netlist(tmp_path / "a.spice", ".subckt block IN OUT\n+ VDD VSS\nm1 OUT IN VSS VSS n\n.ends\n")
    result = run(gds, "--netlist", spice)
    assert result.returncode == 0
    assert "unlabelled_ports = 0" in result.stdout


def test_missing_labels_are_counted(tmp_path):
    gds = labelled_gds(tmp_path / "b.gds", ["IN", "VSS"])
    spice = netlist(tmp_path / "b.spice", ".subckt block IN OUT VDD VSS\n.ends\n")
    result = run(gds, "--netlist", spice)
    assert "unlabelled_ports = 2" in result.stdout
    assert "OUT" in result.stderr and "VDD" in result.stderr


def test_netlist_without_the_cell_fails(tmp_path):
    gds = labelled_gds(tmp_path / "c.gds", ["IN"])
    spice = netlist(tmp_path / "c.spice", ".subckt other IN\n.ends\n")
    result = run(gds, "--netlist", spice)
    assert result.returncode != 0
    assert "unlabelled_ports" not in result.stdout


def test_missing_netlist_fails(tmp_path):
    gds = labelled_gds(tmp_path / "d.gds", ["IN"])
    result = run(gds, "--netlist", str(tmp_path / "none.spice"))
    assert result.returncode != 0
