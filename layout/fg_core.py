#!/usr/bin/env python3
# fg_core layout

from pathlib import Path
import sys

from primitives import (DNWELL, LI, LICON, MET1, MET2, NSDM, NWELL, PSDM, RING, RPM, TAP, TRACK_HEIGHT, TRACK_PITCH,
                        TRUNK_PITCH, Mos, Row, box, channels, columns, crossings, cuts, finger, interdigitate, mcon,
                        mos_row, read_sizes, resistor, ring_contacts, ring_stub, snap, start, tap_ring, track, trunk_x,
                        trunks_and_labels, via1, width, write)

# sizes from the schematic, which LVS holds the layout to
SCHEMATIC = Path(__file__).resolve().parent.parent / "spice" / "fg_core.spice"

# resistor segments joined in metal 1
SEGMENTS = {"XRLP": 2, "XRLN": 2, "XRSP": 5, "XRSN": 5, "XRR": 2, "XRRB": 2}
DEVICES, RESISTORS = read_sizes(SCHEMATIC, SEGMENTS)

# trunks in a left and a right channel
LEFT_NETS = ["VDD", "VCP", "PD", "G2EN", "VC", "VG2", "VG3", "SNL", "DRL", "SNP", "INP", "OUTN"]
RIGHT_NETS = ["OUTP", "INN", "SNN", "VS", "VCMI", "SNR", "SNRB", "VMID", "G3ENB", "IBIAS", "G3EN", "VSS"]
PORTS = "VDD VSS INP INN OUTP OUTN VC VS VMID VCP VCMI PD IBIAS G2EN G3EN".split()
CORE_WIDTH = 76.5
CORE_X0, CORE_XC, TRUNK_X = channels(LEFT_NETS, RIGHT_NETS, CORE_WIDTH)
RES_WIDTH = 1.41
RES_SPACE = 1.2
FLOOR_GAP = 1.0

# M1 units by slot, left to right, in the lower of two mirrored rows
# The upper row holds the same groups with the sides swapped, so every group of either side is
# centred on the middle slot, and G2 and G3 put as many units of each side in each row. P1 and N1
# sit one above the other. R1, R2 and R3 are the replica's groups.
#   lower  R1 R2 | P3 P3 N3 N2 P1 P2 N3 N3 P3
#   upper  R3    | N3 N3 P3 P2 N1 N2 P3 P3 N3
# Neighbours share their VSS column, or their drain column where both belong to one side, so
# each row is one diffusion with a dummy at each end.
SLOTS = [(3, "P"), (3, "P"), (3, "N"), (2, "N"), (1, "P"), (2, "P"), (3, "N"), (3, "N"), (3, "P")]
GROUP_GATES = {1: "VC", 2: "VG2", 3: "VG3"}
UNITS = {1: [1], 2: [2, 3], 3: [4, 5, 6, 7, 8, 9]}


def resistor_row(y):
    bank = (["dummy"] + ["XRSP"] * 5 + ["XRLP"] * 2 + ["XRRB"] * 2 + ["XRR"] * 2 + ["XRLN"] * 2 + ["XRSN"] * 5
            + ["dummy"])
    pitch = RES_WIDTH + RES_SPACE
    bank_width = len(bank) * pitch - RES_SPACE
    x0 = snap(CORE_XC - bank_width / 2)
    longest = max(r["l"] / r["segments"] for r in RESISTORS.values())
    ring_y0 = y
    yc = snap(ring_y0 + RING + 0.6 + 2.28 + longest / 2)
    ring_y1 = snap(yc + longest / 2 + 2.28 + 0.6 + RING)
    box(RPM, x0 - 0.2, yc - longest / 2 - 2.28, x0 + bank_width + 0.2, yc + longest / 2 + 2.28)
    box(PSDM, x0 - 1.2 - RING, ring_y0, x0 + bank_width + 1.2 + RING, ring_y1)
    tap_ring(x0 - 1.2 - RING, ring_y0, x0 + bank_width + 1.2 + RING, ring_y1, True)
    top_y = ring_y1 - RING / 2
    nets = ["INP", "INN", "OUTP", "OUTN", "VMID", "SNR", "SNRB"]
    tracks = {net: top_y + (i + 1) * TRACK_PITCH for i, net in enumerate(nets)}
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
    chain(8, 2, "SNR", "SNRB")
    chain(10, 2, "SNRB", "VSS")
    chain(12, 2, "OUTN", "VMID", reverse=True)
    chain(14, 5, "INN", "VS", reverse=True)
    ring_contacts(x0 - 1.2 - RING, x0 + bank_width + 1.2 + RING, top_y, "VSS",
                  [x0 - 1.2 - RING / 2, x0 + bank_width + 1.2 + RING / 2])

    return tracks["SNRB"] + 0.2


