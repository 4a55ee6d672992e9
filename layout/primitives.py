# Drawing primitives for freqgain blocks

import itertools
import os
from pathlib import Path
import re
import sys

import gdstk

# GDS layers of the SKY130 kit
NWELL, DNWELL, DIFF, TAP = (64, 20), (64, 18), (65, 20), (65, 44)
POLY, LICON, LI, MCON = (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, MET4, CAPM = (70, 44), (71, 20), (89, 44)
NSDM, PSDM, LVTN, NPC = (93, 44), (94, 20), (125, 44), (95, 20)
RPM, POLYRES = (86, 20), (66, 13)
LABELS = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PINS = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

GRID = 0.005
TRACK_PITCH = 0.8
TRACK_HEIGHT = 0.5
TRUNK_WIDTH = 0.6
TRUNK_PITCH = 1.2
RING = 0.34

STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"

# drawing state of the block being drawn
cell = None
trunk_x = {}
trunks = {}
vias = set()
kit_cells = {}


def start(name, trunk_positions):
    """Begin a block; trunk_positions gives the x of each net's vertical met3 trunk"""
    global cell
    cell = gdstk.Cell(name)
    trunk_x.clear()
    trunk_x.update(trunk_positions)
    trunks.clear()
    vias.clear()
    kit_cells.clear()
    return cell


def read_sizes(path, segments=None):
    """MOS sizes and resistor sizes of a schematic's X lines, by instance name"""
    segments = segments or {}
    devices, resistors = {}, {}
    for line in Path(path).read_text().splitlines():
        if not line.startswith("X"):
            continue
        name = line.split()[0]
        size = {key: float(value) for key, value in re.findall(r"\b(w|l|nf)=([\d.]+)", line.split("$")[0])}
        if "nf" in size:
            devices[name] = dict(w=size["w"], l=size["l"], nf=int(size["nf"]))
        elif name in segments:
            resistors[name] = dict(w=size["w"], l=size["l"], segments=segments[name])
    missing = set(segments) - set(resistors)
    if missing:
        sys.exit(f"{path} has no resistor {', '.join(sorted(missing))}")
    return devices, resistors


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


def mcon(x, y):
    box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(MET1, x - 0.115, y - 0.145, x + 0.115, y + 0.145)


def via1(x, y):
    box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(x, y):
    box(MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(MET3, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def via3(x, y):
    box(MET3, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(MET4, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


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


def channel(x0, y0, w, l, fingers, ptype, lvt):
    """Diffusion, implants and contacted source and drain columns of a row of fingers.

    Returns the right edge and the x of each column. The drawing is symmetric about the
    diffusion's middle, so it serves devices with their gates above or below.
    """
    pitch = l + 0.29
    x1 = x0 + 0.29 + fingers * pitch
    y1 = y0 + w
    column_x = [x0 + 0.145 + i * pitch for i in range(fingers + 1)]
    box(DIFF, x0, y0, x1, y1)
    box(PSDM if ptype else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if lvt:
        box(LVTN, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)

    # source and drain columns
    for x in column_x:
        box(LI, x - 0.085, y0, x + 0.085, y1)
        cuts(LICON, x - 0.085, y0 + 0.1, x + 0.085, y1 - 0.1, 0.17, 0.17)
        cuts(MCON, x - 0.085, y0 + 0.1, x + 0.085, y1 - 0.1, 0.17, 0.19)
        box(MET1, x - 0.115, y0 + 0.04, x + 0.115, y1 - 0.04)
    return x1, column_x


class Mos:
    """Row of fingers with vertical gates; columns alternate with gates.

    The gates join in a bar below the diffusion, or above it when flip is set.
    """

    def __init__(self, x0, y0, w, l, columns, gate, ptype, lvt, dummies=(), flip=False):
        self.columns, self.gate = columns, gate
        fingers = len(columns) - 1
        self.pitch = l + 0.29
        self.x0, self.y0, self.y1 = x0, y0, y0 + w
        self.x1, self.column_x = channel(x0, y0, w, l, fingers, ptype, lvt)
        mirror = 2 * y0 + w

        def level(y):
            return mirror - y if flip else y

        def draw(layer, xa, ya, xb, yb):
            box(layer, xa, level(ya), xb, level(yb))

        def cut(layer, xa, ya, xb, yb, size, space):
            cuts(layer, xa, min(level(ya), level(yb)), xb, max(level(ya), level(yb)), size, space)

        # gates, joined by a poly bar below the diffusion
        bar0, bar1 = y0 - 0.75, y0 - 0.3
        active = [i for i in range(fingers) if i not in dummies]
        for i in range(fingers):
            gx = x0 + 0.29 + i * self.pitch
            if i in dummies:
                draw(POLY, gx, bar0, gx + l, self.y1 + 0.13)
                continue
            draw(POLY, gx, bar1, gx + l, self.y1 + 0.13)
        gx0 = x0 + 0.29 + active[0] * self.pitch
        gx1 = x0 + 0.29 + active[-1] * self.pitch + l
        if gx1 - gx0 < 0.45:
            middle = (gx0 + gx1) / 2
            gx0, gx1 = middle - 0.225, middle + 0.225
        self.bar = (gx0, gx1)
        draw(POLY, gx0, bar0, gx1, bar1)
        draw(NPC, min(gx0, x0) - 0.1, bar0 - 0.05, max(gx1, self.x1) + 0.1, bar1 + 0.05)
        cut(LICON, gx0 + 0.05, bar0 + 0.05, gx1 - 0.05, bar1 - 0.05, 0.17, 0.17)
        draw(LI, gx0, bar0 + 0.05, gx1, bar1 - 0.05)
        cut(MCON, gx0 + 0.03, bar0 + 0.05, gx1 - 0.03, bar1 - 0.05, 0.17, 0.19)
        draw(MET1, gx0, bar0 + 0.02, gx1, bar1 - 0.02)
        self.gate_x = snap((gx0 + gx1) / 2)
        self.gate_y = level(bar0 + 0.02)

        # tie each dummy gate to its outer column
        for i in dummies:
            gx = x0 + 0.29 + i * self.pitch
            outer = self.column_x[0] if i == 0 else self.column_x[-1]
            cy = (bar0 + bar1) / 2
            draw(LICON, gx + l / 2 - 0.085, cy - 0.085, gx + l / 2 + 0.085, cy + 0.085)
            draw(LI, min(outer - 0.085, gx), cy - 0.165, max(outer + 0.085, gx + l), cy + 0.165)
            draw(LI, outer - 0.085, cy, outer + 0.085, y0 + 0.1)

    def stripes(self):
        return list(zip(self.columns, self.column_x))


def channels(left_nets, right_nets, core_width):
    """Left edge and centre of a core of the given width between two trunk channels, and each trunk's x"""
    core_x0 = len(left_nets) * TRUNK_PITCH + 2.0
    positions = {net: snap(0.6 + i * TRUNK_PITCH) for i, net in enumerate(left_nets)}
    positions.update({net: snap(core_x0 + core_width + 2.0 + i * TRUNK_PITCH) for i, net in enumerate(right_nets)})
    return core_x0, core_x0 + core_width / 2, positions


def track(net, y, x):
    """Horizontal met2 track from x to its net's trunk, with one via2 on the trunk"""
    trunk = trunk_x[net]
    box(MET2, min(x, trunk) - 0.3, y - TRACK_HEIGHT / 2, max(x, trunk) + 0.3, y + TRACK_HEIGHT / 2)
    if (net, y) not in vias:
        vias.add((net, y))
        box(VIA2, trunk - 0.1, y - 0.1, trunk + 0.1, y + 0.1)
    low, high = trunks.get(net, (y, y))
    trunks[net] = (min(low, y), max(high, y))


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
            track(net, top[net], x)
        for net, (gx0, gx1), y in self.gates:
            x = snap((gx0 + gx1) / 2)
            box(MET1, x - 0.13, bottom[net], x + 0.13, y + 0.1)
            via1(x, bottom[net])
            track(net, bottom[net], x)
        return top, bottom


def resistor(x, yc, length, w):
    # res_high_po stripe, heads with 0.19 um contact bars as the kit's generator draws them
    y0, y1 = yc - length / 2, yc + length / 2
    box(POLY, x, y0 - 2.08, x + w, y1 + 2.08)
    box(POLYRES, x, y0, x + w, y1)
    box(NPC, x - 0.095, y0 - 2.175, x + w + 0.095, y1 + 2.175)
    bars = max(1, int((w - 0.7) / 0.36) + 1)
    if bars == 1:
        bar_x = [x + w / 2 - 0.095]
    else:
        bar_x = [x + 0.255 + i * (w - 0.7) / (bars - 1) for i in range(bars)]
    heads = []
    for ha, hb in ((y0 - 2.0, y0), (y1, y1 + 2.0)):
        for sx in bar_x:
            box(LICON, sx, ha, sx + 0.19, hb)
        box(LI, x, ha - 0.08, x + w, hb + 0.08)
        cuts(MCON, x + 0.08, ha + 0.01, x + w - 0.08, hb - 0.01, 0.17, 0.19)
        box(MET1, x + 0.05, ha - 0.055, x + w - 0.05, hb + 0.05)
        heads.append((ha, hb))
    return heads


def mim(x, y, w, l):
    """cap_mim_m3_1 of w by l: met3 bottom plate, capm top plate reached through via3 on met4.

    Returns the met4 box of the top plate; the bottom plate's met3 extends 1 um to the left.
    Keep other met3 1.34 um from the capacitor (Magic capm.11) and capacitors 1.2 um apart
    unless their bottom plates are meant to join.
    """
    box(CAPM, x, y, x + w, y + l)
    box(MET3, x - 1.0, y - 0.14, x + w + 0.14, y + l + 0.14)
    cuts(VIA3, x + 0.14, y + 0.14, x + w - 0.14, y + l - 0.14, 0.2, 0.2)
    box(MET4, x + 0.08, y + 0.08, x + w - 0.08, y + l - 0.08)
    return (x + 0.08, y + 0.08, x + w - 0.08, y + l - 0.08)


def standard_cell(name, x, y, rotation=0, x_reflection=False):
    """Place the kit's own GDS of a sky130_fd_sc_hd cell as an instance"""
    if not kit_cells:
        library = gdstk.read_gds(str(STANDARD_CELLS))
        kit_cells.update({c.name: c for c in library.cells})
    kit = kit_cells.get(name)
    if kit is None:
        sys.exit(f"{STANDARD_CELLS} has no cell {name}")
    cell.add(gdstk.Reference(kit, (x, y), rotation=rotation, x_reflection=x_reflection))
    return kit.bounding_box()


def ring_contacts(x0, x1, y, net, stack_x):
    # join a ring's top side to its net's track through mcon and via1 stacks
    for x in stack_x:
        mcon(x, y)
        via1(x, y)
    track(net, y, x0)
    track(net, y, x1)


def crossings(row, net, y):
    # tie the ring under every stripe of its own net
    for stripe_net, x, _ in row.stripes:
        if stripe_net == net:
            mcon(x, y)


def finger(size):
    return size["w"] / size["nf"], size["l"]


def width(size, columns):
    return 0.29 + (len(columns) - 1) * (size["l"] + 0.29)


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


def mos_row(row, y0, centre, parts, sizes, pmos, lvt):
    """Place a row of devices side by side in one guard ring, tied to its supply.

    A part with a fifth element (for instance "abut") shares its first column with the
    last column of the part before it, so that two devices sit on one diffusion.
    """
    gaps = [-0.29 if len(part) > 4 else 1.5 for part in parts[1:]]
    total = sum(width(sizes[part[0]], part[1]) for part in parts) + sum(gaps)
    x = snap(centre - total / 2)
    devices = []
    for part in parts:
        name, cols, dummies, gate = part[:4]
        if len(part) > 4:
            x = snap(devices[-1].x1 - 0.29)
        w, l = finger(sizes[name])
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


def ring_stub(xc, head, ring, side):
    # tie a resistor head to the side of its guard ring nearest to it
    ha, hb = head
    end = ring[3] - RING / 2 if side else ring[1] + RING / 2
    if side:
        box(MET1, xc - 0.3, hb - 0.2, xc + 0.3, end + 0.2)
    else:
        box(MET1, xc - 0.3, end - 0.2, xc + 0.3, ha + 0.2)
    cuts(MCON, xc - 0.3, end - 0.17, xc + 0.3, end + 0.17, 0.17, 0.19)


def label(net, layer, x0, y0, x1, y1):
    """Port pin and label on metal, in the top cell"""
    box(PINS[layer], x0, y0, x1, y1)
    cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=LABELS[layer][0],
                         texttype=LABELS[layer][1]))


def trunks_and_labels(ports):
    # draw each net's met3 trunk over its tracks, with a pin where the net is a port
    for net, (low, high) in trunks.items():
        x = trunk_x[net]
        box(MET3, x - TRUNK_WIDTH / 2, low - 0.3, x + TRUNK_WIDTH / 2, high + 0.3)
        if net in ports:
            ym = snap((low + high) / 2)
            label(net, MET3, x - TRUNK_WIDTH / 2, ym - 0.3, x + TRUNK_WIDTH / 2, ym + 0.3)


def write(out):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
