"""Dinrex core layout"""

import os
import sys

import klayout.db as db

# layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
LVTN = (125, 44)

# device kinds
NFET = "nfet"
NFET_LVT = "nfet_lvt"
PFET = "pfet"

# sizes, um
CUT = 0.17
CUT_PITCH = 0.36
CONTACT_GAP = 0.33
END_DIFF = 0.31
STRIPE = 0.26
PAD = 0.33
BAR_GAP = 0.15
TAP_GAP = 0.7
TAP_HEIGHT = 0.41
RISER_OFFSET = 0.4
CHANNEL_Y = 1.23
TRACK = 0.3
TRACK_PITCH = 0.8
RES_HEAD = 2.08
RESISTOR_PITCH = 1.2


def nm(value):
    return int(round(value * 1000))


class Canvas:
    """Boxes in um per layer, and the terminals that the router joins."""

    def __init__(self, name):
        self.name = name
        self.regions = {}
        self.labels = []
        self.terminals = []
        self.mims = []
        self.resistors = []
        self.low_nets = []
        self.wide_nets = []

    def box(self, layer, x1, y1, x2, y2):
        region = self.regions.setdefault(layer, db.Region())
        region.insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def cut(self, layer, xc, yc, size):
        self.box(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)

    def terminal(self, net, xc, y_from, layer=MET1):
        """A met1 terminal reaches its track from y_from, in met3 from a MIM
        or resistor. y_from is (part, offset) until that part is placed."""
        self.terminals.append((net, xc, y_from, layer))

    def bbox(self):
        total = db.Box()
        for region in self.regions.values():
            total += region.bbox()
        return total

    def write(self, path):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(self.name)
        for layer, region in self.regions.items():
            cell.shapes(layout.layer(*layer)).insert(region.merged())
        labels = cell.shapes(layout.layer(*MET2_LABEL))
        for text, x, y in self.labels:
            labels.insert(db.Text(text, db.Trans(nm(x), nm(y))))
        layout.write(path)


def cut_column(span, size, pitch):
    """Offsets from the middle of as many cuts as fit in a span."""
    count = max(1, int((span - size) / pitch + 1e-6) + 1)
    start = -(count - 1) * pitch / 2
    return [start + index * pitch for index in range(count)]


def contact_stripe(canvas, xc, y1, y2):
    """Licon, li, mcon and met1 over a source or drain."""
    for offset in cut_column(y2 - y1 - 0.2, CUT, CUT_PITCH):
        yc = (y1 + y2) / 2 + offset
        canvas.cut(LICON, xc, yc, CUT)
        canvas.cut(MCON, xc, yc, CUT)
    canvas.box(LI, xc - CUT / 2, y1, xc + CUT / 2, y2)
    canvas.box(MET1, xc - STRIPE / 2, y1, xc + STRIPE / 2, y2)


def poly_contact(canvas, xc, yc, metal=True):
    """Licon on a poly pad, in npc, with li and optionally mcon and met1."""
    canvas.box(POLY, xc - PAD / 2, yc - PAD / 2, xc + PAD / 2, yc + PAD / 2)
    canvas.cut(LICON, xc, yc, CUT)
    canvas.cut(NPC, xc, yc, CUT + 0.2)
    canvas.box(LI, xc - PAD / 2, yc - PAD / 2, xc + PAD / 2, yc + PAD / 2)
    if metal:
        canvas.cut(MCON, xc, yc, CUT)
        canvas.box(MET1, xc - STRIPE / 2, yc - 0.145, xc + STRIPE / 2, yc + 0.145)


