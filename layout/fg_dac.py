#!/usr/bin/env python3
# fg_dac layout

from pathlib import Path
import sys

import gdstk

from primitives import (LABELS, LI, LICON, MCON, MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM, RING, RPM, TAP,
                        TRACK_HEIGHT, TRACK_PITCH, TRUNK_PITCH, VIA1, VIA3, Mos, Row, box, cuts, label, mim, mos_row,
                        read_sizes, resistor, snap, standard_cell, start, track, trunk_x, trunks, trunks_and_labels,
                        via1, via2, width, write)
import primitives

# sizes from the schematic, which LVS holds the layout to
SCHEMATIC = Path(__file__).resolve().parent.parent / "spice" / "fg_dac.spice"
STRING = ["Xseg_top"] + [f"Xseg{k}" for k in range(32)]
CAPACITORS = ["Xhold1", "Xhold2", "Xtimer"]
DEVICES, RESISTORS = read_sizes(SCHEMATIC, {name: 1 for name in STRING + CAPACITORS})

# kit cells of the schematic: {instance: (cell, [nets in the kit's pin order])}
KIT_PINS = {"inv_1": "A VGND VNB VPB VPWR Y", "nor2_1": "A B VGND VNB VPB VPWR Y",
            "nor3_1": "A B C VGND VNB VPB VPWR Y", "nor4_1": "A B C D VGND VNB VPB VPWR Y"}
KIT = {}
for line in SCHEMATIC.read_text().splitlines():
    words = line.split("$")[0].split()
    if words and words[0].startswith("X") and words[-1].startswith("sky130_fd_sc_hd__"):
        kind = words[-1].removeprefix("sky130_fd_sc_hd__")
        KIT[words[0]] = (kind, dict(zip(KIT_PINS[kind].split(), words[1:-1])))

# taps on inputs A and B of each first-level selector
LEAF_TAPS = {j: (2 * j, 2 * j + 1) for j in range(16)}

# string geometry
# The segments are matched: one row in tap order, every one as wide, with a dummy at each end as long as its
# neighbour.
RES_WIDTH = RESISTORS["Xseg0"]["w"]
RES_SPACE = 1.2
PITCH = RES_WIDTH + RES_SPACE
BANK = ["dummy"] + STRING + ["dummy"]
LONGEST = max(RESISTORS[name]["l"] for name in STRING)

# met3 trunks in a channel at the left, one a net
# Analog nets stand apart from switching ones, and each power-down or hold gate line lies between quiet or
# unrelated ones, because their coupling unbalances the charge that the switches leave on VC.
CHANNEL_NETS = ["vcnode", "VSS", "IBIAS", "sink_gate0", "sink_gate1", "sink_gate2", "sink_gate3", "VDD", "pd_n",
                "select0", "select1", "select2", "select3", "timer", "select0_n", "select1_n", "select2_n", "select3_n",
                "ready", "CODE0", "ready_n", "CODE1", "PD", "CODE2", "CODE3", "CODE4",
                "bit0", "bit0_n", "bit1", "bit1_n", "bit2", "bit2_n", "bit3", "bit3_n", "bit4", "bit4_n"]
PORTS = "VDD VSS TOP VC TAP CODE0 CODE1 CODE2 CODE3 CODE4 IBIAS PD".split()
PROBED = ["ready", "tap15", "tap23", "tap27", "tap31"]  # inner nets that the bench probes, labelled
TRUNK_X = {net: snap(0.6 + i * TRUNK_PITCH) for i, net in enumerate(CHANNEL_NETS)}
XS = snap(len(CHANNEL_NETS) * TRUNK_PITCH + 3.0)  # left edge of the string


def stripe_x(p):
    return snap(XS + p * PITCH)


def gap_x(p):
    # centre of the gap right of stripe p
    return snap(stripe_x(p) + RES_WIDTH + RES_SPACE / 2)


def tap_gap(k):
    # tap k joins segments k and k+1, stripes k+2 and k+3
    return gap_x(k + 2)