def switch_row(y):
    # range and power-down switches
    nmos = [("XSWL", columns("DRL", "VCP", DEVICES["XSWL"]["nf"]), (), "PDB"),
            ("XSWRR", columns("SNRB", "SNR", DEVICES["XSWRR"]["nf"]), (), "G3EN"),
            ("XMIN", ["PDB", "VSS"], (), "PD"),
            ("XG2IN", ["VSS", "G2ENB"], (), "G2EN"),
            ("XG3IN", ["VSS", "G3ENB"], (), "G3EN"),
            ("XG2OFF", ["VG2", "VSS"], (), "G2ENB"),
            ("XG3OFF", ["VSS", "VG3"], (), "G3ENB"),
            ("XG2TN", ["VG2", "VC"], (), "G2EN"),
            ("XG3TN", ["VC", "VG3"], (), "G3EN")]
    pmos = [("XMIP", ["PDB", "VDD"], (), "PD"),
            ("XG2IP", ["VDD", "G2ENB"], (), "G2EN"),
            ("XG3IP", ["VDD", "G3ENB"], (), "G3EN"),
            ("XG2TP", ["VG2", "VC"], (), "G2ENB"),
            ("XG3TP", ["VC", "VG3"], (), "G3ENB")]
    lvt = ("XG2TN", "XG3TN", "XG2TP", "XG3TP")
    gate_nets = ["PD", "PDB", "G2EN", "G2ENB", "G3EN", "G3ENB"]
    top_nets = ["DRL", "VCP", "SNR", "SNRB", "PDB", "G2ENB", "G3ENB", "VG2", "VG3", "VC"]

    def span(parts):
        return sum(width(DEVICES[part[0]], part[1]) for part in parts) + 1.5 * (len(parts) - 1) + 2 * (0.6 + RING)

    y0 = snap(y + len(gate_nets) * TRACK_PITCH + 1.5 + RING)
    gap = 2.5
    left = snap(CORE_XC - (span(nmos) + gap + span(pmos)) / 2)

    # place NMOS and PMOS rings side by side
    rings = []
    for parts, pmos_row in ((nmos, False), (pmos, True)):
        row = Row()
        centre = left + span(parts) / 2
        ring, supply = mos_row(row, y0, centre, parts, DEVICES, pmos_row, lvt)
        rings.append((row, ring, supply))
        left += span(parts) + gap

    # PDB and G2ENB are used only in this row, so their tracks end on met3 stubs between the rings
    # instead of on trunks in a channel.
    middle = rings[0][1][2] + gap / 2
    trunk_x.update({net: snap(middle + (i - 0.5) * TRUNK_PITCH) for i, net in enumerate(["PDB", "G2ENB"])})

    # wire both rings to one set of tracks
    top_y = max(ring[3] for _, ring, _ in rings) + 0.6
    bottom_y = rings[0][1][1] - 0.6
    for row, ring, supply in rings:
        tracks, _ = row.wire(top_y, bottom_y, top_nets, gate_nets, ring=supply)
    return max(tracks.values()) + 0.2


def unit_columns(side, number):
    # three series devices of three fingers, drain column first
    drain, b, c = f"SN{side}", f"M1{side}{number}B", f"M1{side}{number}C"
    return [drain, b, drain, b, c, b, c, "VSS", c, "VSS"]


def m1_parts():
    """Columns and gate of each part of the lower and upper rows, left to right"""
    replica = {"lower": [(["VSS", "M1R1F", "M1R1E", "M1R1D", "M1R1C", "M1R1B", "SNL"], "VC"),
                         (["SNL", "M1R2B", "M1R2C", "VSS"], "VG2")],
               "upper": [(["SNL", "M1R3B", "SNL", "M1R3B", "M1R3C", "M1R3B", "M1R3C", "VSS", "M1R3C", "VSS"],
                          "VG3")]}
    swap = {"P": "N", "N": "P"}
    taken = {(side, group): 0 for side in "PN" for group in UNITS}
    rows = {}
    for name in ("lower", "upper"):
        parts = list(replica[name])
        for slot, (group, side) in enumerate(SLOTS):
            side = side if name == "lower" else swap[side]
            number = UNITS[group][taken[side, group]]
            taken[side, group] += 1
            cols = unit_columns(side, number)
            parts.append((cols[::-1] if slot % 2 == 0 else cols, GROUP_GATES[group]))
        rows[name] = parts
    return rows