class Device:
    """One MOS: the nets of its sources and drains from left to right, one
    gate net on a common bar, and optional dummy fingers at both ends. Local
    nets get no terminal, because the block joins them in place."""

    def __init__(self, name, kind, w, l, sd, gate, body, dummies=False, local=()):
        self.name = name
        self.kind = kind
        self.w = w
        self.l = l
        self.gate = gate
        self.body = body
        self.dummies = dummies
        self.local = local
        self.sd = [sd[0]] + list(sd) + [sd[-1]] if dummies else list(sd)
        self.diff_length = 2 * END_DIFF + (len(self.sd) - 1) * l + (len(self.sd) - 2) * CONTACT_GAP
        self.fit(body_riser=True)

    def fit(self, body_riser):
        self.body_riser = body_riser
        self.left_margin = RISER_OFFSET + STRIPE + 0.05 if body_riser else 0.3
        self.width = self.left_margin + self.diff_length + 0.3 + PAD + 0.3

    @property
    def pmos(self):
        return self.kind == PFET

    def draw(self, canvas, x0, depth):
        """Draw with the diffusion's top on y = 0 and the tap strip under the
        row's widest device; return the nwell box of a pMOS."""
        x_diff = x0 + self.left_margin
        x_end = x_diff + self.diff_length
        bottom = -self.w
        implant, tap_implant = (PSDM, NSDM) if self.pmos else (NSDM, PSDM)
        tap_low, tap_high = -depth - TAP_GAP - TAP_HEIGHT, -depth - TAP_GAP

        # draw diffusion and implant
        canvas.box(DIFF, x_diff, bottom, x_end, 0)
        canvas.box(implant, x_diff - 0.125, bottom - 0.125, x_end + 0.125, 0.125)

        # contact sources and drains
        gate_centres = []
        stripes = []
        x = x_diff
        for index, net in enumerate(self.sd):
            if index == 0:
                xc = x + END_DIFF - 0.08 - CUT / 2
                x += END_DIFF
            else:
                gate_centres.append(x + self.l / 2)
                x += self.l
                if index == len(self.sd) - 1:
                    xc = x + 0.08 + CUT / 2
                else:
                    xc = x + CONTACT_GAP / 2
                    x += CONTACT_GAP
            contact_stripe(canvas, xc, bottom, 0)
            stripes.append(xc)
            if net == self.body:
                canvas.box(MET1, xc - STRIPE / 2, tap_low, xc + STRIPE / 2, 0)
            elif net not in self.local:
                canvas.terminal(net, xc, 0)
        self.stripes = list(zip(self.sd, stripes))

        # draw gate fingers, bar and contact
        bar_low = 0.4 if self.dummies else BAR_GAP
        bar_high = bar_low + PAD
        gates = gate_centres[1:-1] if self.dummies else gate_centres
        for xc in gates:
            canvas.box(POLY, xc - self.l / 2, bottom - 0.13, xc + self.l / 2, bar_high)
        pad_x = x_end + 0.3 + CUT / 2
        canvas.box(POLY, gates[0] - self.l / 2, bar_low, pad_x, bar_high)
        poly_contact(canvas, pad_x, (bar_low + bar_high) / 2)
        self.pad = (pad_x, (bar_low + bar_high) / 2)
        if self.gate not in self.local:
            canvas.terminal(self.gate, pad_x, bar_low)
        if self.kind == NFET_LVT:
            canvas.box(LVTN, gate_centres[0] - self.l / 2 - 0.18, bottom - 0.18,
                       gate_centres[-1] + self.l / 2 + 0.18, 0.18)

        # Tie each dummy gate to its outer source or drain in li, so that
        # netgen sees a fully shorted device and drops it.
        if self.dummies:
            pad_y = bottom - 0.335
            for gate_x, stripe_x in ((gate_centres[0], stripes[0]), (gate_centres[-1], stripes[-1])):
                canvas.box(POLY, gate_x - self.l / 2, pad_y, gate_x + self.l / 2, 0.13)
                poly_contact(canvas, gate_x, pad_y, metal=False)
                canvas.box(LI, min(gate_x, stripe_x - CUT / 2), pad_y - PAD / 2,
                           max(gate_x, stripe_x + CUT / 2), pad_y + PAD / 2)
                canvas.box(LI, stripe_x - CUT / 2, pad_y, stripe_x + CUT / 2, bottom + 0.1)

        # draw body tap strip
        x_right = x0 + self.width
        canvas.box(TAP, x0, tap_low, x_right, tap_high)
        canvas.box(tap_implant, x0 - 0.125, tap_low - 0.125, x_right + 0.125, tap_high + 0.125)
        canvas.box(LI, x0, tap_low, x_right, tap_high)
        canvas.box(MET1, x0, tap_low, x_right, tap_high)
        for offset in cut_column(self.width - 0.2, CUT, 0.48):
            xc = x0 + self.width / 2 + offset
            canvas.cut(LICON, xc, (tap_low + tap_high) / 2, CUT)
            canvas.cut(MCON, xc, (tap_low + tap_high) / 2, CUT)
        if self.body_riser:
            canvas.terminal(self.body, x0 + RISER_OFFSET, tap_low)

        if self.pmos:
            return (x0 - 0.18, tap_low - 0.18, x_right + 0.18, 0.18)
        return None


def fingers(count, source, drain):
    """Sources and drains of count fingers, sources at both ends."""
    return [source if index % 2 == 0 else drain for index in range(count + 1)]


def mim(canvas, x0, w, l, top, bottom):
    """Queue a MIM of w by l um above the channel from x0 on. Its top plate
    drops from a met3 island at its right, its bottom plate from its left."""
    part = {"x0": x0, "w": w, "l": l}
    canvas.mims.append(part)
    canvas.terminal(top, x0 + w + 1.6, (part, -1.6), MET3)
    canvas.terminal(bottom, x0 + 0.3, (part, -0.2), MET3)


def track_mim(canvas, x0, w, l, top, bottom):
    """Queue a MIM whose top plate's island sits on the top net's track. Its
    bottom plate drops or rises to its track at its left."""
    part = {"x0": x0, "w": w, "l": l, "over": top}
    canvas.mims.append(part)
    canvas.terminal(top, x0 + w + 1.6, (part, -1.6), MET3)
    canvas.terminal(bottom, x0 - 0.5, (part, -0.2), MET3)


