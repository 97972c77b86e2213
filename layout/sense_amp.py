# Sense amplifier layout

from shapes import contact_row

SLOT = 0.5            # every contact row and gate sits on its own slot
LEFT_ZONE = 0.885     # gate contacts and via stacks left of the strips, clear of the widest
RIGHT_ZONE = 2.575    # the same on the right
TRACKS = [1.73 + 0.48 * index for index in range(-3, 4)]   # Metal4, wider than minimum spacing
# Tracks mirror about the middle, so each side of the latch sees the same neighbours. Ground
# shields P and Q from the sign lines, and the tail, which swings hardest, lies between P and Q
# and away from the sign lines. Nets that share a track must not overlap along it.
PLAN = {"T4B": [0], "VSS": [1, 5], "P": [2], "TAIL": [3], "Q": [4], "T4": [6], "SAE": [0, 6], "SB": [1], "RB": [5]}
LOCAL = ("T0", "T1", "T2", "T3", "CAL")   # joined on Metal2 beside their own strip
UNIT = 0.15           # trim unit channel
UNIT_L = 0.32         # both switches of a unit, the longest gate with 0.18 um of poly space on a slot
SLIT = 0.21           # field between unit channels


def comb(units):
    """Width of a strip of unit channels, split between its contact rows."""
    return units * UNIT + (units - 1) * SLIT


def strips():
    """The amplifier from the top, as (kind, width, items). Items are ("c", net) or ("g", net, length)."""
    # lay the input pair in ABBA order, P BL TAIL BLB Q BLB TAIL BL P and again
    half = [("c", "P"), ("g", "BL", 0.13), ("c", "TAIL"), ("g", "BLB", 0.13), ("c", "Q"), ("g", "BLB", 0.13),
            ("c", "TAIL"), ("g", "BL", 0.13)]
    pair = half + half + [("c", "P")]

    # pair the BL and BLB sides of each trim finger about one tail contact
    # Every unit is its own 0.15 um channel, split from its neighbours between the contact rows,
    # because one wide channel carried only three quarters of the current of its narrow units.
    fingers = []
    for bit, units in ((3, 4), (3, 4), (2, 4), (1, 2), (0, 1)):
        if bit == 1:
            fingers.append(("ptap", 1.0, [("c", "VSS")]))
        fingers.append(("n", comb(units), [("c", "P"), ("g", f"T{bit}", UNIT_L), ("g", "T4B", UNIT_L), ("c", "TAIL"),
                                           ("g", "T4", UNIT_L), ("g", f"T{bit}", UNIT_L), ("c", "Q")], "comb"))
    fingers.append(("n", 0.15, [("c", "P"), ("g", "VDD", 0.13), ("g", "VDD", 0.13), ("g", "CAL", 0.3), ("g", "T4", 0.2),
                                ("c", "TAIL"), ("g", "T4B", 0.2), ("g", "CAL", 0.3), ("g", "VDD", 0.13), ("g", "VDD", 0.13),
                                ("c", "Q")]))

    # put the input pair first, so the bitlines end as early as they can
    return [
        ("n", 1.0, pair, "dummies"),
        *fingers,
        ("n", 0.6, [("c", "T4B"), ("g", "T4", 0.13), ("c", "VSS")]),
        ("p", 1.2, [("c", "T4B"), ("g", "T4", 0.13), ("c", "VDD")]),
        ("ntap", 1.0, [("c", "VDD")]),
        ("n", 0.75, [("c", "VSS"), ("g", "SAE", 0.13), ("c", "TAIL"), ("g", "SAE", 0.13), ("c", "VSS"),
                     ("g", "SAE", 0.13), ("c", "TAIL"), ("g", "SAE", 0.13), ("c", "VSS")], "rails"),
        ("ptap", 1.0, [("c", "VSS")]),
        ("n", 1.25, [("c", "P"), ("g", "RB", 0.4), ("c", "SB"), ("g", "RB", 0.4), ("c", "P")]),
        ("n", 1.25, [("c", "Q"), ("g", "SB", 0.4), ("c", "RB"), ("g", "SB", 0.4), ("c", "Q")]),
        ("p", 0.3, [("c", "P"), ("g", "SAE", 0.13), ("c", "VDD"), ("g", "SAE", 0.13), ("c", "Q")]),
        ("p", 0.6, [("c", "SB"), ("g", "RB", 0.13), ("c", "VDD"), ("g", "SB", 0.13), ("c", "RB")]),
        ("p", 0.3, [("c", "SB"), ("g", "SAE", 0.13), ("c", "VDD"), ("g", "SAE", 0.13), ("c", "RB")]),
        ("ntap", 1.0, [("c", "VDD")]),
    ]