TRUNK_X.update({f"tap{k}": tap_gap(k) for k in range(32)})
TRUNK_X["hold_link"] = snap(XS + 1.0)  # joins the switches only, over the first row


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
    """Segments in tap order, tops aligned at y_top, each joined to the next alternately at top and bottom.

    Returns {tap or vcnode: (x, y of its via stack)} and the lowest y drawn.
    """
    heads = []
    lows = []
    for p, name in enumerate(BANK):
        neighbour = BANK[1] if p == 0 else BANK[-2]
        length = RESISTORS[name if name != "dummy" else neighbour]["l"]
        x = stripe_x(p)
        heads.append(resistor(x, y_top - length / 2, length, RES_WIDTH))
        lows.append(y_top - length)
        box(RPM, x - RES_SPACE / 2, y_top - length - 2.28, x + RES_WIDTH + RES_SPACE / 2, y_top + 2.28)
        box(PSDM, x - RES_SPACE / 2, y_top - length - 2.3, x + RES_WIDTH + RES_SPACE / 2, y_top + 2.3)

    def centre(p, side):
        ha, hb = heads[p][side]
        return snap((ha + hb) / 2)

    def top_join(p):
        # heads of stripes p and p+1 joined at the top
        ha, hb = heads[p][1]
        box(MET1, stripe_x(p) + 0.05, ha + 0.3, stripe_x(p + 1) + RES_WIDTH - 0.05, hb - 0.3)
        return gap_x(p), centre(p, 1)

    def bottom_join(p, alone=False):
        # heads of stripes p and p+1 joined at the bottom through the gap
        g = gap_x(p)
        (la, lb), (ra, rb) = heads[p][0], heads[p + 1][0]
        box(MET1, stripe_x(p) + 0.05, la + 0.3, g + 0.3, lb - 0.3)
        if alone:
            return g, centre(p, 0)
        box(MET1, g - 0.3, ra + 0.3, stripe_x(p + 1) + RES_WIDTH - 0.05, rb - 0.3)
        box(MET1, g - 0.3, min(la, ra) + 0.3, g + 0.3, max(lb, rb) - 0.3)
        upper = p if la > ra else p + 1
        return g, centre(upper, 0)

    nodes = {"vcnode": bottom_join(1)}
    for k in range(32):
        p = k + 2
        if k == 31:
            nodes["tap31"] = bottom_join(p, alone=True)
        elif k % 2 == 0:
            nodes[f"tap{k}"] = top_join(p)
        else:
            nodes[f"tap{k}"] = bottom_join(p)

    # short each dummy over its body
    for p in (0, len(BANK) - 1):
        x = stripe_x(p) + RES_WIDTH / 2
        (ba, bb), (ta, tb) = heads[p]
        box(MET1, x - 0.3, ba + 0.3, x + 0.3, tb - 0.3)
    for net, (x, y) in nodes.items():
        stack12(x, y)
        reach(net, y)
    top_head = heads[1][1]
    label("TOP", MET1, stripe_x(1) + 0.3, top_head[0] + 0.3, stripe_x(1) + RES_WIDTH - 0.3, top_head[1] - 0.3)
    return nodes, min(lows) - 2.3, heads


# Tap tree

def slot_of(level, index):
    # in-order place of a selector among the 31
    return (2 * index + 1) * 2 ** (level - 1) - 1


def slot_centre(slot):
    # leaf j sits between taps 2j and 2j+1
    return snap(tap_gap(0) + (slot + 0.5) * PITCH)


