"""Types out xschem/read_timer.sch from the device table below.

The read timer is a self-timed loop started by RD's rising edge: an edge
detector sets the BUSY latch, BUSY drives PAE and starts the release delay,
the release gate opens PRE_N and WLE, the replica bitline trips DONE, DONE
drives SAE, and DONE delayed by the hold chain closes the read and, two
stages later, clears BUSY.  Nothing in the loop waits for RD to fall, so the
read lasts as long as the slow corner needs and no longer.

Every device is drawn as a symbol with a label on each pin; the reason for
its size is the text placed beside it.  Run from the project root:
python3 xschem/make_read_timer.py
"""

from pathlib import Path

PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
CMIM = "sg13g2_pr/cap_cmim.sym"

PINS = [("ipin", "RD"), ("opin", "PAE"), ("opin", "PRE_N"), ("opin", "WLE"),
        ("opin", "SAE"), ("iopin", "VDD"), ("iopin", "VSS")]

# sections: title, then devices as (name, drain, gate, source, w, l, reason);
# the kind is the name's second letter (P or N), the bulk the rail it sits on;
# a reason of "" leaves the device to the comment of the one before it
SECTIONS = [
    ("edge detector: a pulse of three long inverters' delay on RD's rise", [
        ("MPE1", "e1", "RD", "VDD", 0.6, 0.5, "long channel, three stages make a set pulse of about 0.5 ns at tt"),
        ("MNE1", "e1", "RD", "VSS", 0.3, 0.5, ""),
        ("MPE2", "e2", "e1", "VDD", 0.6, 0.5, ""),
        ("MNE2", "e2", "e1", "VSS", 0.3, 0.5, ""),
        ("MPE3", "e3", "e2", "VDD", 0.6, 0.5, ""),
        ("MNE3", "e3", "e2", "VSS", 0.3, 0.5, ""),
        ("MPS1", "set_n", "RD", "VDD", 1.0, 0.13, "NAND of RD and its delayed inverse, series pair widened"),
        ("MPS2", "set_n", "e3", "VDD", 1.0, 0.13, ""),
        ("MNS1", "set_n", "RD", "s1", 1.0, 0.13, ""),
        ("MNS2", "s1", "e3", "VSS", 1.0, 0.13, ""),
    ]),
    ("busy latch: set by the edge, cleared by RESET_N at the end of the read", [
        ("MPB1", "busy", "set_n", "VDD", 2.0, 0.13, "drives the release chain, the release gate, the DONE latch and the fast clears, about 40 fF"),
        ("MPB2", "busy", "busy_n", "VDD", 2.0, 0.13, ""),
        ("MNB1", "busy", "set_n", "b1", 2.0, 0.13, ""),
        ("MNB2", "b1", "busy_n", "VSS", 2.0, 0.13, ""),
        ("MPB3", "busy_n", "busy", "VDD", 1.0, 0.13, "drives the PAE driver's gate and two fast clears"),
        ("MPB4", "busy_n", "reset_n", "VDD", 1.0, 0.13, ""),
        ("MNB3", "busy_n", "busy", "b2", 2.0, 0.13, "series pair widened"),
        ("MNB4", "b2", "reset_n", "VSS", 2.0, 0.13, ""),
        ("MPAO", "PAE", "busy_n", "VDD", 4.0, 0.13, "16 preamplifier tails and wire, about 110 fF"),
        ("MNAO", "PAE", "busy_n", "VSS", 2.0, 0.13, ""),
    ]),
    ("release delay, cleared at once when BUSY falls", [
        ("MPD1", "rd1", "busy", "VDD", 0.6, 1.1, "long channel, PAE leads the release by 2.2 ns at tt so the preamplifier's turn-on settles before RBL floats"),
        ("MND1", "rd1", "busy", "VSS", 0.3, 1.1, ""),
        ("MPD2", "rd2", "rd1", "VDD", 0.6, 1.1, ""),
        ("MND2", "rd2", "rd1", "VSS", 0.3, 1.1, ""),
        ("MPD3", "rd3", "rd2", "VDD", 0.6, 1.1, ""),
        ("MND3", "rd3", "rd2", "VSS", 0.3, 1.1, ""),
        ("MPD4", "rdd", "rd3", "VDD", 0.6, 1.1, ""),
        ("MND4", "rdd", "rd3", "VSS", 0.3, 1.1, ""),
        ("MPC1", "rd1", "busy", "VDD", 1.0, 0.13, "fast clears: the chain is back within a gate delay of BUSY's fall, so the next read's delay is whole"),
        ("MNC2", "rd2", "busy_n", "VSS", 1.0, 0.13, ""),
        ("MPC3", "rd3", "busy", "VDD", 1.0, 0.13, ""),
        ("MNC4", "rdd", "busy_n", "VSS", 1.0, 0.13, ""),
    ]),
    ("release gate and drivers: PRE_N and WLE high while BUSY, RDD and HOLD_N", [
        ("MPR1", "rel_n", "busy", "VDD", 1.0, 0.13, "parallel pull-ups, one suffices"),
        ("MPR2", "rel_n", "rdd", "VDD", 1.0, 0.13, ""),
        ("MPR3", "rel_n", "hold_n", "VDD", 1.0, 0.13, ""),
        ("MNR1", "rel_n", "busy", "r1", 1.5, 0.13, "three in series, widened"),
        ("MNR2", "r1", "rdd", "r2", 1.5, 0.13, ""),
        ("MNR3", "r2", "hold_n", "VSS", 1.5, 0.13, ""),
        ("MPP", "PRE_N", "rel_n", "VDD", 4.0, 0.13, "about 110 fF each, PRE_N and WLE"),
        ("MNP", "PRE_N", "rel_n", "VSS", 2.0, 0.13, ""),
        ("MPW", "WLE", "rel_n", "VDD", 4.0, 0.13, ""),
        ("MNW", "WLE", "rel_n", "VSS", 2.0, 0.13, ""),
    ]),
    ("replica bitline", [
        ("MPB", "rblr", "PRE_N", "VDD", 2.0, 0.13, "fast replica restore"),
        ("MRR", "rblr", "WLE", "rmid", 0.6, 0.13, "same size as the cell's MR and MS"),
        ("MSR", "rmid", "VDD", "VSS", 0.6, 0.13, ""),
        ("CRB", "rblr", None, "VSS", 10.5, 10.5, "about 170 fF, 2.3 C_RBL"),
        ("MPT", "set", "rblr", "VDD", 0.6, 0.13, "trips near VDD/2, light load"),
        ("MNT", "set", "rblr", "VSS", 0.3, 0.13, ""),
    ]),
    ("DONE latch: set by the replica, held while BUSY", [
        ("MPL1", "l1", "set", "VDD", 2.0, 0.13, "series pair widened"),
        ("MPL2", "done_n", "done", "l1", 2.0, 0.13, ""),
        ("MPL3", "done_n", "busy", "VDD", 1.0, 0.13, "clear when BUSY falls, drives the SAE driver's gate"),
        ("MNL1", "done_n", "set", "l2", 1.0, 0.13, ""),
        ("MNL2", "done_n", "done", "l2", 1.0, 0.13, ""),
        ("MNL3", "l2", "busy", "VSS", 1.0, 0.13, ""),
        ("MPL4", "done", "done_n", "VDD", 0.6, 0.13, "keeper inverter, minimum"),
        ("MNL4", "done", "done_n", "VSS", 0.3, 0.13, ""),
        ("MPE", "SAE", "done_n", "VDD", 4.0, 0.13, "16 latch clocks and wire, about 110 fF"),
        ("MNE", "SAE", "done_n", "VSS", 2.0, 0.13, ""),
    ]),
    ("hold: the latch decides while the bitlines are held, then precharge", [
        ("MPM1", "m1", "done", "VDD", 0.6, 0.13, "each stage slow one way only, with one long device: about 3 ns from DONE to HOLD_N's fall at ss_cold"),
        ("MNM1", "m1", "done", "VSS", 0.3, 1.4, ""),
        ("MPM2", "m2", "m1", "VDD", 0.6, 1.4, ""),
        ("MNM2", "m2", "m1", "VSS", 0.3, 0.13, ""),
        ("MPM3", "m3", "m2", "VDD", 0.6, 0.13, ""),
        ("MNM3", "m3", "m2", "VSS", 0.3, 1.4, ""),
        ("MPM4", "m4", "m3", "VDD", 0.6, 1.4, ""),
        ("MNM4", "m4", "m3", "VSS", 0.3, 0.13, ""),
        ("MPM5", "hold_n", "m4", "VDD", 0.6, 0.13, "short devices the other way, so HOLD_N is back within 1 ns of DONE's fall"),
        ("MNM5", "hold_n", "m4", "VSS", 0.3, 1.4, ""),
    ]),
    ("end of read: BUSY cleared after the precharge has begun", [
        ("MPH1", "h1", "hold_n", "VDD", 0.6, 0.5, "slow one way, PAE falls about 0.2 ns after PRE_N at tt, once the precharge holds the bitlines"),
        ("MNH1", "h1", "hold_n", "VSS", 0.3, 0.13, ""),
        ("MPH2", "reset_n", "h1", "VDD", 0.6, 0.13, "short the other way, RESET_N back at once"),
        ("MNH2", "reset_n", "h1", "VSS", 0.3, 0.5, ""),
    ]),
]