def m1_row(parts, x0, y0, flip):
    w, l = finger(DEVICES["XM1P1A"])
    devices = []
    x = x0
    for index, (cols, gate) in enumerate(parts):
        dummies = ()
        if index == 0:
            cols, dummies = [cols[0]] + cols, (0,)
        if index == len(parts) - 1:
            cols, dummies = cols + [cols[-1]], dummies + (len(cols) - 1,)
        devices.append(Mos(x, y0, w, l, cols, gate, False, True, dummies=dummies, flip=flip))
        x = snap(devices[-1].x1 - 0.29)
    return devices


def m1_array(y):
    rows = m1_parts()
    w, l = finger(DEVICES["XM1P1A"])
    fingers = sum(len(cols) - 1 for cols, _ in rows["lower"]) + 2
    row_width = 0.29 + fingers * (l + 0.29)
    x0 = snap(CORE_XC - row_width / 2)
    x1 = x0 + row_width
    gates = list(GROUP_GATES.values())
    drains = ["SNL", "SNN", "SNP"]

    # turn the lower row over, gate bars up
    below = [snap(y + 0.6 + i * TRACK_PITCH) for i in range(len(drains) + 2)]
    lower_ring = [x0 - 0.6 - RING, snap(below[-1] + 0.6)]
    lower_y0 = snap(lower_ring[1] + RING + 0.6)
    lower_ring += [x1 + 0.6 + RING, snap(lower_y0 + w + 1.1 + RING)]
    lower = m1_row(rows["lower"], x0, lower_y0, True)

    # place the gate tracks between the rows
    middle = [snap(lower_ring[3] + 0.6 + i * TRACK_PITCH) for i in range(len(gates))]
    upper_ring = [lower_ring[0], snap(middle[-1] + 0.6)]
    upper_y0 = snap(upper_ring[1] + RING + 1.1)
    upper_ring += [lower_ring[2], snap(upper_y0 + w + 0.6 + RING)]
    upper = m1_row(rows["upper"], x0, upper_y0, False)
    above = [snap(upper_ring[3] + 0.6 + i * TRACK_PITCH) for i in range(len(drains) + 2)]

    # wire each row away from the middle
    plan = [(lower, lower_ring, below[:-3:-1], dict(zip(drains, below)), -1),
            (upper, upper_ring, above[:2], dict(zip(drains, above[:1:-1])), 1)]
    for devices, ring, strap_levels, drain_levels, up in plan:
        tap_ring(*ring, True)
        inner = ring[3] - RING / 2 if up > 0 else ring[1] + RING / 2
        edge = devices[0].y1 - 0.3 if up > 0 else devices[0].y0 + 0.3

        # collect each column once
        stripes = {}
        for device in devices:
            for net, x in device.stripes():
                stripes[snap(x)] = net

        # take each column to its ring or track
        series = {}
        for x, net in sorted(stripes.items()):
            if net == "VSS":
                box(MET1, x - 0.115, edge, x + 0.115, inner + 0.145 * up)
                mcon(x, inner)
            elif net in drain_levels:
                level = drain_levels[net]
                box(MET1, x - 0.115, edge, x + 0.115, level + 0.16 * up)
                via1(x, level)
                track(net, level, x)
            else:
                series.setdefault(net, []).append(x)

        # strap the series nodes in met2
        # The two nodes of a unit overlap, so their straps alternate between two levels.
        ends = [None, None]
        for net, xs in sorted(series.items(), key=lambda item: item[1][0]):
            if len(xs) < 2:
                continue
            slot = 0 if ends[0] is None or ends[0] < xs[0] - 1.0 else 1
            ends[slot] = xs[-1]
            level = strap_levels[slot]
            box(MET2, xs[0] - 0.3, level - TRACK_HEIGHT / 2, xs[-1] + 0.3, level + TRACK_HEIGHT / 2)
            for x in xs:
                box(MET1, x - 0.115, edge, x + 0.115, level + 0.16 * up)
                via1(x, level)

        # reach the gate tracks
        for device in devices:
            level = middle[gates.index(device.gate)]
            box(MET1, device.gate_x - 0.13, level, device.gate_x + 0.13, device.gate_y + 0.1 * up)
            via1(device.gate_x, level)
            track(device.gate, level, device.gate_x)
        ring_contacts(ring[0], ring[2], inner, "VSS", [ring[0] + RING / 2, ring[2] - RING / 2])
    return above[-1] + 0.2


