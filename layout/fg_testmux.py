#!/usr/bin/env python3
# fg_testmux layout

from pathlib import Path
import sys

from primitives import (MET1, MET2, MET3, MET4, PSDM, RING, RPM, TRACK_PITCH, Row, box, channels, columns, label, mcon,
                        mim, mos_row, read_sizes, resistor, ring_stub, snap, standard_cell, start, tap_ring, track,
                        trunk_x, trunks_and_labels, via1, via2, via3, width, write)

# sizes from the schematic, which LVS holds the layout to
SCHEMATIC = Path(__file__).resolve().parent.parent / "spice" / "fg_testmux.spice"
BANK = [f"XCB{i}" for i in range(1, 7)]
DEVICES, RESISTORS = read_sizes(SCHEMATIC, {"XRI": 1, **{name: 1 for name in BANK}})
if {(RESISTORS[name]["w"], RESISTORS[name]["l"]) for name in BANK} != {(RESISTORS["XCB1"]["w"],) * 2}:
    sys.exit(f"{SCHEMATIC}: the BUFO capacitor bank must be equal squares")
MIM_SIDE = RESISTORS["XCB1"]["w"]
MIM_PITCH = MIM_SIDE + 2.0

# trunks: supplies and selects on the left, buffer nets on the right
LEFT_NETS = ["VDD", "VSS", "EN0", "EN1", "EN2", "EN3", "EN0B", "EN1B", "EN2B", "EN3B", "ENN", "ENNB", "ENP", "ENPB"]
RIGHT_NETS = ["VC", "VS", "VMID", "IMON", "INN", "INP", "NTG", "TN", "DN", "PBD", "PTG", "TP", "DP", "FB", "BUFO"]
PORTS = "VDD VSS VC VS VMID IMON EN0 EN1 EN2 EN3 BUFO FB".split()
CORE_WIDTH = 68.0
CORE_X0, CORE_XC, TRUNK_X = channels(LEFT_NETS, RIGHT_NETS, CORE_WIDTH)
RES_WIDTH = 0.69
RES_SPACE = 1.2

# select logic, one cell a row: pin taps as (mcon x, mcon y, via y) inside each kit cell
PIN_TAPS = {
    "sky130_fd_sc_hd__inv_1": {"A": (0.485, 1.195, 1.30), "Y": (0.935, 1.95, 1.95)},
    "sky130_fd_sc_hd__nor2_1": {"B": (0.26, 1.2, 1.30), "A": (1.12, 1.2, 1.95), "Y": (0.68, 0.6, 0.65)},
}
LOGIC = [("sky130_fd_sc_hd__nor2_1", {"A": "EN0", "B": "EN2", "Y": "ENNB"}),
         ("sky130_fd_sc_hd__inv_1", {"A": "ENNB", "Y": "ENN"}),
         ("sky130_fd_sc_hd__nor2_1", {"A": "EN1", "B": "EN3", "Y": "ENPB"}),
         ("sky130_fd_sc_hd__inv_1", {"A": "ENPB", "Y": "ENP"}),
         ("sky130_fd_sc_hd__inv_1", {"A": "EN0", "Y": "EN0B"}),
         ("sky130_fd_sc_hd__inv_1", {"A": "EN1", "Y": "EN1B"}),
         ("sky130_fd_sc_hd__inv_1", {"A": "EN2", "Y": "EN2B"}),
         ("sky130_fd_sc_hd__inv_1", {"A": "EN3", "Y": "EN3B"})]
CELL_HEIGHT = 2.72


def capacitor_bank(x0, y0):
    """XCB1 to XCB6 in two rows of three on one met3 bottom plate; top plates joined in met4"""
    for row in range(2):
        for column in range(3):
            mim(x0 + column * MIM_PITCH, y0 + row * MIM_PITCH, MIM_SIDE, MIM_SIDE)
    x1 = x0 + 2 * MIM_PITCH + MIM_SIDE
    y1 = y0 + MIM_PITCH + MIM_SIDE
    box(MET3, x0 - 1.0, y0 - 0.14, x1 + 0.14, y1 + 0.14)
    for row in range(2):
        ym = y0 + row * MIM_PITCH + MIM_SIDE / 2
        box(MET4, x0 + 0.08, ym - 1.0, x1 - 0.08, ym + 1.0)
    xm = x0 + MIM_PITCH + MIM_SIDE / 2
    box(MET4, xm - 1.0, y0 + 0.08, xm + 1.0, y1 - 0.08)

    # bottom plate to the VSS trunk through a met3 tab clear of the capacitors
    vss_x = trunk_x["VSS"]
    box(MET3, vss_x - 0.3, y1 - 3.0, x0 - 0.5, y1 + 0.14)
    track("VSS", y1 - 1.0, vss_x)

    # top plates to the BUFO trunk above the bank
    bufo_x = trunk_x["BUFO"]
    yb = snap(y1 + 1.5)
    xs = x1 - MIM_SIDE / 2
    box(MET4, xs - 1.0, y1 - MIM_SIDE / 2, xs + 1.0, yb + 0.5)
    box(MET4, xs - 1.0, yb - 0.5, bufo_x + 0.3, yb + 0.5)
    track("BUFO", yb, bufo_x)
    via3(bufo_x, yb)
    return x1, y1, yb


