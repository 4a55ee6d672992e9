#!/usr/bin/env python3
# fg_bias layout

from pathlib import Path
import sys

from primitives import (MET1, MET4, PSDM, RING, RPM, TRACK_PITCH, Row, box, channels, columns, mcon, mim, mos_row,
                        read_sizes, resistor, ring_contacts, ring_stub, snap, standard_cell, start, tap_ring, track,
                        trunk_x, trunks_and_labels, via1, via2, via3, write)

# sizes from the schematic, which LVS holds the layout to
SCHEMATIC = Path(__file__).resolve().parent.parent / "spice" / "fg_bias.spice"
SEGMENTS = {"XRB": 2, "XCS": 1}
DEVICES, RESISTORS = read_sizes(SCHEMATIC, SEGMENTS)
if RESISTORS["XCS"]["w"] != RESISTORS["XCS"]["l"]:
    sys.exit(f"{SCHEMATIC}: the start-up capacitor must be square")
MIM_SIDE = RESISTORS["XCS"]["w"]

# trunks: supplies and inner nets on the left, mirror outputs on the right
LEFT_NETS = ["VDD", "VSS", "PD", "PDB", "NG", "PG", "NS", "X", "KICK"]
RIGHT_NETS = ["IDAC", "ICMFB", "IVCBUF", "IVCMI", "IMON"]
PORTS = "VDD VSS PD IDAC ICMFB IVCBUF IVCMI IMON".split()
CORE_WIDTH = 56.0
CORE_X0, CORE_XC, TRUNK_X = channels(LEFT_NETS, RIGHT_NETS, CORE_WIDTH)
RES_WIDTH = 1.41
RES_SPACE = 1.2


def logic(y):
    # power-down inverter with its tap cell, rails and pins taken to the trunks
    x = CORE_X0 + 1.0
    standard_cell("sky130_fd_sc_hd__tapvpwrvgnd_1", x, y)
    via1(x + 0.23, y)
    track("VSS", y, x + 0.23)
    via1(x + 0.23, y + 2.72)
    track("VDD", y + 2.72, x + 0.23)
    x += 0.46
    standard_cell("sky130_fd_sc_hd__inv_1", x, y)

    # input A on PD, output Y on PDB
    mcon(x + 0.485, y + 1.195)
    box(MET1, x + 0.355, y + 0.64, x + 0.615, y + 1.34)
    via1(x + 0.485, y + 0.8)
    track("PD", y + 0.8, x + 0.485)
    mcon(x + 0.935, y + 1.185)
    box(MET1, x + 0.805, y + 1.04, x + 1.065, y + 2.16)
    via1(x + 0.935, y + 2.0)
    track("PDB", y + 2.0, x + 0.935)
    return x + 1.38


def startup_cap(x, y):
    # top plate on VDD through a met4 strap, bottom plate on X
    plate = mim(x, y, MIM_SIDE, MIM_SIDE)
    ym = snap(y + MIM_SIDE / 2)
    via2(x - 0.5, ym - 1.5)
    track("X", ym - 1.5, x - 0.5)
    vdd_x = trunk_x["VDD"]
    track("VDD", ym + 1.5, vdd_x)
    via3(vdd_x, ym + 1.5)
    box(MET4, vdd_x - 0.3, ym + 1.0, plate[0] + 1.0, ym + 2.0)
    return x + MIM_SIDE


def resistor_row(x0, y):
    """XRB in two equal segments between dummy stripes, in one p-tap ring on VSS"""
    bank = ["dummy", "XRB", "XRB", "dummy"]
    pitch = RES_WIDTH + RES_SPACE
    width = len(bank) * pitch - RES_SPACE
    length = RESISTORS["XRB"]["l"] / RESISTORS["XRB"]["segments"]
    ring = (x0, y, x0 + width + 2 * (1.2 + RING), snap(y + 2 * (RING + 0.6 + 2.28) + length))
    stripe_x0 = x0 + 1.2 + RING
    yc = snap(y + RING + 0.6 + 2.28 + length / 2)
    box(RPM, stripe_x0 - 0.2, yc - length / 2 - 2.28, stripe_x0 + width + 0.2, yc + length / 2 + 2.28)
    box(PSDM, *ring)
    tap_ring(*ring, True)
    top_y = ring[3] - RING / 2
    ns_y = ring[3] + TRACK_PITCH

    # stripes, dummies shorted to the ring at both ends
    heads = [resistor(stripe_x0 + i * pitch, yc, length, RES_WIDTH) for i in range(len(bank))]
    centres = [snap(stripe_x0 + i * pitch + RES_WIDTH / 2) for i in range(len(bank))]
    for i in (0, len(bank) - 1):
        for side in (0, 1):
            ring_stub(centres[i], heads[i][side], ring, side)

    # NS on top of the first segment, bottoms joined, top of the second to VSS
    (_, _), (ta, tb) = heads[1]
    box(MET1, centres[1] - 0.13, tb - 0.2, centres[1] + 0.13, ns_y + 0.16)
    via1(centres[1], ns_y)
    track("NS", ns_y, centres[1])
    low, high = heads[1][0]
    box(MET1, stripe_x0 + pitch + 0.05, low + 0.3, stripe_x0 + 2 * pitch + RES_WIDTH - 0.05, high - 0.3)
    ring_stub(centres[2], heads[2][1], ring, 1)

    ring_contacts(ring[0], ring[2], top_y, "VSS", [ring[0] + RING / 2, ring[2] - RING / 2])
    return ring, ns_y


