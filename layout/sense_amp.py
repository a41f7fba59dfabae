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


# transistor rows and rails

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
vss_rails, vdd_rails = [], []


def bridge(gate, y1, y2):
    rect("poly", gate[0], y1, gate[1], y2)


# output set-reset latch

vss_rails.append(rail("psd", "psc", 0.0))
nand = [END, 0.13, N, 0.13, (1.2, True), 0.13, N, 0.13, END]
contacts, gates = row("n", 2.89, 0.95, 0.6, nand)
sdata, _, _, _, sdata_n = contacts
set_gate, sdata_n_gate, sdata_gate, reset_gate = map(centre, gates)
for gate in gates:
    bridge(gate, 1.55, 2.80)
nand[2] = nand[6] = C
contacts, _ = row("p", 2.89, 2.80, 0.6, nand)
p_sdata, p_sdata_n = contacts[1], contacts[3]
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
for x, top in ((set_gate, 6.70), (reset_gate, 7.10)):
    pad(x, 0.70, via=True, alone=True)
    vwire("m2", x, 0.70, top, 0.2)
via1(sdata, 1.25, m1="v")
vwire("m2", sdata, 0.0, 1.25, 0.2)
label("SDATA", 6, "m2", sdata - 0.1, 0.0, sdata + 0.1, 0.3)

# latch second stage

sae_row = [(0.965, True), 0.13, (2.03, True), 0.13, (0.965, True)]
_, gates = row("p", 2.89, 4.45, 0.5, sae_row)
sae_left, sae_right = map(centre, gates)
vwire("m1", MID, vdd_rail, 4.47)
for x in (sae_left, sae_right):
    pad(x, 5.20, via=True, alone=True)
    vwire("m2", x, 5.20, 10.15, 0.2)
_, upper = row("p", 2.89, 5.45, 1.0, [END, 0.13, (2.86, True), 0.13, END])
vwire("m1", MID, 4.93, 5.47)
contacts, gates = row("n", 2.89, 7.35, 1.0, [END, 0.13, N, 0.13, (1.2, True), 0.13, N, 0.13, END])
set_n, _, tail_n, _, reset_n = contacts
_, dp_gate, dn_gate, _ = map(centre, gates)
for gate in upper:
    bridge(gate, 6.45, 7.35)
for x in (set_n, reset_n):
    vwire("m1", x, 4.47, 8.33)
hwire("m1", set_n - 0.08, reset_gate + 0.13, 6.70)
pad(reset_gate, 6.70)
via1(set_gate, 6.70)
hwire("m1", set_gate - 0.13, reset_n + 0.08, 7.10)
pad(set_gate, 7.10)
via1(reset_gate, 7.10)
for x in (dp_gate, dn_gate):
    pad(x, 8.60, via=True, alone=True)
contacts, _ = row("n", 2.89, 8.85, 1.0, sae_row)
vwire("m1", tail_n, 8.33, 8.87)
for x in (sae_left, sae_right):
    pad(x, 10.15, via=True)
hwire("m1", sae_left - 0.145, sae_right + 0.145, 10.15, 0.21)
vss_rail = rail("psd", "psc", 10.45)
vss_rails.append(vss_rail)
for x in (contacts[0], contacts[2]):
    vwire("m1", x, 9.83, vss_rail)
rect("m3", 0.0, 9.60, WIDTH, 9.80)
for x in (sae_left, sae_right):
    via2(x, 9.70)
label("SAE", 5, "m3", 0.0, 9.60, 0.3, 9.80)
rect("nwell", 0.0, 2.2, WIDTH, 6.9)

# latch first stage

dp_track, dn_track = dp_gate, dn_gate
_, gates = row("n", dp_track - 0.15, 11.15, 0.3, [(0.34, True), 0.13, (0.69, True), 0.13, (0.34, True)])
vwire("m1", MID, vss_rail, 11.17)
reset_pads = [centre(g) for g in gates]
for x in reset_pads:
    pad(x, 11.73)
hwire("m1", reset_pads[0] - 0.13, reset_pads[1] + 0.13, 11.73)
stack(MID, 11.73, m3="v")
for x in (dp_track, dn_track):
    rect("m1", x - 0.15, 11.0, x + 0.15, 11.43)
    via1(x, 11.30)

