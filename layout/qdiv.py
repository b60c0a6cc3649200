#!/usr/bin/env python3
# quadrature divider layout

import argparse
import pathlib
import sys
import tempfile

import gdstk

ROOT = pathlib.Path(__file__).resolve().parents[1]

# device widths, um per finger
SIZE = {
    "sample": 2.5, "stage2_p": 3.0,
    "stage3_n": 1.5, "stage3_p": 3.5,
    "toggle_n": 0.5, "toggle_p": 2.0, "clock_copy_p": 1.6,
    "reset_n": 0.42, "reset_p": 0.42,
    "t_n": 0.8, "t_p": 2.5, "u_n": 1.25, "u_p": 2.5,
    "out_n": 2.7, "out_p": 3.6, "cross_n": 0.8, "cross_p": 2.0,
    "div16_n": 0.42, "div16_p": 0.84, "div16_clock_n": 0.6, "div16_clock_p": 1.2,
    "reset_inverter_n": 0.42, "reset_inverter_p": 0.84,
}
LENGTH = 0.15

# drawing helpers
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
END_REGION = 0.33
CONTACT_REGION = 0.37
STEP_REGION = 0.4
SHARED_REGION = 0.21


def box(cell, layer, x0, y0, x1, y1):
    def snap(value):
        return round(value / 0.005) * 0.005
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def cut(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def mos(cell, x, edge, hang, terms):
    """One diffusion strip: "c" a contacted region, "w" a wider one between unequal widths, "s" a shared
    uncontacted region, a number a gate of that width.

    The strip starts at x, its widths are aligned on edge and hang down (hang = -1) or up (+1).
    Returns the gate centres and the li columns (x, y0, y1)."""
    def span(width):
        return (edge + hang * width, edge) if hang < 0 else (edge, edge + width)

    regions, gates = [], []
    position = x
    for index, term in enumerate(terms):
        if isinstance(term, str):
            size = {"c": CONTACT_REGION, "w": STEP_REGION, "s": SHARED_REGION}[term]
            if index in (0, len(terms) - 1):
                size = END_REGION
            regions.append((term, position, position + size))
            position += size
        else:
            gates.append((position + LENGTH / 2, term))
            position += LENGTH

    # diffusion under each gate with its own width; the wider one stops short of the narrower gate
    for index, (centre, width) in enumerate(gates):
        left, right = regions[index][1], regions[index + 1][2]
        if regions[index][0] == "w" and gates[index - 1][1] < width:
            left = (regions[index][1] + regions[index][2]) / 2 - 0.125
        if regions[index + 1][0] == "w" and gates[index + 1][1] < width:
            right = (regions[index + 1][1] + regions[index + 1][2]) / 2 + 0.125
        bottom, top = span(width)
        box(cell, "diff", left, bottom, right, top)
        box(cell, "poly", centre - LENGTH / 2, bottom - 0.13, centre + LENGTH / 2, top + 0.13)

    # licon columns, within the narrower neighbour
    columns = []
    for index, (kind, left, right) in enumerate(regions):
        if kind == "s":
            continue
        widths = [gates[i][1] for i in (index - 1, index) if 0 <= i < len(gates)]
        y0, y1 = span(min(widths))
        count = int((y1 - y0 - 0.12 - 0.17) / 0.34 + 1e-6) + 1
        middle = (y0 + y1) / 2
        centre = right - 0.145 if index == len(regions) - 1 else (left + 0.145 if index == 0 else (left + right) / 2)
        for row in range(count):
            cut(cell, "licon", centre, middle + (row - (count - 1) / 2) * 0.34, 0.17)
        top = middle + (count - 1) / 2 * 0.34 + 0.085 + 0.09
        bottom = middle - (count - 1) / 2 * 0.34 - 0.085 - 0.09
        box(cell, "li", centre - 0.085, bottom, centre + 0.085, top)
        columns.append((centre, bottom, top))
    return [g[0] for g in gates], columns


def gate_pad(cell, gate, licon_x, y, reach_y):
    """Poly pad with its contact and li, joined to a gate line that ends at reach_y."""
    box(cell, "poly", gate - LENGTH / 2, min(y, reach_y), gate + LENGTH / 2, max(y, reach_y))
    box(cell, "poly", min(gate - LENGTH / 2, licon_x - 0.135), y - 0.165, max(gate + LENGTH / 2, licon_x + 0.135), y + 0.165)
    cut(cell, "licon", licon_x, y, 0.17)
    box(cell, "li", licon_x - 0.085, y - 0.175, licon_x + 0.085, y + 0.175)


def via_stack(cell, x, y, bottom, top):
    """Cuts and landing pads from bottom ("li", "met1", "met2") up to top."""
    order = ["li", "met1", "met2", "met3"]
    for lower in order[order.index(bottom):order.index(top)]:
        if lower == "li":
            box(cell, "li", x - 0.085, y - 0.175, x + 0.085, y + 0.175)
            cut(cell, "mcon", x, y, 0.17)
            box(cell, "met1", x - 0.13, y - 0.175, x + 0.13, y + 0.175)
        elif lower == "met1":
            cut(cell, "via", x, y, 0.15)
            box(cell, "met1", x - 0.13, y - 0.175, x + 0.13, y + 0.175)
            box(cell, "met2", x - 0.13, y - 0.175, x + 0.13, y + 0.175)
        else:
            cut(cell, "via2", x, y, 0.2)
            box(cell, "met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
            box(cell, "met3", x - 0.165, y - 0.365, x + 0.165, y + 0.365)


def rail(cell, x0, x1, y, implant, breaks=()):
    """Supply rail on met1 over a tap strip, its li cut where a signal crosses under on li."""
    box(cell, "met1", x0, y - 0.24, x1, y + 0.24)
    box(cell, "tap", x0 + 0.1, y - 0.17, x1 - 0.1, y + 0.17)
    box(cell, implant, x0 - 0.025, y - 0.295, x1 + 0.025, y + 0.295)
    edges = [x0 + 0.1] + [value for gap in sorted(breaks) for value in gap] + [x1 - 0.1]
    for left, right in zip(edges[::2], edges[1::2]):
        box(cell, "li", left, y - 0.17, right, y + 0.17)
        count = int((right - left - 0.7) / 0.34) + 1
        for index in range(count):
            cut(cell, "licon", left + 0.35 + index * 0.34, y, 0.17)
        count = int((right - left - 0.7) / 0.38) + 1
        for index in range(count):
            cut(cell, "mcon", left + 0.35 + index * 0.38, y, 0.17)


def pin(cell, layer, text, x0, y0, x1, y1):
    number = LAYER[layer][0]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=16))
    cell.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=number, texttype=5))


