# Gemsift data column layout

import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from shapes import Sheet, contact_row, ground_via, strip  # noqa: E402
import sense_amp as amplifier  # noqa: E402

WIDTH = 3.46     # column pitch
HEIGHT = 3.60    # row pitch
ROWS = 16

# Bitcell columns of the half cell, mirrored about WIDTH / 2
NX = 0.46        # access and pull-down strip
PX = 1.38        # pull-up strip


def mirror_x(x):
    return WIDTH - x


def bitcell(layout):
    cell = Sheet(layout, "bitcell")
    for flip in (False, True):
        def box(layer, x1, y1, x2, y2):
            if flip:
                x1, x2 = mirror_x(x2), mirror_x(x1)
            cell.box(layer, x1, y1, x2, y2)

        def at(x):
            return mirror_x(x) if flip else x

        # draw the access and pull-down strip with a butted substrate tie
        box("Activ", NX - 0.15, 1.51, NX + 0.15, 1.81)
        box("Activ", NX - 0.075, 0.15, NX + 0.075, 1.51)
        box("Activ", NX - 0.15, -0.15, NX + 0.15, 0.15)
        box("Activ", NX - 0.125, -0.91, NX + 0.125, -0.15)
        box("Activ", NX - 0.15, -1.55, NX + 0.15, -0.91)
        box("pSD", -0.05, -1.60, 0.69, -1.23)

        # draw the pull-up strip with a butted well tie
        box("Activ", PX - 0.15, -0.15, PX + 0.15, 0.15)
        box("Activ", PX - 0.075, -1.81, PX + 0.075, -0.15)
        box("Activ", PX - 0.15, -2.45, PX + 0.15, -1.81)

        # draw the access gate and its word-line contact
        box("GatPoly", NX - 0.255, 0.23, 1.06, 1.43)
        cell.poly_contact(at(0.91), 0.83)

        # draw the inverter gate over pull-down and pull-up
        box("GatPoly", NX - 0.305, -0.83, PX - 0.075, -0.23)
        box("GatPoly", PX - 0.255, -1.73, PX + 0.255, -0.23)

        # contact the diffusions
        cell.contact(at(NX), 1.66)
        cell.contact(at(NX), 0.0)
        cell.contact(at(NX), -1.06)
        cell.contact(at(NX), -1.40)
        cell.contact(at(PX), 0.0)
        cell.contact(at(PX), -1.96)
        cell.contact(at(PX), -2.30)

        # join the storage node, bitline and ground
        box("Metal1", NX - 0.13, -0.08, PX + 0.13, 0.08)
        cell.via1(at(NX), 1.66)
        box("Metal2", NX - 0.10, -2.75, NX + 0.10, 1.805)
        box("Metal1", NX - 0.08, -1.53, NX + 0.08, -0.93)
        box("Metal1", -0.145, -1.375, NX + 0.08, -1.085)
        ground_via(cell, at(0.0), -1.23)

    # contact the QB gate on the left and the Q gate on the right
    cell.poly_contact(0.93, -0.53)
    cell.box("GatPoly", mirror_x(PX) + 0.255 - 0.01, -1.58, mirror_x(0.91) + 0.15, -1.28)
    cell.poly_contact(mirror_x(0.91), -1.43)

    # run Q down over the left pull-up to the right gate contact
    cell.box("Metal1", PX - 0.08, -1.51, PX + 0.08, 0.08)
    cell.box("Metal1", PX - 0.08, -1.51, mirror_x(0.91) + 0.13, -1.35)

    # jump QB over it on Metal2
    cell.via1(0.93, -0.53)
    cell.via1(2.50, 0.0)
    cell.box("Metal2", 0.93 - 0.145, -0.63, 2.60, -0.43)
    cell.box("Metal2", 2.40, -0.63, 2.60, 0.0)

    # run the word line across the cell
    cell.box("Metal1", 0.0, 0.75, WIDTH, 0.91)

    # add the supply rail, rails, well and implant
    cell.box("Metal1", PX - 0.15, -2.38, mirror_x(PX) + 0.15, -1.88)
    cell.via1(WIDTH / 2, -2.13)
    cell.via2(WIDTH / 2, -2.13)
    for x in (0.0, WIDTH / 2, WIDTH):
        cell.box("Metal3", x - 0.10, -2.75, x + 0.10, 0.85)
    cell.box("pSD", 1.00, -2.13, mirror_x(1.00), 0.33)
    cell.box("NWell", 0.92, -2.75, mirror_x(0.92), 0.85)
    cell.merge()
    return cell


def rails(cell, low, high, supply=True):
    """Bitlines and supplies through a periphery cell, as in the bitcell."""
    for x in (NX, mirror_x(NX)):
        cell.box("Metal2", x - 0.10, low, x + 0.10, high)
    for x in (0.0, WIDTH / 2, WIDTH) if supply else (0.0, WIDTH):
        cell.box("Metal3", x - 0.10, low, x + 0.10, high)


def ground_row(cell, y):
    """Tie a contact row at y to both ground rails."""
    cell.box("Metal1", 0.0, y - 0.08, WIDTH, y + 0.08)
    ground_via(cell, 0.0, y)
    ground_via(cell, WIDTH, y)


