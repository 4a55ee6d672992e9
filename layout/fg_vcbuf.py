#!/usr/bin/env python3
# fg_vcbuf layout

from pathlib import Path
import sys

from primitives import (LI, LICON, MCON, MET1, MET2, MET3, MET4, NPC, NWELL, POLY, PSDM, RING, RPM, TRACK_PITCH, Row,
                        box, channel, channels, columns, crossings, cuts, finger, interdigitate, mcon, mim, mos_row,
                        read_sizes, resistor, ring_contacts, snap, standard_cell, start, tap_ring, track,
                        trunks_and_labels, via1, via2, via3, write)

def read_capacitors(path):
    # MIM sizes of the schematic's Miller capacitors, in their order
    sizes = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0].startswith("Xcomp"):
            values = dict(field.split("=") for field in fields if "=" in field)
            sizes[fields[0]] = (float(values["w"]), float(values["l"]))
    if not sizes:
        sys.exit(f"{path} lacks a Miller capacitor")
    return sizes


# sizes from the schematic, which LVS holds the layout to
SCHEMATIC = Path(__file__).resolve().parent.parent / "spice" / "fg_vcbuf.spice"
DEVICES, RESISTORS = read_sizes(SCHEMATIC, {"Xzero": 1})
CAPACITORS = read_capacitors(SCHEMATIC)

# trunks in a left and a right channel
LEFT_NETS = ["VSS", "IBIAS", "PD", "pd_n", "VS", "TAP", "stage1_mirror"]
RIGHT_NETS = ["TOP", "stage1", "tail", "pbias", "VDD"]
PORTS = "VDD VSS VS TAP TOP IBIAS PD".split()
# leave the Miller capacitors 2 um clear of the right channel
CORE_WIDTH = max(54.0, 12.0 + sum(cw + 1.1 for cw, _ in CAPACITORS.values()))
CORE_X0, CORE_XC, TRUNK_X = channels(LEFT_NETS, RIGHT_NETS, CORE_WIDTH)
INVERTER = "sky130_fd_sc_hd__inv_1"
WELL_TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"


def centroid(source, drain_a, drain_b, nf):
    """Finger order A BB AA .. BB A of a pair on one diffusion, dummy fingers at both ends.

    Drains sit on even columns, so neighbouring fingers of one device share them.
    Even nf gives a common centroid; odd nf ends in one B finger.
    """
    order, left = ["A"], {"A": nf - 1, "B": nf}
    device = "B"
    while left["A"] + left["B"] > 1:
        order += [device, device]
        left[device] -= 2
        device = "A" if device == "B" else "B"
    order += [name for name in "AB" if left[name]]
    drain = {"A": drain_a, "B": drain_b}
    cols = [drain[order[0]]]
    for i, name in enumerate(order):
        cols.append(source if i % 2 == 0 else drain[name])
    return [cols[0]] + cols + [cols[-1]], ["dummy"] + order + ["dummy"]