# input pair, T a DP a T b DN b T b DN b T a DP a T between dummies
pair_y = 13.60
pair = [(0.34, True)] + [0.3, (0.38, True)] * 9 + [0.3, (0.34, True)]
strips, spans = row("p", MID - 3.55, pair_y, 0.3, pair)
a_spans, b_spans, dummy_spans = spans[1:3] + spans[7:9], spans[3:7], spans[0::9]
tail_strips, dp_strips, dn_strips = strips[:2] + strips[3:9:2] + strips[9:], strips[2:9:6], strips[4:7:2]
above = pair_y + 0.65
for x in strips:
    # widen metal1 to its minimum area
    rect("m1", x - 0.14, pair_y - 0.03, x + 0.14, pair_y + 0.33)
    via1(x, pair_y + 0.15)

# gates, all above the pair
for span in a_spans + b_spans:
    bridge(span, pair_y + 0.3, above)
    pad(centre(span), above)
for group in (a_spans[:2], b_spans, a_spans[2:]):
    hwire("m1", centre(group[0]) - 0.13, centre(group[-1]) + 0.13, above)

# each input rises over its own pair's drain strips, so that DP faces INP as DN faces INN
inn_link, inp_link = 15.50, 18.20
for x in dp_strips:
    via1(x, above)
    vwire("m2", x, above, inp_link, 0.2)
    via1(x, inp_link)
hwire("m1", dp_strips[0] - 0.145, dp_strips[1] + 0.145, inp_link)
for x in dn_strips:
    via1(x, above)
    vwire("m2", x, above, inn_link, 0.2)

# dummies wholly on T, gates included
for end, span in ((strips[0], dummy_spans[0]), (strips[-1], dummy_spans[1])):
    gate = centre(span)
    bridge(span, pair_y + 0.3, above)
    pad(gate, above)
    vwire("m1", end, pair_y + 0.02, above)
    hwire("m1", min(end - 0.08, gate - 0.13), max(end + 0.08, gate + 0.13), above)

# common source up to the clocked tail
tail_bar = 14.70
for x in tail_strips:
    vwire("m2", x, pair_y + 0.15, tail_bar, 0.2)
    via1(x, tail_bar)
hwire("m1", tail_strips[0] - 0.145, tail_strips[-1] + 0.145, tail_bar, 0.21)

# drains down to bars of equal length
# DP's bar lies below DN's, where the DP track stops short of the left DN drop; the heights balance the extracted capacitance.
dp_bar, dn_bar = 12.65, 13.15
for y, xs in ((dp_bar, dp_strips), (dn_bar, dn_strips)):
    hwire("m1", dp_strips[0] - 0.145, dp_strips[1] + 0.145, y, 0.21)
    for x in xs:
        via1(x, y)
        vwire("m2", x, y, pair_y + 0.15, 0.2)
via1(dp_track, dp_bar)
vwire("m2", dp_track, 8.60, dp_bar, 0.2)
# the DN track joins the right DN drop's via in metal2, flush with its top
vwire("m2", dn_track, 8.60, dn_bar + 0.145, 0.2)

# clocked tail
contacts, gates = row("p", 3.97, 15.10, 1.5, [END, 0.13, C, 0.13, END])
vwire("m1", MID, tail_bar, 15.12)
rect("poly", gates[0][0], 16.78, gates[1][1], 16.91)
pad(MID, 17.00, alone=True)
stack(MID, 17.00, m3="v")
vwire("m3", MID, 11.73, 17.00, 0.2)
for x in (contacts[0], contacts[2]):
    vwire("m1", x, 16.58, 17.4)

# SAE inverter
contacts, gates = row("n", 0.60, 11.15, 0.5, [END, 0.13, END])
vwire("m1", contacts[0], vss_rail, 11.17)
inverter_gate = centre(gates[0])
row("p", 0.60, 12.30, 1.0, [END, 0.13, END])
bridge(gates[0], 11.65, 12.30)
pad(inverter_gate, 11.95, via=True, alone=True)
vwire("m2", inverter_gate, 9.70, 11.95, 0.2)
via2(inverter_gate, 9.70)
vwire("m1", contacts[1], 11.63, 13.28)
vwire("m1", contacts[0], 13.28, 17.4)
stack(contacts[1], 12.85)
hwire("m3", contacts[1], MID, 12.85, 0.2)
vdd_rail = rail("nsd", "nsc", 17.35)
vdd_rails.append(vdd_rail)
rect("nwell", 0.0, 11.97, WIDTH, 17.95)