# heights of the core row above the shared vssd rail; the clock trunks run over the PMOS
VSS_Y = 0.24
N_TOP = 3.25
N_PAD = 3.65
Z_ROW = 4.1
X_ROW = 4.45
P_PAD = 5.0
P_BOTTOM = 5.4
CLOCK_Y = {"ckp": 5.85, "ckn": 6.95}
VSS_LINE_Y = 6.4
RST_Y = 2.4
RSTB_Y = 8.5
VDD_TOP_Y = 9.42

# heights of the buffer row below it
T_PAD = -0.5
B_N_TOP = -0.9
B_PAD = -4.0
B_LINK = -4.45
B_PAD_LOW = -4.55
B_P_TOP = -4.95
VDD_BOTTOM_Y = -8.99
TRACK_Y = [-5.45, -6.15, -6.85, -7.55]

SLICE = 5.95
Z_CROSSING = 2.765

# ring order: name, clock, toggle slot, reset slot, div16 copies
PHASES = [
    ("i", "ckp", "toggle", "set_p", False),
    ("q", "ckn", "clock_copy", "set_p", True),
    ("ib", "ckp", "copy", "set_n", True),
    ("qb", "ckn", "copy", "set_n", True),
]


def core(cell, x0, clock, toggle, reset):
    def at(x):
        return x0 + x

    # stage 2, Y
    (sample_gate, y_clock), n_cols = mos(cell, at(0.3), N_TOP, -1, ["c", SIZE["sample"], "s", SIZE["sample"], "c"])
    _, p_cols = mos(cell, at(0.66), P_BOTTOM, 1, ["c", SIZE["stage2_p"], "c"])
    vss, y_n = n_cols
    vdd, y_p = p_cols
    box(cell, "li", vss[0] - 0.085, VSS_Y, vss[0] + 0.085, vss[2])
    box(cell, "li", vdd[0] - 0.085, vdd[1], vdd[0] + 0.085, VDD_TOP_Y)
    box(cell, "li", y_n[0] - 0.085, y_n[1], y_n[0] + 0.085, y_p[2])
    gate_pad(cell, sample_gate, sample_gate - 0.08, N_PAD, N_TOP)
    box(cell, "poly", y_clock - LENGTH / 2, N_TOP, y_clock + LENGTH / 2, P_BOTTOM)
    clocks = [(y_clock, y_clock - 0.08, P_BOTTOM)]

    # stage 3, Z
    (y_gate, z_clock), n_cols = mos(cell, at(1.74), N_TOP, -1, ["c", SIZE["stage3_n"], "s", SIZE["stage3_n"], "c"])
    _, p_cols = mos(cell, at(1.74), P_BOTTOM, 1, ["c", SIZE["stage3_p"], "c"])
    vss, z_n = n_cols
    vdd, z_p = p_cols
    box(cell, "li", vss[0] - 0.085, VSS_Y, vss[0] + 0.085, vss[2])
    box(cell, "li", vdd[0] - 0.085, vdd[1], vdd[0] + 0.085, VDD_TOP_Y)
    gate_pad(cell, y_gate, y_gate - 0.08, N_PAD, N_TOP)
    box(cell, "poly", y_gate - LENGTH / 2, N_TOP, y_gate + LENGTH / 2, P_BOTTOM)
    box(cell, "li", y_n[0] - 0.085, N_PAD - 0.085, y_gate - 0.08 + 0.085, N_PAD + 0.085)

    # The Z stack's clock pad sits under the Z pull-up, so its line stops at the pad and
    # the pad reaches right to leave room for Z's li.
    clocks.append((z_clock, z_clock + 0.24, N_TOP))

    # Z net within the slice and on to the next slice's sampling gate
    box(cell, "li", z_n[0] - 0.085, T_PAD, z_n[0] + 0.085, Z_ROW + 0.085)
    box(cell, "li", z_p[0] - 0.085, Z_ROW - 0.085, z_p[0] + 0.085, z_p[2])
    box(cell, "li", z_p[0] - 0.085, Z_ROW - 0.085, at(SLICE + 0.71), Z_ROW + 0.085)
    box(cell, "li", at(SLICE + 0.54), N_PAD, at(SLICE + 0.71), Z_ROW + 0.085)

    # reset device and its off copy
    (n_gate,), n_cols = mos(cell, at(3.18), N_TOP, -1, ["c", SIZE["reset_n"], "c"])
    (p_gate,), p_cols = mos(cell, at(3.18), P_BOTTOM, 1, ["c", SIZE["reset_p"], "c"])
    z_n, vss = n_cols
    z_p, vdd = p_cols
    box(cell, "li", z_n[0] - 0.085, z_n[1], z_n[0] + 0.085, z_p[2])
    box(cell, "li", vss[0] - 0.085, VSS_Y, vss[0] + 0.085, vss[2])
    box(cell, "li", vdd[0] - 0.085, vdd[1], vdd[0] + 0.085, VDD_TOP_Y)
    gate_pad(cell, n_gate, n_gate + 0.08, N_PAD, N_TOP)
    gate_pad(cell, p_gate, p_gate + 0.08, P_PAD, P_BOTTOM)
    if reset == "set_p":
        box(cell, "li", n_gate - 0.005, N_PAD - 0.175, vss[0] + 0.085, N_PAD + 0.175)
        box(cell, "li", vss[0] - 0.085, vss[1], vss[0] + 0.085, N_PAD + 0.175)
        via_stack(cell, p_gate + 0.08, P_PAD, "li", "met1")
        box(cell, "met1", p_gate + 0.08 - 0.13, P_PAD, p_gate + 0.08 + 0.13, RSTB_Y + 0.175)
        via_stack(cell, p_gate + 0.08, RSTB_Y, "met1", "met2")
    else:
        box(cell, "li", p_gate - 0.005, P_PAD - 0.175, vdd[0] + 0.085, P_PAD + 0.175)
        box(cell, "li", vdd[0] - 0.085, P_PAD - 0.175, vdd[0] + 0.085, vdd[2])
        via_stack(cell, n_gate + 0.08, N_PAD, "li", "met1")
        box(cell, "met1", n_gate + 0.08 - 0.13, RST_Y - 0.175, n_gate + 0.08 + 0.13, N_PAD)
        via_stack(cell, n_gate + 0.08, RST_Y, "met1", "met2")

    # toggle input, or its copy; the clock device only where a clock gate needs balancing
    p_terms = ["c", SIZE["toggle_p"], "c"]
    if toggle == "toggle":
        p_terms = ["c", SIZE["toggle_p"], "w", SIZE["toggle_p"], "c"]
    if toggle == "clock_copy":
        p_terms = ["c", SIZE["toggle_p"], "w", SIZE["clock_copy_p"], "c"]
    p_gates, p_cols = mos(cell, at(4.26), P_BOTTOM, 1, p_terms)
    (n_gate,), n_cols = mos(cell, at(4.26), N_TOP, -1, ["c", SIZE["toggle_n"], "c"])
    box(cell, "poly", n_gate - LENGTH / 2, N_TOP, n_gate + LENGTH / 2, P_BOTTOM)
    gate_pad(cell, n_gate, n_gate - 0.08, N_PAD, N_TOP)
    box(cell, "li", n_gate - 0.165, N_PAD, n_gate + 0.005, Z_ROW + 0.085)
    box(cell, "li", n_cols[0][0] - 0.085, VSS_Y, n_cols[0][0] + 0.085, n_cols[0][2])
    box(cell, "li", p_cols[0][0] - 0.085, p_cols[0][1], p_cols[0][0] + 0.085, VDD_TOP_Y)
    if toggle == "toggle":
        x_n, x_p = n_cols[1], p_cols[2]
        via_stack(cell, x_n[0], 3.0, "li", "met1")
        box(cell, "met1", x_n[0] - 0.07, 3.0, x_n[0] + 0.07, X_ROW + 0.115)
        via_stack(cell, x_p[0], 6.5, "li", "met1")
        box(cell, "met1", x_p[0] - 0.07, X_ROW - 0.115, x_p[0] + 0.07, 6.5)
        box(cell, "met1", at(0.625) - 0.13, X_ROW - 0.115, x_p[0] + 0.07, X_ROW + 0.115)
        via_stack(cell, at(0.625), N_PAD, "li", "met1")
        box(cell, "met1", at(0.625) - 0.13, N_PAD, at(0.625) + 0.13, X_ROW + 0.115)
    else:
        box(cell, "li", n_cols[1][0] - 0.085, VSS_Y, n_cols[1][0] + 0.085, n_cols[1][2])
        for column in p_cols[1:]:
            box(cell, "li", column[0] - 0.085, column[1], column[0] + 0.085, VDD_TOP_Y)
    if len(p_gates) > 1:
        clocks.append((p_gates[1], p_gates[1] - 0.08, P_BOTTOM))

    # clock gates up to their trunk
    for gate, licon_x, reach in clocks:
        gate_pad(cell, gate, licon_x, P_PAD, reach)
        via_stack(cell, licon_x, P_PAD, "li", "met1")
        box(cell, "met1", licon_x - 0.13, P_PAD, licon_x + 0.13, CLOCK_Y[clock] + 0.16)
        cut(cell, "via", licon_x, CLOCK_Y[clock], 0.15)