def draw(cell, width, top):
    """Draw the amplifier downwards from top; return its bottom and the labels of its ports."""
    centre = width / 2
    # tie ground to the rails of the cells above, the only place where the amplifier meets them
    tie = top - 1.5 * SLOT
    cell.box("Activ", width / 2 - 0.5, tie - 0.15, width / 2 + 0.5, tie + 0.15)
    cell.box("pSD", width / 2 - 0.53, tie - 0.18, width / 2 + 0.53, tie + 0.18)
    contact_row(cell, width / 2 - 0.5, width / 2 + 0.5, tie)
    cell.box("Metal1", 0.0, tie - 0.08, width, tie + 0.08)
    for x in (0.0, width):
        slim_via1(cell, x, tie)
        cell.box("Metal2", x - 0.145, tie - 0.25, x + 0.145, tie + 0.25)
        cell.square("Via2", x, tie, 0.19)
        cell.box("Metal3", x - 0.10, tie - 0.145, x + 0.10, top)
    cell.box("Metal3", 0.0, tie - 0.10, width, tie + 0.10)
    stack(cell, RIGHT_ZONE, tie, (2.11, 2.69))
    points = {"VSS": [(RIGHT_ZONE, tie)]}

    y = top - 4 * SLOT
    previous, well, implant = None, [], []

    for kind, strip_width, items, *extra in strips():
        # from the tail down, ground rows reach Metal2 rails at the column edges
        if "rails" in extra:
            points.setdefault("ground rails", [])
        # keep one empty slot between strips, two at a well edge
        if previous is not None:
            y -= SLOT * (3 if (previous in ("p", "ntap")) != (kind in ("p", "ntap")) else 2)
        # put dummy poly on the slot above, where asked
        dummies = "dummies" in extra
        if dummies:
            cell.box("GatPoly", centre - strip_width / 2 - 0.18, y - 0.065, centre + strip_width / 2 + 0.18, y + 0.065)
            y -= SLOT

        # draw each contact row and gate on its slot
        x1, x2 = centre - strip_width / 2, centre + strip_width / 2
        wide = max(strip_width, 0.3)
        first = y
        # take the supply gates below the tail to the right, so P and Q see the same supply wire
        below_tail = False
        for item in items:
            below_tail = below_tail or item == ("c", "TAIL")
            if item[0] == "c":
                cell.box("Activ", centre - wide / 2, y - 0.15, centre + wide / 2, y + 0.15)
                contact_row(cell, centre - wide / 2, centre + wide / 2, y)
                row(cell, width, item[1], y, points, dummies)
            else:
                length = item[2]
                cell.box("GatPoly", x1 - 0.18, y - length / 2, x2 + 0.18, y + length / 2)
                gate(cell, item[1], x1, x2, y, length, points, below_tail)
            last = y
            y -= SLOT
        y += SLOT
        cell.box("Activ", x1, last, x2, first)

        # split a trim strip into its unit channels between the contact rows
        if "comb" in extra:
            rows = [first - SLOT * index for index, item in enumerate(items) if item[0] == "c"]
            for upper, lower in zip(rows, rows[1:]):
                for left in frange(x1 + UNIT, x2, UNIT + SLIT):
                    cell.cut("Activ", left, lower + 0.15, left + SLIT, upper - 0.15)

        # close with dummy poly below, and collect well and implant
        if dummies:
            y -= SLOT
            cell.box("GatPoly", centre - strip_width / 2 - 0.18, y - 0.065, centre + strip_width / 2 + 0.18, y + 0.065)
        if kind in ("p", "ntap"):
            well.append((x1, x2, last - 0.15, first + 0.15))
        if kind == "p":
            implant.append((x1 - 0.30, x2 + 0.30, last - 0.45, first + 0.45))
        if kind == "ntap":
            band(cell, well, implant)
        if kind == "ptap":
            cell.box("pSD", x1 - 0.03, last - 0.18, x2 + 0.03, first + 0.18)
        previous = kind


    # run the supply spine from the PMOS band to the top
    supplies = points.pop("VDD rows")
    cell.box("Metal2", centre - 0.10, min(supplies) - 0.145, centre + 0.10, top)
    cell.via2(centre, top - 0.2)

    bottom = y - SLOT
    bitline_end = min(points.pop("bitline")) - 0.3
    rails = points.pop("ground rails")
    local = points.pop("local")
    for net, found in local.items():
        cell.box("Metal2", 2.90, min(found), 3.10, max(found))
    for x in (0.0, width):
        cell.box("Metal2", x - 0.10, bottom, x + 0.10, max(rails) + 0.145)
    labels = route(cell, points) + [("Metal2", net, 3.00, sum(found) / len(found)) for net, found in local.items()]
    return bottom, bitline_end, labels


def frange(start, stop, step):
    values = []
    while start < stop - 1e-6:
        values.append(start)
        start += step
    return values


def band(cell, well, implant):
    """Cover a PMOS band, which ends with its well tie, with well and implant."""
    cell.box("NWell", min(w[0] for w in well) - 0.31, min(w[2] for w in well) - 0.31,
             max(w[1] for w in well) + 0.31, max(w[3] for w in well) + 0.31)
    cell.box("pSD", min(w[0] for w in implant), min(w[2] for w in implant),
             max(w[1] for w in implant), max(w[3] for w in implant))
    well.clear()
    implant.clear()


