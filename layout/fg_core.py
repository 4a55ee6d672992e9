#!/usr/bin/env python3
# fg_core layout

from pathlib import Path
import sys

from primitives import (DNWELL, LI, LICON, MET1, NSDM, NWELL, PSDM, RING, RPM, TAP, TRACK_PITCH, Mos, Row, box,
                        channels, columns, crossings, cuts, finger, interdigitate, mos_row, read_sizes, resistor,
                        ring_contacts, ring_stub, snap, start, tap_ring, track, trunks_and_labels, via1, width, write)

# sizes from the schematic, which LVS holds the layout to
SCHEMATIC = Path(__file__).resolve().parent.parent / "spice" / "fg_core.spice"

# resistor segments joined in metal 1
SEGMENTS = {"XRLP": 2, "XRLN": 2, "XRSP": 5, "XRSN": 5, "XRR": 2}
DEVICES, RESISTORS = read_sizes(SCHEMATIC, SEGMENTS)

# trunks in a left and a right channel
LEFT_NETS = ["VDD", "VCP", "PD", "PDB", "VC", "RMID", "SNL", "DRL", "SNP", "INP", "OUTN"]
RIGHT_NETS = ["OUTP", "INN", "SNN", "VS", "VCMI", "SNR", "VMID", "VSS"]
PORTS = "VDD VSS INP INN OUTP OUTN VC VS VMID VCP VCMI PD".split()
CORE_WIDTH = 72.0
CORE_X0, CORE_XC, TRUNK_X = channels(LEFT_NETS, RIGHT_NETS, CORE_WIDTH)
RES_WIDTH = 1.41
RES_SPACE = 1.2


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
        heads.append((x0 + i * pitch, resistor(x0 + i * pitch, yc, length, RES_WIDTH)))

    def stub(index, side, net):
        x, ((ba, bb), (ta, tb)) = heads[index]
        xc = snap(x + RES_WIDTH / 2)
        if net == "VSS":
            ring_stub(xc, ((ba, bb), (ta, tb))[side], (None, ring_y0, None, ring_y1), side)
            return
        y = tracks[net]
        if side:
            box(MET1, xc - 0.13, tb - 0.2, xc + 0.13, y + 0.16)
        else:
            box(MET1, xc - 0.13, y - 0.16, xc + 0.13, ba + 0.2)
        via1(xc, y)
        track(net, y, xc)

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


def nmos_row(y):
    row = Row()
    y0 = snap(y + 3 * TRACK_PITCH + 1.5 + RING)
    parts = [("XM1P",) + interdigitate("VSS", "SNP", "SNN", DEVICES["XM1P"]["nf"]) + ("VC",),
             # replica stack, XM1RB in the outer fingers and XM1RT in the inner two
             ("XM1RT", ["VSS", "RMID", "SNL", "RMID", "VSS"], (), "VC"),
             ("XSWL", columns("DRL", "VCP", DEVICES["XSWL"]["nf"]), (), "PDB"),
             ("XMIN", columns("VSS", "PDB", DEVICES["XMIN"]["nf"]), (), "PD")]
    ring, supply = mos_row(row, y0, CORE_XC, parts, DEVICES, False, ("XM1P", "XM1RT"))
    top_nets = ["SNP", "SNN", "SNL", "RMID", "DRL", "VCP", "PDB"]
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
    inner = {name: width(DEVICES[name], cols) for name, cols, _ in names}
    inner["XMR"] = inner["XM2R"] = max(inner["XMR"], inner["XM2R"])
    pocket_width = {name: inner[name] + 2 * (0.6 + RING + 0.5) for name in inner}
    w2 = max(finger(DEVICES[name])[0] for name, _, _ in names)
    total = band * 2 + wall * 3 + sum(pocket_width.values())
    x = snap(CORE_XC - total / 2)
    dnw_x0, dnw_x1 = x, x + total
    px = x + band
    height = w2 + 0.6 + 1.1 + 2 * (RING + 0.5)
    for name, cols, gate in names:
        w, l = finger(DEVICES[name])
        pw = pocket_width[name]
        dx = px + (pw - width(DEVICES[name], cols)) / 2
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
    ring, supply = mos_row(row, y0, CORE_XC, parts, DEVICES, True, ("XMLP", "XMLR"))
    tracks, _ = row.wire(ring[3] + 0.6, ring[1] - 0.6, ["OUTP", "OUTN", "VCP", "PDB"], ["VCP", "PD"], ring=supply)
    return max(tracks.values()) + 1.0


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/fg_core.gds"
    print("drawing fg_core")
    start("fg_core", TRUNK_X)
    y = resistor_row(0.0)
    y = nmos_row(y)
    y = dnw_row(y + 2.0)
    y = pmos_row(y + 5.0)
    trunks_and_labels(PORTS)
    write(out)


if __name__ == "__main__":
    main()
