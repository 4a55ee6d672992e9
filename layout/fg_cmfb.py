#!/usr/bin/env python3
# fg_cmfb layout

from pathlib import Path
import sys

from primitives import (LI, LICON, MCON, MET1, MET2, PSDM, RING, RPM, TAP, TRACK_PITCH, Row, box, channels, columns,
                        cuts, interdigitate, mcon, mos_row, read_sizes, resistor, ring_contacts, snap, standard_cell,
                        start, tap_ring, track, trunks_and_labels, via1, write)

# sizes from the schematic, which LVS holds the layout to
SCHEMATIC = Path(__file__).resolve().parent.parent / "spice" / "fg_cmfb.spice"

# divider halves and degeneration in equal series segments
SEGMENTS = {"XRT": 10, "XRB": 10, "XRD": 4}
DEVICES, RESISTORS = read_sizes(SCHEMATIC, SEGMENTS)
GATE_CAPACITORS = sorted((name for name in DEVICES if name.startswith("XCM")), key=lambda name: int(name[3:]))

# trunks in a left and a right channel
LEFT_NETS = ["VSS", "IBIAS", "PD", "PDB", "VMID", "VOCM", "SA", "SB", "RBOT"]
RIGHT_NETS = ["VCP", "DA", "DB", "DN", "SX", "VDD"]
PORTS = "VDD VSS VMID VCP IBIAS PD".split()
CORE_WIDTH = 56.0
CORE_X0, CORE_XC, TRUNK_X = channels(LEFT_NETS, RIGHT_NETS, CORE_WIDTH)
INVERTER = "sky130_fd_sc_hd__inv_1"
WELL_TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
RES_SPACE = 1.2


def with_dummies(cols):
    # one dummy finger at each end, tied to the outer column
    return [cols[0]] + cols + [cols[-1]], (0, len(cols))


def inverter_band(y):
    # inverter and well tap, rails and pins taken to tracks
    x = snap(CORE_X0 + 2.0)
    standard_cell(WELL_TAP, x, y)
    standard_cell(INVERTER, x + 0.46, y)
    for net, rail_y in (("VSS", y), ("VDD", y + 2.72)):
        via1(x + 0.23, rail_y)
        box(MET2, x + 0.07, rail_y - 0.2, x + 0.39, rail_y + 0.2)
        track(net, rail_y, x + 0.23)
    for net, px, py in (("PD", x + 0.945, y + 1.195), ("PDB", x + 1.395, y + 1.9)):
        mcon(px, py)
        via1(px, py)
        track(net, py, px)
    return y + 2.72 + 1.0


def tap_stripe(x, y0, y1):
    # substrate tap across a row, from the ring's bottom side to its top side
    box(TAP, x - RING / 2, y0, x + RING / 2, y1)
    box(LI, x - RING / 2, y0, x + RING / 2, y1)
    box(PSDM, x - RING / 2 - 0.125, y0, x + RING / 2 + 0.125, y1)
    cuts(LICON, x - RING / 2, y0 + RING + 0.2, x + RING / 2, y1 - RING - 0.2, 0.17, 0.33)


def capacitor_row(y, names):
    # gate capacitors side by side, sources and drains on the ring
    row = Row()
    size = DEVICES[names[0]]
    if any(DEVICES[name] != size for name in names):
        sys.exit("gate capacitors differ in size")
    y0 = snap(y + TRACK_PITCH + 1.5 + RING)
    parts = [(name, ["VSS"] * (size["nf"] + 1), (), "VMID") for name in names]
    ring, supply = mos_row(row, y0, CORE_XC, parts, DEVICES, False, ())
    row.wire(ring[3] + 0.6, ring[1] - 0.6, [], ["VMID"], ring=supply)

    # Tap between neighbours too, because the middle of a 30 um finger is over 15 um from the ring (LU.2).
    column_x = sorted(x for _, x, _ in row.stripes)
    pitch = size["l"] + 0.29
    for left, right in zip(column_x, column_x[1:]):
        if abs(right - left - pitch) > 0.01:
            tap_stripe(snap((left + right) / 2), ring[1], ring[3])
    return ring[3] + 1.5