def row(cell, width, net, y, points, under_track=False):
    centre = width / 2
    rails = points.get("ground rails")
    if net == "VSS" and rails is not None:
        cell.box("Metal1", 0.0, y - 0.08, width, y + 0.08)
        for x in (0.0, width):
            slim_via1(cell, x, y)
        if not rails:
            stack(cell, RIGHT_ZONE, y, (2.11, 2.69))
            points["VSS"].append((RIGHT_ZONE, y))
        rails.append(y)
    elif net == "VDD":
        cell.via1(centre, y)
        points.setdefault("VDD rows", []).append(y)
    elif under_track and net in ("P", "Q"):
        # In the input pair, P and Q rise straight to their tracks, which keeps their stacks
        # away from the bitlines. Tall landings fit because the bitline gates are at the edges.
        x = TRACKS[PLAN[net][0]]
        cell.box("Metal1", centre, y - 0.08, x, y + 0.08)
        cell.square("Via1", x, y, 0.19)
        cell.square("Metal1", x, y, 0.31)
        cell.box("Metal2", x - 0.145, y - 0.29, x + 0.145, y + 0.29)
        cell.square("Via2", x, y, 0.19)
        points.setdefault(net, []).append((x, y))
    else:
        found = points.setdefault(net, [])
        x = zone(net, len(found), RIGHT_ZONE)
        cell.box("Metal1", centre, y - 0.08, x, y + 0.08)
        stack(cell, x, y, landing(x))
        found.append((x, y))


def gate(cell, net, x1, x2, y, length, points, below_tail=False):
    if net == "BLB" or net in LOCAL:
        x = 3.00
    elif net == "BL":
        x = 0.46
    elif net == "VDD" and below_tail:
        x = RIGHT_ZONE
    else:
        x = zone(net, 0, LEFT_ZONE)
    if x > x2:
        cell.box("GatPoly", x2, y - length / 2, x, y + length / 2)
    else:
        cell.box("GatPoly", x, y - length / 2, x1, y + length / 2)
    cell.poly_contact(x, y)
    if net in ("BL", "BLB"):
        cell.via1(x, y)
        points.setdefault("bitline", []).append(y)
    elif net in LOCAL:
        cell.via1(x, y)
        points.setdefault("local", {}).setdefault(net, []).append(y)
    elif net == "VDD":
        # reach the supply spine on Metal2, which needs no track
        cell.square("Via1", x, y, 0.19)
        cell.square("Metal1", x, y, 0.31)
        span = (1.63, 2.69) if below_tail else (0.77, 1.83)
        cell.box("Metal2", span[0], y - 0.145, span[1], y + 0.145)
    else:
        stack(cell, x, y, landing(x))
        points.setdefault(net, []).append((x, y))


def zone(net, count, default):
    """Side of the via stacks of a net, that of its tracks, so that its spurs cross no other track.

    The tail alternates, because its track lies in the middle between P and Q.
    """
    tracks = [TRACKS[index] for index in PLAN.get(net, [])]
    if net == "TAIL":
        return (LEFT_ZONE, RIGHT_ZONE)[count % 2]
    if tracks and max(tracks) < TRACKS[3]:
        return LEFT_ZONE
    if tracks and min(tracks) > TRACKS[3]:
        return RIGHT_ZONE
    return default


def landing(x):
    return (0.77, 1.35) if x == LEFT_ZONE else (2.11, 2.69)


def slim_via1(cell, x, y):
    cell.square("Via1", x, y, 0.19)
    cell.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def stack(cell, x, y, landing):
    # Metal2 landing is wide rather than tall so that neighbouring slots keep their spacing
    cell.square("Via1", x, y, 0.19)
    cell.square("Metal1", x, y, 0.31)
    cell.box("Metal2", landing[0], y - 0.145, landing[1], y + 0.145)
    cell.square("Via2", x, y, 0.19)


def route(cell, points):
    """Give every net a Metal4 track and join its points with Metal3 spurs."""
    taken = {}
    labels = []
    for net, found in points.items():
        low, high = min(y for _, y in found), max(y for _, y in found)
        tracks = [TRACKS[index] for index in PLAN[net]]

        # check that the track is free over this span
        for x in tracks:
            for other, (other_low, other_high) in taken.get(x, {}).items():
                if low < other_high + 0.5 and other_low < high + 0.5:
                    raise ValueError(f"{net} and {other} overlap on the track at {x:.2f} um")
            taken.setdefault(x, {})[net] = (low, high)

        # join each point by a spur that reaches every track of the net
        for zone, y in found:
            left, right = min(zone, *tracks) - 0.145, max(zone, *tracks) + 0.145
            if right - left < 0.75:
                left, right = (right - 0.75, right) if max(tracks) < zone else (left, left + 0.75)
            cell.box("Metal3", left, y - 0.10, right, y + 0.10)
            for x in tracks:
                cell.square("Via3", x, y, 0.19)
        bottom, top = low - 0.145, max(high + 0.145, low - 0.145 + 0.75)
        for x in tracks:
            cell.box("Metal4", x - 0.10, bottom, x + 0.10, top)
        labels.append(("Metal4", net, tracks[0], (bottom + top) / 2))
    return labels