# preamplifier loads on VDDP

outn, outp = 4.10, mirror(4.10)
vddp_rail = rail("nsd", "nsc", 20.05)
label("VDDP", 8, "m1", 0.0, 20.08, 0.3, 20.38)
_, gates = row("p", 3.95, 20.75, 0.3, [(0.535, True), 0.13, (0.77, True), 0.13, (0.535, True)])
resets = [centre(g) for g in gates]
for x in resets:
    pad(x, 21.29)
hwire("m1", resets[0] - 0.13, resets[1] + 0.13, 21.29)
stack(resets[0], 21.29)
vias = [(x, 20.90) for x in (outn, MID, outp)]
_, gates = row("p", 3.95, 21.80, 0.8, [(0.5, True), 0.2, C, 0.2, (0.5, True)])
cross_left, cross_right = map(centre, gates)
vias += [(x, 22.20) for x in (outn, MID, outp)]
pad(cross_left, 22.85)
hwire("m1", cross_left - 0.13, outp + 0.145, 22.85)
via1(outp, 22.85)
vwire("m1", outp, 22.58, 22.85)
bridge(gates[1], 22.60, 23.25)
pad(cross_right, 23.25)
hwire("m1", outn - 0.145, cross_right + 0.13, 23.25)
via1(outn, 23.25)
contacts, gates = row("p", 3.0, 23.80, 1.55, [END, 0.2, C, 0.2, C, 0.2, C, 0.2, END])
vias += [(x, 24.575) for x in (outn, MID, outp)]
load_pads = [centre(g) for g in gates]
for x in load_pads:
    pad(x, 25.60)
hwire("m1", load_pads[0] - 0.13, load_pads[1] + 0.13, 25.60)
hwire("m1", load_pads[2] - 0.13, load_pads[3] + 0.13, 25.60)
for x in (contacts[1], contacts[3]):
    vwire("m1", x, 25.33, 25.60)
for x in (contacts[0], contacts[4]):
    vwire("m1", x, vddp_rail, 23.82)
# the lowest vias lie flat, clear of the reset gates' metal1
for x, y in vias:
    via1(x, y, m1="h" if y < 21 else "v")
for x in (outn, MID, outp):
    rect("m1", x - 0.15, 20.58, x + 0.15, 21.03)
via1(MID, vddp_rail)
vwire("m2", MID, vddp_rail, 24.575, 0.2)
rect("nwell", 0.0, 19.80, WIDTH, 25.80)

# tail switch and substrate ties

contacts, gates = row("n", 2.47, 26.15, 0.5, [(0.34, True), 1.6, (0.34, True)])
tail_switch_vss, tail = contacts
pae_pad = 3.0
rect("poly", pae_pad - 0.15, 25.75, pae_pad + 0.15, 25.97)
pad(pae_pad, 25.85, via=True, alone=True)
vwire("m2", pae_pad, 21.33, 25.85, 0.2)
via2(pae_pad, 21.33)
rect("m3", 0.0, 21.23, WIDTH, 21.43)
label("PAE", 4, "m3", 0.0, 21.23, 0.3, 21.43)
vss_rail = rail("psd", "psc", 27.00)
vss_rails.append(vss_rail)
vwire("m1", tail_switch_vss, 26.63, vss_rail)
rect("m1", tail - 0.15, 26.17, MID + 0.15, 26.63)
via1(MID, 26.40, m1="v")

# preamplifier input pair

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


order = "AABBBBAAAABBBBAA"
nets = ["T", "T"]
for finger in order:
    nets.append("T" if nets[-1] != "T" else {"A": "N", "B": "P"}[finger])
nets.append("T")
strips, gate_rows, top = fingers(27.60, nets, "D" + order + "D")
track = {"T": MID, "N": outn, "P": outp}
for net, y in strips:
    via1(track[net], y)
vwire("m2", MID, 26.15, strips[-1][1], 0.2)
vwire("m2", outn, 18.70, max(y for net, y in strips if net == "N"), 0.2)
vwire("m2", outp, 18.70, max(y for net, y in strips if net == "P"), 0.2)
for net, y in gate_rows[1:-1]:
    gate_contact(left - 0.24 if net == "A" else right + 0.24, y)

