#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
RC = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
OUT = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")

WIDTH = 10.0
MID = WIDTH / 2
ORDER = ["nwell", "ndiff", "pdiff", "psd", "nsd", "poly", "m1", "m2", "m3",
         "ndc", "pdc", "psc", "nsc", "pc", "v1", "v2"]
shapes = {layer: [] for layer in ORDER}
ports = []


def rect(layer, x1, y1, x2, y2):
    shapes[layer].append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(layer, x1, x2, y, width=0.16):
    rect(layer, x1, y - width / 2, x2, y + width / 2)


def vwire(layer, x, y1, y2, width=0.16):
    rect(layer, x - width / 2, y1, x + width / 2, y2)


def mirror(x):
    return WIDTH - x


def both(x):
    return (x, mirror(x))


# vias and gate contacts

def via1(x, y, m1="h", m2="v"):
    rect("v1", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("m1", *((x - 0.145, y - 0.105, x + 0.145, y + 0.105) if m1 == "h" else (x - 0.105, y - 0.145, x + 0.105, y + 0.145)))
    rect("m2", *((x - 0.1, y - 0.145, x + 0.1, y + 0.145) if m2 == "v" else (x - 0.145, y - 0.1, x + 0.145, y + 0.1)))


def via2(x, y, m3="h"):
    rect("v2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("m2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
    rect("m3", *((x - 0.145, y - 0.1, x + 0.145, y + 0.1) if m3 == "h" else (x - 0.1, y - 0.145, x + 0.1, y + 0.145)))


def stack(x, y, m3="h"):
    via1(x, y)
    via2(x, y, m3)
    # widen metal2 to its minimum area
    rect("m2", x - 0.13, y - 0.28, x + 0.13, y + 0.28)


def pad(x, y, via=False, alone=False):
    rect("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect("pc", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect("m1", x - 0.13, y - 0.08, x + 0.13, y + 0.08)
    if via:
        via1(x, y)
    if alone:
        rect("m1", x - 0.155, y - 0.15, x + 0.155, y + 0.15)


# rows of vertical gates and stacks of horizontal ones

def row(kind, x0, y0, height, segments):
    # segments left to right: a number is a gate length, a pair (length, contacted) a source or drain
    diffusion, contact = {"n": ("ndiff", "ndc"), "p": ("pdiff", "pdc")}[kind]
    x, contacts, gates = x0, [], []
    for n, part in enumerate(segments):
        if isinstance(part, tuple):
            length, contacted = part
            if contacted:
                centre = x + 0.15 if n == 0 else x + length - 0.15 if n == len(segments) - 1 else x + length / 2
                rect(contact, centre - 0.08, y0 + 0.07, centre + 0.08, y0 + height - 0.07)
                rect("m1", centre - 0.08, y0 + 0.02, centre + 0.08, y0 + height - 0.02)
                contacts.append(centre)
            else:
                contacts.append(None)
            x += length
        else:
            rect("poly", x, y0 - 0.18, x + part, y0 + height + 0.18)
            gates.append((x, x + part))
            x += part
    rect(diffusion, x0, y0, x, y0 + height)
    return contacts, gates


STEP = 0.23


def stack_fingers(kind, y0, parts, x=MID):
    # parts bottom to top: a pair (length, width) is a gate, a number a contacted source or drain whose
    # width follows its gates, and a list [length, step] such a strip whose wider gate keeps its width
    # for step instead of STEP
    diffusion, contact = {"n": ("ndiff", "ndc"), "p": ("pdiff", "pdc")}[kind]
    y, strips, gates = y0, [], []
    for n, part in enumerate(parts):
        if isinstance(part, tuple):
            length, width = part
            rect(diffusion, x - width / 2, y, x + width / 2, y + length)
            rect("poly", x - width / 2 - 0.18, y, x + width / 2 + 0.18, y + length)
            gates.append((y + length / 2, width))
            y += length
            continue
        length, step = part if isinstance(part, list) else (part, STEP)
        below = parts[n - 1][1] if n > 0 else None
        above = parts[n + 1][1] if n + 1 < len(parts) else None
        narrow = min(w for w in (below, above) if w)
        contact_width = narrow
        mid = y + 0.15 if n == 0 else y + length - 0.15 if n == len(parts) - 1 else y + length / 2
        rect(diffusion, x - narrow / 2, y, x + narrow / 2, y + length)
        if below and below > narrow:
            rect(diffusion, x - below / 2, y, x + below / 2, y + step)
            if mid + 0.15 <= y + step:
                contact_width = below
        if above and above > narrow:
            rect(diffusion, x - above / 2, y + length - step, x + above / 2, y + length)
            if mid - 0.15 >= y + length - step:
                contact_width = above
        inset = 0.12 if contact_width >= 0.6 else contact_width / 2 - 0.08
        half = contact_width / 2 - inset
        rect(contact, x - half, mid - 0.08, x + half, mid + 0.08)
        rect("m1", x - max(half + 0.05, 0.29), mid - 0.08, x + max(half + 0.05, 0.29), mid + 0.08)
        strips.append(mid)
        y += length
    return strips, gates, y


def centre(span):
    return (span[0] + span[1]) / 2


def rail(layer, contact, y):
    inset = 0.3 if layer == "nsd" else 0.0
    rect(layer, inset, y, WIDTH - inset, y + 0.36)
    rect(contact, inset + 0.3, y + 0.1, WIDTH - inset - 0.3, y + 0.26)
    rect("m1", 0.0, y + 0.03, WIDTH, y + 0.33)
    return y + 0.18


def label(name, index, layer, x1, y1, x2, y2):
    ports.append((name, index, layer, (x1, y1, x2, y2)))


C, N = (0.70, True), (0.70, False)
END = (0.55, True)
vss_rails, vdd_rails, vdd_lines = [], [], []


def bridge(gate, y1, y2):
    rect("poly", gate[0], y1, gate[1], y2)


def side_pads(rungs, kinds, pads, poly_half):
    # gate pads of a stack: kinds name each rung's side, "l", "r" or "b" for both
    for (y, _), kind in zip(rungs, kinds):
        for x in {"l": pads[:1], "r": pads[1:], "b": pads}[kind]:
            rect("poly", min(x, MID), y - poly_half, max(x, MID), y + poly_half)
            pad(x, y)


def tie_dummies(rungs, kinds, strips, nets, pads, supply):
    # each dummy's pads down or up to the nearest strip on its supply
    for (y, _), kind in zip(rungs, kinds):
        if kind == "b":
            near = min((s for s, net in zip(strips, nets) if net == supply), key=lambda s: abs(s - y))
            for x in pads:
                vwire("m1", x, min(y, near), max(y, near), 0.26)


# The drawing is mirrored about x = MID: RBL, OUTN, DP, XS, SET_N and SDATA_N lie on the left, and
# VREF, OUTP, DN, XR, RESET_N and SDATA on the right. The latch's input pair crosses over within
# its fingers, gated from OUTP on the right and draining DP to the left. Each pair of such nets
# takes mirrored routes, and a net whose partner needs a longer wire gets a stub of the same metal.

# output set-reset latch

vss_rails.append(rail("psd", "psc", 0.0))
nand = [END, 0.13, N, 0.13, (1.2, True), 0.13, N, 0.13, END]
contacts, gates = row("n", 2.89, 0.95, 0.6, nand)
sdata_n, _, _, _, sdata = contacts
reset_gate, sdata_gate, sdata_n_gate, set_gate = map(centre, gates)
for gate in gates:
    bridge(gate, 1.55, 2.80)
nand[2] = nand[6] = C
contacts, _ = row("p", 2.89, 2.80, 0.6, nand)
p_sdata_n, p_sdata = contacts[1], contacts[3]
vdd_rail = rail("nsd", "nsc", 3.75)
vdd_rails.append(vdd_rail)
vwire("m1", MID, vss_rails[0], 1.0)
for x in (contacts[0], MID, contacts[4]):
    vwire("m1", x, 3.35, vdd_rail)
for x, xp in ((sdata, p_sdata), (sdata_n, p_sdata_n)):
    vwire("m1", x, 1.5, 2.63)
    vwire("m1", xp, 2.47, 2.85)
    hwire("m1", min(x, xp) - 0.08, max(x, xp) + 0.08, 2.55)

# equal-length cross-coupling
pad(sdata_n_gate, 1.80)
pad(sdata_gate, 2.20)
hwire("m1", sdata_n_gate, sdata_n, 1.80)
hwire("m1", sdata, sdata_gate, 2.20)
# SDATA_N carries a stub like SDATA's own metal2
for x in (sdata, sdata_n):
    via1(x, 1.25, m1="v")
    vwire("m2", x, 0.0, 1.25, 0.2)
label("SDATA", 6, "m2", sdata - 0.1, 0.0, sdata + 0.1, 0.3)

# latch second stage

# MP1, the SAE inverter's PMOS in two halves around SAE_N, and MP4, all gated by one poly bar
sae_row = [END, 0.13, (0.86, True), 0.13, (0.88, True), 0.13, (0.86, True), 0.13, END]
contacts, gates = row("p", 2.89, 4.45, 0.5, sae_row)
vdd_left, vdd_right = contacts[1], contacts[3]
for x in (vdd_left, vdd_right):
    vwire("m1", x, vdd_rail, 4.47)
sae_bar = 5.20
rect("poly", 2.45, sae_bar - 0.1, 7.55, sae_bar + 0.1)
for gate in gates:
    bridge(gate, 4.95, sae_bar)
sae_feed = 2.60
for x in both(sae_feed):
    pad(x, sae_bar, via=True, alone=True)
sae_n_low = 4.70
via1(MID, sae_n_low, m1="v")
rect("m1", MID - 0.15, 4.47, MID + 0.15, 4.93)

# MP2 and MP3, whose gates run on up to MN1 and MN2
upper_y = 5.75
_, upper = row("p", 2.89, upper_y, 1.0, [END, 0.13, (2.86, False), 0.13, END])
for x in (vdd_left, vdd_right):
    rect("pdc", x - 0.08, upper_y + 0.07, x + 0.08, upper_y + 0.93)
    vwire("m1", x, 4.93, upper_y + 0.98)
n_row_y = 7.65
contacts, gates = row("n", 2.89, n_row_y, 1.0, [END, 0.13, N, 0.2, (1.06, True), 0.2, N, 0.13, END])
set_n, _, tail_n, _, reset_n = contacts
_, dp_gate, dn_gate, _ = map(centre, gates)
for gate in upper:
    bridge(gate, upper_y + 1.0, n_row_y)
for x in (set_n, reset_n):
    vwire("m1", x, 4.47, n_row_y + 0.98)
rect("nwell", 0.0, 2.2, WIDTH, 7.20)

# cross-coupling as a mirrored X: each drain runs along the N row to a step near the axis, then
# along the P row to the far column, SET_N on metal1 and RESET_N crossing over it on metal3
cross_low, cross_high = 7.00, 7.40
step_left, step_right = both(4.55)
hwire("m1", set_n - 0.08, step_left + 0.08, cross_high)
vwire("m1", step_left, cross_low, cross_high)
hwire("m1", step_left - 0.08, set_gate + 0.13, cross_low)
# SET_N's step carries the same metal2 as RESET_N's via stack beside SAE_N
via1(step_left, cross_high)
rect("m2", step_left - 0.13, cross_high - 0.28, step_left + 0.13, cross_high + 0.28)
hwire("m1", step_right - 0.145, reset_n + 0.08, cross_high)
stack(step_right, cross_high, m3="v")
vwire("m3", step_right, cross_low, cross_high, 0.2)
hwire("m3", reset_gate - 0.145, step_right + 0.1, cross_low, 0.2)
for x in (set_gate, reset_gate):
    pad(x, 0.70, via=True, alone=True)
    vwire("m2", x, 0.70, cross_low, 0.2)
    pad(x, cross_low)
via1(set_gate, cross_low)
stack(reset_gate, cross_low)
hwire("m1", reset_gate - 0.13, reset_gate + 0.35, cross_low)

# DP and DN leave their gates sideways at once, clear of SAE_N on the axis
gate_pad_y = n_row_y + 1.25
dp_track, dn_track = both(3.15)
for x, track in ((dn_gate, dn_track), (dp_gate, dp_track)):
    rect("poly", x - 0.1, n_row_y + 1.0, x + 0.1, gate_pad_y)
    pad(x, gate_pad_y, via=True)
    rect("m1", x - 0.25, gate_pad_y - 0.1, x + 0.25, gate_pad_y + 0.1)
    hwire("m2", min(x, track) - 0.1, max(x, track) + 0.1, gate_pad_y, 0.2)
# clocked tail stacked with the SAE inverter's NMOS on a shared source
tail_y = gate_pad_y + 0.30
strips, rungs, top = stack_fingers("n", tail_y, [0.34, (0.13, 2.0), [0.50, 0.42], (0.13, 0.5), 0.34])
vwire("m1", tail_n, n_row_y + 0.98, strips[0])
tail_gate, inverter_gate = rungs[0][0], rungs[1][0]
inverter_pad = 3.72
for x in both(inverter_pad):
    rect("poly", min(x, MID) - 0.15, inverter_gate - 0.065, max(x, MID) + 0.15, inverter_gate + 0.065)
    rect("poly", x - 0.15, tail_gate, x + 0.15, inverter_gate + 0.065)
    pad(x, tail_gate, alone=True)
    stack(x, tail_gate)
vss_rail = rail("psd", "psc", top + 0.27)
vss_rails.append(vss_rail)
for x in both(4.20):
    vwire("m1", x, strips[1], vss_rail)
sae_n_mid = strips[-1]
via1(MID, sae_n_mid)
rect("m3", 0.0, tail_gate - 0.1, WIDTH, tail_gate + 0.1)
label("SAE", 5, "m3", 0.0, tail_gate - 0.1, 0.3, tail_gate + 0.1)
for x in both(sae_feed):
    vwire("m2", x, sae_bar, tail_gate, 0.2)
    via2(x, tail_gate)

# latch first stage

# DP and DN resets
drain_reset_y = vss_rail + 0.52
contacts, gates = row("n", dp_track - 0.15, drain_reset_y, 0.3, [(0.34, True), 0.13, (3.06, True), 0.13, (0.34, True)])
vwire("m1", MID, vss_rail, drain_reset_y + 0.02)
drain_reset_pads = [centre(g) for g in gates]
sae_n_high = drain_reset_y + 0.60
for x in drain_reset_pads:
    pad(x, sae_n_high)
hwire("m1", drain_reset_pads[0] - 0.13, drain_reset_pads[1] + 0.13, sae_n_high)
vwire("m2", MID, sae_n_low, sae_n_high, 0.2)
stack(MID, sae_n_high, m3="v")
# inside the latch's well DP and DN come in close to the pair, to keep its drains short
dp_pair, dn_pair = both(3.95)
for x, inner in ((dp_track, dp_pair), (dn_track, dn_pair)):
    via1(x, drain_reset_y + 0.15)
    rect("m1", x - 0.16, drain_reset_y - 0.01, x + 0.16, drain_reset_y + 0.31)
    hwire("m2", min(x, inner) - 0.1, max(x, inner) + 0.1, drain_reset_y + 0.15, 0.2)

# input pair along y: VDD D DP A T B DN D VDD D DN B T A DP D VDD, A on INP (OUTP), B on INN (OUTN)
outn, outp = both(3.95)
latch_outn, latch_outp = both(2.0)
pads = both(4.45)
pair_y = sae_n_high + 0.45
gap = 0.38
finger = (0.3, 0.6)
pair = [0.34] + [finger, gap] * 7 + [finger, 0.34]
strips, rungs, pair_top = stack_fingers("p", pair_y, pair)
nets = ["VDD", "DP", "T", "DN", "VDD", "DN", "T", "DP", "VDD"]
kinds = "brlbblrb"
side_pads(rungs, kinds, pads, 0.15)
for (y, _), kind in zip(rungs, kinds):
    if kind == "r":
        hwire("m1", pads[1], latch_outp, y)
        via1(latch_outp, y)
    if kind == "l":
        hwire("m1", latch_outn, pads[0], y)
        via1(latch_outn, y)
for y, net in zip(strips, nets):
    if net == "VDD":
        hwire("m1", 1.60, WIDTH - 0.2, y)
        vdd_lines.append(y)
    elif net == "T":
        via1(MID, y)
    else:
        track = dp_pair if net == "DP" else dn_pair
        hwire("m1", min(track, MID - 0.23), max(track, MID + 0.23), y)
        via1(track, y)
tie_dummies(rungs, kinds, strips, nets, pads, "VDD")
drains_top = max(y for y, net in zip(strips, nets) if net == "DP")
for track, inner in ((dp_track, dp_pair), (dn_track, dn_pair)):
    vwire("m2", track, gate_pad_y, drain_reset_y + 0.15, 0.2)
    vwire("m2", inner, drain_reset_y + 0.15, drains_top, 0.2)
inputs_low = min(y for (y, _), kind in zip(rungs, kinds) if kind in "lr")

# clocked tail and the SAE_N line to its gate
tail_y = pair_top + 0.21
strips, rungs, tail_top = stack_fingers("p", tail_y, [0.34, (0.13, 3.0), 0.34])
vwire("m2", MID, pair_y + 0.10, strips[0], 0.2)
via1(MID, strips[0])
sae_n_gate = rungs[0][0]
for x in both(3.20):
    rect("poly", min(x, MID) - 0.15, sae_n_gate - 0.065, max(x, MID) + 0.15, sae_n_gate + 0.065)
    pad(x, sae_n_gate, alone=True)
    stack(x, sae_n_gate)
rect("m3", 3.20 - 0.145, sae_n_gate - 0.1, mirror(3.20) + 0.145, sae_n_gate + 0.1)
vwire("m3", MID, sae_n_high, sae_n_gate, 0.2)
vdd_rail = rail("nsd", "nsc", tail_top + 0.40)
vdd_rails.append(vdd_rail)
for x in (4.0, MID, 6.0):
    vwire("m1", x, strips[1], vdd_rail)
latch_well_top = vdd_rail + 0.45
rect("nwell", 0.0, drain_reset_y + 0.65, WIDTH, latch_well_top)

# preamplifier input pair, fingers across the cell:
# VSS D T A N A T B P B T B P B T A N A T D VSS, A on RBL and B on VREF

left, right = 1.25, 8.75


def fingers(y0, nets, gate_nets):
    y, strips, gate_rows = y0, [], []
    for n, net in enumerate(nets):
        length = 0.34 if n in (0, len(nets) - 1) else 0.38
        mid = y + 0.15 if n == 0 else y + length - 0.15 if n == len(nets) - 1 else y + length / 2
        rect("ndc", left + 0.12, mid - 0.08, right - 0.12, mid + 0.08)
        rect("m1", left + 0.02, mid - 0.08, right - 0.02, mid + 0.08)
        strips.append((net, mid))
        y += length
        if n < len(gate_nets):
            rect("poly", left - 0.18, y, right + 0.18, y + 0.13)
            gate_rows.append((gate_nets[n], y + 0.065))
            y += 0.13
    rect("ndiff", left, y0, right, y)
    return strips, gate_rows, y


def gate_contact(x, y):
    rect("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect("pc", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


order = "AABBBBAA"
nets = ["S", "T"]
for kind in order:
    nets.append("T" if nets[-1] != "T" else {"A": "N", "B": "P"}[kind])
nets.append("S")
preamp_y = latch_well_top + 0.35
strips, gate_rows, preamp_top = fingers(preamp_y, nets, "D" + order + "D")
track = {"T": MID, "N": outn, "P": outp}
for net, y in strips:
    if net != "S":
        via1(track[net], y)
for net, y in gate_rows[1:-1]:
    gate_contact(left - 0.24 if net == "A" else right + 0.24, y)

# dummies between TAIL and VSS, gates on VSS
for (_, strip), (_, gate) in ((strips[0], gate_rows[0]), (strips[-1], gate_rows[-1])):
    for x in (left - 0.24, right + 0.24):
        gate_contact(x, gate)
        vwire("m1", x, min(strip - 0.08, gate - 0.13), max(strip + 0.08, gate + 0.13))
    hwire("m1", 0.2, right + 0.32, strip)
    via1(0.35, strip)

# RBL and VREF columns, of equal length
first_input, last_input = gate_rows[1][1], gate_rows[-2][1]
for x in (left - 0.24, right + 0.24):
    vwire("m1", x, first_input - 0.13, last_input + 0.13)
rbl_via, vref_via = (left - 0.265, last_input), (right + 0.265, last_input)
for x, y in (rbl_via, vref_via):
    via1(x, y, m1="v")

# tail switch, long along y on the axis above the pair
tail_y = preamp_top + 0.25
strips, rungs, tail_top = stack_fingers("n", tail_y, [0.34, (1.6, 0.5), 0.34])
vwire("m1", MID, preamp_top - 0.23, strips[0])
tail_drain = strips[1]
via1(MID, tail_drain)
vwire("m2", MID, preamp_y, tail_drain, 0.2)
pae_low = tail_drain - 0.29
for x in pads:
    pad(x, pae_low)

# preamplifier output resets, with PAE between them and the tail switch
well_y = tail_top + 0.31
reset_y = well_y + 0.36
pae_y = reset_y - 0.30
contacts, gates = row("p", outn - 0.15, reset_y, 0.3, [(0.34, True), 0.13, (1.46, True), 0.13, (0.34, True)])
for gate in gates:
    rect("poly", gate[0], pae_y, gate[1], reset_y)
    pad(centre(gate), pae_y)
hwire("m1", centre(gates[0]) - 0.13, centre(gates[1]) + 0.13, pae_y)
for x in pads:
    vwire("m1", x, pae_low, pae_y)
    stack(x, pae_y)
rect("m3", 0.0, pae_y - 0.1, WIDTH, pae_y + 0.1)
label("PAE", 4, "m3", 0.0, pae_y - 0.1, 0.3, pae_y + 0.1)
for x in (outn, MID, outp):
    via1(x, reset_y + 0.15)
    rect("m1", x - 0.16, reset_y - 0.01, x + 0.16, reset_y + 0.31)

# preamplifier loads on VDDP, interleaved: ML1 MX1 MX2 ML2 ML2 MX2 MX1 ML1 between dummies to VDD
load_finger, cross_finger = (0.26, 1.55), (0.26, 0.4)
fingers_up = [load_finger, load_finger, cross_finger, cross_finger, load_finger,
              load_finger, cross_finger, cross_finger, load_finger, load_finger]
loads = [0.34]
for part in fingers_up:
    loads += [part, 0.38]
loads[-1] = 0.34
load_nets = ["VDD", "S", "N", "S", "P", "S", "P", "S", "N", "S", "VDD"]
load_kinds = "blrlrrlrlb"
load_y = reset_y + 0.55
strips, rungs, load_top = stack_fingers("p", load_y, loads)
side_pads(rungs, load_kinds, (outn, outp), 0.13)
for (y, _), kind in zip(rungs, load_kinds):
    if kind != "b":
        x = outn if kind == "l" else outp
        via1(x, y)
        x1, x2 = (x - 0.42, x + 0.13) if kind == "l" else (x - 0.13, x + 0.42)
        rect("m1", x1, y - 0.08, x2, y + 0.08)
for n, (y, net) in enumerate(zip(strips, load_nets)):
    if net == "VDD":
        hwire("m1", 1.60, WIDTH - 0.2, y)
        vdd_lines.append(y)
    elif net == "S":
        via1(MID, y)
    else:
        x, side = (outn, "l") if net == "N" else (outp, "r")
        # joined to the pad of the load finger beside it, on the same output
        beside = next(rungs[i][0] for i in (n - 1, n) if load_kinds[i] == side and fingers_up[i] == load_finger)
        hwire("m1", min(x, MID) - 0.145, max(x, MID) + 0.145, y)
        rect("m1", x - 0.145, min(y, beside), x + 0.145, max(y, beside))
tie_dummies(rungs, load_kinds, strips, load_nets, (outn, outp), "VDD")
outputs_high = max(y for (y, _), kind in zip(rungs, load_kinds) if kind == "l")
vddp_rail = rail("nsd", "nsc", load_top + 0.40)
label("VDDP", 8, "m1", 0.0, vddp_rail - 0.15, 0.3, vddp_rail + 0.15)
vwire("m2", MID, reset_y + 0.15, vddp_rail, 0.2)
via1(MID, vddp_rail)
vddp_well_top = vddp_rail + 0.45
rect("nwell", 0.0, well_y, WIDTH, vddp_well_top)

# preamplifier outputs, from the latch's input pair to the loads
output_jog = latch_well_top - 0.2
for x, low in ((outn, latch_outn), (outp, latch_outp)):
    vwire("m2", low, inputs_low, output_jog, 0.2)
    hwire("m2", min(x, low) - 0.1, max(x, low) + 0.1, output_jog, 0.2)
    vwire("m2", x, output_jog, outputs_high, 0.2)

# RBL precharge

vss_rail = rail("psd", "psc", vddp_well_top + 0.24)
vss_rails.append(vss_rail)
well_y = vddp_well_top + 1.80
inverter_y = vss_rail + 0.55
contacts, gates = row("n", 7.0, inverter_y, 0.3, [END, 0.13, END])
vwire("m1", contacts[0], vss_rail, inverter_y + 0.02)
pre = contacts[1]
pmos_y = well_y + 0.31
pre_n_low = (inverter_y + 0.3 + pmos_y) / 2
row("p", 7.0, pmos_y, 0.6, [END, 0.13, END])
bridge(gates[0], inverter_y + 0.3, pmos_y)
pad(centre(gates[0]), pre_n_low, alone=True)
stack(centre(gates[0]), pre_n_low)

# MP, then the charge-compensation device MD on RBL alone, sharing MP's drain
precharge_x = 2.40
strips, rungs, precharge_top = stack_fingers("p", pmos_y, [0.34, (0.13, 2.0), 0.38, (0.13, 0.8), 0.34],
                                             x=precharge_x)
vdd_strip, rbl_strip, rbl_top = strips
mp_gate, md_gate = rungs[0][0], rungs[1][0]
pad(3.70, mp_gate, alone=True)
stack(3.70, mp_gate)
rect("poly", precharge_x, md_gate - 0.065, 4.40, md_gate + 0.065)
pad(4.25, md_gate, alone=True)
stack(4.25, md_gate)
rect("m3", 0.0, mp_gate - 0.1, WIDTH, mp_gate + 0.1)
label("PRE_N", 3, "m3", 0.0, mp_gate - 0.1, 0.3, mp_gate + 0.1)
vwire("m3", centre(gates[0]), pre_n_low, mp_gate, 0.2)
vwire("m1", pre, inverter_y + 0.28, md_gate)
stack(pre, md_gate)
rect("m3", 4.25 - 0.145, md_gate - 0.1, pre + 0.145, md_gate + 0.1)
vdd_rail = rail("nsd", "nsc", precharge_top + 0.40)
vdd_rails.append(vdd_rail)
vwire("m1", 7.15, pmos_y + 0.58, vdd_rail)
via1(1.70, vdd_strip)
height = vdd_rail + 0.42
rect("nwell", 0.0, well_y, WIDTH, height)

# RBL and VREF inputs
rbl_jog = pmos_y - 0.40
vwire("m2", 1.70, vdd_strip, vdd_rail, 0.2)
via1(1.70, vdd_rail)
vwire("m2", rbl_via[0], rbl_via[1], rbl_jog, 0.2)
hwire("m2", rbl_via[0] - 0.1, precharge_x + 0.1, rbl_jog, 0.2)
vwire("m2", precharge_x, rbl_jog, height, 0.2)
for y in (rbl_strip, rbl_top):
    via1(precharge_x, y)
label("RBL", 1, "m2", precharge_x - 0.1, height - 0.3, precharge_x + 0.1, height)
vwire("m2", vref_via[0], vref_via[1], height, 0.2)
label("VREF", 2, "m2", vref_via[0] - 0.1, height - 0.3, vref_via[0] + 0.1, height)

# supply straps

rect("m2", 0.15, 0.0, 0.55, height)
rect("m2", 9.45, 0.0, 9.85, height)
for y in vss_rails:
    via1(0.35, y)
for y in vdd_rails + vdd_lines:
    via1(9.65, y)
label("VSS", 9, "m2", 0.15, 0.0, 0.55, 0.3)
label("VDD", 7, "m2", 9.45, 0.0, 9.85, 0.3)

# write and run magic

lines = ["drc off", "snap internal", "load sense_amp"]
for layer in ORDER:
    for x1, y1, x2, y2 in shapes[layer]:
        lines += [f"box {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}", f"paint {layer}"]
for name, index, layer, (x1, y1, x2, y2) in ports:
    lines += [f"box {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}", f"label {name} c {layer}", f"port make {index}"]
lines += ["select top cell", "drc on", "drc check", "drc catchup",
          'puts "DRC [drc list count total]"',
          f"cd {OUT.resolve()}", "save sense_amp", "gds write sense_amp.gds", "quit -noprompt"]
OUT.mkdir(parents=True, exist_ok=True)
script = OUT / "sense_amp.tcl"
script.write_text("\n".join(lines) + "\n")
done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", RC, str(script)],
                      capture_output=True, text=True, timeout=600)
(OUT / "magic.log").write_text(done.stdout + done.stderr)
report = [line for line in done.stdout.splitlines() if line.startswith("DRC ")]
print(f"sense_amp: {WIDTH:g} x {height:.2f} um, Magic {report[-1] if report else 'gave no DRC count'}")
if done.returncode or not (OUT / "sense_amp.gds").exists():
    sys.exit(f"magic failed; see {OUT / 'magic.log'}")
