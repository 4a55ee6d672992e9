#!/usr/bin/env python3
# fg_dac layout

from pathlib import Path
import re
import sys

import gdstk

from primitives import (LABELS, LI, LICON, MCON, MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM, RING, RPM, TAP,
                        TRACK_HEIGHT, TRACK_PITCH, TRUNK_PITCH, VIA3, Mos, Row, box, cuts, label, mim, mos_row,
                        read_sizes, resistor, snap, standard_cell, start, track, trunk_x, trunks, trunks_and_labels,
                        via1, via2, width, write)
import primitives

# sizes from the schematic, which LVS holds the layout to
SCHEMATIC = Path(__file__).resolve().parent.parent / "spice" / "fg_dac.spice"
TEXT = SCHEMATIC.read_text()


def string_chain():
    """Segments of the string from TOP down, each with the node below it"""
    below = {}
    for line in TEXT.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].startswith("Xseg"):
            below[words[1]] = (words[0], words[2])
    chain, node = [], "TOP"
    while node in below:
        name, node = below.pop(node)
        chain.append((name, node))
    if below:
        sys.exit(f"{SCHEMATIC}: segments {', '.join(name for name, _ in below.values())} are not on the string")
    return chain


CHAIN = string_chain()
STRING = [name for name, _ in CHAIN]
LOWER_NODE = dict(CHAIN)
CAPACITORS = ["Xhold1", "Xhold2", "Xtimer"]
DEVICES, RESISTORS = read_sizes(SCHEMATIC, {name: 1 for name in STRING + CAPACITORS})
LVT = {line.split()[0] for line in TEXT.splitlines() if line.startswith("X") and "_lvt" in line.split("$")[0]}

# head resistance of a stripe, from the schematic's length fit
FIT = re.search(r"R = ([\d.]+) ohm \+ ([\d.]+) ohm/um \* l", TEXT)
if FIT is None:
    sys.exit(f"{SCHEMATIC}: no resistor length fit (R = A ohm + B ohm/um * l) in its comments")
HEAD_LENGTH = float(FIT[1]) / float(FIT[2])

# kit cells of the schematic: {instance: (cell, {pin: net})}
KIT_PINS = {"inv_1": "A VGND VNB VPB VPWR Y"}
KIT = {}
for line in TEXT.splitlines():
    words = line.split("$")[0].split()
    if words and words[0].startswith("X") and words[-1].startswith("sky130_fd_sc_hd__"):
        kind = words[-1].removeprefix("sky130_fd_sc_hd__")
        KIT[words[0]] = (kind, dict(zip(KIT_PINS[kind].split(), words[1:-1])))

# taps on inputs A and B of each first-level selector
LEAF_TAPS = {j: (2 * j, 2 * j + 1) for j in range(16)}
LEAF_OF = {k: (j, pin) for j, pair in LEAF_TAPS.items() for pin, k in zip("AB", pair)}
TAPS = [f"tap{k}" for k in range(32)]

# string geometry
# Every stripe is as wide. The longest segment is folded into two equal stripes in series, each shorter by half
# a head, so that the pair keeps the schematic's resistance. LVS sees the pair as one resistor within its 1 %
# of length, which allows one extra head only. Both halves meet their neighbours at the top, so no bottom join
# runs the depth of the string.
RES_WIDTH = RESISTORS[STRING[0]]["w"]
RES_SPACE = 1.2
PITCH = RES_WIDTH + RES_SPACE
LENGTHS = sorted(RESISTORS[name]["l"] for name in STRING)
PIECE = max(LENGTHS[-2], snap((LENGTHS[-1] - HEAD_LENGTH) / 2))
if HEAD_LENGTH > 0.009 * LENGTHS[-1]:
    sys.exit(f"{SCHEMATIC}: the longest segment is too short to fold within LVS's tolerance")


def pieces(name):
    length = RESISTORS[name]["l"]
    if length > PIECE:
        return [snap((length - HEAD_LENGTH) / 2)] * 2
    return [length]