def buffer(cell, x0, own, partner, copies):
    def at(x):
        return x0 + x

    def to_vss(column):
        box(cell, "li", column[0] - 0.085, column[1], column[0] + 0.085, VSS_Y)

    def to_vdd(column):
        box(cell, "li", column[0] - 0.085, VDD_BOTTOM_Y, column[0] + 0.085, column[2])

    def through(n_column, p_column, bottom=None):
        box(cell, "li", n_column[0] - 0.085, bottom if bottom is not None else p_column[1], n_column[0] + 0.085,
            n_column[2])

    def shared(gates, n_width):
        for gate in gates:
            box(cell, "poly", gate - LENGTH / 2, B_N_TOP - n_width, gate + LENGTH / 2, B_P_TOP)

    # t, u and the cross pair half in one strip
    n_terms = ["c", SIZE["t_n"], "w", SIZE["u_n"], "c", SIZE["u_n"], "w", SIZE["cross_n"], "c"]
    p_terms = ["c", SIZE["t_p"], "w", SIZE["u_p"], "c", SIZE["u_p"], "w", SIZE["cross_p"], "c"]
    gates, n_cols = mos(cell, at(2.44), B_N_TOP, -1, n_terms)
    _, p_cols = mos(cell, at(2.44), B_P_TOP, -1, p_terms)
    t_gate, u_gates, cross_gate = gates[0], gates[1:3], gates[3]
    shared([t_gate], SIZE["t_n"])
    shared(u_gates, SIZE["u_n"])
    shared([cross_gate], SIZE["cross_n"])
    t_col, u_col, cross_col = n_cols[0], n_cols[2], n_cols[4]
    through(t_col, p_cols[0])
    through(u_col, p_cols[2], TRACK_Y[-1] - 0.2)
    through(cross_col, p_cols[4])
    for index in (1, 3):
        to_vss(n_cols[index])
        to_vdd(p_cols[index])

    # Z lands on the t pad from the rail crossing above
    gate_pad(cell, t_gate, t_gate - 0.08, T_PAD, B_N_TOP)

    # t to the u gates, and the cross pair output onto u
    gate_pad(cell, u_gates[0], u_gates[0] - 0.08, B_PAD, B_P_TOP)
    box(cell, "poly", u_gates[0] - LENGTH / 2, B_PAD - 0.165, u_gates[1] + LENGTH / 2, B_PAD + 0.165)
    box(cell, "li", t_col[0] - 0.085, B_PAD - 0.085, u_gates[0] - 0.08 + 0.085, B_PAD + 0.085)
    box(cell, "li", u_col[0] - 0.085, B_LINK - 0.085, cross_col[0] + 0.085, B_LINK + 0.085)

    # cross pair gate on the partner's track, u on its own
    gate_pad(cell, cross_gate, cross_gate - 0.08, B_PAD, B_P_TOP)
    via_stack(cell, cross_gate - 0.08, B_PAD, "li", "met1")
    # Run every stub down to the lowest track, so that each u node carries the same stub.
    box(cell, "met1", cross_gate - 0.08 - 0.13, TRACK_Y[-1] - 0.175, cross_gate - 0.08 + 0.13, B_PAD)
    via_stack(cell, cross_gate - 0.08, partner, "met1", "met2")
    via_stack(cell, u_col[0], own, "li", "met1")
    via_stack(cell, u_col[0], own, "met1", "met2")

    # output stage
    gates, n_cols = mos(cell, at(5.14), B_N_TOP, -1, ["c", SIZE["out_n"], "c", SIZE["out_n"], "c"])
    _, p_cols = mos(cell, at(5.14), B_P_TOP, -1, ["c", SIZE["out_p"], "c", SIZE["out_p"], "c"])
    shared(gates, SIZE["out_n"])
    out_col = n_cols[1]
    through(out_col, p_cols[1])
    for index in (0, 2):
        to_vss(n_cols[index])
        to_vdd(p_cols[index])
    gate_pad(cell, gates[0], gates[0] - 0.08, B_PAD, B_P_TOP)
    box(cell, "poly", gates[0] - LENGTH / 2, B_PAD - 0.165, gates[1] + LENGTH / 2, B_PAD + 0.165)
    box(cell, "li", cross_col[0] - 0.085, B_PAD - 0.085, gates[0] - 0.08 + 0.085, B_PAD + 0.085)

    # phase output on met1, as long in every slice as where it reaches the div16 copy
    via_stack(cell, out_col[0], B_LINK, "li", "met1")
    copy_pad = 7.225
    box(cell, "met1", out_col[0] - 0.13, B_LINK - 0.13, at(copy_pad) + 0.13, B_LINK + 0.13)
    box(cell, "met1", at(copy_pad) - 0.13, B_LINK - 0.13, at(copy_pad) + 0.13, B_PAD + 0.175)
    output = (out_col[0], B_LINK)

    # copies of the div16 input and its clock buffer
    if copies:
        gates, n_cols = mos(cell, at(6.74), B_N_TOP, -1, ["c", SIZE["div16_n"], "w", SIZE["div16_clock_n"], "c"])
        _, p_cols = mos(cell, at(6.74), B_P_TOP, -1, ["c", SIZE["div16_p"], "w", SIZE["div16_clock_p"], "c"])
        shared(gates[:1], SIZE["div16_n"])
        shared(gates[1:], SIZE["div16_clock_n"])
        through(n_cols[0], p_cols[0])
        through(n_cols[2], p_cols[2])
        to_vss(n_cols[1])
        to_vdd(p_cols[1])
        gate_pad(cell, gates[0], gates[0] + 0.08, B_PAD, B_P_TOP)
        via_stack(cell, gates[0] + 0.08, B_PAD, "li", "met1")
        gate_pad(cell, gates[1], gates[1] - 0.08, B_PAD_LOW, B_P_TOP)
        box(cell, "li", n_cols[0][0] - 0.085, B_LINK - 0.085, gates[1] - 0.08 + 0.085, B_LINK + 0.085)
    else:
        # Draw the copy's gate line and pad alone, to give this output the same wire as the others.
        gate = at(copy_pad - 0.08)
        box(cell, "poly", gate - LENGTH / 2, B_N_TOP - SIZE["div16_n"] - 0.13, gate + LENGTH / 2, B_P_TOP + 0.13)
        gate_pad(cell, gate, gate + 0.08, B_PAD, B_P_TOP)
        via_stack(cell, gate + 0.08, B_PAD, "li", "met1")
    return output