# dummies wholly on T, gates included
for (_, strip), (_, gate), x in ((strips[0], gate_rows[0], left - 0.24), (strips[-1], gate_rows[-1], right + 0.24)):
    gate_contact(x, gate)
    hwire("m1", min(x, MID) - 0.08, max(x, MID) + 0.08, strip)
    vwire("m1", x, min(strip - 0.08, gate - 0.13), max(strip + 0.08, gate + 0.13))

a_rows = [y for net, y in gate_rows if net == "A"]
b_rows = [y for net, y in gate_rows if net == "B"]
rbl_via, vref_via = (left - 0.265, a_rows[-1] + 0.40), (right + 0.265, b_rows[-1] + 0.40)
vwire("m1", left - 0.24, a_rows[0] - 0.13, rbl_via[1] + 0.145)
vwire("m1", right + 0.24, b_rows[0] - 0.13, vref_via[1] + 0.145)
for x, y in (rbl_via, vref_via):
    via1(x, y, m1="v")
vss_rail = rail("psd", "psc", top + 0.30)
vss_rails.append(vss_rail)

# outputs down to the latch
hwire("m2", outn - 0.1, dn_strips[1] + 0.1, inn_link, 0.2)
vwire("m2", outn, inn_link, 18.70, 0.2)
via1(outp, inp_link)
vwire("m2", outp, inp_link, 18.70, 0.2)

# RBL precharge

precharge_y = vss_rail + 0.55
contacts, gates = row("n", 7.0, precharge_y, 0.3, [END, 0.13, END])
vwire("m1", contacts[0], vss_rail, precharge_y + 0.02)
pre = contacts[1]
pad_y = precharge_y + 0.55
pmos_y = precharge_y + 1.0
row("p", 7.0, pmos_y, 0.6, [END, 0.13, END])
bridge(gates[0], precharge_y + 0.3, pmos_y)
pad(centre(gates[0]), pad_y, alone=True)
stack(centre(gates[0]), pad_y)
contacts, gates = row("p", 1.5, pmos_y, 1.0, [END, 0.13, C, 0.13, END])
vdd_left, rbl, vdd_right = contacts
for gate in gates:
    pad(centre(gate), pad_y)
    bridge(gate, pad_y, pmos_y)
hwire("m1", 1.45, centre(gates[1]) + 0.13, pad_y)
stack(1.60, pad_y)
rect("m3", 0.0, pad_y - 0.1, WIDTH, pad_y + 0.1)
label("PRE_N", 3, "m3", 0.0, pad_y - 0.1, 0.3, pad_y + 0.1)

release_y = pmos_y + 1.35
contacts, gates = row("p", 1.915, release_y, 0.8, [END, 0.13, END])
release_pad = centre(gates[0])
hwire("m1", contacts[0] - 0.145, contacts[1] + 0.08, release_y + 0.4, 0.21)
for x in (contacts[0], rbl):
    via1(x, release_y + 0.4)
via1(rbl, pmos_y + 0.5, m1="v")
pad(release_pad, release_y + 1.10, alone=True)
stack(release_pad, release_y + 1.10)
vwire("m1", pre, precharge_y + 0.28, release_y + 1.10)
stack(pre, release_y + 1.10)
hwire("m3", release_pad, pre, release_y + 1.10, 0.2)
vdd_rail = rail("nsd", "nsc", release_y + 1.50)
vdd_rails.append(vdd_rail)
for x in (vdd_left, vdd_right, 7.15):
    vwire("m1", x, pmos_y + 0.58, vdd_rail)
height = vdd_rail + 0.42
rect("nwell", 0.0, precharge_y + 0.65, WIDTH, height)

# RBL and VREF inputs
vwire("m2", rbl, top - 0.30, release_y + 0.4, 0.2)
vwire("m2", contacts[0], release_y + 0.4, height, 0.2)
hwire("m2", rbl_via[0] - 0.1, rbl + 0.1, top - 0.30, 0.2)
vwire("m2", rbl_via[0], rbl_via[1], top - 0.30, 0.2)
label("RBL", 1, "m2", contacts[0] - 0.1, height - 0.3, contacts[0] + 0.1, height)
vwire("m2", vref_via[0], vref_via[1], height, 0.2)
label("VREF", 2, "m2", vref_via[0] - 0.1, height - 0.3, vref_via[0] + 0.1, height)

# supply straps

rect("m2", 0.15, 0.0, 0.55, height)
rect("m2", 9.45, 0.0, 9.85, height)
for y in vss_rails:
    via1(0.35, y)
for y in vdd_rails:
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