# one row in string order: (segment or dummy, length), with a dummy at each end as long as its neighbour
BANK = [(name, piece) for name in STRING for piece in pieces(name)]
BANK = [("dummy", BANK[0][1])] + BANK + [("dummy", BANK[-1][1])]
LAST = len(BANK) - 2


def side(p):
    # stripes p and p+1 meet at the top (1) for odd p, so TOP is reached at the bottom of the first stripe
    return p % 2


# gap of each string node: where two segments meet, and right of the last stripe for its free end
NODE_GAP = {LOWER_NODE[BANK[p][0]]: p for p in range(1, LAST) if BANK[p][0] != BANK[p + 1][0]}
NODE_GAP[LOWER_NODE[BANK[LAST][0]]] = LAST

# met3 trunks in a channel at the left, one a net
# Analog nets stand apart from switching ones, and each power-down or hold gate line lies between quiet or
# unrelated ones, because their coupling unbalances the charge that the switches leave on VC.
CHANNEL_NETS = ["vcnode", "VSS", "IBIAS", "VDD", "pd_n", "timer", "ready", "CODE0", "ready_n", "CODE1", "PD",
                "CODE2", "CODE3", "CODE4", "bit0", "bit0_n", "bit1", "bit1_n", "bit2", "bit2_n", "bit3", "bit3_n",
                "bit4", "bit4_n"]
PORTS = "VDD VSS TOP VC TAP CODE0 CODE1 CODE2 CODE3 CODE4 IBIAS PD".split()
PROBED = ["ready", "tap15", "tap23", "tap27", "tap31"]  # inner nets that the bench probes, labelled
TRUNK_X = {net: snap(0.6 + i * TRUNK_PITCH) for i, net in enumerate(CHANNEL_NETS)}
XS = snap(len(CHANNEL_NETS) * TRUNK_PITCH + 3.0)  # left edge of the string


def stripe_x(p):
    return snap(XS + p * PITCH)


def gap_x(p):
    # centre of the gap right of stripe p
    return snap(stripe_x(p) + RES_WIDTH + RES_SPACE / 2)


def reach(net, y):
    # extend a net's trunk to y
    low, high = trunks.get(net, (y, y))
    trunks[net] = (min(low, y), max(high, y))


def stack12(x, y):
    """met1 to met3 at one point"""
    via1(x, y)
    via2(x, y)


def met2_pad(x, y):
    box(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def wire2(y, xa, xb):
    box(MET2, min(xa, xb) - 0.13, y - TRACK_HEIGHT / 2, max(xa, xb) + 0.13, y + TRACK_HEIGHT / 2)


def inner_label(net, layer, x, y):
    cell = primitives.cell
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=LABELS[layer][0], texttype=LABELS[layer][1]))


def tap_strip(x0, x1, y0, ptype):
    """Horizontal tap stripe in li, RING high"""
    y1 = y0 + RING
    box(TAP, x0, y0, x1, y1)
    box(LI, x0, y0, x1, y1)
    cuts(LICON, x0 + 0.3, y0, x1 - 0.3, y1, 0.17, 0.33)
    box(PSDM if ptype else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)


def strip_contact(x, y):
    # li stripe to met1 to met2
    box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    via1(x, y)


# String

