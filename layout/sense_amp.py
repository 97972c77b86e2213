# Sense amplifier layout
#
# Every device lies in a row across the column with its gates upright, so that P, Q and the
# tail reach all their devices within a short height. Each part is mirrored about the column's
# centre line: the BL side on the left, the BLB side on the right. Nets reach upright Metal4
# tracks through Metal3 spurs: VDD near both edges, P and Q, and in the middle the tail above
# and SAE below. Ground runs on Metal3 at both column edges, as in the cells above.

from shapes import ground_via

WIDTH = 3.46
CENTRE = WIDTH / 2
# VDD at 0.47 um keeps its Metal3 landings 0.21 um clear of the ground rail at the edge; P and Q
# at 1.10 um leave 0.43 um of space to the VDD tracks and to the tail track in the middle.
TRACKS = {"VDD": (0.47, WIDTH - 0.47), "P": (1.10,), "TAIL": (CENTRE,), "Q": (WIDTH - 1.10,), "SAE": (CENTRE,)}

# rule distances of the kit, um
BARE = 0.18           # an uncontacted diffusion between two gates, the poly space
PITCH = 0.34          # contacts along a strap
CAP = 0.18            # poly past the active
POLY_CONTACT = 0.22   # centre of a contact on poly from the active, 0.14 clear

# input pair rows, each 1 um of the 4 um devices' fingers
PAIR_ROW = 1.0
# trim rungs: one 0.15 um unit channel, 0.21 um of field to the next
RUNG = 0.15
RUNG_PITCH = 0.36
UNIT_L = 0.36         # both devices of a unit, as in the schematic
HALF_L = 0.8          # the half unit's CAL switch, as in the schematic