def draw_mim(canvas, x0, y0, w, l):
    # draw plates and top contacts
    canvas.box(CAPM, x0, y0, x0 + w, y0 + l)
    canvas.box(MET3, x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    canvas.box(MET4, x0 + 0.1, y0 + 0.1, x0 + w - 0.1, y0 + l - 0.1)
    for dx in cut_column(w - 0.4, 0.2, 0.8):
        for dy in cut_column(l - 0.4, 0.2, 0.8):
            canvas.cut(VIA3, x0 + w / 2 + dx, y0 + l / 2 + dy, 0.2)

    # Take the top plate out in met4 to a met3 island, which must stay 1.2 um
    # from the bottom plate (capm.2b).
    island_x = x0 + w + 1.6
    island_y = y0 - 1.6
    strap_left = x0 + w - min(w, 1.0)
    canvas.box(MET4, strap_left, island_y - 0.3, x0 + w - 0.1, y0 + 0.6)
    canvas.box(MET4, strap_left, island_y - 0.3, island_x + 0.3, island_y + 0.3)
    canvas.cut(VIA3, island_x, island_y, 0.2)
    canvas.box(MET3, island_x - 0.3, island_y - 0.3, island_x + 0.3, island_y + 0.3)


def place_row(canvas, devices, x=0.0):
    """Place devices left to right from x, diffusions hanging from y = 0, and
    draw the wells; return the device positions by name."""
    wells = {}
    depth = max(device.w for device in devices)
    previous = None
    for device in devices:
        # Sources on the body net reach the tap strip, and the strip of a
        # group of like devices rises to its track once, at the group's left.
        new_group = previous is None or previous.pmos != device.pmos or previous.body != device.body
        device.fit(body_riser=new_group)
        if previous is not None and previous.pmos != device.pmos:
            x += 1.0
        elif previous is not None and new_group:
            x += 1.8
        device.x0 = x
        well = device.draw(canvas, x, depth)
        if well:
            wells.setdefault(device.body, db.Region()).insert(db.Box(*[nm(value) for value in well]))
        x += device.width
        previous = device

    # merge the wells of each body net
    for region in wells.values():
        canvas.regions.setdefault(NWELL, db.Region()).insert(
            region.merged().sized(nm(0.5)).sized(-nm(0.5)))
    return {device.name: device.x0 for device in devices}


def assign_tracks(canvas, routed):
    """Share tracks between nets whose spans do not overlap, low nets first,
    each of them alone between free or quieter tracks. A wide net takes two
    neighbouring slots."""
    spans = {}
    for net in routed:
        xs = [terminal[1] for terminal in canvas.terminals if terminal[0] == net]
        spans[net] = (min(xs), max(xs))
    order = [net for net in canvas.low_nets if net in routed] + \
        sorted((net for net in routed if net not in canvas.low_nets), key=lambda net: spans[net][0])
    tracks = []
    track_of = {}
    for net in order:
        start, end = spans[net]
        step = 2 if net in canvas.low_nets else 1
        slots = 2 if net in canvas.wide_nets else 1
        for index in range(0, len(tracks) + 3, step):
            while index + slots > len(tracks):
                tracks.append([])
            if all(start > other_end + 1.0 or end < other_start - 1.0
                   for slot in range(index, index + slots) for other_start, other_end in tracks[slot]):
                break
        for slot in range(index, index + slots):
            tracks[slot].append((start, end))
        track_of[net] = index + (slots - 1) / 2
    return track_of, len(tracks)


def route(canvas, ports):
    """Join every net on its met2 track in the channel above the row: met1
    terminals rise to it, MIM terminals drop to it in met3."""
    nets = []
    for terminal in canvas.terminals:
        if terminal[0] not in nets:
            nets.append(terminal[0])
    missing = [net for net in ports if net not in nets]
    if missing:
        raise SystemExit(f"draw_core: {canvas.name} has no terminal for {missing}")
    routed = [net for net in nets if net in ports or sum(t[0] == net for t in canvas.terminals) > 1]
    track_of, track_count = assign_tracks(canvas, routed)

    # place MIMs above the channel
    for part in canvas.mims:
        part["y"] = CHANNEL_Y + track_count * TRACK_PITCH + 2.5
        draw_mim(canvas, part["x0"], part["y"], part["w"], part["l"])
    canvas.terminals = [(net, xc, y_from[0]["y"] + y_from[1], layer) if layer == MET3 else (net, xc, y_from, layer)
                        for net, xc, y_from, layer in canvas.terminals]

    # draw tracks, risers, drops and port labels
    for net in routed:
        draw_net(canvas, net, CHANNEL_Y + TRACK / 2 + track_of[net] * TRACK_PITCH, net in ports)


def draw_net(canvas, net, y, port, terminals=None):
    """Draw one net's track at y with its risers, drops and port label.
    A terminal may reach the track from either side."""
    xs = []
    vias = []
    for terminal_net, xc, y_from, layer in canvas.terminals if terminals is None else terminals:
        if terminal_net != net:
            continue
        xs.append(xc)
        if layer == MET1:
            canvas.box(MET1, xc - STRIPE / 2, y_from, xc + STRIPE / 2, y + (0.16 if y_from < y else -0.16))

            # A riser and a drop that meet almost in line share one via.
            near = [x for x in vias if abs(x - xc) < 0.4]
            if near:
                canvas.box(MET1, min(near[0], xc) - STRIPE / 2, y - 0.16, max(near[0], xc) + STRIPE / 2, y + 0.16)
            else:
                vias.append(xc)
                canvas.cut(VIA1, xc, y, 0.15)
        elif y_from is not None:
            canvas.box(MET3, xc - 0.3, y + (0.165 if y_from <= y else -0.165), xc + 0.3, y_from)
            canvas.cut(VIA2, xc, y, 0.2)
    width = TRACK + TRACK_PITCH if net in canvas.wide_nets else TRACK
    canvas.box(MET2, min(xs) - 0.25, y - width / 2, max(xs) + 0.25, y + width / 2)
    if port:
        canvas.labels.append((net, min(xs) - 0.1, y))


class Cycle(Exception):
    """Nets whose risers and drops order them both ways."""


def pack(nets, spans, first=(), below=None):
    """Left-edge packing of nets into slots, the nets in first before the
    others. A net in below[net] takes a lower slot."""
    below = below or {}
    slots = []
    slot_of = {}
    waiting = [net for net in first if net in nets] + sorted((net for net in nets if net not in first),
                                                            key=lambda net: spans[net][0])
    while waiting:
        ready = [net for net in waiting if all(other in slot_of for other in below.get(net, ()))]
        if not ready:
            raise Cycle(waiting)
        net = ready[0]
        waiting.remove(net)
        start, end = spans[net]
        index = max([slot_of[other] + 1 for other in below.get(net, ())] + [0])
        while index < len(slots) and not all(start > other_end + 1.0 or end < other_start - 1.0
                                             for other_start, other_end in slots[index]):
            index += 1
        if index == len(slots):
            slots.append([])
        slots[index].append((start, end))
        slot_of[net] = index
    return slot_of, len(slots)


def route_channel(canvas, upper, ports, first=()):
    """Join the nets of a lower row and of a mirrored upper row in the channel
    between them. Nets of the lower row alone take the lowest tracks, nets of
    the upper row alone the highest, and nets of both rows the middle ones,
    where a riser from below must end under any drop from above at the same
    x. A net that cannot keep that order gets a track on each side instead,
    joined by a met3 link."""
    for net in ports:
        if not any(terminal[0] == net for terminal in canvas.terminals + upper.terminals):
            raise SystemExit(f"draw_core: {canvas.name} has no terminal for {net}")

    # split every net into its lower and upper part
    parts = {}
    for terminal in canvas.terminals:
        side = "lower"
        if isinstance(terminal[2], tuple) and "side" in terminal[2][0]:
            side = terminal[2][0]["side"]
        parts.setdefault((terminal[0], side), []).append(terminal)
    from_above = upper.terminals
    for terminal in from_above:
        parts.setdefault((terminal[0], "upper"), []).append(terminal)
    nets = list(dict.fromkeys(net for net, _ in parts))
    for net in nets:
        if (net, "lower") in parts and not any(t[3] == MET1 for t in parts[(net, "lower")]) and (net, "upper") in parts:
            parts[(net, "upper")] += parts.pop((net, "lower"))
    routed = [net for net in nets if net in ports or sum(len(parts.get((net, side), [])) for side in ("lower", "upper")) > 1]
    spans = {key: (min(t[1] for t in terminals), max(t[1] for t in terminals))
             for key, terminals in parts.items() if key[0] in routed}

    # keep a net of both rows on one middle track where the order allows
    shared = sorted(net for net in routed if (net, "lower") in parts and (net, "upper") in parts)
    for net in shared:
        parts[(net, "both")] = parts[(net, "lower")] + parts[(net, "upper")]
        spans[(net, "both")] = (min(spans[(net, "lower")][0], spans[(net, "upper")][0]),
                                max(spans[(net, "lower")][1], spans[(net, "upper")][1]))
    split = []
    while True:
        joined = [(net, "both") for net in shared if net not in split]
        below = {}
        for key in joined:
            drops = [t[1] for t in parts[(key[0], "upper")] if t[3] == MET1]
            for other in joined:
                risers = [t[1] for t in parts[(other[0], "lower")] if t[3] == MET1]
                if other != key and any(abs(a - b) < 0.45 for a in drops for b in risers):
                    below.setdefault(key, set()).add(other)
        try:
            middle_slot, middle_count = pack(joined, spans, [(net, "both") for net in first], below)
            break
        except Cycle as cycle:
            stuck = [key[0] for key in cycle.args[0]]
            weight = {net: sum(net in (key[0] for key in below.get((other, "both"), ())) for other in stuck) +
                      len(below.get((net, "both"), ())) for net in stuck}
            split.append(max(stuck, key=lambda net: (net not in first, weight[net])))
    for net in shared:
        if net in split:
            del parts[(net, "both")], spans[(net, "both")]
        else:
            for side in ("lower", "upper"):
                del parts[(net, side)], spans[(net, side)]

    # link the two parts of a split net where no MIM, resistor drop or other link is
    blocked = [(part["x0"] - 1.2, part["x0"] + part["w"] + 2.3) for part in canvas.mims]
    blocked += [(t[1] - 0.9, t[1] + 0.9) for t in canvas.terminals if t[3] == MET3]
    links = {}
    for net in split:
        (low_start, low_end), (high_start, high_end) = spans[(net, "lower")], spans[(net, "upper")]
        middle = (max(low_start, high_start) + min(low_end, high_end)) / 2
        origin = min(low_start, high_start) - 3.0
        reach = [round(origin + 0.1 * step, 2) for step in range(int((max(low_end, high_end) + 3.0 - origin) / 0.1) + 1)]

        def extra(x):
            return max(0, low_start - x, x - low_end) + max(0, high_start - x, x - high_end)

        candidates = sorted(reach, key=lambda x: (extra(x), abs(x - middle)))
        x = next(x for x in candidates if all(not start < x < end for start, end in blocked))
        blocked.append((x - 0.8, x + 0.8))
        links[net] = x
        for side in ("lower", "upper"):
            parts[(net, side)].append((net, x, None, MET3))
            start, end = spans[(net, side)]
            spans[(net, side)] = (min(start, x), max(end, x))

    # pack the lower side, the middle and the upper side
    low_slot, low_count = pack([key for key in spans if key[1] == "lower"], spans, [(net, "lower") for net in first])
    high_slot, high_count = pack([key for key in spans if key[1] == "upper"], spans, [(net, "upper") for net in first])
    track_count = low_count + middle_count + high_count
    slot_of = dict(low_slot)
    slot_of.update({key: low_count + slot for key, slot in middle_slot.items()})
    slot_of.update({key: track_count - 1 - slot for key, slot in high_slot.items()})
    track_y = {key: CHANNEL_Y + TRACK / 2 + slot * TRACK_PITCH for key, slot in slot_of.items()}
    lower_bottom = canvas.bbox().bottom / 1000

    # stand the upper row over the channel
    y_top = CHANNEL_Y + (track_count - 1) * TRACK_PITCH + TRACK + CHANNEL_Y
    flip = db.Trans(db.Trans.M0, db.Vector(0, nm(y_top)))
    for layer, region in upper.regions.items():
        canvas.regions.setdefault(layer, db.Region()).insert(region.transformed(flip))
    mirrored = {id(terminal) for terminal in from_above}
    for key in parts:
        parts[key] = [(net, xc, y_top - y_from, layer) if id(terminal) in mirrored else terminal
                      for terminal in parts[key] for net, xc, y_from, layer in [terminal]]

    # place MIMs on their tracks, resistors beside the rows
    for part in canvas.mims:
        if "over" not in part:
            continue
        part["y"] = next(track_y[(part["over"], side)] for side in ("lower", "both", "upper")
                         if (part["over"], side) in track_y) + 1.6
        draw_mim(canvas, part["x0"], part["y"], part["w"], part["l"])
        canvas.box(MET3, part["x0"] - 0.8, part["y"] - 0.2, part["x0"], part["y"] + 0.4)
    for part in canvas.resistors:
        if part["side"] == "upper":
            part["y"] = y_top - upper.bbox().bottom / 1000 + 1.5 + part["line"] * RESISTOR_PITCH
        else:
            part["y"] = lower_bottom - 1.1 - (part["segments"] - 1 + part["line"]) * RESISTOR_PITCH
        draw_folded_resistor(canvas, part)

    # draw tracks and links
    for key, terminals in parts.items():
        if key not in spans:
            continue
        terminals = [(net, xc, y_from[0]["y"] + y_from[1] if isinstance(y_from, tuple) else y_from, layer)
                     for net, xc, y_from, layer in terminals]
        label = key[0] in ports and (key[1] == "lower" or (key[0], "lower") not in spans)
        draw_net(canvas, key[0], track_y[key], label, terminals)
    for net, x in links.items():
        canvas.box(MET3, x - 0.3, track_y[(net, "lower")] - 0.165, x + 0.3, track_y[(net, "upper")] + 0.165)
        for side in ("lower", "upper"):
            canvas.cut(VIA2, x, track_y[(net, side)], 0.2)


def folded_resistor(canvas, x0, l, segments, end_a, end_b, line=0, side="upper", risers=()):
    """Queue a res_high_po of segments equal straight pieces, 0.35 um wide,
    stacked over the upper row or under the lower one, and joined in li at
    alternate ends. The ends named in risers go to their tracks in met1 from
    their heads, the others in met3."""
    part = {"x0": x0, "l": l / segments, "segments": segments, "line": line, "side": side}
    canvas.resistors.append(part)
    left = x0 + 0.635 + RES_HEAD / 2
    right = left + l / segments + RES_HEAD
    canvas.terminal(end_a, left - 0.55, (part, 0.0), MET1 if end_a in risers else MET3)
    x_b = right if segments % 2 else left + 0.55
    canvas.terminal(end_b, x_b, (part, (segments - 1) * RESISTOR_PITCH), MET1 if end_b in risers else MET3)


def column_resistor(canvas, x0, y0, l, segments, ends):
    """Draw a folded res_high_po standing upright, its first piece at x0 and
    its first head's middle at y0. ends maps each end's net to its layer,
    first end at the bottom; return the middle of each end's head."""
    piece = Canvas("piece")
    names = list(ends)
    folded_resistor(piece, 0.0, l, segments, names[0], names[1],
                    risers=[net for net, layer in ends.items() if layer == MET1])
    part = piece.resistors[0]
    part["y"] = 0.0
    draw_folded_resistor(piece, part)

    # Mirror about the diagonal, so that the pieces stand side by side from
    # x0 and the first head sits at y0.
    dx, dy = x0, y0 - (0.635 + RES_HEAD / 2)
    turn = db.Trans(db.Trans.M45, db.Vector(nm(dx), nm(dy)))
    for layer, region in piece.regions.items():
        canvas.regions.setdefault(layer, db.Region()).insert(region.transformed(turn))
    return {net: (offset[1] + dx, xc + dy) for net, xc, offset, _ in piece.terminals}


def local_mim(canvas, x_island, y_island, w, l, bottom):
    """Draw a MIM over the met1 point (x_island, y_island), to which its top
    plate drops straight down in met4 and a via stack. The bottom plate drops
    or rises to its track at its left."""
    x0, y0 = x_island - w / 2, y_island + 1.7

    # draw plates and top contacts
    canvas.box(CAPM, x0, y0, x0 + w, y0 + l)
    canvas.box(MET3, x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    canvas.box(MET4, x0 + 0.1, y0 + 0.1, x0 + w - 0.1, y0 + l - 0.1)
    for dx in cut_column(w - 0.4, 0.2, 0.8):
        for dy in cut_column(l - 0.4, 0.2, 0.8):
            canvas.cut(VIA3, x0 + w / 2 + dx, y0 + l / 2 + dy, 0.2)

    # Drop the top plate to an island 1.2 um under the bottom plate
    # (capm.2b), then through every via down to met1.
    canvas.box(MET4, x_island - 0.2, y_island, x_island + 0.2, y0 + 0.3)
    canvas.box(MET4, x_island - 0.3, y_island - 0.3, x_island + 0.3, y_island + 0.3)
    canvas.cut(VIA3, x_island, y_island, 0.2)
    canvas.box(MET3, x_island - 0.3, y_island - 0.3, x_island + 0.3, y_island + 0.3)
    canvas.cut(VIA2, x_island, y_island, 0.2)
    canvas.box(MET2, x_island - 0.3, y_island - 0.3, x_island + 0.3, y_island + 0.3)
    canvas.cut(VIA1, x_island, y_island, 0.15)
    canvas.box(MET1, x_island - 0.3, y_island - 0.3, x_island + 0.3, y_island + 0.3)

    # take the bottom plate out at its left
    canvas.box(MET3, x0 - 0.8, y0 - 0.2, x0, y0 + 0.4)
    canvas.mims.append({"x0": x0, "w": w, "l": l, "y": y0})
    canvas.terminal(bottom, x0 - 0.5, y0 - 0.2, MET3)


def draw_folded_resistor(canvas, part):
    # find the heads that carry an end
    x1 = part["x0"] + 0.635
    x2 = x1 + part["l"] + 2 * RES_HEAD
    y_first = part["y"]
    y_last = y_first + (part["segments"] - 1) * RESISTOR_PITCH
    ends = {}
    for net, xc, y_from, layer in canvas.terminals:
        if isinstance(y_from, tuple) and y_from[0] is part:
            index = round(y_from[1] / RESISTOR_PITCH)
            side = "left" if xc < x1 + RES_HEAD + 0.5 else "right"
            ends[(index, side)] = (xc, layer)

    # draw pieces and heads
    for index in range(part["segments"]):
        y0 = y_first + index * RESISTOR_PITCH
        canvas.box(POLY, x1, y0 - 0.175, x2, y0 + 0.175)
        canvas.box(POLY_RES, x1 + RES_HEAD, y0 - 0.175, x2 - RES_HEAD, y0 + 0.175)
        # Each head's 2 um licon runs from the body's edge to 0.08 um short
        # of the poly's end (licon.8a), so that npc, 0.095 um past that end,
        # encloses it by 0.175 um (licon.15).
        for side, start, licon_x in (("left", x1, x1 + 0.08), ("right", x2 - RES_HEAD, x2 - RES_HEAD)):
            canvas.box(LICON, licon_x, y0 - 0.095, licon_x + RES_HEAD - 0.08, y0 + 0.095)
            canvas.box(LI, start, y0 - 0.175, start + RES_HEAD, y0 + 0.175)
            if (index, side) in ends:
                xc, layer = ends[(index, side)]
                for offset in (-0.18, 0.18):
                    canvas.cut(MCON, xc + offset, y0, CUT)
                canvas.box(MET1, xc - 0.4, y0 - 0.2, xc + 0.4, y0 + 0.2)
                if layer == MET3:
                    canvas.cut(VIA1, xc, y0, 0.15)
                    canvas.box(MET2, xc - 0.3, y0 - 0.3, xc + 0.3, y0 + 0.3)
                    canvas.cut(VIA2, xc, y0, 0.2)
                    canvas.box(MET3, xc - 0.3, y0 - 0.3, xc + 0.3, y0 + 0.3)

        # join to the next piece at alternate ends
        if index + 1 < part["segments"]:
            start = x2 - RES_HEAD if index % 2 == 0 else x1
            canvas.box(LI, start, y0, start + RES_HEAD, y0 + RESISTOR_PITCH)

    # mark the high-value implant over every piece
    canvas.box(RPM, x1 - 0.2, y_first - 0.635, x2 + 0.2, y_last + 0.635)
    canvas.box(PSDM, x1 - 0.2, y_first - 0.635, x2 + 0.2, y_last + 0.635)
    canvas.box(NPC, x1 - 0.095, y_first - 0.27, x2 + 0.095, y_last + 0.27)


# blocks

def comparator():
    canvas = Canvas("comparator")

    # XMrep sits on vdd and XMsense on vmax, so they get separate wells side
    # by side in the row, each with its own dummies.
    devices = [
        Device("XMsink", NFET, 0.42, 2, ["vb", "sink1", "vss"], "vdd", "vss"),
        Device("XMreset", NFET_LVT, 2, 0.15, ["rf", "trip"], "rfo", "vss"),
        Device("XMrep", PFET, 0.42, 0.15, ["vdd", "vb"], "vb", "vdd", dummies=True),
        Device("XMsense", PFET, 4, 0.15, fingers(4, "rf", "trip"), "vb", "vmax", dummies=True),
    ]
    place_row(canvas, devices)
    mim(canvas, 0.5, 10, 10, "vb", "vss")
    route(canvas, ["rf", "rfo", "vmax", "trip", "vdd", "vss"])
    return canvas


def gate_driver():
    canvas = Canvas("gate_driver")
    devices = [
        Device("XMarm", NFET_LVT, 4, 0.15, fingers(2, "vss", "mid"), "armed", "vss"),
        Device("XMon", NFET_LVT, 4, 0.15, fingers(2, "mid", "gate"), "trip", "vss"),
        Device("XMhold", NFET_LVT, 4, 0.15, fingers(2, "gate", "vdd"), "armed_b", "vss"),
        Device("XMabn", NFET_LVT, 1, 0.15, ["vss", "armed_b"], "armed", "vss"),
        Device("XMabp", PFET, 4, 0.15, ["vdd", "armed_b"], "armed", "vdd"),
        Device("XMpx", PFET, 2, 0.15, ["vmax", "gate"], "trip", "vmax"),
        Device("XMpend", PFET, 4, 0.15, fingers(3, "vmax", "gate"), "armed", "vmax"),
    ]
    place_row(canvas, devices)
    route(canvas, ["trip", "armed", "gate", "vmax", "vdd", "vss"])
    return canvas


def delay_latch():
    canvas = Canvas("delay_latch")
    upper = Canvas("delay_latch_upper")
    n, lvt, p = NFET, NFET_LVT, PFET
    lower_devices = [
        # on-time ramp, in a well on trip, its inverter and the flags' ramp inputs
        Device("XMlon", p, 2, 0.15, ["trip", "lon"], "gate", "trip"),
        Device("XMlbp", p, 0.84, 0.15, ["lramp_b", "vdd"], "lramp", "vdd"),
        Device("XMlbn", lvt, 0.42, 0.15, ["lramp_b", "vss"], "lramp", "vss"),
        Device("XMlreset", lvt, 1, 0.15, ["lramp", "vss"], "rfo", "vss"),
        Device("XMls1", lvt, 2, 0.15, ["vss", "long_b"], "lramp", "vss"),
        Device("XMfs1", lvt, 2, 0.15, ["full_b", "fs1"], "lramp", "vss"),
        Device("XMfs2", lvt, 2, 0.15, ["fs1", "fs2"], "vok", "vss"),
        Device("XMfs3", lvt, 2, 0.15, ["fs2", "vss"], "ended", "vss"),
        # VCON ramp and its end
        Device("XMstarve", n, 4, 0.5, fingers(4, "vss", "vtail"), "vcon", "vss", dummies=True),
        Device("XMvarm", lvt, 2, 0.15, ["vtail", "vgo"], "armed", "vss"),
        Device("XMvgo", lvt, 2, 0.15, ["vgo", "vramp"], "rf", "vss"),
        Device("XMvpren", lvt, 4, 0.15, ["vramp", "vdd"], "rfo", "vss"),
        Device("XMsnap", lvt, 1, 0.15, ["snap", "vramp"], "done", "vss"),
        Device("XMsnapgo", lvt, 1, 0.15, ["vss", "snap"], "trip", "vss"),
        Device("XMdonen", lvt, 2, 0.15, ["vss", "done"], "vramp", "vss"),
        Device("XMvpre", p, 2, 0.15, ["vdd", "vramp"], "trip", "vdd"),
        Device("XMdonep", p, 4, 0.15, fingers(2, "done", "vdd"), "vramp", "vdd"),
        # armed ends, with the cap ramp at the row's end
        Device("XMendv", lvt, 4, 0.15, ["vss", "armed"], "done", "vss"),
        Device("XMsample", lvt, 4, 0.15, ["wake_buf", "armed"], "rfo", "vss"),
        Device("XMendn", lvt, 0.42, 0.15, ["vss", "ended"], "armed", "vss"),
        Device("XMvokn", lvt, 0.42, 0.15, ["vok", "vss"], "done", "vss"),
        Device("XMendc", lvt, 4, 0.15, ["armed", "vss"], "cramp", "vss", local=["cramp"]),
        Device("XMcreset", lvt, 1, 0.15, ["vss", "cramp"], "rfo", "vss", local=["cramp"]),
    ]
    upper_devices = [
        # flag keepers
        Device("XMfbn", n, 0.42, 0.15, ["full_b", "vss"], "full", "vss"),
        Device("XMfkn", n, 0.42, 0.15, ["vss", "full"], "full_b", "vss"),
        Device("XMlbkn", n, 0.42, 0.15, ["vss", "long_b"], "long", "vss"),
        Device("XMlkn", n, 0.42, 0.15, ["long", "vss"], "long_b", "vss"),
        Device("XMfkp", p, 0.84, 0.15, ["vdd", "full"], "full_b", "vdd"),
        Device("XMfbp", p, 0.42, 0.15, ["full_b", "vdd"], "full", "vdd"),
        Device("XMlkp", p, 0.84, 0.15, ["long", "vdd"], "long_b", "vdd"),
        Device("XMlbkp", p, 0.42, 0.15, ["vdd", "long_b"], "long", "vdd"),
        # wake buffer and the armed pair
        Device("XMwaken", lvt, 1, 0.15, ["vss", "wake_b"], "wake", "vss"),
        Device("XMwakebn", lvt, 1, 0.15, ["wake_buf", "vss"], "wake_b", "vss"),
        Device("XMwakep", p, 2, 0.15, ["vdd", "wake_b"], "wake", "vdd"),
        Device("XMwakebp", p, 3, 0.15, fingers(4, "wake_buf", "vdd"), "wake_b", "vdd"),
        Device("XMarm1", p, 3, 0.15, fingers(2, "vdd", "arm1"), "wake_b", "vdd"),
        Device("XMarm2", p, 3, 0.15, fingers(2, "armed", "arm1"), "trip", "vdd"),
        Device("XMendp", p, 0.84, 0.15, ["vdd", "ended"], "armed", "vdd"),
        Device("XMvokp", p, 0.84, 0.15, ["vok", "vdd"], "done", "vdd"),
        # flag stacks
        Device("XMfc2", lvt, 2, 0.15, ["fc2", "fc1"], "armed", "vss"),
        Device("XMfc4", lvt, 1, 0.15, ["fc1", "fc2"], "done", "vss"),
        Device("XMfc1", lvt, 1, 0.15, ["fc1", "full"], "trip", "vss"),
        Device("XMfc3", lvt, 2, 0.15, ["fc2", "vss"], "lramp_b", "vss"),
        Device("XMlc3", lvt, 2, 0.15, ["vss", "lc2"], "lramp_b", "vss"),
        Device("XMlc2", lvt, 2, 0.15, ["lc2", "lc1"], "armed", "vss"),
        Device("XMlc4", lvt, 1, 0.15, ["lc1", "lc2"], "done", "vss"),
        Device("XMlc1", lvt, 1, 0.15, ["lc1", "long"], "trip", "vss"),
    ]
    where = place_row(canvas, lower_devices)
    where.update(place_row(upper, upper_devices))
    lower_end = lower_devices[-1].x0 + lower_devices[-1].width
    if upper_devices[-1].x0 + upper_devices[-1].width > lower_end:
        raise SystemExit("draw_core: the upper row of delay_latch runs into the resistor column")

    # Join the cap ramp node in place, because every fF on it delays the
    # pulse end at ss by about 90 ps. The end device's gate goes to the reset
    # drain over the row, the drain to the column's lower head and its MIM.
    endc, creset = lower_devices[-2], lower_devices[-1]
    pad_x, pad_y = endc.pad
    stripe_x = dict(creset.stripes)["cramp"]
    canvas.box(MET1, pad_x - 0.13, pad_y - 0.145, stripe_x + 0.13, pad_y + 0.145)
    canvas.box(MET1, stripe_x - 0.13, -0.1, stripe_x + 0.13, pad_y + 0.145)
    column_x = lower_end + 1.3
    ends = column_resistor(canvas, column_x, -0.35, 60, 3, {"cramp": MET1, "trip": MET3})
    canvas.box(MET1, stripe_x - 0.13, ends["cramp"][1] - 0.15, column_x + 0.2, ends["cramp"][1] + 0.15)
    canvas.terminal("trip", *ends["trip"], MET3)
    local_mim(canvas, column_x - 0.9, ends["cramp"][1], 1, 1, "vss")

    track_mim(canvas, where["XMvpren"], 1, 1, "vramp", "vss")
    track_mim(canvas, where["XMlreset"], 1, 1, "lramp", "vss")
    folded_resistor(canvas, where["XMlon"], 45, 2, "lon", "lramp", side="lower")

    # The nets that switch every cycle take the tracks nearest their rows.
    route_channel(canvas, upper, ["rf", "trip", "rfo", "gate", "wake", "vcon", "armed", "full", "long", "vdd", "vss"],
                  first=["vramp", "done", "armed", "trip", "rfo", "wake_buf", "wake_b", "lramp"])
    return canvas


def power_switch():
    canvas = Canvas("power_switch")
    n, lvt, p = NFET, NFET_LVT, PFET
    devices = [
        # selector bias and the rail detector's pull-up
        Device("XMbias", p, 5, 0.15, fingers(4, "vdd", "bias"), "bias", "vdd"),
        Device("XMrail_p", p, 4, 0.3, ["vdd", "started"], "vss", "vdd"),
        # sinks, detector, start-up control and the clamp
        Device("XMsink", n, 0.42, 8, ["bias", "sink1", "sink2", "sink3", "vss"], "vdd", "vss"),
        Device("XMrail_n", lvt, 0.7, 20, ["started", "rail_cut"], "vdd", "vss"),
        Device("XMrail_cut", n, 0.42, 0.15, ["rail_cut", "vss"], "enable", "vss"),
        Device("XMenable_n", n, 0.42, 0.15, ["vss", "enable"], "started", "vss"),
        Device("XMstart_on", n, 2, 0.15, ["rfo", "start_gate"], "enable", "vss"),
        Device("XMclamp", lvt, 5, 0.15, fingers(8, "vss", "rfo"), "rf", "vss"),
        # switches and selectors in the vmax well
        Device("XMsupply", p, 0.42, 0.15, ["rf", "supply"], "rfo", "vmax"),
        Device("XMenable_p", p, 0.84, 0.5, ["supply", "enable"], "vdd", "vmax"),
        Device("XMstart_off", p, 0.42, 0.15, ["vmax", "start_gate"], "enable", "vmax"),
        Device("XMstart_low", p, 0.42, 0.15, ["start_gate", "vmax"], "rf", "vmax"),
        Device("XMstart", p, 5, 0.15, fingers(12, "out", "rf"), "start_gate", "vmax"),
        Device("XMswitch", p, 7, 0.15, fingers(8, "out", "rf"), "gate", "vmax"),
        Device("XMboost", p, 5, 0.15, fingers(4, "rf", "vmax"), "gate", "vmax"),
        Device("XMselrf", p, 5, 0.15, fingers(8, "rf", "vmax"), "bias", "vmax"),
        Device("XMselvdd", p, 4, 0.15, fingers(8, "vdd", "vmax"), "rf", "vmax"),
    ]
    where = place_row(canvas, devices)

    # The switch current runs along rf and out, so their tracks take two slots.
    canvas.wide_nets = ["rf", "out"]
    mim(canvas, 0.5, 15, 10, "bias", "vss")
    mim(canvas, where["XMrail_n"] + 4.0, 3, 3, "started", "vss")
    route(canvas, ["rf", "rfo", "gate", "vmax", "out", "started", "vdd", "vss"])
    return canvas


BLOCKS = {
    "comparator": comparator,
    "gate_driver": gate_driver,
    "delay_latch": delay_latch,
    "power_switch": power_switch,
}


def main():
    names = sys.argv[1:] or list(BLOCKS)
    os.makedirs("build/gds", exist_ok=True)
    for name in names:
        print(f"draw_core: drawing {name}")
        canvas = BLOCKS[name]()
        path = f"build/gds/{name}.gds"
        canvas.write(path)
        box = canvas.bbox()
        print(f"draw_core: wrote {path}, {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")


if __name__ == "__main__":
    main()