def nmos_row(y):
    row = Row()
    y0 = snap(y + 7 * TRACK_PITCH + 1.5 + RING)
    nf = {name: size["nf"] for name, size in DEVICES.items()}
    # tails and the load mirror interdigitated between dummies
    # degenerated pair mirrored about its centre, a dummy at each end
    parts = [("XSWB", columns("VSS", "IBIAS", nf["XSWB"]), (), "PD"),
             ("XMB", columns("VSS", "IBIAS", nf["XMB"]), (), "IBIAS"),
             ("XMTA",) + interdigitate("VSS", "SA", "SB", nf["XMTA"]) + ("IBIAS",),
             ("XMA",) + with_dummies(columns("SA", "DA", nf["XMA"])) + ("VMID",),
             ("XMB2",) + with_dummies(columns("SB", "DB", nf["XMB2"])[::-1]) + ("VOCM",),
             ("XMND",) + interdigitate("VSS", "DN", "VCP", nf["XMND"]) + ("DN",),
             ("XMSU", columns("VSS", "VCP", nf["XMSU"]), (), "SX"),
             ("XDS", columns("VSS", "SX", nf["XDS"]), (), "VMID"),
             ("XDN", columns("VSS", "SX", nf["XDN"]), (), "PD"),
             ("XSWR", columns("VSS", "RBOT", nf["XSWR"]), (), "PDB")]
    ring, supply = mos_row(row, y0, CORE_XC, parts, DEVICES, False, ("XMA", "XMB2"))
    top = ["IBIAS", "SA", "SB", "DA", "DB", "DN", "VCP", "SX", "RBOT"]
    bottom = ["PD", "IBIAS", "VMID", "VOCM", "DN", "SX", "PDB"]
    tracks, _ = row.wire(ring[3] + 0.6, ring[1] - 0.6, top, bottom, ring=supply)
    return max(tracks.values()) + 1.0


def resistor_row(y):
    # divider halves in one row meeting at VOCM, degeneration beside them, dummy stripes at the ends
    divider = RESISTORS["XRT"]
    if RESISTORS["XRB"] != divider:
        sys.exit("XRT and XRB differ in size")
    degeneration = RESISTORS["XRD"]
    half = divider["segments"]
    if half % 2 or degeneration["segments"] % 2:
        sys.exit("segment counts must be even, so that every chain ends on top")
    bank = ([("dummy", divider)] + [("XRT", divider)] * half + [("XRB", divider)] * half + [("dummy", divider)]
            + [("dummy", degeneration)] + [("XRD", degeneration)] * degeneration["segments"]
            + [("dummy", degeneration)])
    lengths = [size["l"] / size["segments"] for _, size in bank]
    x_positions, x = [], snap(CORE_XC)
    for _, size in bank:
        x_positions.append(x)
        x = snap(x + size["w"] + RES_SPACE)
    shift = snap((x - RES_SPACE - x_positions[0]) / 2)
    x_positions = [snap(position - shift) for position in x_positions]
    x0, x1 = x_positions[0], x_positions[-1] + bank[-1][1]["w"]
    longest = max(lengths)
    ring_y0 = snap(y)
    yc = snap(ring_y0 + RING + 0.6 + 2.28 + longest / 2)
    ring_y1 = snap(yc + longest / 2 + 2.28 + 0.6 + RING)
    ring = (x0 - 1.2 - RING, ring_y0, x1 + 1.2 + RING, ring_y1)
    box(RPM, x0 - 0.2, yc - longest / 2 - 2.28, x1 + 0.2, yc + longest / 2 + 2.28)
    box(PSDM, *ring)
    tap_ring(*ring, True)
    top_y = ring_y1 - RING / 2
    tracks = {net: top_y + (i + 1) * TRACK_PITCH for i, net in enumerate(["VDD", "VOCM", "RBOT", "SA", "SB"])}

    heads = [(x, size["w"], resistor(x, yc, length, size["w"])) for x, (_, size), length
             in zip(x_positions, bank, lengths)]

    def riser(xc, head_top, net):
        box(MET1, xc - 0.13, head_top - 0.2, xc + 0.13, tracks[net] + 0.16)
        via1(xc, tracks[net])
        track(net, tracks[net], xc)

    def to_ring(index):
        x, w, ((ba, bb), (ta, tb)) = heads[index]
        xc = snap(x + w / 2)
        half_width = min(0.3, w / 2 - 0.05)
        box(MET1, xc - half_width, tb - 0.2, xc + half_width, ring_y1 - RING / 2 + 0.2)
        box(MET1, xc - half_width, ring_y0 + RING / 2 - 0.2, xc + half_width, ba + 0.2)
        for end in (ring_y0 + RING / 2, ring_y1 - RING / 2):
            cuts(MCON, xc - half_width, end - 0.17, xc + half_width, end + 0.17, 0.17, 0.19)

    def join(index, side):
        (xa, _, ha), (xb, wb, _) = heads[index], heads[index + 1]
        low, high = ha[side]
        box(MET1, xa + 0.05, low + 0.3, xb + wb - 0.05, high - 0.3)
        return snap((xa + xb + wb) / 2), high - 0.5

    def chain(first, count):
        # series segments joined bottom and top in turn, both ends on top
        joins = [join(index, (index - first) % 2) for index in range(first, first + count - 1)]
        for index in (first, first + count - 1):
            x, w, (_, (_, tb)) = heads[index]
            yield snap(x + w / 2), tb
        yield from joins

    for index, (name, _) in enumerate(bank):
        if name == "dummy":
            to_ring(index)
    ends = list(chain(1, 2 * half))
    riser(*ends[0], "VDD")
    riser(*ends[1], "RBOT")
    riser(*ends[2 + half - 1], "VOCM")
    first = bank.index(("XRD", degeneration))
    ends = list(chain(first, degeneration["segments"]))
    riser(*ends[0], "SA")
    riser(*ends[1], "SB")
    ring_contacts(ring[0], ring[2], ring_y0 + RING / 2, "VSS", [ring[0] + RING / 2, ring[2] - RING / 2])
    return max(tracks.values()) + 1.0