HEADER = """v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
"""


def um(value):
    return f"{value:g}u"


def schematic():
    lines = [HEADER.rstrip("\n")]
    lines.append("T {generated by xschem/make_read_timer.py from its device table; edit the table, not this file} "
                 "-400 -420 0 0 0.3 0.3 {}")
    label = 0

    def pin_label(x, y, net, flip):
        nonlocal label
        label += 1
        lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label} lab={net}}}")

    for index, (kind, net) in enumerate(PINS):
        lines.append(f"C {{devices/{kind}.sym}} -400 {-300 + 40 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    y0 = 0
    for title, devices in SECTIONS:
        lines.append(f"T {{{title}}} -40 {y0 - 120} 0 0 0.3 0.3 {{}}")
        for index, (name, drain, gate, source, w, l, reason) in enumerate(devices):
            x = 200 * (index % 6)
            y = y0 + 160 * (index // 6)
            if reason:
                lines.append(f"T {{{reason}}} {x + 40} {y - 70} 0 0 0.2 0.2 {{}}")
            if gate is None:
                # MIM capacitor: top plate c0 at (x, y-30), bottom plate c1 at (x, y+30)
                lines.append(f"C {{{CMIM}}} {x} {y} 0 0 {{name={name} model=cap_cmim "
                             f"w={w:g}e-6 l={l:g}e-6 m=1 spiceprefix=X}}")
                pin_label(x, y - 30, drain, 1)
                pin_label(x, y + 30, source, 1)
                continue
            pmos = name[1] == "P"
            symbol, model = (PMOS, "sg13_lv_pmos") if pmos else (NMOS, "sg13_lv_nmos")
            lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name} l={um(l)} w={um(w)} ng=1 m=1 "
                         f"model={model} spiceprefix=X}}")
            top, bottom = (source, drain) if pmos else (drain, source)
            pin_label(x + 20, y - 30, top, 1)
            pin_label(x - 20, y, gate, 0)
            pin_label(x + 20, y + 30, bottom, 1)
            pin_label(x + 20, y, "VDD" if pmos else "VSS", 1)
        rows = (len(devices) + 5) // 6
        y0 += 160 * rows + 260
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_name("read_timer.sch").write_text(schematic())