def tap_tree(y_base, heads):
    """31 selectors in one row in tree order, NMOS below and PMOS above, with their bit lines.

    Each first-level selector sits between its own two taps, and each output runs only to the nearest selector of
    the next level. Returns the y of the row's top.
    """
    na, pa = DEVICES["XNA"], DEVICES["XPA"]
    nb_, pb = DEVICES["XNB"], DEVICES["XPB"]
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
    middle = [snap(y0n + na["w"] + 1.0 + i * TRACK_PITCH) for i in range(7)]
    y0p = snap(middle[-1] + 1.2)
    upper = {net: snap(y0p + pa["w"] + 0.75 + 1.0 + i * TRACK_PITCH) for i, net in enumerate(bits)}
    strip2 = snap(max(upper.values()) + 1.0)
    tap_strip(x_left, x_right, strip2, False)
    box(NWELL, x_left - 0.3, y0p - 1.0, x_right + 0.3, strip2 + RING + 0.3)
    strip_contact(x_left + 0.3, strip2 + RING / 2)
    track("VDD", strip2 + RING / 2, x_left + 0.3)

    lanes = {}
    for level in range(1, 6):
        for index in range(2 ** (5 - level)):
            slot = slot_of(level, index)
            c = slot_centre(slot)
            s, sn = f"bit{level - 1}", f"bit{level - 1}_n"
            xa = snap(c - 0.75 - width(na, [0, 0]))
            xb = snap(c + 0.75)
            NA = Mos(xa, y0n, na["w"], na["l"], ["A", "Y"], sn, False, True)
            NB = Mos(xb, y0n, nb_["w"], nb_["l"], ["Y", "B"], s, False, True)
            PA = Mos(xa, y0p, pa["w"], pa["l"], ["A", "Y"], s, True, True, flip=True)
            PB = Mos(xb, y0p, pb["w"], pb["l"], ["Y", "B"], sn, True, True, flip=True)
            # join the NMOS columns to the PMOS columns
            for x in NA.column_x + NB.column_x:
                box(MET1, x - 0.115, NA.y1 - 0.3, x + 0.115, PA.y0 + 0.3)
            box(MET1, NA.column_x[1] - 0.115, NA.y1 + 0.15, NB.column_x[0] + 0.115, NA.y1 + 0.45)
            # take the gates to their bit lines
            for fet in (NA, NB):
                box(MET1, fet.gate_x - 0.13, lower[fet.gate], fet.gate_x + 0.13, fet.gate_y + 0.1)
                via1(fet.gate_x, lower[fet.gate])
                track(fet.gate, lower[fet.gate], fet.gate_x)
            for fet in (PA, PB):
                box(MET1, fet.gate_x - 0.13, fet.gate_y - 0.1, fet.gate_x + 0.13, upper[fet.gate])
                via1(fet.gate_x, upper[fet.gate])
                track(fet.gate, upper[fet.gate], fet.gate_x)
            lanes[level, index] = dict(A=NA.column_x[0], B=NB.column_x[1], YL=NA.column_x[1], YR=NB.column_x[0])

    # bring each tap to its first-level input on a track of its own
    for j, pair in LEAF_TAPS.items():
        for pin, k in zip("AB", pair):
            net, y, x = f"tap{k}", middle[k % 2], TRUNK_X[f"tap{k}"]
            wire2(y, x, lanes[1, j][pin])
            via1(lanes[1, j][pin], y)
            via2(x, y)
            reach(net, y)

    # wire each output to the next level
    for level in range(1, 5):
        y = middle[level + 1]
        for index in range(2 ** (5 - level)):
            child, parent = lanes[level, index], lanes[level + 1, index // 2]
            x_out = child["YR"] if index % 2 == 0 else child["YL"]
            x_in = parent["A"] if index % 2 == 0 else parent["B"]
            wire2(y, x_out, x_in)
            via1(x_out, y)
            via1(x_in, y)
    top = lanes[5, 0]
    y = middle[6]
    wire2(y, top["YL"], top["YR"])
    via1(top["YL"], y)
    label("TAP", MET2, top["YL"] - 0.13, y - TRACK_HEIGHT / 2, top["YR"] + 0.13, y + TRACK_HEIGHT / 2)
    return strip2 + RING + 0.3


# Kit cells

# where each signal pin is reached, in the cell's own coordinates
PIN_AT = {"inv_1": {"A": (0.445, 1.19), "Y": (0.905, 1.19)},
          "nor2_1": {"A": (1.15, 1.19), "B": (0.23, 1.19), "Y": (0.235, 1.95)},
          "nor3_1": {"A": (1.615, 1.19), "B": (0.695, 1.53), "C": (0.235, 1.19), "Y": (0.235, 1.95)},
          "nor4_1": {"A": (2.085, 1.16), "B": (1.575, 1.87), "C": (0.96, 1.2), "D": (0.21, 1.035), "Y": (0.235, 1.95)}}
CELL_WIDTH = {"inv_1": 1.38, "nor2_1": 1.38, "nor3_1": 1.84, "nor4_1": 2.3, "tapvpwrvgnd_1": 0.46}
ROW = ["tap", "Xinv_code0", "Xinv_bit0", "Xinv_code1", "Xinv_bit1", "Xinv_code2", "Xinv_bit2", "Xinv_code3",
       "Xinv_bit3", "Xinv_code4", "Xinv_bit4", "tap", "Xinv_pd", "Xselect0", "Xinv_select0", "Xselect1",
       "Xinv_select1", "tap", "Xselect2", "Xinv_select2", "Xselect3", "Xinv_select3", "Xinv_timer", "Xinv_ready", "tap"]
# nets whose pins leave the row upwards; the rest leave downwards
UP_NETS = ["ready", "select0", "select1", "select2", "select3", "select0_n", "select1_n", "select2_n", "select3_n",
           "bit0_n", "bit1_n", "bit2_n", "bit3_n", "bit4_n", "ready_n"]
BAND_PITCH = 0.7


def m1_track(net, y, x):
    """Horizontal met1 track from x to its net's trunk, lifted onto the trunk there"""
    t = trunk_x[net]
    box(MET1, min(x, t) - 0.3, y - 0.15, max(x, t) + 0.3, y + 0.15)
    via1(t, y)
    via2(t, y)
    reach(net, y)


def kit_row(x0, y_top):
    """The kit cells in one row, pins taken up or down in met2 to met1 tracks that run to the trunks.

    y_top is the highest the upper tracks may reach; returns the lowest y drawn.
    """
    nets = {}
    for name in ROW:
        if name != "tap":
            kind, pins = KIT[name]
            for pin in PIN_AT[kind]:
                nets.setdefault(pins[pin], []).append(name)
    up = [net for net in UP_NETS if net in nets]
    down = [net for net in nets if net not in UP_NETS + ["PD", "pd_n"]]
    down = ["PD"] + down + ["pd_n"]
    yr = snap(y_top - 0.15 - (len(up) - 1) * BAND_PITCH - 3.46)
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
            box(VIA1, px - 0.075, py - 0.075, px + 0.075, py + 0.075)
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
    return min(down_y.values()) - 0.15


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


def capacitors(x0, y0):
    """Timer and hold capacitors side by side, bottom plates to VSS, top plates to their nets.

    The timer is on the left, next to its trunk, so that its wire runs along no VC wire. Returns the y of the top.
    """
    tracks = {"VSS": snap(y0 + 2.0), "timer": snap(y0 + 3.0), "VC": snap(y0 + 4.0)}
    top = y0
    for name, net, x, xr in cap_places(x0):
        w, l = RESISTORS[name]["w"], RESISTORS[name]["l"]
        plate = mim(x, y0, w, l)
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


# Current sinks, switches and timer leg

def control(y_base):
    """Three rows side by side over shared tracks: PMOS switches, NMOS switches and the matched sinks.

    Returns the y of the top track.
    """
    sizes = dict(DEVICES)
    sizes["dummy"] = DEVICES["Xsink0"]
    sink = {f"Xsink{g}": f"tap{t}" for g, t in enumerate((15, 23, 27, 31))}

    def unit(name):
        # a sink is two halves of two fingers, the diode one such unit
        if name == "dummy":
            return ("dummy", ["VSS"] * 3, (), "VSS")
        if name == "Xdiode":
            return ("Xdiode", ["VSS", "IBIAS", "VSS"], (), "IBIAS")
        return (name, ["VSS", sink[name], "VSS"], (), f"sink_gate{name[-1]}")

    # common centroid: each sink in two units mirrored about the diode, a dummy unit at each end
    order = ["dummy", "Xsink0", "Xsink1", "Xsink2", "Xsink3", "Xdiode", "Xsink3", "Xsink2", "Xsink1", "Xsink0", "dummy"]
    sink_parts = [unit(name) for name in order]
    nmos_parts = [("Xbias_off", ["IBIAS", "VSS"], (), "PD")]
    pmos_parts = []
    for g in range(4):
        nmos_parts += [(f"Xngate{g}", ["IBIAS", f"sink_gate{g}"], (), f"select{g}"),
                       (f"Xgate_off{g}", [f"sink_gate{g}", "VSS"], (), f"select{g}_n")]
        pmos_parts += [(f"Xpgate{g}", ["IBIAS", f"sink_gate{g}"], (), f"select{g}_n")]
    nmos_parts += [("Xready_leg", ["timer", "VSS"], (), "IBIAS"),
                   ("Xnisolate", ["vcnode", "hold_link"], (), "pd_n"),
                   ("Xnhold", ["hold_link", "VC"], (), "ready")]
    pmos_parts += [("Xtimer_reset", ["VDD", "timer"], (), "pd_n"),
                   ("Xpisolate", ["vcnode", "hold_link"], (), "PD"),
                   ("Xphold", ["hold_link", "VC"], (), "ready_n")]
    lvt = {name for name in DEVICES if "gate" in name and "off" not in name} | {"Xnisolate", "Xnhold", "Xpisolate",
                                                                                "Xphold"}
    # the switches' tracks lie low, under the sinks' own: the held nets first, so that their stripes are short,
    # with VSS either side of them
    switch_nets = ["vcnode", "shield0", "hold_link", "shield1", "VC", "shield2", "IBIAS", "sink_gate0", "sink_gate1",
                   "sink_gate2", "sink_gate3", "shield3", "timer"]
    sink_nets = ["tap15", "tap23", "tap27", "tap31", "IBIAS"]
    bottom_nets = ["VSS", "IBIAS", "sink_gate0", "sink_gate1", "sink_gate2", "sink_gate3", "PD", "shield5", "pd_n",
                   "select0", "select1", "ready", "select2", "select3", "ready_n", "select0_n", "select1_n", "select2_n",
                   "select3_n"]
    bottom_y = snap(y_base + 0.5 + (len(bottom_nets) - 1) * TRACK_PITCH)
    y0 = snap(bottom_y + 0.6 + 1.1 + RING)

    def row_width(parts):
        return sum(width(sizes[name], cols) for name, cols, _, _ in parts) + 1.5 * (len(parts) - 1) + 2 * (0.6 + RING)

    rows = []
    x = XS
    switch_top = 0.0
    for parts, pmos in ((pmos_parts, True), (nmos_parts, False), (sink_parts, False)):
        w = row_width(parts)
        row = Row()
        y_row = y0
        if parts is sink_parts:
            # the sinks' ring track runs left over the switches, so it must clear their tracks
            y_row = snap(max(y0, switch_top + 1.1 - (sizes["Xsink0"]["w"] / sizes["Xsink0"]["nf"] + 0.6 + RING / 2)))
        ring, supply = mos_row(row, y_row, x + w / 2, parts, sizes, pmos, lvt)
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
    return max(sink_y + (len(sink_nets) - 1) * TRACK_PITCH, switch_y + (len(switch_nets) - 1) * TRACK_PITCH) + TRACK_HEIGHT / 2


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/fg_dac.gds"
    print("drawing fg_dac")
    # VC runs from the hold switches straight up to the drop of the first hold capacitor, clear of the channel
    TRUNK_X["VC"] = next(xr for name, net, x, xr in cap_places(XS) if net == "VC")
    start("fg_dac", TRUNK_X)
    control_top = control(0.0)
    y_top = snap(control_top + 1.5 + 2.3 + LONGEST)
    nodes, string_low, heads = string(y_top)
    assert string_low > control_top + 1.0, (string_low, control_top)
    caps_top = capacitors(XS, snap(control_top + 2.0))
    kit_low = kit_row(XS, snap(y_top - RESISTORS["Xseg_top"]["l"] - 2.3 - 1.5))
    assert kit_low > caps_top + 1.0, (kit_low, caps_top)
    track("vcnode", nodes["vcnode"][1], nodes["vcnode"][0])
    tap_tree(snap(y_top + 2.175 + 1.0), heads)
    for net in PROBED:
        low, high = trunks[net]
        inner_label(net, MET3, trunk_x[net], (low + high) / 2)
    trunks_and_labels(PORTS)
    write(out)


if __name__ == "__main__":
    main()