def pmos_row(y):
    row = Row()
    y0 = snap(y + 4 * TRACK_PITCH + 1.5 + RING + 0.5)
    nf = {name: size["nf"] for name, size in DEVICES.items()}
    # diodes side by side at the centre, their mirror outputs outside them, dummies at the ends
    for diode, mirror in (("XMPA", "XMPO"), ("XMPB", "XMPM")):
        if DEVICES[diode] != DEVICES[mirror]:
            sys.exit(f"{diode} and {mirror} differ in size")
    parts = [("XSWA", columns("VDD", "DA", nf["XSWA"]), (), "PDB"),
             ("XMPA",) + interdigitate("VDD", "VCP", "DA", nf["XMPA"]) + ("DA",),
             ("XMPB",) + interdigitate("VDD", "DB", "DN", nf["XMPB"]) + ("DB",),
             ("XSWM", columns("VDD", "DB", nf["XSWM"]), (), "PDB"),
             ("XSWP", columns("VDD", "VCP", nf["XSWP"]), (), "PDB"),
             ("XDP", columns("VDD", "SX", nf["XDP"]), (), "PD")]
    ring, supply = mos_row(row, y0, CORE_XC, parts, DEVICES, True, ("XMPA", "XMPB"))
    tracks, _ = row.wire(ring[3] + 0.6, ring[1] - 0.6, ["DA", "VCP", "DB", "DN", "SX"], ["PDB", "DA", "DB", "PD"],
                         ring=supply)
    return max(tracks.values()) + 1.0


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/fg_cmfb.gds"
    print("drawing fg_cmfb")
    start("fg_cmfb", TRUNK_X)
    y = inverter_band(1.0)
    half = len(GATE_CAPACITORS) // 2
    y = capacitor_row(y, GATE_CAPACITORS[:half])
    y = capacitor_row(y, GATE_CAPACITORS[half:])
    y = nmos_row(y)
    y = resistor_row(y + 1.0)
    y = pmos_row(y)
    trunks_and_labels(PORTS)
    write(out)


if __name__ == "__main__":
    main()