def dnw_row(y):
    # one deep n-well; n-well walls split it into a p-well pocket per device
    row = Row()
    band = 2.2
    wall = 2.4
    top_nets = ["SNR", "SNP", "SNN", "SNL", "VCMI", "OUTN", "OUTP", "DRL"]
    bottom_nets = ["VCMI", "INP", "INN", "VS", "IBIAS", "G3ENB"]
    y0 = snap(y + 0.6 + (len(bottom_nets) - 1) * TRACK_PITCH + 1.2 + band + 0.5 + RING + 1.1)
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

    # leave room for the current floor and its drain switches, XFLR in place of the pair's right dummy
    floor_columns, _ = interdigitate("VSS", "FLP", "FLN", DEVICES["XFLP"]["nf"])
    floor_parts = [("XFLSP", ["SNP", "FLP"], (), "G3ENB"),
                   ("XFLSN", ["SNN", "FLN"], (), "G3ENB"),
                   ("XFLP", floor_columns[:-1], (0,), "IBIAS"),
                   ("XFLR", ["VSS", "FLR", "FLR"], (1,), "IBIAS", "abut"),
                   ("XFLSR", ["FLR", "SNL"], (), "G3ENB")]
    floor_width = (sum(width(DEVICES[part[0]], part[1]) for part in floor_parts)
                   + sum(-0.29 if len(part) > 4 else 1.5 for part in floor_parts[1:]) + 2 * (0.6 + RING))
    group = total + 0.8 + FLOOR_GAP + floor_width
    x = snap(CORE_XC - group / 2 + 0.4)

    # followers and replicas, one pocket each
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
    tracks, _ = row.wire(dnw_y1 + 1.2, dnw_y0 - 1.2, top_nets, bottom_nets)

    # current floor beside the deep n-well, on the followers' own tracks
    # Its ring tops out just under the first track above the deep n-well, because the ring's
    # VSS track runs to the right channel, and reaches down over the tracks below it.
    floor = Row()
    floor_w, _ = finger(DEVICES["XFLP"])
    floor_y0 = snap(dnw_y1 + 0.7 - RING - 0.6 - floor_w)
    centre = snap(dnw_x1 + 0.4 + FLOOR_GAP + floor_width / 2)
    _, supply = mos_row(floor, floor_y0, centre, floor_parts, DEVICES, False, ())

    # strap the floor's drains on the levels of OUTN and DRL, whose tracks stop short of the floor
    straps = {"FLP": tracks["OUTN"], "FLN": tracks["DRL"], "FLR": tracks["OUTN"]}
    for net, level in straps.items():
        xs = [x for stripe_net, x, _ in floor.stripes if stripe_net == net]
        box(MET2, min(xs) - 0.3, level - TRACK_HEIGHT / 2, max(xs) + 0.3, level + TRACK_HEIGHT / 2)
        for stripe_net, x, top in floor.stripes:
            if stripe_net == net:
                box(MET1, x - 0.115, top - 0.3, x + 0.115, level + 0.16)
                via1(x, level)
    floor.stripes = [stripe for stripe in floor.stripes if stripe[0] not in straps]
    floor.wire(dnw_y1 + 1.2, dnw_y0 - 1.2, top_nets, bottom_nets, ring=supply)
    return max(tracks.values()) + 0.2


def pmos_row(y):
    row = Row()
    y0 = snap(y + 0.6 + 0.6 + RING + 1.1)
    parts = [("XMLP",) + interdigitate("VDD", "OUTP", "OUTN", DEVICES["XMLP"]["nf"]) + ("VCP",),
             ("XMLR", columns("VDD", "VCP", DEVICES["XMLR"]["nf"]), (), "VCP")]
    ring, supply = mos_row(row, y0, CORE_XC, parts, DEVICES, True, ("XMLP", "XMLR"))
    tracks, _ = row.wire(ring[3] + 0.6, ring[1] - 0.6, ["OUTP", "OUTN", "VCP"], ["VCP"], ring=supply)
    return max(tracks.values()) + 1.0


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/fg_core.gds"
    print("drawing fg_core")
    start("fg_core", TRUNK_X)
    y = resistor_row(0.0)
    y = switch_row(y)
    y = m1_array(y)
    y = dnw_row(y)
    y = pmos_row(y)
    trunks_and_labels(PORTS)
    write(out)


if __name__ == "__main__":
    main()