class SplitGatePair:
    """Row of fingers of two devices with their own gates.

    Gates of device A join in a poly bar below the diffusion, as in Mos; gates of
    device B join in a poly and li bar above it, which runs out past the right end
    to a met1 riser. Dummy gates are tied to their outer column.
    """

    def __init__(self, x0, y0, w, l, cols, order, gate_a, gate_b, ptype, lvt):
        self.columns = cols
        self.gate = gate_a
        self.gate_b = gate_b
        pitch = l + 0.29
        fingers = len(cols) - 1
        self.x0, self.y0, self.y1 = x0, y0, y0 + w
        self.x1, self.column_x = channel(x0, y0, w, l, fingers, ptype, lvt)

        # gate fingers, A down to the low bar, B up to the high bar
        low0, low1 = y0 - 0.85, y0 - 0.4
        high0, high1 = self.y1 + 0.4, self.y1 + 0.85
        gate_x = [x0 + 0.29 + i * pitch for i in range(fingers)]
        for gx, name in zip(gate_x, order):
            if name == "A":
                box(POLY, gx, low1, gx + l, self.y1 + 0.13)
            elif name == "B":
                box(POLY, gx, y0 - 0.13, gx + l, high1)
            else:
                box(POLY, gx, low0, gx + l, self.y1 + 0.13)
        a = [gx for gx, name in zip(gate_x, order) if name == "A"]
        b = [gx for gx, name in zip(gate_x, order) if name == "B"]

        # low bar, contacted along its length
        gx0, gx1 = a[0], a[-1] + l
        if gx1 - gx0 < 0.45:
            gx0, gx1 = (gx0 + gx1) / 2 - 0.225, (gx0 + gx1) / 2 + 0.225
        self.bar = (gx0, gx1)
        box(POLY, gx0, low0, gx1, low1)
        box(NPC, min(gx0, x0) - 0.1, low0 - 0.05, max(gx1, self.x1) + 0.1, low1 + 0.05)
        cuts(LICON, gx0 + 0.05, low0 + 0.05, gx1 - 0.05, low1 - 0.05, 0.17, 0.17)
        box(LI, gx0, low0 + 0.05, gx1, low1 - 0.05)
        cuts(MCON, gx0 + 0.03, low0 + 0.05, gx1 - 0.03, low1 - 0.05, 0.17, 0.19)
        box(MET1, gx0, low0 + 0.02, gx1, low1 - 0.02)
        self.gate_y = low0 + 0.02

        # high bar in poly and li only, so the column risers cross it; met1 at its right end
        self.riser_x = snap(self.x1 + 0.45)
        box(POLY, b[0], high0, self.riser_x + 0.25, high1)
        box(NPC, b[0] - 0.1, high0 - 0.05, self.riser_x + 0.35, high1 + 0.05)
        cuts(LICON, b[0] + 0.05, high0 + 0.05, self.riser_x + 0.2, high1 - 0.05, 0.17, 0.17)
        box(LI, b[0], high0 + 0.05, self.riser_x + 0.25, high1 - 0.05)
        mcon(self.riser_x, (high0 + high1) / 2)
        self.high_top = high1

        # tie each dummy gate to its outer column
        for gx, name in zip(gate_x, order):
            if name != "dummy":
                continue
            outer = self.column_x[0] if gx < gate_x[1] else self.column_x[-1]
            cy = (low0 + low1) / 2
            box(LICON, gx + l / 2 - 0.085, cy - 0.085, gx + l / 2 + 0.085, cy + 0.085)
            box(LI, min(outer - 0.085, gx), cy - 0.165, max(outer + 0.085, gx + l), cy + 0.165)
            box(LI, outer - 0.085, cy, outer + 0.085, y0 + 0.1)

    def stripes(self):
        # the high bar's riser is wired up like a column
        return list(zip(self.columns, self.column_x)) + [(self.gate_b, self.riser_x)]


def inverter_band(y):
    # inverter and well tap, rails and pins taken to tracks
    x = snap(CORE_X0 + 2.0)
    standard_cell(WELL_TAP, x, y)
    standard_cell(INVERTER, x + 0.46, y)
    rails = {"VSS": y, "VDD": y + 2.72}
    for net, rail_y in rails.items():
        via1(x + 0.23, rail_y)
        box(MET2, x + 0.23 - 0.16, rail_y - 0.2, x + 0.23 + 0.16, rail_y + 0.2)
        track(net, rail_y, x + 0.23)
    pins = {"PD": (x + 0.46 + 0.485, y + 1.195), "pd_n": (x + 0.46 + 0.935, y + 1.9)}
    for net, (px, py) in pins.items():
        mcon(px, py)
        via1(px, py)
        track(net, py, px)
    return y + 2.72 + 1.0


def nmos_row(y):
    row = Row()
    y0 = snap(y + 4 * TRACK_PITCH + 1.5 + RING)
    # load mirror interdigitated between dummies
    parts = [("Xdiode", columns("VSS", "IBIAS", DEVICES["Xdiode"]["nf"]), (), "IBIAS"),
             ("Xmirror", columns("VSS", "pbias", DEVICES["Xmirror"]["nf"]), (), "IBIAS"),
             ("Xload_in",) + interdigitate("VSS", "stage1_mirror", "stage1", DEVICES["Xload_in"]["nf"])
             + ("stage1_mirror",),
             ("Xdrive", columns("VSS", "TOP", DEVICES["Xdrive"]["nf"]), (), "stage1"),
             ("Xbias_off", columns("VSS", "IBIAS", DEVICES["Xbias_off"]["nf"]), (), "PD"),
             ("Xstage1_off", columns("VSS", "stage1", DEVICES["Xstage1_off"]["nf"]), (), "PD")]
    ring, supply = mos_row(row, y0, CORE_XC, parts, DEVICES, False, ("Xload_in", "Xdrive"))
    tracks, _ = row.wire(ring[3] + 0.6, ring[1] - 0.6, ["IBIAS", "pbias", "stage1_mirror", "stage1", "TOP"],
                         ["IBIAS", "stage1_mirror", "stage1", "PD"], ring=supply)
    return max(tracks.values()) + 1.0


