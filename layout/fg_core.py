#!/usr/bin/env python3
# fg_core layout

import itertools
import os
import re
import sys
from pathlib import Path

import gdstk

# sizes from the schematic, which LVS holds the layout to
SCHEMATIC = Path(__file__).resolve().parent.parent / "spice" / "fg_core.spice"

# resistor segments joined in metal 1
SEGMENTS = {"XRLP": 2, "XRLN": 2, "XRSP": 5, "XRSN": 5, "XRR": 2}


def read_sizes(path):
    devices, resistors = {}, {}
    for line in path.read_text().splitlines():
        if not line.startswith("X"):
            continue
        name = line.split()[0]
        size = {key: float(value) for key, value in re.findall(r"\b(w|l|nf)=([\d.]+)", line.split("$")[0])}
        if "nf" in size:
            devices[name] = dict(w=size["w"], l=size["l"], nf=int(size["nf"]))
        elif name in SEGMENTS:
            resistors[name] = dict(w=size["w"], l=size["l"], segments=SEGMENTS[name])
    missing = set(SEGMENTS) - set(resistors)
    if missing:
        sys.exit(f"{path} has no resistor {', '.join(sorted(missing))}")
    return devices, resistors


DEVICES, RESISTORS = read_sizes(SCHEMATIC)