def isolation_resistor(x0, y0, plate, bottom_plate):
    """XRI as one stripe between two dummy stripes, in one p-tap ring on VSS"""
    length = RESISTORS["XRI"]["l"]
    pitch = RES_WIDTH + RES_SPACE
    width = 3 * pitch - RES_SPACE
    ring = (x0, y0, x0 + width + 2 * (1.2 + RING), snap(y0 + 2 * (RING + 0.6 + 2.28) + length))
    stripe_x0 = x0 + 1.2 + RING
    yc = snap(y0 + RING + 0.6 + 2.28 + length / 2)
    box(RPM, stripe_x0 - 0.2, yc - length / 2 - 2.28, stripe_x0 + width + 0.2, yc + length / 2 + 2.28)
    box(PSDM, *ring)
    tap_ring(*ring, True)
    heads = [resistor(stripe_x0 + i * pitch, yc, length, RES_WIDTH) for i in range(3)]
    centres = [snap(stripe_x0 + i * pitch + RES_WIDTH / 2) for i in range(3)]
    for i in (0, 2):
        for side in (0, 1):
            ring_stub(centres[i], heads[i][side], ring, side)

    # BUFO end down to the top plates in met4, ATB end up to a met3 pin
    x = centres[1]
    (ba, bb), (ta, tb) = heads[1]
    ym = snap((ba + bb) / 2)
    via1(x, ym)
    box(MET2, x - 0.2, ym - 0.2, x + 0.2, ym + 0.2)
    via2(x, ym)
    via3(x, ym)
    box(MET4, plate - 1.0, ym - 0.5, x + 0.3, ym + 0.5)
    ym = snap((ta + tb) / 2)
    via1(x, ym)
    box(MET2, x - 0.2, ym - 0.2, x + 0.2, ym + 0.2)
    via2(x, ym)
    label("ATB", MET3, x - 0.3, ym - 0.3, x + 0.3, ym + 0.3)

    # ring to the bottom plate of the bank in met3, so that no VSS track crosses the block
    x = ring[0] + RING / 2
    mcon(x, yc)
    via1(x, yc)
    via2(x, yc)
    box(MET3, bottom_plate - 0.5, yc - 0.3, x, yc + 0.3)
    return ring


def logic(y):
    # one cell a row, every other row flipped to share rails, a tap cell at the left of each
    x = CORE_X0 + 1.0
    for index, (name, pins) in enumerate(LOGIC):
        y0 = snap(y + index * CELL_HEIGHT)
        flipped = index % 2 == 1
        origin = snap(y0 + CELL_HEIGHT) if flipped else y0
        standard_cell("sky130_fd_sc_hd__tapvpwrvgnd_1", x, origin, x_reflection=flipped)
        standard_cell(name, x + 0.46, origin, x_reflection=flipped)
        ground, power = (snap(y0 + CELL_HEIGHT), y0) if flipped else (y0, snap(y0 + CELL_HEIGHT))
        for net, rail in (("VSS", ground), ("VDD", power)):
            via1(x + 0.23, rail)
            track(net, rail, x + 0.23)

        # pins through mcon and met1 to their tracks
        for pin, net in pins.items():
            px, py, vy = PIN_TAPS[name][pin]
            px = x + 0.46 + px
            py = snap(origin - py if flipped else origin + py)
            vy = snap(origin - vy if flipped else origin + vy)
            mcon(px, py)
            box(MET1, px - 0.13, min(py, vy) - 0.16, px + 0.13, max(py, vy) + 0.16)
            via1(px, vy)
            track(net, vy, px)
    return y + len(LOGIC) * CELL_HEIGHT