def dummy(cell, x0, sample=True):
    """A slice of the same strips, every NMOS tied to vssd and every PMOS to vddd."""
    def at(x):
        return x0 + x

    # The stacks' inner nodes are contacted here, since an inner node would leave them unshorted,
    # and the strips move right to keep their spacing.
    core_n = [(1.9, ["c", SIZE["stage3_n"], "c", SIZE["stage3_n"], "c"]), (3.5, ["c", SIZE["reset_n"], "c"]),
              (4.58, ["c", SIZE["toggle_n"], "c"])]
    if sample:
        core_n.insert(0, (0.14, ["c", SIZE["sample"], "c", SIZE["sample"], "c"]))
    core_p = [(0.66, ["c", SIZE["stage2_p"], "c"]), (1.74, ["c", SIZE["stage3_p"], "c"]),
              (3.18, ["c", SIZE["reset_p"], "c"]),
              (4.26, ["c", SIZE["toggle_p"], "w", SIZE["toggle_p"], "c"])]
    buffer_n = [(2.44, ["c", SIZE["t_n"], "w", SIZE["u_n"], "c", SIZE["u_n"], "w", SIZE["cross_n"], "c"]),
                (5.14, ["c", SIZE["out_n"], "c", SIZE["out_n"], "c"]),
                (6.74, ["c", SIZE["div16_n"], "w", SIZE["div16_clock_n"], "c"])]
    buffer_p = [(2.44, ["c", SIZE["t_p"], "w", SIZE["u_p"], "c", SIZE["u_p"], "w", SIZE["cross_p"], "c"]),
                (5.14, ["c", SIZE["out_p"], "c", SIZE["out_p"], "c"]),
                (6.74, ["c", SIZE["div16_p"], "w", SIZE["div16_clock_p"], "c"])]

    # Tie each row's gates on a poly bar with contacts into one li sheet on the rail, so that
    # every dummy has all four terminals on one supply and LVS drops it.
    for strips, edge, hang, bar_y, rail_y in ((core_n, N_TOP, -1, N_PAD, VSS_Y), (core_p, P_BOTTOM, 1, P_PAD, VDD_TOP_Y),
                                              (buffer_n, B_N_TOP, -1, B_PAD, VSS_Y),
                                              (buffer_p, B_P_TOP, -1, B_PAD_LOW, VDD_BOTTOM_Y)):
        gates, columns = [], []
        for x, terms in strips:
            found, found_columns = mos(cell, at(x), edge, hang, terms)
            gates += found
            columns += found_columns
        for gate in gates:
            box(cell, "poly", gate - LENGTH / 2, edge, gate + LENGTH / 2, bar_y)
        box(cell, "poly", gates[0] - LENGTH / 2, bar_y - 0.165, gates[-1] + LENGTH / 2, bar_y + 0.165)
        for column in columns:
            if gates[0] < column[0] < gates[-1]:
                cut(cell, "licon", column[0], bar_y, 0.17)
        low = min(columns, key=lambda column: column[0])[0] - 0.085
        high = max(columns, key=lambda column: column[0])[0] + 0.085
        box(cell, "li", low, min(bar_y, rail_y) - (0.175 if bar_y < rail_y else 0), high,
            max(bar_y, rail_y) + (0.175 if bar_y > rail_y else 0))
    box(cell, "lvtn", at(0.12), N_TOP - SIZE["sample"] - 0.18, at(3.09), N_TOP + 0.18)
    box(cell, "lvtn", at(2.26), B_N_TOP - SIZE["u_n"] - 0.18, at(5.05), B_N_TOP + 0.18)