# GDS layers of the SKY130 kit
NWELL, DNWELL, DIFF, TAP = (64, 20), (64, 18), (65, 20), (65, 44)
POLY, LICON, LI, MCON = (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
NSDM, PSDM, LVTN, NPC = (93, 44), (94, 20), (125, 44), (95, 20)
RPM, POLYRES = (86, 20), (66, 13)
MET3_LABEL, MET3_PIN = (70, 5), (70, 16)

GRID = 0.005
TRACK_PITCH = 0.8
TRACK_HEIGHT = 0.5
TRUNK_WIDTH = 0.6
TRUNK_PITCH = 1.2
RING = 0.34

cell = gdstk.Cell("fg_core")
trunks = {}
vias = set()


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def cuts(layer, x0, y0, x1, y1, size, space):
    # fill a region with a centred array of square cuts
    nx = max(1, int((x1 - x0 - size) // (size + space) + 1))
    ny = max(1, int((y1 - y0 - size) // (size + space) + 1))
    sx = (x0 + x1 - nx * size - (nx - 1) * space) / 2
    sy = (y0 + y1 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = snap(sx + i * (size + space)), snap(sy + j * (size + space))
            box(layer, x, y, x + size, y + size)


def via1(x, y):
    box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def mcon(x, y):
    box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(MET1, x - 0.115, y - 0.145, x + 0.115, y + 0.145)


def tap_ring(x0, y0, x1, y1, ptype):
    # tap ring in li, outer edge on the given box
    for bx0, by0, bx1, by1 in ((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
                               (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)):
        box(TAP, bx0, by0, bx1, by1)
        box(LI, bx0, by0, bx1, by1)
        horizontal = (by1 - by0) < (bx1 - bx0)
        if horizontal:
            cuts(LICON, bx0 + 0.3, by0, bx1 - 0.3, by1, 0.17, 0.33)
        else:
            cuts(LICON, bx0, by0 + RING + 0.2, bx1, by1 - RING - 0.2, 0.17, 0.33)
    implant = PSDM if ptype else NSDM
    box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + RING + 0.125)
    box(implant, x0 - 0.125, y1 - RING - 0.125, x1 + 0.125, y1 + 0.125)
    box(implant, x0 - 0.125, y0 - 0.125, x0 + RING + 0.125, y1 + 0.125)
    box(implant, x1 - RING - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)


class Mos:
    """Row of fingers with vertical gates; columns alternate with gates."""

    def __init__(self, x0, y0, w, l, columns, gate, ptype, lvt, dummies=()):
        self.columns, self.gate = columns, gate
        fingers = len(columns) - 1
        self.pitch = l + 0.29
        self.x0, self.y0, self.y1 = x0, y0, y0 + w
        self.x1 = x0 + 0.29 + fingers * self.pitch
        self.column_x = [x0 + 0.145 + i * self.pitch for i in range(fingers + 1)]
        box(DIFF, x0, y0, self.x1, self.y1)
        box(PSDM if ptype else NSDM, x0 - 0.125, y0 - 0.125, self.x1 + 0.125, self.y1 + 0.125)
        if lvt:
            box(LVTN, x0 - 0.18, y0 - 0.18, self.x1 + 0.18, self.y1 + 0.18)

        # source and drain columns
        for x in self.column_x:
            box(LI, x - 0.085, y0, x + 0.085, self.y1)
            cuts(LICON, x - 0.085, y0 + 0.1, x + 0.085, self.y1 - 0.1, 0.17, 0.17)
            cuts(MCON, x - 0.085, y0 + 0.1, x + 0.085, self.y1 - 0.1, 0.17, 0.19)
            box(MET1, x - 0.115, y0 + 0.04, x + 0.115, self.y1 - 0.04)

        # gates, joined by a poly bar below the diffusion
        bar0, bar1 = y0 - 0.75, y0 - 0.3
        active = [i for i in range(fingers) if i not in dummies]
        for i in range(fingers):
            gx = x0 + 0.29 + i * self.pitch
            if i in dummies:
                box(POLY, gx, bar0, gx + l, self.y1 + 0.13)
                continue
            box(POLY, gx, bar1, gx + l, self.y1 + 0.13)
        gx0 = x0 + 0.29 + active[0] * self.pitch
        gx1 = x0 + 0.29 + active[-1] * self.pitch + l
        if gx1 - gx0 < 0.45:
            middle = (gx0 + gx1) / 2
            gx0, gx1 = middle - 0.225, middle + 0.225
        self.bar = (gx0, gx1)
        box(POLY, gx0, bar0, gx1, bar1)
        box(NPC, min(gx0, x0) - 0.1, bar0 - 0.05, max(gx1, self.x1) + 0.1, bar1 + 0.05)
        cuts(LICON, gx0 + 0.05, bar0 + 0.05, gx1 - 0.05, bar1 - 0.05, 0.17, 0.17)
        box(LI, gx0, bar0 + 0.05, gx1, bar1 - 0.05)
        cuts(MCON, gx0 + 0.03, bar0 + 0.05, gx1 - 0.03, bar1 - 0.05, 0.17, 0.19)
        box(MET1, gx0, bar0 + 0.02, gx1, bar1 - 0.02)
        self.gate_y = bar0 + 0.02

        # tie each dummy gate to its outer column
        for i in dummies:
            gx = x0 + 0.29 + i * self.pitch
            outer = self.column_x[0] if i == 0 else self.column_x[-1]
            cy = (bar0 + bar1) / 2
            box(LICON, gx + l / 2 - 0.085, cy - 0.085, gx + l / 2 + 0.085, cy + 0.085)
            box(LI, min(outer - 0.085, gx), cy - 0.165, max(outer + 0.085, gx + l), cy + 0.165)
            box(LI, outer - 0.085, cy, outer + 0.085, y0 + 0.1)

    def stripes(self):
        return list(zip(self.columns, self.column_x))


class Row:
    """Devices side by side, wired up to named tracks above and below."""

    def __init__(self):
        self.top, self.bottom = [], []
        self.stripes, self.gates = [], []

    def add(self, device):
        for net, x in device.stripes():
            self.stripes.append((net, x, device.y1))
        self.gates.append((device.gate, device.bar, device.gate_y))
        return device

    def wire(self, top_y, bottom_y, top_nets, bottom_nets, ring=None):
        top = {net: top_y + i * TRACK_PITCH for i, net in enumerate(top_nets)}
        bottom = {net: bottom_y - i * TRACK_PITCH for i, net in enumerate(bottom_nets)}
        for net, x, y in self.stripes:
            if ring and net == ring[0]:
                box(MET1, x - 0.115, y - 0.3, x + 0.115, ring[1] + 0.145)
                continue
            box(MET1, x - 0.115, y - 0.3, x + 0.115, top[net] + 0.16)
            via1(x, top[net])
            self.track(net, top[net], x)
        for net, (gx0, gx1), y in self.gates:
            x = snap((gx0 + gx1) / 2)
            box(MET1, x - 0.13, bottom[net], x + 0.13, y + 0.1)
            via1(x, bottom[net])
            self.track(net, bottom[net], x)
        return top, bottom

    @staticmethod
    def track(net, y, x):
        trunk_x = TRUNK_X[net]
        box(MET2, min(x, trunk_x) - 0.3, y - TRACK_HEIGHT / 2, max(x, trunk_x) + 0.3, y + TRACK_HEIGHT / 2)
        if (net, y) not in vias:
            vias.add((net, y))
            box(VIA2, trunk_x - 0.1, y - 0.1, trunk_x + 0.1, y + 0.1)
        low, high = trunks.get(net, (y, y))
        trunks[net] = (min(low, y), max(high, y))


def resistor(x, yc, length):
    # res_high_po stripe, heads as the kit's generator draws them for w = 1.41
    w = RES_WIDTH
    y0, y1 = yc - length / 2, yc + length / 2
    box(POLY, x, y0 - 2.08, x + w, y1 + 2.08)
    box(POLYRES, x, y0, x + w, y1)
    box(NPC, x - 0.095, y0 - 2.175, x + w + 0.095, y1 + 2.175)
    heads = []
    for ha, hb in ((y0 - 2.0, y0), (y1, y1 + 2.0)):
        for sx in (x + 0.255, x + w - 0.445):
            box(LICON, sx, ha, sx + 0.19, hb)
        box(LI, x, ha - 0.08, x + w, hb + 0.08)
        cuts(MCON, x + 0.08, ha + 0.01, x + w - 0.08, hb - 0.01, 0.17, 0.19)
        box(MET1, x + 0.05, ha - 0.055, x + w - 0.05, hb + 0.05)
        heads.append((ha, hb))
    return heads


# trunks in a left and a right channel
LEFT_NETS = ["VDD", "VCP", "PD", "PDB", "VC", "SNL", "DRL", "SNP", "INP", "OUTN"]
RIGHT_NETS = ["OUTP", "INN", "SNN", "VS", "VCMI", "SNR", "VMID", "VSS"]
PORTS = "VDD VSS INP INN OUTP OUTN VC VS VMID VCP VCMI PD".split()
CORE_X0 = len(LEFT_NETS) * TRUNK_PITCH + 2.0
CORE_WIDTH = 72.0
CORE_XC = CORE_X0 + CORE_WIDTH / 2
TRUNK_X = {net: snap(0.6 + i * TRUNK_PITCH) for i, net in enumerate(LEFT_NETS)}
TRUNK_X.update({net: snap(CORE_X0 + CORE_WIDTH + 2.0 + i * TRUNK_PITCH) for i, net in enumerate(RIGHT_NETS)})
RES_WIDTH = 1.41
RES_SPACE = 1.2


def ring_contacts(x0, x1, y, net, stack_x):
    # join a ring's top side to its net's track through mcon and via1 stacks
    for x in stack_x:
        mcon(x, y)
        via1(x, y)
    Row.track(net, y, x0)
    Row.track(net, y, x1)


def crossings(row, net, y):
    # tie the ring under every stripe of its own net
    for stripe_net, x, _ in row.stripes:
        if stripe_net == net:
            mcon(x, y)


def finger(name):
    size = DEVICES[name]
    return size["w"] / size["nf"], size["l"]


def width(name, columns):
    return 0.29 + (len(columns) - 1) * (DEVICES[name]["l"] + 0.29)


def columns(source, drain, nf):
    return [source if i % 2 == 0 else drain for i in range(nf + 1)]


def interdigitate(source, drain_a, drain_b, nf):
    """Columns of a pair on one diffusion with a dummy at each end.

    Drains alternate with shared sources; the split of drain columns between
    the two devices is the one whose finger centroids lie closest.
    """
    count = nf + 1 if nf % 2 else nf
    weights = [2] * count
    if nf % 2:
        weights[0] = weights[-1] = 1
    centres, position = [], 0
    for weight in weights:
        centres.append(position + (weight - 1) / 2)
        position += weight
    best = None
    for pick in itertools.combinations(range(count), count // 2):
        if sum(weights[i] for i in pick) != nf or 0 not in pick:
            continue
        a = sum(weights[i] * centres[i] for i in pick) / nf
        b = sum(weights[i] * centres[i] for i in range(count) if i not in pick) / nf
        changes = sum((i in pick) != (i + 1 in pick) for i in range(count - 1))
        key = (round(abs(a - b), 6), -changes)
        if best is None or key < best[0]:
            best = (key, pick)
    drains = [drain_a if i in best[1] else drain_b for i in range(count)]
    if nf % 2:
        body = [drains[0]]
        for d in drains[1:]:
            body += [source, d]
    else:
        body = [source]
        for d in drains:
            body += [d, source]
    return [body[0]] + body + [body[-1]], (0, len(body))


def resistor_row(y):
    bank = ["dummy"] + ["XRSP"] * 5 + ["XRLP"] * 2 + ["XRR"] * 2 + ["XRLN"] * 2 + ["XRSN"] * 5 + ["dummy"]
    pitch = RES_WIDTH + RES_SPACE
    width = len(bank) * pitch - RES_SPACE
    x0 = snap(CORE_XC - width / 2)
    longest = max(r["l"] / r["segments"] for r in RESISTORS.values())
    ring_y0 = y
    yc = snap(ring_y0 + RING + 0.6 + 2.28 + longest / 2)
    ring_y1 = snap(yc + longest / 2 + 2.28 + 0.6 + RING)
    box(RPM, x0 - 0.2, yc - longest / 2 - 2.28, x0 + width + 0.2, yc + longest / 2 + 2.28)
    box(PSDM, x0 - 1.2 - RING, ring_y0, x0 + width + 1.2 + RING, ring_y1)
    tap_ring(x0 - 1.2 - RING, ring_y0, x0 + width + 1.2 + RING, ring_y1, True)
    top_y = ring_y1 - RING / 2
    tracks = {net: top_y + (i + 1) * TRACK_PITCH for i, net in enumerate(["INP", "INN", "OUTP", "OUTN", "VMID", "SNR"])}
    tracks["VS"] = ring_y0 - 0.8

    # stripes, each resistor's segments joined in met1
    heads = []
    for i, name in enumerate(bank):
        length = RESISTORS[name]["l"] / RESISTORS[name]["segments"] if name != "dummy" else 17.0
        heads.append((x0 + i * pitch, resistor(x0 + i * pitch, yc, length)))

    def stub(index, side, net):
        x, ((ba, bb), (ta, tb)) = heads[index]
        xc = snap(x + RES_WIDTH / 2)
        if net == "VSS":
            end = ring_y1 - RING / 2 if side else ring_y0 + RING / 2
            if side:
                box(MET1, xc - 0.3, tb - 0.2, xc + 0.3, end + 0.2)
            else:
                box(MET1, xc - 0.3, end - 0.2, xc + 0.3, ba + 0.2)
            cuts(MCON, xc - 0.3, end - 0.17, xc + 0.3, end + 0.17, 0.17, 0.19)
            return
        y = tracks[net]
        if side:
            box(MET1, xc - 0.13, tb - 0.2, xc + 0.13, y + 0.16)
        else:
            box(MET1, xc - 0.13, y - 0.16, xc + 0.13, ba + 0.2)
        via1(xc, y)
        Row.track(net, y, xc)

    def join(index, side):
        (xa, ha), (xb, hb) = heads[index], heads[index + 1]
        low, high = ha[side]
        box(MET1, xa + 0.05, low + 0.3, xb + RES_WIDTH - 0.05, high - 0.3)

    def chain(first, count, start, end, reverse=False):
        # series segments from the start net on top to the end net
        order = list(range(first, first + count))
        if reverse:
            order.reverse()
        stub(order[0], 1, start)
        side = 0
        for a, b in zip(order, order[1:]):
            join(min(a, b), side)
            side = 1 - side
        stub(order[-1], side, end)

    stub(0, 0, "VSS")
    stub(0, 1, "VSS")
    stub(len(bank) - 1, 0, "VSS")
    stub(len(bank) - 1, 1, "VSS")
    chain(1, 5, "INP", "VS")
    chain(6, 2, "OUTP", "VMID")
    chain(8, 2, "SNR", "VSS")
    chain(10, 2, "OUTN", "VMID", reverse=True)
    chain(12, 5, "INN", "VS", reverse=True)
    ring_contacts(x0 - 1.2 - RING, x0 + width + 1.2 + RING, top_y, "VSS",
                  [x0 - 1.2 - RING / 2, x0 + width + 1.2 + RING / 2])
    return tracks["SNR"] + 1.5


def mos_row(row, y0, parts, pmos, lvt):
    """Place a row of devices side by side in one guard ring, tied to its supply"""
    total = sum(width(name, cols) for name, cols, _, _ in parts) + 1.5 * (len(parts) - 1)
    x = snap(CORE_XC - total / 2)
    devices = []
    for name, cols, dummies, gate in parts:
        w, l = finger(name)
        devices.append(row.add(Mos(x, y0, w, l, cols, gate, pmos, name in lvt, dummies=dummies)))
        x = snap(devices[-1].x1 + 1.5)
    top = max(d.y1 for d in devices)
    ring = (devices[0].x0 - 0.6 - RING, y0 - 1.1 - RING, devices[-1].x1 + 0.6 + RING, top + 0.6 + RING)
    tap_ring(*ring, not pmos)
    if pmos:
        box(NWELL, ring[0] - 0.18, ring[1] - 0.18, ring[2] + 0.18, ring[3] + 0.18)
    supply = "VDD" if pmos else "VSS"
    ring_y = ring[3] - RING / 2
    crossings(row, supply, ring_y)
    ring_contacts(ring[0], ring[2], ring_y, supply, [ring[0] + RING / 2, ring[2] - RING / 2])
    return ring, (supply, ring_y)


def nmos_row(y):
    row = Row()
    y0 = snap(y + 3 * TRACK_PITCH + 1.5 + RING)
    parts = [("XM1P",) + interdigitate("VSS", "SNP", "SNN", DEVICES["XM1P"]["nf"]) + ("VC",),
             ("XM1R", columns("VSS", "SNL", DEVICES["XM1R"]["nf"]), (), "VC"),
             ("XSWL", columns("DRL", "VCP", DEVICES["XSWL"]["nf"]), (), "PDB"),
             ("XMIN", columns("VSS", "PDB", DEVICES["XMIN"]["nf"]), (), "PD")]
    ring, supply = mos_row(row, y0, parts, False, ("XM1P", "XM1R"))
    top_nets = ["SNP", "SNN", "SNL", "DRL", "VCP", "PDB"]
    tracks, _ = row.wire(ring[3] + 0.6, ring[1] - 0.6, top_nets, ["VC", "PDB", "PD"], ring=supply)
    return max(tracks.values()) + 1.0


def dnw_row(y):
    # one deep n-well; n-well walls split it into a p-well pocket per device
    row = Row()
    band = 2.2
    wall = 2.4
    y0 = snap(y + 4 * TRACK_PITCH + 2.0 + band + 1.5)
    pockets = []
    names = [("XMR", columns("SNR", "VCMI", DEVICES["XMR"]["nf"]), "VCMI"),
             ("XM2P", columns("SNP", "OUTN", DEVICES["XM2P"]["nf"]), "INP"),
             ("XM2N", columns("SNN", "OUTP", DEVICES["XM2N"]["nf"]), "INN"),
             ("XM2R", columns("SNL", "DRL", DEVICES["XM2R"]["nf"]), "VS")]
    inner = {name: width(name, cols) for name, cols, _ in names}
    inner["XMR"] = inner["XM2R"] = max(inner["XMR"], inner["XM2R"])
    pocket_width = {name: inner[name] + 2 * (0.6 + RING + 0.5) for name in inner}
    w2 = max(finger(name)[0] for name, _, _ in names)
    total = band * 2 + wall * 3 + sum(pocket_width.values())
    x = snap(CORE_XC - total / 2)
    dnw_x0, dnw_x1 = x, x + total
    px = x + band
    height = w2 + 0.6 + 1.1 + 2 * (RING + 0.5)
    for name, cols, gate in names:
        w, l = finger(name)
        pw = pocket_width[name]
        dx = px + (pw - width(name, cols)) / 2
        row.add(Mos(snap(dx), y0, w, l, cols, gate, False, True))
        ring = (px + 0.5, y0 - 1.1 - RING, px + pw - 0.5, y0 + w2 + 0.6 + RING)
        tap_ring(*ring, True)
        crossings(row, cols[0], ring[3] - RING / 2)
        pockets.append((px, px + pw))
        px += pw + wall

    # deep n-well, its n-well frame and walls, tied to VDD
    dnw_y0, dnw_y1 = y0 - 1.1 - RING - 0.5 - band, y0 + height - 1.1 - RING - 0.5 + band
    box(DNWELL, dnw_x0, dnw_y0, dnw_x1, dnw_y1)
    box(NWELL, dnw_x0 - 0.4, dnw_y0 - 0.4, dnw_x1 + 0.4, dnw_y0 + band)
    box(NWELL, dnw_x0 - 0.4, dnw_y1 - band, dnw_x1 + 0.4, dnw_y1 + 0.4)
    box(NWELL, dnw_x0 - 0.4, dnw_y0 - 0.4, dnw_x0 + band, dnw_y1 + 0.4)
    box(NWELL, dnw_x1 - band, dnw_y0 - 0.4, dnw_x1 + 0.4, dnw_y1 + 0.4)
    walls = [(a1, b0) for (a0, a1), (b0, b1) in zip(pockets, pockets[1:])]
    for a1, b0 in walls:
        box(NWELL, a1, dnw_y0, b0, dnw_y1)
    centre = band / 2 - 0.2
    frame = (dnw_x0 + centre - RING / 2, dnw_y0 + centre - RING / 2, dnw_x1 - centre + RING / 2, dnw_y1 - centre + RING / 2)
    tap_ring(*frame, False)
    for a1, b0 in walls:
        xm = (a1 + b0) / 2
        box(TAP, xm - RING / 2, frame[1], xm + RING / 2, frame[3])
        box(LI, xm - RING / 2, frame[1], xm + RING / 2, frame[3])
        box(NSDM, xm - RING / 2 - 0.125, frame[1], xm + RING / 2 + 0.125, frame[3])
        cuts(LICON, xm - RING / 2, frame[1] + RING + 0.2, xm + RING / 2, frame[3] - RING - 0.2, 0.17, 0.33)
    frame_y = frame[3] - RING / 2
    stacks = [frame[0] + RING / 2, frame[2] - RING / 2] + [(a1 + b0) / 2 for a1, b0 in walls]
    ring_contacts(frame[0], frame[2], frame_y, "VDD", stacks)
    top_nets = ["SNR", "SNP", "SNN", "SNL", "VCMI", "OUTN", "OUTP", "DRL"]
    tracks, _ = row.wire(dnw_y1 + 1.2, dnw_y0 - 1.2, top_nets, ["VCMI", "INP", "INN", "VS"])
    return max(tracks.values()) + 1.0


def pmos_row(y):
    row = Row()
    y0 = snap(y + 2 * TRACK_PITCH + 1.5 + RING + 0.5)
    parts = [("XMLP",) + interdigitate("VDD", "OUTP", "OUTN", DEVICES["XMLP"]["nf"]) + ("VCP",),
             ("XMLR", columns("VDD", "VCP", DEVICES["XMLR"]["nf"]), (), "VCP"),
             ("XMIP", columns("VDD", "PDB", DEVICES["XMIP"]["nf"]), (), "PD")]
    ring, supply = mos_row(row, y0, parts, True, ("XMLP", "XMLR"))
    tracks, _ = row.wire(ring[3] + 0.6, ring[1] - 0.6, ["OUTP", "OUTN", "VCP", "PDB"], ["VCP", "PD"], ring=supply)
    return max(tracks.values()) + 1.0


def trunks_and_labels():
    for net, (low, high) in trunks.items():
        x = TRUNK_X[net]
        box(MET3, x - TRUNK_WIDTH / 2, low - 0.3, x + TRUNK_WIDTH / 2, high + 0.3)
        if net in PORTS:
            ym = snap((low + high) / 2)
            box(MET3_PIN, x - TRUNK_WIDTH / 2, ym - 0.3, x + TRUNK_WIDTH / 2, ym + 0.3)
            cell.add(gdstk.Label(net, (x, ym), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/fg_core.gds"
    print("drawing fg_core")
    y = resistor_row(0.0)
    y = nmos_row(y)
    y = dnw_row(y + 2.0)
    y = pmos_row(y + 5.0)
    trunks_and_labels()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