def nmos_row(y):
    # XN1 and XN2 side by side on one diffusion, split gates, dummies at both ends;
    # XP3 and XP4 side by side on a shared source with dummies
    row = Row()
    gates = ["FB", "DP", "NTG", "IMON", "ENN", "ENNB", "ENP", "ENPB", "EN0", "EN2", "EN1", "EN3", "INN"]
    y0 = snap(y + len(gates) * TRACK_PITCH + 1.5 + RING)
    parts = [("XTN0", columns("VC", "INN", 1), (), "EN0"),
             ("XTN2", columns("VMID", "INN", 1), (), "EN2"),
             ("XTN1", columns("VS", "INP", 1), (), "EN1"),
             ("XTN3", columns("IMON", "INP", 1), (), "EN3"),
             ("XSNT", columns("NTG", "IMON", 1), (), "ENN"),
             ("XSNC", columns("NTG", "VSS", 1), (), "ENNB"),
             ("XMD", columns("IMON", "VSS", 1), (), "IMON"),
             ("XNT", columns("VSS", "TN", 2), (), "NTG"),
             ("XN1", ["DN", "DN", "TN"], (0,), "INN"),
             ("XN2", ["TN", "BUFO", "BUFO"], (1,), "FB", "abut"),
             ("XP3", ["DP", "DP", "VSS", "BUFO", "BUFO"], (0, 3), "DP"),
             ("XPB", columns("PBD", "VSS", 1), (), "IMON"),
             ("XSPB", columns("PTG", "PBD", 1), (), "ENP"),
             ("XPL", columns("DP", "VSS", 1), (), "ENPB")]
    lvt = ("XTN0", "XTN1", "XTN2", "XTN3", "XMD", "XNT", "XN1", "XN2", "XP3", "XPB")
    ring, supply = mos_row(row, y0, CORE_XC, parts, DEVICES, False, lvt)
    top_nets = ["VC", "VMID", "VS", "IMON", "INN", "INP", "NTG", "TN", "DN", "BUFO", "DP", "PBD", "PTG"]
    tracks, _ = row.wire(ring[3] + 0.6, ring[1] - 0.6, top_nets, gates, ring=supply)
    return max(tracks.values()) + 1.0


def pmos_row(y):
    # XN3 and XN4 common-centroid A B B A with dummies; XP1 and XP2 side by side on one diffusion,
    # split gates, dummies at both ends; XPD beside the four fingers of XPT on one diffusion
    row = Row()
    gates = ["FB", "DN", "PTG", "ENN", "ENP", "EN0B", "EN2B", "EN1B", "EN3B", "INP"]
    y0 = snap(y + len(gates) * TRACK_PITCH + 1.5 + RING + 0.5)
    parts = [("XTP0", columns("VC", "INN", 1), (), "EN0B"),
             ("XTP2", columns("VMID", "INN", 1), (), "EN2B"),
             ("XTP1", columns("VS", "INP", 1), (), "EN1B"),
             ("XTP3", columns("IMON", "INP", 1), (), "EN3B"),
             ("XNU", columns("DN", "VDD", 1), (), "ENN"),
             ("XN3", ["DN", "DN", "VDD", "BUFO", "VDD", "DN", "DN"], (0, 5), "DN"),
             ("XP1", ["DP", "DP", "TP"], (0,), "INP"),
             ("XP2", ["TP", "BUFO", "BUFO"], (1,), "FB", "abut"),
             ("XPD", ["PTG", "PTG", "VDD", "TP", "VDD", "TP", "VDD", "VDD"], (0, 6), "PTG"),
             ("XPU", columns("PTG", "VDD", 1), (), "ENP")]
    lvt = ("XTP0", "XTP1", "XTP2", "XTP3", "XN3", "XP1", "XP2")
    ring, supply = mos_row(row, y0, CORE_XC, parts, DEVICES, True, lvt)
    top_nets = ["VC", "VMID", "VS", "IMON", "INN", "INP", "DN", "BUFO", "DP", "TP", "PTG"]
    tracks, _ = row.wire(ring[3] + 0.6, ring[1] - 0.6, top_nets, gates, ring=supply)
    return max(tracks.values()) + 1.0


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/fg_testmux.gds"
    print("drawing fg_testmux")
    start("fg_testmux", TRUNK_X)
    x1, y1, yb = capacitor_bank(snap(trunk_x["VSS"] + 2.5), 0.5)
    isolation_resistor(snap(max(x1, trunk_x["BUFO"]) + 2.5), 0.0, x1 - 1.0, x1)
    y = logic(snap(yb + 2.0))
    y = nmos_row(y + 1.0)
    pmos_row(y + 1.0)
    trunks_and_labels(PORTS)
    write(out)


if __name__ == "__main__":
    main()