def nmos_row(y):
    # XMN1 : XMN2 as B B A B B, each island between dummies; start-up and clamp devices beside
    row = Row()
    gates = ["NG", "PD", "X", "PDB"]
    y0 = snap(y + len(gates) * TRACK_PITCH + 1.5 + RING)
    pair = ["NS", "NS", "PG", "NS", "NS"]
    parts = [("XMN2", pair, (0, 3), "NG"),
             ("XMN1", ["VSS", "VSS", "NG", "NG"], (0, 2), "NG"),
             ("XMN2", pair, (0, 3), "NG"),
             ("XMND", columns("NG", "VSS", 1), (), "PD"),
             ("XMNX", columns("X", "VSS", 1), (), "NG"),
             ("XMS1", columns("PG", "KICK", 1), (), "X"),
             ("XMSS", columns("KICK", "VSS", 1), (), "PDB")]
    ring, supply = mos_row(row, y0, CORE_XC, parts, DEVICES, False, ("XMN1", "XMN2"))
    tracks, _ = row.wire(ring[3] + 0.6, ring[1] - 0.6, ["NS", "PG", "NG", "X", "KICK"], gates, ring=supply)
    return max(tracks.values()) + 1.0


def switch_row(y):
    # power-down switches and the weak pull-up, XMPW and XMPW2 in series on one diffusion
    row = Row()
    gates = ["PDB", "VSS"]
    y0 = snap(y + len(gates) * TRACK_PITCH + 1.5 + RING + 0.5)
    parts = [("XMPD", columns("PG", "VDD", 1), (), "PDB"),
             ("XMPX", columns("X", "VDD", 1), (), "PDB"),
             ("XMPW", ["X", "WEAK", "VDD"], (), "VSS")]
    ring, supply = mos_row(row, y0, CORE_XC, parts, DEVICES, True, ())

    # leave the shared WEAK column unwired, its met1 grown to the minimum area
    for net, x, top in row.stripes:
        if net == "WEAK":
            box(MET1, x - 0.115, top - 0.4, x + 0.115, top + 0.15)
    row.stripes = [stripe for stripe in row.stripes if stripe[0] != "WEAK"]
    tracks, _ = row.wire(ring[3] + 0.6, ring[1] - 0.6, ["PG", "X"], gates, ring=supply)
    return max(tracks.values()) + 1.0


def mirror_row(y):
    # XMP1, XMP2 and the five outputs on one diffusion, sources shared, dummies at both ends
    row = Row()
    y0 = snap(y + TRACK_PITCH + 1.5 + RING + 0.5)
    drains = ["IDAC", "ICMFB", "NG", "PG", "IVCBUF", "IVCMI", "IMON"]
    cols = ["VDD"]
    for drain in drains:
        cols += [drain, "VDD"]
    cols = ["VDD"] + cols + ["VDD"]
    parts = [("XMP1", cols, (0, len(cols) - 2), "PG")]
    ring, supply = mos_row(row, y0, CORE_XC, parts, DEVICES, True, ())
    tracks, _ = row.wire(ring[3] + 0.6, ring[1] - 0.6, drains, ["PG"], ring=supply)
    return max(tracks.values()) + 1.0


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/fg_bias.gds"
    print("drawing fg_bias")
    start("fg_bias", TRUNK_X)
    x = logic(1.0)
    x = startup_cap(x + 3.0, 6.0)
    _, y = resistor_row(snap(x + 3.0), 0.0)
    y = nmos_row(y + 1.0)
    y = switch_row(y + 1.0)
    mirror_row(y + 1.0)
    trunks_and_labels(PORTS)
    write(out)


if __name__ == "__main__":
    main()