def main():
    parser = argparse.ArgumentParser(description="Draw the quadrature divider as GDS.")
    parser.add_argument("out", nargs="?", default=str(ROOT / "build/layout/qdiv.gds"), help="GDS file to write")
    out = pathlib.Path(parser.parse_args().out)
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryFile(dir=out.parent):
            pass
    except OSError as error:
        sys.exit(f"error: cannot write {out}, because {out.parent} is not a writable folder ({error.strerror}); "
                 "give another output path")

    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("qdiv")
    left, reset_x = -SLICE - 2.0, 5 * SLICE + 0.3
    right = 4 * SLICE + 8.7

    # four slices in ring order
    for index, (phase, clock, toggle, reset, copies) in enumerate(PHASES):
        x0 = index * SLICE
        print(f"qdiv: slice {phase} at x = {x0:.2f} um")
        core(cell, x0, clock, toggle, reset)
        output = buffer(cell, x0, TRACK_Y[index], TRACK_Y[(index + 2) % 4], copies)
        pin(cell, "met1", phase, output[0] - 0.13, output[1] - 0.13, output[0] + 0.13, output[1] + 0.13)

        # lvt marks over the low-Vt stacks, taper and cross pair
        box(cell, "lvtn", x0 + 0.12, N_TOP - SIZE["sample"] - 0.18, x0 + 3.09, N_TOP + 0.18)
        box(cell, "lvtn", x0 + 2.26, B_N_TOP - SIZE["u_n"] - 0.18, x0 + 5.05, B_N_TOP + 0.18)

    # dummy slices at both ends, the right one holding the copy of a sampling input on the last Z node
    print("qdiv: dummy slices at both ends")
    dummy(cell, -SLICE)
    dummy(cell, 4 * SLICE, sample=False)
    x0 = 4 * SLICE
    (gate,), columns = mos(cell, x0 + 0.3, N_TOP, -1, ["c", SIZE["sample"], "c"])
    gate_pad(cell, gate, gate - 0.08, N_PAD, N_TOP)
    for column in columns:
        box(cell, "li", column[0] - 0.085, VSS_Y, column[0] + 0.085, column[2])
    box(cell, "lvtn", x0 + 0.12, N_TOP - SIZE["sample"] - 0.18, x0 + 1.29, N_TOP + 0.18)

    # reset inverter
    (gate,), n_cols = mos(cell, reset_x, N_TOP, -1, ["c", SIZE["reset_inverter_n"], "c"])
    _, p_cols = mos(cell, reset_x, P_BOTTOM, 1, ["c", SIZE["reset_inverter_p"], "c"])
    box(cell, "poly", gate - LENGTH / 2, N_TOP, gate + LENGTH / 2, P_BOTTOM)
    box(cell, "li", n_cols[0][0] - 0.085, VSS_Y, n_cols[0][0] + 0.085, n_cols[0][2])
    box(cell, "li", p_cols[0][0] - 0.085, p_cols[0][1], p_cols[0][0] + 0.085, VDD_TOP_Y)
    box(cell, "li", n_cols[1][0] - 0.085, n_cols[1][1], n_cols[1][0] + 0.085, RSTB_Y + 0.175)
    gate_pad(cell, gate, gate - 0.08, N_PAD, N_TOP)
    via_stack(cell, gate - 0.08, N_PAD, "li", "met1")
    box(cell, "met1", gate - 0.08 - 0.13, RST_Y - 0.175, gate - 0.08 + 0.13, N_PAD)
    via_stack(cell, gate - 0.08, RST_Y, "met1", "met2")
    via_stack(cell, n_cols[1][0], RSTB_Y, "li", "met1")
    via_stack(cell, n_cols[1][0], RSTB_Y, "met1", "met2")

    # rails, and vddd joined at the left over met3
    breaks = [(i * SLICE + Z_CROSSING - 0.255, i * SLICE + Z_CROSSING + 0.255) for i in range(4)]
    rail(cell, left, right, VSS_Y, "psdm", breaks)
    rail(cell, left, right, VDD_TOP_Y, "nsdm")
    rail(cell, left, right, VDD_BOTTOM_Y, "nsdm")
    for y in (VDD_TOP_Y, VDD_BOTTOM_Y):
        via_stack(cell, left + 0.5, y, "met1", "met3")
    box(cell, "met3", left + 0.335, VDD_BOTTOM_Y, left + 0.665, VDD_TOP_Y)

    # clock trunks with a vssd line between them, and the reset lines
    # Each trunk spans only the two slices that it clocks, so both have the same length.
    for index, (name, y) in enumerate(CLOCK_Y.items()):
        x_first = index * SLICE + 0.8
        box(cell, "met2", x_first, y - 0.13, x_first + 2 * SLICE + 2.13, y + 0.13)
        pin(cell, "met2", name, x_first, y - 0.13, x_first + 0.26, y + 0.13)
    box(cell, "met2", left + 1.2, VSS_LINE_Y - 0.07, 3 * SLICE + 2.875, VSS_LINE_Y + 0.07)
    box(cell, "met2", left + 1.2, VSS_LINE_Y - 0.13, left + 1.6, VSS_LINE_Y + 0.13)
    cut(cell, "via", left + 1.4, VSS_LINE_Y, 0.15)
    box(cell, "met1", left + 1.27, VSS_Y, left + 1.53, VSS_LINE_Y + 0.175)
    box(cell, "met2", left + 1.0, RST_Y - 0.13, reset_x + 0.455, RST_Y + 0.13)
    pin(cell, "met2", "rst", left + 1.0, RST_Y - 0.13, left + 1.4, RST_Y + 0.13)
    box(cell, "met2", 3.5, RSTB_Y - 0.13, reset_x + 0.795, RSTB_Y + 0.13)

    # cross-pair tracks, all four the same length
    for index, y in enumerate(TRACK_Y):
        first = index % 2
        box(cell, "met2", first * SLICE + 3.525, y - 0.13, (first + 2) * SLICE + 4.515, y + 0.13)

    # supply pins
    pin(cell, "met1", "vssd", left, VSS_Y - 0.24, left + 0.5, VSS_Y + 0.24)
    pin(cell, "met1", "vddd", left, VDD_TOP_Y - 0.24, left + 0.5, VDD_TOP_Y + 0.24)

    # wells, implants and poly-contact marks over whole rows
    box(cell, "nwell", left - 0.2, P_BOTTOM - 0.3, right + 0.2, VDD_TOP_Y + 0.43)
    box(cell, "nwell", left - 0.2, VDD_BOTTOM_Y - 0.46, right + 0.2, B_P_TOP + 0.45)
    box(cell, "nsdm", left + 1.0, 0.625, right - 0.3, N_TOP + 0.125)
    box(cell, "psdm", left + 1.0, P_BOTTOM - 0.125, right - 0.3, P_BOTTOM + SIZE["stage3_p"] + 0.125)
    box(cell, "nsdm", left + 1.0, B_N_TOP - SIZE["out_n"] - 0.125, right - 0.3, B_N_TOP + 0.125)
    box(cell, "psdm", left + 1.0, B_P_TOP - SIZE["out_p"] - 0.125, right - 0.3, B_P_TOP + 0.125)
    box(cell, "npc", left + 1.0, N_PAD - 0.185, right - 0.3, N_PAD + 0.185)
    box(cell, "npc", left + 1.0, P_PAD - 0.185, right - 0.3, P_PAD + 0.185)
    box(cell, "npc", left + 1.0, B_PAD_LOW - 0.185, right - 0.3, B_PAD + 0.185)
    box(cell, "npc", left + 1.0, T_PAD - 0.185, right - 0.3, T_PAD + 0.185)

    try:
        library.write_gds(str(out))
    except OSError as error:
        sys.exit(f"error: cannot write {out} ({error.strerror}); give another output path")
    width, height = right - left, VDD_TOP_Y - VDD_BOTTOM_Y + 0.48
    print(f"qdiv: {width:.1f} x {height:.1f} um, {width * height:.0f} um2, wrote {out}")


if __name__ == "__main__":
    main()