def string(y_top):
    """Stripes in string order, tops aligned at y_top, each joined to the next alternately at bottom and top.

    Returns {node: [(x, y) of its via stacks]}, the stripes' heads and the lowest y drawn.
    """
    heads = []
    for p, (name, length) in enumerate(BANK):
        x = stripe_x(p)
        heads.append(resistor(x, y_top - length / 2, length, RES_WIDTH))
        box(RPM, x - RES_SPACE / 2, y_top - length - 2.28, x + RES_WIDTH + RES_SPACE / 2, y_top + 2.28)
        box(PSDM, x - RES_SPACE / 2, y_top - length - 2.3, x + RES_WIDTH + RES_SPACE / 2, y_top + 2.3)

    def centre(p, side):
        ha, hb = heads[p][side]
        return snap((ha + hb) / 2)

    def join(p, side):
        # heads of stripes p and p+1 on one side; the via stacks on the gap when the heads are a node
        (la, lb), (ra, rb) = heads[p][side], heads[p + 1][side]
        g = gap_x(p)
        if abs(la - ra) < 0.01:
            box(MET1, stripe_x(p) + 0.05, la + 0.3, stripe_x(p + 1) + RES_WIDTH - 0.05, lb - 0.3)
            return [(g, centre(p, side))]
        # bottoms of unequal stripes meet through met3, so that no met1 runs down the gap
        box(MET1, stripe_x(p) + 0.05, la + 0.3, g + 0.3, lb - 0.3)
        box(MET1, g - 0.3, ra + 0.3, stripe_x(p + 1) + RES_WIDTH - 0.05, rb - 0.3)
        points = sorted([(g, centre(p, side)), (g, centre(p + 1, side))], key=lambda point: -point[1])
        box(MET3, g - 0.3, points[1][1] - 0.3, g + 0.3, points[0][1] + 0.3)
        return points

    def end(p, side):
        # free head of the last stripe, reached on the gap to its right
        ha, hb = heads[p][side]
        g = gap_x(p)
        box(MET1, stripe_x(p) + 0.05, ha + 0.3, g + 0.3, hb - 0.3)
        return [(g, centre(p, side))]

    nodes = {}
    for p in range(1, LAST):
        points = join(p, side(p))
        if BANK[p][0] != BANK[p + 1][0]:
            nodes[LOWER_NODE[BANK[p][0]]] = points
    nodes[LOWER_NODE[BANK[LAST][0]]] = end(LAST, 1 - side(LAST - 1))
    assert all(points[0][0] == gap_x(NODE_GAP[net]) for net, points in nodes.items())

    # short each dummy over its body
    for p in (0, len(BANK) - 1):
        x = stripe_x(p) + RES_WIDTH / 2
        (ba, bb), (ta, tb) = heads[p]
        box(MET1, x - 0.3, ba + 0.3, x + 0.3, tb - 0.3)
    for points in nodes.values():
        for x, y in points:
            stack12(x, y)
    head = heads[1][1 - side(1)]
    label("TOP", MET1, stripe_x(1) + 0.3, head[0] + 0.3, stripe_x(1) + RES_WIDTH - 0.3, head[1] - 0.3)
    return nodes, heads


# Tap tree

NA, PA, NB, PB = (DEVICES[name] for name in ("XNA", "XPA", "XNB", "XPB"))
TREE_OFFSET = (len(BANK) - 31) // 2  # stripe over the first selector


def slot_of(level, index):
    # in-order place of a selector among the 31
    return (2 * index + 1) * 2 ** (level - 1) - 1


def slot_centre(slot):
    # centred over a stripe, so that no input lies over a gap that a tap rises in
    return snap(stripe_x(slot + TREE_OFFSET) + RES_WIDTH / 2)


def selector_x(slot):
    """Left edges of the A and B halves of a selector"""
    c = slot_centre(slot)
    return snap(c - 0.75 - width(NA, [0, 0])), snap(c + 0.75)


def leaf_input(k):
    # x of the input column that tap k lands on
    j, pin = LEAF_OF[k]
    xa, xb = selector_x(slot_of(1, j))
    return snap(xa + 0.145) if pin == "A" else snap(xb + 0.145 + NB["l"] + 0.29)