def supply_stack(cell, x, y):
    cell.via1(x, y)
    cell.via2(x, y)


def gate_pad(cell, side, x_edge, y, length, away=0.22, inward=True):
    """Poly contact beside a strip edge, joined to the gate at y."""
    x = x_edge - away if side < 0 else x_edge + away
    cell.poly_contact(x, y)
    reach = (-0.13, 0.29) if (side < 0) == inward else (-0.29, 0.13)
    cell.box("Metal1", x + reach[0], y - 0.13, x + reach[1], y + 0.13)
    cell.box("GatPoly", x_edge, y - length / 2, x, y + length / 2)
    return x


def precharge(layout):
    cell = Sheet(layout, "precharge")
    x1, x2 = WIDTH / 2 - 0.25, WIDTH / 2 + 0.25

    # draw the equalizer below and the two pull-ups above in one strip
    y_blb0, y_eq, y_bl, y_pch1, y_vdd, y_pch2, y_blb1 = 0.15, 0.405, 0.795, 1.05, 1.305, 1.56, 1.95
    strip(cell, x1 + 0.05, x2 - 0.05, [y_blb0], [(y_eq, 0.13)])
    low, high = strip(cell, x1, x2, [y_bl, y_vdd, y_blb1], [(y_pch1, 0.13), (y_pch2, 0.13)])
    cell.box("Activ", x1 + 0.05, y_blb0, x2 - 0.05, y_bl)

    # contact the gates
    eq = gate_pad(cell, -1, x1 - 0.1, y_eq, 0.13, inward=False)
    pch = gate_pad(cell, 1, x2, y_pch1, 0.13, 0.35, inward=False)
    gate_pad(cell, 1, x2, y_pch2, 0.13, 0.35, inward=False)
    cell.box("Metal1", pch - 0.08, y_pch1, pch + 0.08, y_pch2)

    # join the bitlines and the supply
    cell.box("Metal1", NX, y_bl - 0.08, WIDTH / 2, y_bl + 0.08)
    cell.via1(NX, y_bl)
    for y in (y_blb0, y_blb1):
        cell.box("Metal1", WIDTH / 2, y - 0.08, mirror_x(NX), y + 0.08)
        cell.via1(mirror_x(NX), y)
    supply_stack(cell, WIDTH / 2, y_vdd)

    # draw the well tie at least 1 um wide
    y_tap = 2.50
    cell.box("Activ", WIDTH / 2 - 0.55, y_tap - 0.15, WIDTH / 2 + 0.55, y_tap + 0.15)
    contact_row(cell, WIDTH / 2 - 0.55, WIDTH / 2 + 0.55, y_tap)
    supply_stack(cell, WIDTH / 2, y_tap)

    cell.box("pSD", x1 - 0.30, -0.18, x2 + 0.30, 2.28)
    cell.box("NWell", x1 - 0.55, -0.31, x2 + 0.55, 2.89)
    rails(cell, -0.5, 3.1)
    cell.labels = [("Metal2", "BL", NX, 2.9), ("Metal2", "BLB", mirror_x(NX), 2.9), ("Metal1", "PCH_B", pch, y_pch1),
                   ("Metal1", "EQ_B", eq, y_eq), ("Metal3", "VDD", WIDTH / 2, 2.9), ("Metal3", "VSS", 0.0, 2.9)]
    return cell, 3.6


def write_driver(layout):
    cell = Sheet(layout, "write_driver")
    x1, x2 = WIDTH / 2 - 0.75, WIDTH / 2 + 0.75

    # stack BL, WDEN, DB, VSS, D, WDEN and BLB from the bottom
    y_bl, y_w1, y_db, y_vss, y_d, y_w2, y_blb = 0.15, 0.405, 0.715, 1.105, 1.495, 1.805, 2.195
    strip(cell, x1, x2, [y_bl, y_vss, y_blb], [(y, 0.13) for y in (y_w1, y_db, y_d, y_w2)])

    # place the gate contacts far enough out to clear the next gate's end cap
    wden = gate_pad(cell, 1, x2, y_w1, 0.13, 0.51)
    db_pad = gate_pad(cell, -1, x1, y_db, 0.13, 0.51)
    d_pad = gate_pad(cell, -1, x1, y_d, 0.13, 0.51)
    gate_pad(cell, 1, x2, y_w2, 0.13, 0.51)
    cell.box("Metal1", wden - 0.08, y_w1, wden + 0.08, y_w2)

    # join bitlines and ground, with BLB on a jog that clears the WDEN contact
    cell.box("Metal1", NX, y_bl - 0.08, WIDTH / 2, y_bl + 0.08)
    cell.via1(NX, y_bl)
    cell.via1(2.30, y_blb)
    cell.box("Metal2", 2.30, y_blb - 0.10, mirror_x(NX), y_blb + 0.10)
    cell.box("Metal1", 0.0, y_vss - 0.08, WIDTH / 2, y_vss + 0.08)
    ground_via(cell, 0.0, y_vss)

    # add the substrate tie
    y_tap = 2.71
    cell.box("Activ", x1, y_tap - 0.15, x2, y_tap + 0.15)
    contact_row(cell, x1, x2, y_tap)
    ground_row(cell, y_tap)
    cell.box("pSD", x1 - 0.03, y_tap - 0.18, x2 + 0.03, y_tap + 0.18)

    rails(cell, -0.5, 3.1)
    cell.labels = [("Metal2", "BL", NX, 2.9), ("Metal2", "BLB", mirror_x(NX), 2.9), ("Metal1", "WDEN", wden, 1.1),
                   ("Metal1", "D", d_pad, y_d), ("Metal1", "DB", db_pad, y_db), ("Metal3", "VDD", WIDTH / 2, 2.9),
                   ("Metal3", "VSS", 0.0, 2.9)]
    return cell, 3.6