def pair_row(y):
    # input pair in its own n-well on tail, fingers A BB A between dummies
    row = Row()
    size = DEVICES["Xin_vs"]
    if DEVICES["Xin_tap"] != size:
        sys.exit("Xin_vs and Xin_tap differ in size")
    w, l = finger(size)
    cols, order = centroid("tail", "stage1", "stage1_mirror", size["nf"])
    length = 0.29 + (len(cols) - 1) * (l + 0.29)
    y0 = snap(y + TRACK_PITCH + 1.9 + RING)
    x0 = snap(CORE_XC - length / 2)
    pair = row.add(SplitGatePair(x0, y0, w, l, cols, order, "VS", "TAP", True, True))
    ring = (x0 - 0.6 - RING, y0 - 1.3 - RING, pair.riser_x + 0.9 + RING, pair.high_top + 0.6 + RING)
    tap_ring(*ring, False)
    box(NWELL, ring[0] - 0.18, ring[1] - 0.18, ring[2] + 0.18, ring[3] + 0.18)
    ring_y = ring[3] - RING / 2
    crossings(row, "tail", ring_y)
    ring_contacts(ring[0], ring[2], ring_y, "tail", [ring[0] + RING / 2, ring[2] - RING / 2])
    tracks, _ = row.wire(ring[3] + 0.6, ring[1] - 0.6, ["stage1", "stage1_mirror", "TAP"], ["VS"],
                         ring=("tail", ring_y))
    return max(tracks.values()) + 1.0


def pmos_row(y):
    row = Row()
    y0 = snap(y + 2 * TRACK_PITCH + 1.5 + RING + 0.5)
    parts = [("Xpdiode", columns("VDD", "pbias", DEVICES["Xpdiode"]["nf"]), (), "pbias"),
             ("Xtail", columns("VDD", "tail", DEVICES["Xtail"]["nf"]), (), "pbias"),
             ("Xsource", columns("VDD", "TOP", DEVICES["Xsource"]["nf"]), (), "pbias"),
             ("Xpbias_off", columns("VDD", "pbias", DEVICES["Xpbias_off"]["nf"]), (), "pd_n")]
    ring, supply = mos_row(row, y0, CORE_XC, parts, DEVICES, True, ())
    tracks, _ = row.wire(ring[3] + 0.6, ring[1] - 0.6, ["pbias", "tail", "TOP"], ["pbias", "pd_n"], ring=supply)
    return max(tracks.values()) + 1.0


def compensation(y):
    # zero resistor in a VSS ring, then the Miller capacitors side by side
    size = RESISTORS["Xzero"]
    rx = snap(CORE_X0 + 2.0)
    stage1_y = y + 0.5
    ring_y0 = stage1_y + 0.8
    yc = snap(ring_y0 + RING + 0.6 + 2.28 + size["l"] / 2)
    ring_y1 = snap(yc + size["l"] / 2 + 2.28 + 0.6 + RING)
    ring = (rx - 1.2 - RING, ring_y0, rx + size["w"] + 1.2 + RING, ring_y1)
    box(RPM, rx - 0.2, yc - size["l"] / 2 - 2.28, rx + size["w"] + 0.2, yc + size["l"] / 2 + 2.28)
    box(PSDM, *ring)
    tap_ring(*ring, True)
    (bottom0, _), (_, top1) = resistor(rx, yc, size["l"], size["w"])
    xc = snap(rx + size["w"] / 2)
    box(MET1, xc - 0.13, stage1_y - 0.16, xc + 0.13, bottom0 + 0.2)
    via1(xc, stage1_y)
    track("stage1", stage1_y, xc)
    ring_contacts(ring[0], ring[2], ring_y0 + RING / 2, "VSS", [ring[0] + RING / 2, ring[2] - RING / 2])

    # zero node up through met2 and met3 to the top plates on met4
    zero_y = snap(ring_y1 + 1.0)
    box(MET1, xc - 0.13, top1 - 0.2, xc + 0.13, zero_y + 0.16)
    via1(xc, zero_y)
    via2(xc, zero_y)
    via3(xc, zero_y)

    # capacitors, bottom plates merged in met3 and taken to the TOP trunk
    cx = snap(ring[2] + 2.5)
    cy = snap(ring_y0 + 0.5)
    plates = []
    for cw, cl in CAPACITORS.values():
        plates.append(mim(cx, cy, cw, cl))
        cx = snap(cx + cw + 1.1)
    box(MET4, xc - 0.3, zero_y - 0.3, plates[-1][2], zero_y + 0.3)
    for plate in plates:
        box(MET4, plate[0], plate[3] - 1.0, plate[2], zero_y + 0.3)
    trunk = TRUNK_X["TOP"]
    box(MET3, plates[-1][2], cy, trunk + 0.3, cy + 2.0)
    track("TOP", cy + 1.0, trunk)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/fg_vcbuf.gds"
    print("drawing fg_vcbuf")
    start("fg_vcbuf", TRUNK_X)
    y = inverter_band(1.0)
    y = nmos_row(y)
    y = pair_row(y + 1.0)
    y = pmos_row(y + 1.0)
    compensation(y)
    trunks_and_labels(PORTS)
    write(out)


if __name__ == "__main__":
    main()