def tap_tree(y_base, heads):
    """31 selectors in one row in tree order, NMOS below and PMOS above, with their bit lines.

    Each tap lands on its first-level input from below, and each output runs only to the nearest selector of
    the next level. Returns the y where the taps land.
    """
    x_left, x_right = XS - 0.5, stripe_x(len(BANK) - 1) + RES_WIDTH
    bits = [f"bit{b}" for b in range(5)] + [f"bit{b}_n" for b in range(5)]

    # tie the dummies to the VSS tap stripe
    y = y_base
    tap_strip(x_left, x_right, y, True)
    strip_y = y + RING / 2
    for p in (0, len(BANK) - 1):
        x = stripe_x(p) + RES_WIDTH / 2
        top = heads[p][1]
        box(MET1, x - 0.3, top[1] - 0.5, x + 0.3, y + RING)
        cuts(MCON, x - 0.3, y, x + 0.3, y + RING, 0.17, 0.19)
    strip_contact(x_left + 0.3, strip_y)
    track("VSS", strip_y, x_left + 0.3)

    lower = {net: snap(y + RING + 1.0 + i * TRACK_PITCH) for i, net in enumerate(bits)}
    y0n = snap(max(lower.values()) + 1.6)
    middle = [snap(y0n + NA["w"] + 1.0 + i * TRACK_PITCH) for i in range(6)]
    y0p = snap(middle[-1] + 1.2)
    upper = {net: snap(y0p + PA["w"] + 0.75 + 1.0 + i * TRACK_PITCH) for i, net in enumerate(bits)}
    strip2 = snap(max(upper.values()) + 1.0)
    tap_strip(x_left, x_right, strip2, False)
    box(NWELL, x_left - 0.3, y0p - 1.0, x_right + 0.3, strip2 + RING + 0.3)
    strip_contact(x_left + 0.3, strip2 + RING / 2)
    track("VDD", strip2 + RING / 2, x_left + 0.3)

    lanes = {}
    for level in range(1, 6):
        for index in range(2 ** (5 - level)):
            xa, xb = selector_x(slot_of(level, index))
            s, sn = f"bit{level - 1}", f"bit{level - 1}_n"
            na = Mos(xa, y0n, NA["w"], NA["l"], ["A", "Y"], sn, False, "XNA" in LVT)
            nb = Mos(xb, y0n, NB["w"], NB["l"], ["Y", "B"], s, False, "XNB" in LVT)
            pa = Mos(xa, y0p, PA["w"], PA["l"], ["A", "Y"], s, True, "XPA" in LVT, flip=True)
            pb = Mos(xb, y0p, PB["w"], PB["l"], ["Y", "B"], sn, True, "XPB" in LVT, flip=True)
            # join the NMOS columns to the PMOS columns
            for x in na.column_x + nb.column_x:
                box(MET1, x - 0.115, na.y1 - 0.3, x + 0.115, pa.y0 + 0.3)
            box(MET1, na.column_x[1] - 0.115, na.y1 + 0.15, nb.column_x[0] + 0.115, na.y1 + 0.45)
            # take the gates to their bit lines
            for fet in (na, nb):
                box(MET1, fet.gate_x - 0.13, lower[fet.gate], fet.gate_x + 0.13, fet.gate_y + 0.1)
                via1(fet.gate_x, lower[fet.gate])
                track(fet.gate, lower[fet.gate], fet.gate_x)
            for fet in (pa, pb):
                box(MET1, fet.gate_x - 0.13, fet.gate_y - 0.1, fet.gate_x + 0.13, upper[fet.gate])
                via1(fet.gate_x, upper[fet.gate])
                track(fet.gate, upper[fet.gate], fet.gate_x)
            lanes[level, index] = dict(A=na.column_x[0], B=nb.column_x[1], YL=na.column_x[1], YR=nb.column_x[0])

    # land each tap on its input column from the met3 below
    for k in range(32):
        j, pin = LEAF_OF[k]
        x = lanes[1, j][pin]
        assert abs(x - leaf_input(k)) < 0.001, (k, x, leaf_input(k))
        via1(x, middle[0])
        via2(x, middle[0])

    # wire each output to the next level
    for level in range(1, 5):
        y = middle[level]
        for index in range(2 ** (5 - level)):
            child, parent = lanes[level, index], lanes[level + 1, index // 2]
            x_out = child["YR"] if index % 2 == 0 else child["YL"]
            x_in = parent["A"] if index % 2 == 0 else parent["B"]
            wire2(y, x_out, x_in)
            via1(x_out, y)
            via1(x_in, y)
    top = lanes[5, 0]
    y = middle[5]
    wire2(y, top["YL"], top["YR"])
    via1(top["YL"], y)
    label("TAP", MET2, top["YL"] - 0.13, y - TRACK_HEIGHT / 2, top["YR"] + 0.13, y + TRACK_HEIGHT / 2)
    return middle[0]


# Crossing from the string to the tree

def crossing_tracks():
    """Track of each tap between the string and the tree, packed from the left.

    A tap's wire rises from its node to its own track, runs along it and rises again to its input, so two taps
    share a track only where their runs lie apart.
    """
    spans = sorted((min(TRUNK_X[net], leaf_input(k)), max(TRUNK_X[net], leaf_input(k)), k)
                   for k, net in enumerate(TAPS))
    ends, chosen = [], {}
    for low, high, k in spans:
        for i, end in enumerate(ends):
            if low > end + 1.5:
                ends[i] = high
                chosen[k] = i
                break
        else:
            chosen[k] = len(ends)
            ends.append(high)
    return chosen, len(ends)


def crossing(nodes, chosen, y0, land_y):
    for k, net in enumerate(TAPS):
        y = snap(y0 + chosen[k] * TRACK_PITCH)
        x_node, x_leaf = TRUNK_X[net], leaf_input(k)
        for _, point_y in nodes[net]:
            reach(net, point_y)
        reach(net, y)
        wire2(y, x_node, x_leaf)
        via2(x_node, y)
        via2(x_leaf, y)
        box(MET3, x_leaf - 0.15, y, x_leaf + 0.15, land_y)


# Kit cells

# where each signal pin is reached, in the cell's own coordinates
PIN_AT = {"inv_1": {"A": (0.445, 1.19), "Y": (0.905, 1.19)}}
CELL_WIDTH = {"inv_1": 1.38, "tapvpwrvgnd_1": 0.46}
ROW = ["tap", "Xinv_code0", "Xinv_bit0", "Xinv_code1", "Xinv_bit1", "Xinv_code2", "Xinv_bit2", "Xinv_code3",
       "Xinv_bit3", "tap", "Xinv_code4", "Xinv_bit4", "Xinv_pd", "Xinv_timer", "Xinv_ready", "tap"]
# nets whose pins leave the row upwards; the rest leave downwards
UP_NETS = ["ready", "bit0_n", "bit1_n", "bit2_n", "bit3_n", "bit4_n", "ready_n"]
BAND_PITCH = 0.7


def m1_track(net, y, x):
    """Horizontal met1 track from x to its net's trunk, lifted onto the trunk there"""
    t = trunk_x[net]
    box(MET1, min(x, t) - 0.3, y - 0.15, max(x, t) + 0.3, y + 0.15)
    via1(t, y)
    via2(t, y)
    reach(net, y)


def kit_nets():
    nets = {}
    for name in ROW:
        if name != "tap":
            kind, pins = KIT[name]
            for pin in PIN_AT[kind]:
                nets.setdefault(pins[pin], []).append(name)
    up = [net for net in UP_NETS if net in nets]
    down = [net for net in nets if net not in UP_NETS + ["PD", "pd_n"]]
    return up, ["PD"] + down + ["pd_n"]


def kit_row(x0, y_low):
    """The kit cells in one row, pins taken up or down in met2 to met1 tracks that run to the trunks.

    y_low is the lowest the lower tracks may reach; returns the highest y drawn and the right edge.
    """
    up, down = kit_nets()
    yr = snap(y_low + 0.15 + (len(down) - 1) * BAND_PITCH + 0.74)
    up_y = {net: snap(yr + 3.46 + i * BAND_PITCH) for i, net in enumerate(up)}
    down_y = {net: snap(yr - 0.74 - i * BAND_PITCH) for i, net in enumerate(down)}
    x = x0
    for name in ROW:
        if name == "tap":
            standard_cell("sky130_fd_sc_hd__tapvpwrvgnd_1", x, yr)
            x = snap(x + CELL_WIDTH["tapvpwrvgnd_1"])
            continue
        kind, pins = KIT[name]
        standard_cell(f"sky130_fd_sc_hd__{kind}", x, yr)
        for pin, (px, py) in PIN_AT[kind].items():
            net = pins[pin]
            px, py = snap(x + px), snap(yr + py)
            box(MCON, px - 0.085, py - 0.085, px + 0.085, py + 0.085)
            box(MET1, px - 0.145, py - 0.16, px + 0.145, py + 0.16)
            box(primitives.VIA1, px - 0.075, py - 0.075, px + 0.075, py + 0.075)
            met2_pad(px, py)
            ty = up_y[net] if net in up_y else down_y[net]
            box(MET2, px - 0.1, min(py, ty), px + 0.1, max(py, ty))
            met2_pad(px, ty)
            via1(px, ty)
            m1_track(net, ty, px)
        x = snap(x + CELL_WIDTH[kind])
    # extend the rails to the supply trunks
    for net, y in (("VSS", yr), ("VDD", snap(yr + 2.72))):
        t = trunk_x[net]
        box(MET1, t - 0.3, y - 0.24, x0, y + 0.24)
        via1(t, y)
        via2(t, y)
        reach(net, y)
    return max(up_y.values()) + 0.15, x


# Capacitors

CAP_ORDER = [("Xtimer", "timer"), ("Xhold1", "VC"), ("Xhold2", "VC")]


def cap_places(x0):
    """x of each capacitor's plate and of the met3 drop from its top plate, left to right"""
    places, x = [], x0 + 1.0
    for name, net in CAP_ORDER:
        w = RESISTORS[name]["w"]
        places.append((name, net, snap(x), snap(x + w + 2.0)))  # the drop clear of the capacitor's plates
        x = snap(x + w + 5.0)
    return places


def capacitors(x0, y0, tracks):
    """Timer and hold capacitors side by side, bottom plates to VSS, top plates to their nets.

    The timer is on the left, next to the channel, so that its wire runs along no VC wire. tracks gives the y of
    the VSS, timer and VC tracks, which must lie within every plate. Returns the y of the top.
    """
    top = y0
    for name, net, x, xr in cap_places(x0):
        w, l = RESISTORS[name]["w"], RESISTORS[name]["l"]
        plate = mim(x, y0, w, l)
        assert plate[1] + 0.3 < min(tracks.values()) and max(tracks.values()) < plate[3] - 0.3, (name, tracks)
        # tie the bottom plate to VSS
        via2(x - 0.5, tracks["VSS"])
        track("VSS", tracks["VSS"], x - 0.5)
        # bring the top plate out to the right
        box(MET4, plate[2] - 1.0, tracks[net] - 0.3, xr + 0.3, tracks[net] + 0.3)
        box(VIA3, xr - 0.1, tracks[net] - 0.1, xr + 0.1, tracks[net] + 0.1)
        via2(xr, tracks[net])
        track(net, tracks[net], xr)
        top = max(top, y0 + l + 0.14)
    return top


def caps_width():
    name, _, x, _ = cap_places(0.0)[-1]
    return x + RESISTORS[name]["w"] + 0.14


# Current sink, switches and timer leg

def sink_units():
    """Two-finger units of the diode and the sink, mirrored about the middle, with a dummy finger at each end"""
    diode, sink = DEVICES["Xdiode"]["nf"] // 2, DEVICES["Xsink"]["nf"] // 2
    if diode % 2 or sink % 2 or DEVICES["Xdiode"]["w"] / DEVICES["Xdiode"]["nf"] != DEVICES["Xsink"]["w"] / DEVICES["Xsink"]["nf"]:
        sys.exit(f"{SCHEMATIC}: the diode and the sink must have equal fingers in an even count of units each")
    half = diode // 2 + sink // 2
    diode_at = {round((i + 0.5) * half / (diode // 2) - 0.5) for i in range(diode // 2)}
    units = ["IBIAS" if i in diode_at else "tap31" for i in range(half)]
    units = units + units[::-1]
    columns = ["VSS", "VSS"]
    for drain in units:
        columns += [drain, "VSS"]
    return columns + ["VSS"], (0, len(columns) - 1)


def control(x0, y_base):
    """Three rows side by side over shared tracks: PMOS switches, NMOS switches and the matched sink.

    Returns the y of the top track, the right edge and the y of the capacitors' tracks.
    """
    sizes = dict(DEVICES)
    sink_columns, sink_dummies = sink_units()
    sink_parts = [("Xsink", sink_columns, sink_dummies, "IBIAS")]
    nmos_parts = [("Xbias_off", ["IBIAS", "VSS"], (), "PD"),
                  ("Xready_leg", ["VSS", "timer", "VSS"], (), "IBIAS"),
                  ("Xnisolate", ["vcnode", "hold_link"], (), "pd_n"),
                  ("Xnhold", ["hold_link", "VC"], (), "ready")]
    pmos_parts = [("Xtimer_reset", ["VDD", "timer"], (), "pd_n"),
                  ("Xpisolate", ["vcnode", "hold_link"], (), "PD"),
                  ("Xphold", ["hold_link", "VC"], (), "ready_n")]
    # the switches' tracks lie low, under the sink's own: the held nets first, so that their stripes are short,
    # with VSS either side of them
    switch_nets = ["vcnode", "shield0", "hold_link", "shield1", "VC", "shield2", "IBIAS", "shield3", "timer"]
    sink_nets = ["tap31", "IBIAS"]
    # the capacitors' tracks lie under the gate lines, with VC between VSS lines
    bottom_nets = ["IBIAS", "PD", "shield4", "pd_n", "shield5", "ready", "shield6", "ready_n", "shield7", "cap_VC",
                   "cap_VSS", "cap_timer"]
    bottom_y = snap(y_base + 0.5 + (len(bottom_nets) - 1) * TRACK_PITCH)
    y0 = snap(bottom_y + 0.6 + 1.1 + RING)

    def row_width(parts):
        return sum(width(sizes[name], cols) for name, cols, _, _ in parts) + 1.5 * (len(parts) - 1) + 2 * (0.6 + RING)

    rows = []
    x = x0
    switch_top = 0.0
    for parts, pmos in ((pmos_parts, True), (nmos_parts, False), (sink_parts, False)):
        w = row_width(parts)
        row = Row()
        y_row = y0
        if parts is sink_parts:
            # the sink's ring track runs left over the switches, so it must clear their tracks
            finger = sizes["Xsink"]["w"] / sizes["Xsink"]["nf"]
            y_row = snap(max(y0, switch_top + 1.1 - (finger + 0.6 + RING / 2)))
        ring, supply = mos_row(row, y_row, x + w / 2, parts, sizes, pmos, LVT)
        rows.append((row, ring, supply))
        x = snap(x + w + 3.0)
        if len(rows) == 2:
            switch_y = snap(max(ring[3] for _, ring, _ in rows) + 0.6)
            switch_top = switch_y + (len(switch_nets) - 1) * TRACK_PITCH + TRACK_HEIGHT / 2
    sink_y = snap(rows[2][1][3] + 0.6)
    for (row, ring, supply), (top_y, top_nets) in zip(rows, [(switch_y, switch_nets)] * 2 + [(sink_y, sink_nets)]):
        tracks, below = row.wire(top_y, bottom_y, top_nets, bottom_nets, ring=supply)
        if top_nets is switch_nets:
            shields = tracks
    reach_x = max(x for row, _, _ in rows[:2] for net, x, _ in row.stripes)
    for net in switch_nets:
        if net.startswith("shield"):
            track("VSS", shields[net], reach_x)
    for net in bottom_nets:
        if net.startswith("shield"):
            track("VSS", below[net], max(x for row, _, _ in rows for _, (x, _), _ in row.gates))
    top = max(sink_y + (len(sink_nets) - 1) * TRACK_PITCH, switch_y + (len(switch_nets) - 1) * TRACK_PITCH)
    cap_tracks = {net: below[f"cap_{net}"] for net in ("VSS", "timer", "VC")}
    return top + TRACK_HEIGHT / 2, rows[2][1][2], cap_tracks


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/fg_dac.gds"
    print("drawing fg_dac")

    # place the capacitors, the rows and the kit cells right of the folded segment, under the short stripes
    deep = [p for p in range(len(BANK) // 2) if BANK[p][1] > PIECE / 2]
    x_items = snap(stripe_x(max(deep)) + RES_WIDTH + RES_SPACE / 2 + 1.5)
    x_rows = snap(x_items + caps_width() + 1.5)
    # VC runs from the hold switches straight down to the drop of the first hold capacitor, clear of the channel
    TRUNK_X["VC"] = next(xr for name, net, x, xr in cap_places(x_items) if net == "VC")
    TRUNK_X["hold_link"] = snap(x_rows + 1.0)  # joins the switches only, over the first row
    TRUNK_X.update({net: gap_x(NODE_GAP[net]) for net in TAPS})
    start("fg_dac", TRUNK_X)

    print("placing the switches, the sink and the capacitors")
    control_top, rows_right, cap_tracks = control(x_rows, 0.0)
    caps_y = snap(min(cap_tracks.values()) - 0.8)
    caps_top = capacitors(x_items, caps_y, cap_tracks)
    kit_low = snap(max(control_top, caps_top) + 1.0)
    kit_top, kit_right = kit_row(x_items, kit_low)
    # the kit cells' met1 tracks pass under the stripes on their left, which must clear them or hang below them
    items = [(XS, kit_right, kit_top), (x_items, rows_right, control_top), (x_items, x_items + caps_width(), caps_top)]

    # hang the string over them
    y_top = 0.0
    for p in range(len(BANK)):
        x0, x1 = stripe_x(p) - RES_SPACE / 2, stripe_x(p) + RES_WIDTH + RES_SPACE / 2
        for a, b, top in items:
            if x0 < b + 1.0 and a - 1.0 < x1 and p not in deep:
                y_top = max(y_top, top + 1.0 + BANK[p][1] + 2.3)
    y_top = snap(y_top)
    print(f"drawing the string of {len(BANK) - 2} stripes, {PIECE:.2f} um at most")
    nodes, heads = string(y_top)
    for p in deep:
        assert y_top - BANK[p][1] + 0.5 < kit_low, p
        assert all(a - 1.0 > stripe_x(p) + RES_WIDTH + RES_SPACE / 2 for a, b, top in items[1:]), p
    vc_x, vc_y = nodes["vcnode"][0]
    track("vcnode", vc_y, vc_x)

    # taps cross to their inputs on their own tracks
    chosen, count = crossing_tracks()
    print(f"crossing the taps on {count} tracks")
    channel_y = snap(y_top + 2.3 + 1.0)
    tree_y = snap(channel_y + (count - 1) * TRACK_PITCH + 1.0)
    land_y = tap_tree(tree_y, heads)
    crossing(nodes, chosen, channel_y, land_y)

    for net in PROBED:
        low, high = trunks[net]
        inner_label(net, MET3, trunk_x[net], (low + high) / 2)
    trunks_and_labels(PORTS)
    write(out)


if __name__ == "__main__":
    main()
