import argparse
import math
import os
import sys

import klayout.db as kdb


class LayoutError(RuntimeError):
    pass


# drawing layers, as in layers_def.drc
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

LU_B_UM = 20.0
DISK_VERTICES = 128
BISECTION_TOLERANCE_UM = 0.002

# wider than, run above, space in um (M1.e, M1.f, Mn.e, Mn.f, TM2.bR)
METAL1_RULES = [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)]
METALN_RULES = [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]
TOPMETAL2_RULES = [(5.0, 50.0, 5.0)]

# name: layer, rules, layer whose area never counts as wide
WIDE_METAL_SPACE = {
    "metal1": ((8, 0), METAL1_RULES, None),
    "metal2": ((10, 0), METALN_RULES, None),
    "metal3": ((30, 0), METALN_RULES, None),
    "metal4": ((50, 0), METALN_RULES, None),
    "metal5": ((67, 0), METALN_RULES, None),
    "topmetal2": ((134, 0), TOPMETAL2_RULES, IND),
}


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise LayoutError(f"no such file: {path}")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from error

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"no cell {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise LayoutError(f"no cells in {path}")
        if len(tops) > 1:
            names = ", ".join(top.name for top in tops[:4])
            raise LayoutError(f"{len(tops)} top cells in {path} ({names}, ...), choose one with --cell")
        cell = tops[0]

    if cell.bbox().empty():
        raise LayoutError(f"cell {cell.name} in {path} has no shapes")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def disk(radius):
    # the vertices lie on the circle, so distances read at most 0.03 % high
    step = 2 * math.pi / DISK_VERTICES
    points = [kdb.Point(round(radius * math.cos(step * k)), round(radius * math.sin(step * k)))
              for k in range(DISK_VERTICES)]
    return kdb.Polygon(points)


def lu_b(layout, cell):
    """Count N+ areas in PWell with any part beyond LU.b of a tie, and the worst distance in um.

    The areas and ties are derived as in ihp-sg13g2.drc (nact_fet and ptap). The deck flags
    an area only when no part of it lies within 20 um of a tie, and grows the ties in
    octagon steps. Here an area fails when any part lies beyond 20 um, measured on a circle,
    which is what the rule text asks.
    """
    dbu = layout.dbu

    # pwell and its n and p actives
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    digisub = region(layout, cell, DIGISUB)
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    no_pwell = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK) + digisub_gap
    areas = ((activ - psd - region(layout, cell, NSD_BLOCK)) - no_pwell).merged()
    ties = ((activ & psd) - no_pwell).merged()

    if areas.is_empty():
        return 0, 0.0
    if ties.is_empty():
        return areas.count(), math.inf

    def uncovered(radius):
        return areas - ties.minkowski_sum(disk(radius))

    limit = round(LU_B_UM / dbu)
    violations = areas.overlapping(uncovered(limit)).count()

    # worst distance by bisection
    box = (areas + ties).bbox()
    if violations:
        low, high = limit, int(1.01 * math.hypot(box.width(), box.height())) + 2
    else:
        low, high = 0, limit
    tolerance = max(1, round(BISECTION_TOLERANCE_UM / dbu))
    while high - low > tolerance:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle
    return violations, high * dbu


def wide_metal_space(layout, cell):
    """Count wide-metal spacing violations per layer, as in M1.e/f, Mn.e/f and TM2.bR.

    Every rule checks the layer against its own parts wider than the limit, as the deck does.
    Shielding is off because the deck's shielded check misses two wide lines facing each other,
    since each wide line's copy in the first input shields it. The markers of one layer are
    merged before counting, so a pair flagged from both sides or by both rules counts once.
    TM2.bR is a recommended rule, which the deck runs only on request, and it always runs here.
    """
    dbu = layout.dbu
    counts = {}
    for name, (layer, rules, excluded) in WIDE_METAL_SPACE.items():
        metal = region(layout, cell, layer)
        candidates = metal - region(layout, cell, excluded) if excluded else metal
        markers = kdb.Region()
        for width, run, space in rules:
            half = round(width / 2 / dbu)
            wide = candidates.sized(-half).sized(half)
            pairs = metal.separation_check(wide, round(space / dbu), min_projection=round(run / dbu) + 1,
                                           shielded=False)
            markers += pairs.polygons(1)
        counts[name] = markers.merged().count()
    return counts


def subcircuit_ports(path, cell_name):
    if not os.path.isfile(path):
        raise LayoutError(f"no such file: {path}")
    lines = []
    for line in open(path, encoding="utf-8", errors="replace"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell_name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise LayoutError(f"no subcircuit {cell_name} in {path}")


def labels(layout, cell):
    found = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.add(shape.text_string.upper())
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.kit_rules",
                                     description="measure LU.b and the wide-metal spacing rules of SG13G2 on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check, by default the only top cell")
    parser.add_argument("--netlist", help="SPICE netlist whose subcircuit of the cell's name gives the ports to find labelled")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = load(arguments.gds, arguments.cell)
        violations, worst_um = lu_b(layout, cell)
        spacing = wide_metal_space(layout, cell)
        if arguments.netlist:
            ports = subcircuit_ports(arguments.netlist, cell.name)
            unlabelled = [port for port in ports if port.upper() not in labels(layout, cell)]
    except LayoutError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 1

    print(f"lu_b_violations = {violations}")
    print(f"lu_b_worst_um = {worst_um:.3f}")
    print(f"wide_metal_space_violations = {sum(spacing.values())}")
    for name, count in spacing.items():
        print(f"wide_metal_space_violations_{name} = {count}")
    if arguments.netlist:
        print(f"unlabelled_ports = {len(unlabelled)}")
        for port in unlabelled:
            print(f"unlabelled: {port}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