class Amplifier:
    def __init__(self, cell):
        self.cell = cell
        self.points = {}      # net -> [(x, y, spur)] of Metal3 landings to join to the net's tracks
        self.labels = []
        self.spans = {}       # net -> [low, high] of its tracks
        self.blocks = []      # (name, top, bottom) for the picture

    # -- drawing helpers --------------------------------------------------------------------

    def row(self, left, top, height, items):
        """A device row from left, top down by height; items left to right.

        ("c", net) is a contacted diffusion, ("g", net, length) a gate, ("b",) an uncontacted
        diffusion between two gates. Returns {"c": [(net, x)], "g": [(net, x, length)], "right": x}.
        """
        cell = self.cell
        x = left
        found = {"c": [], "g": []}
        previous = None
        for item in items:
            if item[0] == "c":
                centre = x + (0.07 if previous is None else 0.11) + 0.08
                found["c"].append((item[1], centre))
                x = centre + 0.08 + 0.11
            elif item[0] == "b":
                x += BARE
            else:
                length = item[2]
                if previous is None:
                    x += 0.23
                found["g"].append((item[1], x + length / 2, length))
                x += length
            previous = item[0]
        right = x - 0.04 if previous == "c" else x + 0.23
        cell.box("Activ", left, top - height, right, top)
        for net, centre in found["c"]:
            self.strap(centre, top, top - height)
        for net, centre, length in found["g"]:
            cell.box("GatPoly", centre - length / 2, top - height - CAP, centre + length / 2, top + CAP)
        found["right"] = right
        return found

    def strap(self, x, top, bottom):
        """Contacts up a diffusion from top to bottom with one Metal1 strap; returns their y."""
        count = max(1, int((top - bottom - 0.30) / PITCH + 1e-6) + 1)
        middle = (top + bottom) / 2
        ys = [middle + (index - (count - 1) / 2) * PITCH for index in range(count)]
        for y in ys:
            self.cell.square("Cont", x, y, 0.16)
        self.cell.box("Metal1", x - 0.08, min(ys) - 0.13, x + 0.08, max(ys) + 0.13)
        return ys

    def poly_contact(self, x, y, wide=True):
        """A contact on poly at x, y, with its Metal1 wide or tall."""
        self.cell.square("GatPoly", x, y, 0.30)
        self.cell.square("Cont", x, y, 0.16)
        if wide:
            self.cell.box("Metal1", x - 0.13, y - 0.08, x + 0.13, y + 0.08)
        else:
            self.cell.box("Metal1", x - 0.08, y - 0.13, x + 0.08, y + 0.13)

    def via1(self, x, y, metal2=(0.29, 0.50), metal1=(0.29, 0.29)):
        self.cell.square("Via1", x, y, 0.19)
        self.cell.box("Metal1", x - metal1[0] / 2, y - metal1[1] / 2, x + metal1[0] / 2, y + metal1[1] / 2)
        self.cell.box("Metal2", x - metal2[0] / 2, y - metal2[1] / 2, x + metal2[0] / 2, y + metal2[1] / 2)

    def via2(self, x, y, metal3=(0.29, 0.29), metal2=(0.29, 0.29)):
        self.cell.square("Via2", x, y, 0.19)
        self.cell.box("Metal2", x - metal2[0] / 2, y - metal2[1] / 2, x + metal2[0] / 2, y + metal2[1] / 2)
        self.cell.box("Metal3", x - metal3[0] / 2, y - metal3[1] / 2, x + metal3[0] / 2, y + metal3[1] / 2)

    def up(self, net, x, y, x3=None, metal3=(0.29, 0.29), spur=None, metal1=(0.29, 0.29)):
        """Take a Metal1 point up to Metal3, on Metal2 to x3 if given, and give it to its net's tracks."""
        x3 = x if x3 is None else x3
        self.via1(x, y, metal1=metal1)
        if x3 != x:
            self.cell.box("Metal2", min(x, x3) - 0.145, y - 0.145, max(x, x3) + 0.145, y + 0.145)
        self.via2(x3, y, metal3)
        if net is not None:
            self.points.setdefault(net, []).append((x3, y, spur))

    def ground(self, y, x1, x2):
        """A Metal3 ground bar at y from x1 to x2."""
        self.cell.box("Metal3", x1, y - 0.10, x2, y + 0.10)

    def label(self, metal, net, x, y):
        self.labels.append((metal, net, x, y))

    # -- nets to tracks ---------------------------------------------------------------------

    def route(self):
        cell = self.cell
        for net, found in self.points.items():
            tracks = TRACKS[net]
            for x, y, spur in found:
                # a spur reaches every track of the net; short spurs keep the Metal3 area rule
                left, right = min(x, *tracks) - 0.145, max(x, *tracks) + 0.145
                half = 0.10
                if spur is not None:
                    left, right, half = x - spur[0] / 2, x + spur[0] / 2, spur[1] / 2
                elif right - left < 0.75 and len(tracks) == 1 and abs(tracks[0] - x) < 1e-6:
                    # a landing under its own track: 0.5 by 0.29 um
                    left, right, half = x - 0.25, x + 0.25, 0.145
                elif right - left < 0.75:
                    # a short spur is as tall as a via landing, and at least 0.5 um long, away from the middle
                    half = 0.145
                    if right - left < 0.5:
                        if x < CENTRE:
                            left = right - 0.5
                        else:
                            right = left + 0.5
                cell.box("Metal3", left, y - half, right, y + half)
                for track in tracks:
                    cell.square("Via3", track, y, 0.19)
            low = min(y for _, y, _ in found) - 0.145
            high = max(max(y for _, y, _ in found) + 0.145, low + 0.75)
            low = min(low, self.spans.get(net, (low, high))[0])
            high = max(high, self.spans.get(net, (low, high))[1])
            for track in tracks:
                cell.box("Metal4", track - 0.10, low, track + 0.10, high)
            self.label("Metal4", net, tracks[0], (low + high) / 2)


def edge_ground(amp, y, sides=(0.0, WIDTH)):
    """A Metal1 ground row at y down to the Metal3 rails at the column edges."""
    for x in sides:
        ground_via(amp.cell, x, y, metal1=(0.21, 0.29))