def sense_amp(layout):
    cell = Sheet(layout, "sense_amp")
    bottom, bitline_end, labels = amplifier.draw(cell, WIDTH, 0.0)
    # Stop the bitlines at the last bitline gate, to spare them the wire below.
    for x in (NX, mirror_x(NX)):
        cell.box("Metal2", x - 0.10, bitline_end, x + 0.10, 0.0)
    cell.box("Metal3", WIDTH / 2 - 0.10, -0.4, WIDTH / 2 + 0.10, 0.0)
    ports = {"SAE", "SB", "RB", "T0", "T1", "T2", "T3", "T4", "CAL", "VSS"}
    cell.labels = [label for label in labels if label[1] in ports] + [
        ("Metal2", "BL", NX, -0.3), ("Metal2", "BLB", mirror_x(NX), -0.3), ("Metal3", "VDD", WIDTH / 2, -0.2)]
    return cell, -bottom


def label_bitcell(cell):
    cell.label("Metal2", "BL", NX, 0.5)
    cell.label("Metal2", "BLB", mirror_x(NX), 0.5)
    cell.label("Metal1", "WL", WIDTH / 2, 0.83)
    cell.label("Metal1", "Q", 0.9, 0.0)
    cell.label("Metal1", "QB", mirror_x(0.9), 0.0)
    cell.label("Metal3", "VDD", WIDTH / 2, 0.0)
    cell.label("Metal3", "VSS", 0.0, 0.0)
    cell.label("Metal3", "VSS", WIDTH, 0.0)


def column(layout, parts):
    cell = Sheet(layout, "column")
    amplifier_height = parts["sense_amp"][1]

    # stack the sense amplifier, write driver and precharge from the bottom
    cell.place(parts["sense_amp"][0], 0.0, amplifier_height)
    cell.place(parts["write_driver"][0], 0.0, amplifier_height + 0.5)
    cell.place(parts["precharge"][0], 0.0, amplifier_height + 4.1)

    # place the cells, the first well butting the precharge well
    first = amplifier_height + 4.1 + 2.89 + 2.75
    for row in range(ROWS):
        cell.place(parts["bitcell"][0], 0.0, first + row * HEIGHT)
        cell.label("Metal1", f"WL{row}", 0.2, first + row * HEIGHT + 0.83)
    top = first + (ROWS - 1) * HEIGHT + 0.85

    # label the periphery ports where the leaf cells have them
    for name, shift in (("sense_amp", amplifier_height), ("write_driver", amplifier_height + 0.5),
                        ("precharge", amplifier_height + 4.1)):
        for metal, text, x, y in parts[name][0].labels:
            if text not in ("BL", "BLB", "VDD", "VSS"):
                cell.label(metal, text, x, y + shift)
    cell.label("Metal2", "BL", NX, top - 0.2)
    cell.label("Metal2", "BLB", mirror_x(NX), top - 0.2)
    cell.label("Metal3", "VDD", WIDTH / 2, top - 0.2)
    cell.label("Metal3", "VSS", 0.0, top - 0.2)
    return cell, top


def main(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # draw the bitcell
    print("drawing bitcell")
    layout = db.Layout()
    layout.dbu = 0.001
    label_bitcell(bitcell(layout))
    layout.write(str(folder / "bitcell.gds"))

    # draw the periphery, each cell in its own file and once more for the column
    whole = db.Layout()
    whole.dbu = 0.001
    parts = {"bitcell": (bitcell(whole), HEIGHT)}
    for draw in (precharge, write_driver, sense_amp):
        print(f"drawing {draw.__name__}")
        layout = db.Layout()
        layout.dbu = 0.001
        cell, _ = draw(layout)
        cell.merge()
        for label in cell.labels:
            cell.label(*label)
        layout.write(str(folder / f"{draw.__name__}.gds"))
        parts[draw.__name__] = draw(whole)
        parts[draw.__name__][0].merge()

    # assemble the column
    print("drawing column")
    cell, _ = column(whole, parts)
    print(f"column {WIDTH:.2f} x {cell.cell.dbbox().top:.2f} um, sense amplifier {WIDTH:.2f} x "
          f"{parts['sense_amp'][1]:.2f} um, cell pitch {WIDTH:.2f} x {HEIGHT:.2f} um")
    whole.write(str(folder / "column.gds"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