def draw(cell, width, top):
    """Draw the amplifier downwards from top; return its bottom and the labels of its ports."""
    assert abs(width - WIDTH) < 1e-9
    amp = Amplifier(cell)
    bl, blb = 0.46, WIDTH - 0.46

    # ground rails at both edges, joined to those of the cells above by a tie
    tie = top - 0.75
    cell.box("Activ", CENTRE - 0.5, tie - 0.15, CENTRE + 0.5, tie + 0.15)
    cell.box("pSD", CENTRE - 0.53, tie - 0.18, CENTRE + 0.53, tie + 0.18)
    for index in range(3):
        cell.square("Cont", CENTRE + (index - 1) * 0.34, tie, 0.16)
    cell.box("Metal1", CENTRE - 0.47, tie - 0.08, CENTRE + 0.47, tie + 0.08)
    amp.up(None, CENTRE, tie, metal3=(0.49, 0.20))
    amp.ground(tie, 0.0, WIDTH)
    amp.label("Metal3", "VSS", 0.0, tie)

    # supply from the cells' rail in the middle to the two VDD tracks
    cell.box("Metal3", TRACKS["VDD"][0] - 0.145, top - 0.40, TRACKS["VDD"][1] + 0.145, top - 0.20)
    cell.box("Metal3", CENTRE - 0.10, top - 0.40, CENTRE + 0.10, top)
    for x in TRACKS["VDD"]:
        cell.square("Via3", x, top - 0.30, 0.19)
    amp.spans["VDD"] = (top - 0.45, top - 0.15)

    # -- input pair: a cross quad of two rows, BL gates left in the first and right in the second
    # Both rows end on tail diffusions, one beside each device, so each side takes one end and
    # P and Q have one shared drain in each row.
    y1 = top - 1.6
    y2 = y1 - PAIR_ROW - 0.6
    left = CENTRE - 1.17
    first = amp.row(left, y1, PAIR_ROW, [("c", "TAIL"), ("g", "BL", 0.13), ("c", "P"), ("g", "BL", 0.13), ("c", "TAIL"),
                                         ("g", "BLB", 0.13), ("c", "Q"), ("g", "BLB", 0.13), ("c", "TAIL")])
    amp.row(left, y2, PAIR_ROW, [("c", "TAIL"), ("g", "BLB", 0.13), ("c", "Q"), ("g", "BLB", 0.13), ("c", "TAIL"),
                                          ("g", "BL", 0.13), ("c", "P"), ("g", "BL", 0.13), ("c", "TAIL")])
    gates = [x for _, x, _ in first["g"]]
    contacts = [x for _, x in first["c"]]

    # first row's gates meet above it, on the side of their own bitline
    above = y1 + 0.33
    for pair, x, line in ((gates[:2], contacts[1], bl), (gates[2:], contacts[3], blb)):
        cell.box("GatPoly", pair[0] - 0.065, above - 0.15, pair[1] + 0.065, above + 0.15)
        for g in pair:
            cell.box("GatPoly", g - 0.065, y1, g + 0.065, above)
        amp.poly_contact(x, above)
        cell.box("Metal1", min(x, line), above - 0.08, max(x, line), above + 0.08)
        amp.via1(line, above)

    # second row's gates meet below it, BL's a slot above BLB's, so neither bitline crosses the other
    below_bl, below_blb = y2 - PAIR_ROW - 0.83, y2 - PAIR_ROW - 1.33
    for pair, x, line, y in ((gates[2:], contacts[3], bl, below_bl), (gates[:2], contacts[1], blb, below_blb)):
        cell.box("GatPoly", pair[0] - 0.065, y - 0.15, pair[1] + 0.065, y + 0.15)
        for g in pair:
            cell.box("GatPoly", g - 0.065, y, g + 0.065, y2 - PAIR_ROW)
        amp.poly_contact(x, y)
        cell.box("Metal1", min(x, line), y - 0.08, max(x, line), y + 0.08)
        amp.via1(line, y)
    # both bitlines end at the lower contact, so they carry the same Metal2
    for x in (bl, blb):
        cell.box("Metal2", x - 0.10, below_blb - 0.145, x + 0.10, top)
    bitline_end = below_blb - 0.145

    # tail diffusions joined down both rows and across the gap between them
    gap = y1 - PAIR_ROW - 0.3
    for x in contacts[0::2]:
        cell.box("Metal1", x - 0.08, y2 - PAIR_ROW + 0.03, x + 0.08, y1 - 0.03)
    cell.box("Metal1", contacts[0] - 0.08, gap - 0.08, contacts[-1] + 0.08, gap + 0.08)
    # the pair's tail goes down to the trim ladder's tail bar on Metal2 in the middle, not up to
    # a track beside P's and Q's landings
    amp.via1(CENTRE, y2 - PAIR_ROW + 0.16)

    # P and Q: the upper contact of the first row, the upper of the second for P and its lower for Q
    amp.up("P", contacts[1], y1 - 0.16)
    amp.up("Q", contacts[3], y1 - 0.16)
    amp.up("P", contacts[3], y2 - 0.16)
    amp.up("Q", contacts[1], y2 - PAIR_ROW + 0.16)

    amp.blocks.append(("input pair", y1 + 0.5, below_blb - 0.15))

    # -- trim ladder ----------------------------------------------------------------------
    # Each rung is one unit on each side: P, magnitude, sign, tail, sign, magnitude, Q. The
    # contacted diffusions are upright bars, so the unit channels stay 0.15 um wide and split
    # by field, and the two halves of every unit sit at the same height.
    y = below_blb - 0.15 - 0.6
    bar = 0.30
    x_p = CENTRE - 1.49
    x_mag = x_p + bar + 0.07                   # left edge of the magnitude gate
    x_sign = x_mag + UNIT_L + BARE
    x_tail = x_sign + UNIT_L + 0.07
    mag_l, sign_l = x_mag + UNIT_L / 2, x_sign + UNIT_L / 2
    mag_r, sign_r = WIDTH - mag_l, WIDTH - sign_l
    ladder_top = y
    # bits from the top: each group's magnitude line is cut from the next and contacted in a gap
    groups = [("T3", 8), ("T2", 4), ("T1", 2), ("T0", 1)]
    rungs = []
    segments = []
    for index, (net, units) in enumerate(groups):
        if index:
            # gap for the contact of the segment above, and for the last one's own contact too
            y -= (1.0 if index == len(groups) - 1 else 0.73) - 0.21
        start = y
        for _ in range(units):
            rungs.append(y)
            y -= RUNG_PITCH
        segments.append((net, start, y + RUNG_PITCH - RUNG))
    ladder_bottom = y + RUNG_PITCH - RUNG

    cell.box("Activ", x_p, ladder_bottom, x_p + bar, ladder_top)
    cell.box("Activ", x_tail, ladder_bottom, x_tail + bar, ladder_top)
    cell.box("Activ", WIDTH - x_p - bar, ladder_bottom, WIDTH - x_p, ladder_top)
    for r in rungs:
        cell.box("Activ", x_p, r - RUNG, WIDTH - x_p, r)

    # sign lines run the whole ladder and are contacted below it
    sign_bottom = ladder_bottom - 0.36
    for x in (sign_l, sign_r):
        cell.box("GatPoly", x - UNIT_L / 2, sign_bottom - 0.15, x + UNIT_L / 2, ladder_top + CAP)
    # magnitude segments, each contacted in the gap at its lower end, the last one at its upper end
    for index, (net, start, end) in enumerate(segments):
        last = index == len(segments) - 1
        contact_y = start + POLY_CONTACT if last else end - POLY_CONTACT
        for x in (mag_l, mag_r):
            if last:
                cell.box("GatPoly", x - UNIT_L / 2, end - CAP, x + UNIT_L / 2, contact_y + 0.15)
            else:
                cell.box("GatPoly", x - UNIT_L / 2, contact_y - 0.15, x + UNIT_L / 2, start + CAP)
            amp.poly_contact(x, contact_y, wide=False)
            amp.via1(x, contact_y, metal1=(0.25, 0.37), metal2=(0.29, 0.29))
        cell.box("Metal2", mag_l - 0.145, contact_y - 0.10, mag_r + 0.145, contact_y + 0.10)
        amp.label("Metal2", net, CENTRE, contact_y)

    # the tail bar: contacts all the way down on one strap, reached from the pair's tail on Metal2
    amp.strap(CENTRE, ladder_top, ladder_bottom)
    amp.via1(CENTRE, ladder_top - 0.17)
    cell.box("Metal2", CENTRE - 0.10, ladder_top - 0.17, CENTRE + 0.10, y2 - PAIR_ROW + 0.16)
    # P and Q leave their bars on Metal2, clear of the ground rails, in the middle of bit 3
    middle = ladder_top - 4 * RUNG_PITCH + 0.03
    amp.up("P", x_p + bar / 2, middle, 0.80)
    amp.up("TAIL", CENTRE, middle)
    amp.up("Q", WIDTH - x_p - bar / 2, middle, WIDTH - 0.80)

    lb = ladder_bottom
    amp.blocks.append(("trim ladder", ladder_top, ladder_bottom))
    for x in (sign_l, sign_r):
        amp.poly_contact(x, sign_bottom)

    # -- half units, one upright channel under each of the P and Q bars --------------------
    # P or Q, then CAL, then the sign of the other side, then the tail
    half_x = x_p + bar / 2
    head = lb - 0.44
    cal_top, cal_bottom = lb - 0.69, lb - 0.69 - HALF_L
    sign_top, sign_bottom2 = cal_bottom - BARE, cal_bottom - BARE - UNIT_L
    tail_head = sign_bottom2 - 0.25
    for x, bar_x in ((half_x, x_p), (WIDTH - half_x, WIDTH - x_p - bar)):
        cell.box("Activ", bar_x, head - 0.15, bar_x + bar, ladder_top)
        cell.box("Activ", x - RUNG / 2, tail_head, x + RUNG / 2, head)
        cell.box("Activ", x - 0.15, tail_head - 0.15, x + 0.15, tail_head + 0.15)
        cell.square("Cont", x, tail_head, 0.16)
    for x in (x_p + bar / 2, WIDTH - x_p - bar / 2):
        amp.strap(x, ladder_top, head - 0.15)
    cell.box("GatPoly", half_x - RUNG / 2 - CAP, cal_bottom, WIDTH - half_x + RUNG / 2 + CAP, cal_top)
    cal_x = 1.66
    amp.poly_contact(cal_x, (cal_top + cal_bottom) / 2, wide=False)
    amp.via1(cal_x, (cal_top + cal_bottom) / 2, metal1=(0.21, 0.45), metal2=(0.20, 0.72))
    amp.label("Metal2", "CAL", cal_x, (cal_top + cal_bottom) / 2)
    t4_x, t4b_x = 1.20, 2.70
    half_sign = (sign_top + sign_bottom2) / 2
    cell.box("GatPoly", half_x - RUNG / 2 - CAP, sign_bottom2, t4_x + 0.15, sign_top)
    cell.box("GatPoly", t4b_x - 0.15, sign_bottom2, WIDTH - half_x + RUNG / 2 + CAP, sign_top)
    amp.poly_contact(t4_x, half_sign)
    amp.poly_contact(t4b_x, half_sign)
    # the two tails of the half units meet in the middle and go down to the tail device
    cell.box("Metal1", half_x - 0.13, tail_head - 0.08, WIDTH - half_x + 0.13, tail_head + 0.08)

    # sign wiring: T4B comes up on Metal3 at the left and crosses on Metal2 to the left sign line
    # and the right half unit; T4 comes up on Metal3 at the right and crosses on Metal3 to the
    # right sign line and the left half unit
    # at 0.63 um a rise's Metal2 landing keeps 0.21 um from the SB and RB rails at 0.22 um, and
    # its Metal3 0.22 um from the latch's P and Q spurs
    t4b_rise, t4_rise = 0.63, WIDTH - 0.63
    amp.via1(sign_l, sign_bottom, metal2=(0.29, 0.29), metal1=(0.29, 0.33))
    cell.box("Metal2", t4b_rise - 0.10, sign_bottom - 0.10, t4b_x + 0.10, sign_bottom + 0.10)
    cell.box("Metal2", t4b_x - 0.10, half_sign, t4b_x + 0.10, sign_bottom)
    amp.via1(t4b_x, half_sign, metal2=(0.29, 0.29), metal1=(0.30, 0.31))
    amp.via2(t4b_rise, sign_bottom, metal3=(0.20, 0.29), metal2=(0.20, 0.29))
    cross = lb - 1.03
    cell.box("Metal3", t4_x - 0.145, cross - 0.10, t4_rise + 0.10, cross + 0.10)
    for x in (t4_x, sign_r):
        amp.via1(x, cross)
        amp.via2(x, cross)
    cell.box("Metal1", sign_r - 0.08, cross, sign_r + 0.08, sign_bottom)
    cell.box("Metal1", t4_x - 0.08, half_sign, t4_x + 0.08, cross)

    amp.blocks.append(("half units", head, tail_head - 0.15))

    # -- tail device: two 1.5 um fingers, ground outside, reached on Metal1 at the edges ----
    y_tail = tail_head - 0.15 - 0.6
    tail = amp.row(CENTRE - 0.66, y_tail, 1.5, [("c", "VSS"), ("g", "SAE", 0.13), ("c", "TAIL"), ("g", "SAE", 0.13),
                                               ("c", "VSS")])
    cell.box("Metal1", CENTRE - 0.08, y_tail - 0.3, CENTRE + 0.08, tail_head)
    sae_y = y_tail - 1.5 - 0.35
    tg = [x for _, x, _ in tail["g"]]
    cell.box("GatPoly", tg[0] - 0.065, sae_y - 0.15, tg[1] + 0.065, sae_y + 0.15)
    for g in tg:
        cell.box("GatPoly", g - 0.065, sae_y, g + 0.065, y_tail - 1.5)
    amp.poly_contact(CENTRE, sae_y)
    amp.up("SAE", CENTRE, sae_y, metal1=(0.35, 0.29))
    amp.up("TAIL", CENTRE, y_tail - 1.5 + 0.58)
    for y in (y_tail - 0.24, y_tail - 1.26):
        cell.box("Metal1", 0.0, y - 0.08, tail["c"][0][1], y + 0.08)
        cell.box("Metal1", tail["c"][-1][1], y - 0.08, WIDTH, y + 0.08)
        edge_ground(amp, y)
    y = sae_y - 0.15
    amp.blocks.append(("tail", y_tail, sae_y - 0.15))

    # -- sign inverter NMOS, above its PMOS at the top of the well -------------------------
    y_inv = y - 0.55
    amp.row(1.07, y_inv, 0.6, [("c", "T4B"), ("g", "T4", 0.13), ("c", "VSS")])
    cell.box("Metal1", CENTRE - 0.08, y_inv - 0.3 - 0.08, WIDTH, y_inv - 0.3 + 0.08)
    edge_ground(amp, y_inv - 0.3, sides=(WIDTH,))
    amp.blocks.append(("sign", y_inv, y_inv - 0.6))

    # -- PMOS in one well: sign inverter, P and Q resets, SB and RB resets, latch ---------
    well_top = y_inv - 0.6 - 0.31
    r4 = well_top - 0.31
    r1 = r4 - 0.6 - 0.6
    r2 = r1 - 0.3 - 0.6
    r3 = r2 - 0.3 - 1.25
    amp.row(1.07, r4, 0.6, [("c", "T4B"), ("g", "T4", 0.13), ("c", "VDD"), ("g", "T4", 0.13), ("c", "T4B")])
    amp.row(1.07, r1, 0.3, [("c", "P"), ("g", "SAE", 0.13), ("c", "VDD"), ("g", "SAE", 0.13), ("c", "Q")])
    amp.row(1.07, r2, 0.3, [("c", "SB"), ("g", "SAE", 0.13), ("c", "VDD"), ("g", "SAE", 0.13), ("c", "RB")])
    amp.row(1.07, r3, 0.6, [("c", "SB"), ("g", "RB", 0.13), ("c", "VDD"), ("g", "SB", 0.13), ("c", "RB")])
    g1, g2 = 1.475, 1.985
    # T4 gates of both inverter devices meet between them
    t4_bar = (y_inv - 0.6 + r4) / 2
    cell.box("GatPoly", g1 - 0.065, r4, g1 + 0.065, y_inv - 0.6)
    cell.box("GatPoly", g1 - 0.065, t4_bar - 0.15, t4_rise, t4_bar + 0.15)
    cell.box("GatPoly", g2 - 0.065, r4, g2 + 0.065, t4_bar)
    amp.poly_contact(2.45, t4_bar)
    amp.via1(2.45, t4_bar, metal2=(0.29, 0.29), metal1=(0.29, 0.33))
    cell.box("Metal2", 2.45, t4_bar - 0.145, t4_rise + 0.10, t4_bar + 0.145)
    amp.via2(t4_rise, t4_bar, metal3=(0.20, 0.29), metal2=(0.20, 0.29))
    cell.box("Metal3", t4_rise - 0.10, t4_bar, t4_rise + 0.10, cross)
    amp.label("Metal3", "T4", t4_rise, t4_bar + 1.0)
    # T4B of both inverter devices, and up to the ladder
    cell.box("Metal1", 1.22 - 0.08, r4 - 0.6 + 0.03, 1.22 + 0.08, y_inv - 0.03)
    for x in (1.22, 2.24):
        amp.via1(x, r4 - 0.3, metal2=(0.29, 0.29), metal1=(0.29, 0.33))
    cell.box("Metal2", t4b_rise - 0.10, r4 - 0.4, 2.24, r4 - 0.2)
    amp.via2(t4b_rise, r4 - 0.3, metal3=(0.20, 0.29), metal2=(0.20, 0.29))
    cell.box("Metal3", t4b_rise - 0.10, r4 - 0.3, t4b_rise + 0.10, sign_bottom)
    # SAE gates of the two reset rows, one line each, met below the SB and RB resets
    sae_bar = r2 - 0.3 - 0.22
    for g in (g1, g2):
        cell.box("GatPoly", g - 0.065, sae_bar, g + 0.065, r1 + CAP)
    # contacted at both ends, so SB and RB see the same SAE wire
    cell.box("GatPoly", WIDTH - 2.87, sae_bar - 0.15, 2.87, sae_bar + 0.15)
    amp.poly_contact(2.72, sae_bar)
    amp.up("SAE", 2.72, sae_bar, metal1=(0.29, 0.33))
    amp.poly_contact(WIDTH - 2.72, sae_bar)
    amp.up("SAE", WIDTH - 2.72, sae_bar, metal1=(0.29, 0.33))
    # latch PMOS: its SB gate reaches SB above it, its RB gate reaches RB below it
    sb_jog = r3 + 0.53
    cell.box("GatPoly", 1.22 - 0.15, sb_jog - 0.15, g2 + 0.065, sb_jog + 0.15)
    cell.box("GatPoly", g2 - 0.065, r3, g2 + 0.065, sb_jog)
    amp.poly_contact(1.22, sb_jog)
    rb_jog = r3 - 0.6 - 0.51
    cell.box("GatPoly", g1 - 0.065, rb_jog - 0.15, 2.24 + 0.15, rb_jog + 0.15)
    cell.box("GatPoly", g1 - 0.065, rb_jog, g1 + 0.065, r3 - 0.6)
    amp.poly_contact(2.24, rb_jog)
    for x, low, high in ((1.22, r3 - 0.6 + 0.03, r2 - 0.03), (2.24, rb_jog, r2 - 0.03)):
        cell.box("Metal1", x - 0.08, low, x + 0.08, high)
    # SB and RB reach their rails at the column edges on Metal2 from the latch PMOS row
    rail_y = r3 - 0.3
    # at 0.22 um from the edges the rails keep 0.21 um of Metal2 space to the latch's landings
    # on its outer diffusions at 0.68 um
    sb_x, rb_x = 0.22, WIDTH - 0.22
    amp.via1(1.22, rail_y, metal2=(0.29, 0.29))
    cell.box("Metal2", sb_x - 0.10, rail_y - 0.10, 1.22, rail_y + 0.10)
    amp.via1(2.24, rail_y, metal2=(0.29, 0.29))
    cell.box("Metal2", 2.24, rail_y - 0.10, rb_x + 0.10, rail_y + 0.10)
    amp.label("Metal2", "SB", sb_x, rail_y - 0.5)
    amp.label("Metal2", "RB", rb_x, rail_y - 0.5)
    # P and Q resets
    amp.up("P", 1.22, r1 - 0.15, metal1=(0.29, 0.33))
    amp.up("Q", 2.24, r1 - 0.15, metal1=(0.29, 0.33))
    # the supply spine down the middle of the well, to its tie
    ntap = rb_jog - 0.15 - 0.5
    cell.box("Metal1", CENTRE - 0.08, ntap, CENTRE + 0.08, r4 - 0.03)
    cell.box("Activ", CENTRE - 0.5, ntap - 0.15, CENTRE + 0.5, ntap + 0.15)
    for index in range(3):
        cell.square("Cont", CENTRE + (index - 1) * 0.34, ntap, 0.16)
    cell.box("Metal1", CENTRE - 0.47, ntap - 0.08, CENTRE + 0.47, ntap + 0.08)
    amp.up("VDD", CENTRE, ntap, metal3=(0.49, 0.20))
    cell.box("NWell", 1.07 - 0.31, ntap - 0.15 - 0.31, 2.39 + 0.31, well_top)
    cell.box("pSD", 1.07 - 0.30, r3 - 0.6 - 0.30, 2.39 + 0.30, r4 + 0.30)
    y = ntap - 0.15 - 0.31
    amp.blocks.append(("PMOS", well_top, y))
    # -- latch NMOS: a cross quad of two rows of 1.25 um fingers --------------------------
    # First row: SB, gate RB, P on the left and Q, gate SB, RB on the right; the second row the
    # same turned half round, so each device's two fingers share one centroid on the centre
    # line. Every gate is contacted outside the quad. Above it SB crosses on Metal1 and RB on
    # Metal2, below it the other way round, so each carries the same wire on each metal.
    ya = y - 1.0
    yb = ya - 1.25 - 0.6
    amp.row(0.53, ya, 1.25, [("c", "SB"), ("g", "RB", 0.4), ("c", "P")])
    amp.row(WIDTH - 1.61, ya, 1.25, [("c", "Q"), ("g", "SB", 0.4), ("c", "RB")])
    amp.row(0.53, yb, 1.25, [("c", "RB"), ("g", "SB", 0.4), ("c", "Q")])
    amp.row(WIDTH - 1.61, yb, 1.25, [("c", "P"), ("g", "RB", 0.4), ("c", "SB")])
    outer_l, gate_l, inner_l = 0.68, 1.07, 1.46
    outer_r, gate_r, inner_r = WIDTH - 0.68, WIDTH - 1.07, WIDTH - 1.46
    near, far = 0.33, 0.85
    above_near, above_far = ya + near, ya + far
    below_near, below_far = yb - 1.25 - near, yb - 1.25 - far
    # gates: RB (upper left) near above, SB (upper right) far above, SB (lower left) near below,
    # RB (lower right) far below
    for x, y_contact, edge in ((gate_l, above_near, ya), (gate_r, above_far, ya),
                               (gate_l, below_near, yb - 1.25), (gate_r, below_far, yb - 1.25)):
        cell.box("GatPoly", x - 0.2, min(y_contact - 0.15, edge), x + 0.2, max(y_contact + 0.15, edge))
        amp.poly_contact(x, y_contact)
    # above: SB on Metal1 from the upper left diffusion to the upper right gate and on to its rail
    cell.box("Metal1", outer_l - 0.08, ya - 0.3, outer_l + 0.08, above_far)
    cell.box("Metal1", sb_x, above_far - 0.08, gate_r + 0.13, above_far + 0.08)
    amp.via1(sb_x, above_far, metal2=(0.20, 0.29))
    # above: RB on Metal2 from the upper left gate to the upper right diffusion and its rail
    amp.via1(gate_l, above_near, metal2=(0.29, 0.29), metal1=(0.21, 0.45))
    cell.box("Metal1", outer_r - 0.08, ya - 0.3, outer_r + 0.08, above_near)
    amp.via1(outer_r, above_near, metal2=(0.29, 0.29))
    cell.box("Metal2", gate_l, above_near - 0.10, rb_x + 0.10, above_near + 0.10)
    # below: RB on Metal1 from the lower left diffusion to the lower right gate and its rail
    cell.box("Metal1", outer_l - 0.08, below_far, outer_l + 0.08, yb - 1.0)
    cell.box("Metal1", outer_l - 0.08, below_far - 0.08, rb_x, below_far + 0.08)
    amp.via1(rb_x, below_far, metal2=(0.20, 0.29))
    # below: SB on Metal2 from the lower left gate to the lower right diffusion and its rail
    amp.via1(gate_l, below_near, metal2=(0.29, 0.29), metal1=(0.21, 0.45))
    cell.box("Metal1", outer_r - 0.08, below_near, outer_r + 0.08, yb - 1.0)
    amp.via1(outer_r, below_near, metal2=(0.29, 0.29))
    cell.box("Metal2", sb_x - 0.10, below_near - 0.10, outer_r, below_near + 0.10)
    # P and Q leave each finger at the contact that the quad's flip about its middle row line
    # maps onto the other's, so P sees SB as Q sees RB
    amp.up("P", inner_l, ya - 0.965)
    amp.up("Q", inner_r, ya - 0.285)
    amp.up("Q", inner_l, yb - 0.285)
    amp.up("P", inner_r, yb - 0.965)
    y = below_far - 0.15
    amp.blocks.append(("latch NMOS", above_far + 0.15, y))
    cell.box("Metal2", sb_x - 0.10, below_near - 0.10, sb_x + 0.10, rail_y)
    cell.box("Metal2", rb_x - 0.10, below_far - 0.145, rb_x + 0.10, rail_y)

    # -- substrate tie below the latch, within reach of every NMOS below the top one ---------
    tie2 = y - 1.0
    cell.box("Activ", CENTRE - 0.5, tie2 - 0.15, CENTRE + 0.5, tie2 + 0.15)
    cell.box("pSD", CENTRE - 0.53, tie2 - 0.18, CENTRE + 0.53, tie2 + 0.18)
    for index in range(3):
        cell.square("Cont", CENTRE + (index - 1) * 0.34, tie2, 0.16)
    cell.box("Metal1", 0.0, tie2 - 0.08, WIDTH, tie2 + 0.08)
    edge_ground(amp, tie2)
    y = tie2 - 0.15

    bottom = y - 0.3
    for x in (0.0, WIDTH):
        cell.box("Metal3", x - 0.10, bottom, x + 0.10, top)
    amp.route()
    cell.blocks = amp.blocks
    return bottom, bitline_end, amp.labels
