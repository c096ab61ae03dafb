"""Draws reeve_tgate, reeve_bias, reeve_cmfb and reeve_ota on sky130 layers from their schematics."""

import argparse
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

from reeve import devices

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13),
    "met3_label": (70, 5), "met3_pin": (70, 16),
}
GRID = 0.005

# front end
SD = 0.29
CONTACT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
HEAD = 0.33
BAR_GAP = 0.4
TAP_H = 0.41
RAIL_GAP = 0.5
ISLAND_GAP = 1.0
IMPLANT = 0.125
WELL = 0.4
WELL_SPACER = 1.6

# back end
TRACK_W = 0.4
TRACK_PITCH = 0.6
SPINE_W = 0.4
SPINE_PITCH = 0.8
STRAP_W = 0.6
CAP_GAP = 2.0

# high-resistance poly, as the kit's generator draws it
RES_HEAD = 2.08
RES_SLOT = (0.19, 2.0)
RES_SLOT_EDGE = 0.255
RES_SLOT_PITCH = 0.71


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.index[layer]).insert(
            db.Box(int(round(snap(x1) * 1000)), int(round(snap(y1) * 1000)),
                   int(round(snap(x2) * 1000)), int(round(snap(y2) * 1000))))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, net, x, y, x1, y1, x2, y2):
        self.box("met3_pin", x1, y1, x2, y2)
        text = db.Text(net, db.Trans(int(round(snap(x) * 1000)), int(round(snap(y) * 1000))))
        self.cell.shapes(self.index["met3_label"]).insert(text)


# devices and rows

@dataclass
class Finger:
    device: str
    left: str
    gate: str
    right: str
    w: float
    l: float
    dummy: bool = False


def units(device, count=None):
    """The fingers of one schematic device as (device, drain, gate, source, w, l)."""
    drain, gate, source, _ = device.nets
    w = snap(device.finger_width)
    return [(device.name, drain, gate, source, w, device.size("l"))] * (device.fingers if count is None else count)


def chain(sequence):
    """Islands of fingers in the given order, sharing a diffusion wherever the nets allow."""
    def grow(k, island):
        while k < len(sequence):
            name, drain, gate, source, w, l = sequence[k]
            last = island[-1]
            if last.w != w or last.right not in (drain, source):
                break
            right = drain if last.right == source else source
            island.append(Finger(name, last.right, gate, right, w, l))
            k += 1
        return k

    islands, k = [], 0
    while k < len(sequence):
        name, drain, gate, source, w, l = sequence[k]
        # start each island in the orientation that lets it share the most diffusions
        best = None
        for left, right in ((source, drain), (drain, source)):
            island = [Finger(name, left, gate, right, w, l)]
            end = grow(k + 1, island)
            if best is None or end > best[0]:
                best = (end, island)
        k, island = best
        islands.append(island)
    return islands


@dataclass
class Row:
    polarity: str
    islands: list
    sides: dict
    body: str
    lvt: bool = False
    dummies: bool = True
    tracks: list = field(default_factory=list)

    def __post_init__(self):
        if self.dummies:
            for island in self.islands:
                first, last = island[0], island[-1]
                island.insert(0, Finger("dummy", first.left, first.left, first.left, first.w, first.l, True))
                island.append(Finger("dummy", last.right, last.right, last.right, last.w, last.l, True))
        nets = []
        for island in self.islands:
            for finger in island:
                for net in (finger.left, finger.right):
                    if net not in nets:
                        nets.append(net)
        self.tracks = self.tracks or nets
        for island in self.islands:
            for finger in island:
                if not finger.dummy and finger.gate not in self.sides:
                    raise ValueError(f"gate net {finger.gate} has no side in its row")

    @property
    def width(self):
        total = 0.0
        for island in self.islands:
            total += SD + sum(finger.l + SD for finger in island)
        return total + ISLAND_GAP * (len(self.islands) - 1)

    @property
    def region(self):
        tallest = max(finger.w for island in self.islands for finger in island)
        return snap(max(tallest, len(self.tracks) * TRACK_PITCH))

    @property
    def top_rail(self):
        # the kit's latch-up rule wants a tap within 15 um of every diffusion
        return self.region > 12.0

    @property
    def height(self):
        rails = 2 if self.top_rail else 1
        return rails * (TAP_H + RAIL_GAP) + HEAD + BAR_GAP + self.region + BAR_GAP + HEAD + RAIL_GAP


class Drawing:
    """One cell: rows stacked upwards, metal 3 spines joining their metal 2 tracks, MIM capacitors."""

    def __init__(self, layout, name):
        self.cell = layout.create_cell(name)
        self.canvas = Canvas(layout, self.cell)
        self.tracks = []
        self.spines = []
        self.extent = [0.0, 0.0, 0.0, 0.0]
        self.y = 0.0

    # rows

    def stack(self, rows, x_center=0.0, span=(0.0, 0.0)):
        previous = None
        for row in rows:
            if previous is not None and previous != row.polarity:
                self.y += WELL_SPACER
            self.row(row, x_center - row.width / 2, self.y, span)
            self.y += row.height
            previous = row.polarity

    def row(self, row, x0, y0, span):
        c = self.canvas
        bar_bottom = snap(y0 + TAP_H + RAIL_GAP + HEAD / 2)
        diff_y = snap(y0 + TAP_H + RAIL_GAP + HEAD + BAR_GAP)
        region = row.region
        bar_top = snap(diff_y + region + BAR_GAP + HEAD / 2)
        x_left = min(x0, span[0]) - 0.5
        x_right = max(x0 + row.width, span[1]) + 0.5
        implant = "nsdm" if row.polarity == "n" else "psdm"
        tap_implant = "psdm" if row.polarity == "n" else "nsdm"

        # body rails
        self.rail(row, x0, y0, tap_implant, x_left, x_right)
        if row.top_rail:
            self.rail(row, x0, bar_top + HEAD / 2 + RAIL_GAP, tap_implant, x_left, x_right)

        # devices
        heads = {"bottom": [], "top": []}
        strap_x = []
        x = x0
        for island in row.islands:
            start = x
            w = island[0].w
            strips = [x + SD / 2]
            gates = []
            for finger in island:
                x += SD
                gates.append((x, finger))
                x += finger.l
                strips.append(x + SD / 2)
            x += SD
            c.box("diff", start, diff_y, x, diff_y + w)
            nets = [island[0].left] + [finger.right for finger in island]
            for strip, net in zip(strips, nets):
                self.strap(strip, diff_y, w, region)
                strap_x.append((strip, net))
            for k, (gx, finger) in enumerate(gates):
                center = gx + finger.l / 2
                if finger.dummy:
                    outer = strips[0] if k == 0 else strips[-1]
                    self.dummy_tie(gx, finger.l, outer, diff_y, w, bar_bottom)
                    heads["bottom"].append((center, None))
                    continue
                side = row.sides[finger.gate]
                if side == "bottom":
                    c.box("poly", gx, bar_bottom, gx + finger.l, diff_y + w + 0.13)
                else:
                    c.box("poly", gx, diff_y - 0.13, gx + finger.l, bar_top)
                heads[side].append((center, finger))
            x += ISLAND_GAP
        x_end = x - ISLAND_GAP
        tallest = max(finger.w for island in row.islands for finger in island)
        c.box(implant, x0 - IMPLANT, diff_y - IMPLANT, x_end + IMPLANT, diff_y + tallest + IMPLANT)
        if row.lvt:
            c.box("lvtn", x0 - 0.3, diff_y - 0.3, x_end + 0.3, diff_y + region + 0.3)

        # metal 2 tracks over the straps
        spacing = region / len(row.tracks)
        track_y = {net: snap(diff_y + (k + 0.5) * spacing) for k, net in enumerate(row.tracks)}
        for net, y in track_y.items():
            self.track(net, y, x_left, x_right)
        for strip, net in strap_x:
            self.via1(strip, track_y[net])

        # gate bars
        for side, y in (("bottom", bar_bottom), ("top", bar_top)):
            self.gate_bar(row, side, heads[side], y, x_left, x_right)

        if row.polarity == "p":
            c.box("nwell", x0 - 0.5 - WELL, y0 - 0.3, x0 + row.width + 0.5 + WELL, y0 + row.height + 0.3)
        self.grow(x_left, y0, x_right, y0 + row.height)

    def rail(self, row, x0, y0, implant, x_left, x_right):
        c = self.canvas
        rail_y = y0 + TAP_H / 2
        c.box("tap", x0 - 0.5, y0, x0 + row.width + 0.5, y0 + TAP_H)
        c.box(implant, x0 - 0.5 - IMPLANT, y0 - IMPLANT, x0 + row.width + 0.5 + IMPLANT, y0 + TAP_H + IMPLANT)
        count = int((row.width + 1.0 - 0.4) / 0.51) + 1
        for k in range(count):
            x = x0 - 0.3 + k * 0.51
            c.square("licon", x, rail_y, CONTACT)
            c.square("mcon", x, rail_y, CONTACT)
        c.box("li", x0 - 0.5, rail_y - HEAD / 2, x0 + row.width + 0.5, rail_y + HEAD / 2)
        c.box("met1", x0 - 0.5, rail_y - HEAD / 2, x0 + row.width + 0.5, rail_y + HEAD / 2)
        self.via1_line(x0 - 0.3, x0 + row.width + 0.3, rail_y)
        self.track(row.body, rail_y, x_left, x_right)

    def strap(self, x, diff_y, w, region):
        c = self.canvas
        count = max(1, int((w - 0.16 + 0.17) / LICON_PITCH))
        # snap the first contact, not each one, so the pitch stays exact
        first = snap(diff_y + w / 2 - (count - 1) * LICON_PITCH / 2)
        for k in range(count):
            c.square("licon", x, first + k * LICON_PITCH, CONTACT)
        li_bottom = first - CONTACT / 2 - 0.08
        li_top = first + (count - 1) * LICON_PITCH + CONTACT / 2 + 0.08
        c.box("li", x - CONTACT / 2, li_bottom, x + CONTACT / 2, li_top)
        mcons = max(1, int((li_top - li_bottom + 0.19) / MCON_PITCH))
        mfirst = snap((li_bottom + li_top) / 2 - (mcons - 1) * MCON_PITCH / 2)
        for k in range(mcons):
            c.square("mcon", x, mfirst + k * MCON_PITCH, CONTACT)
        c.box("met1", x - 0.115, min(diff_y, li_bottom) - 0.06, x + 0.115, max(diff_y + region, li_top) + 0.06)

    def dummy_tie(self, gx, l, outer, diff_y, w, bar_y):
        """A dummy's gate is tied to its own diffusion net, so it is off and shorted."""
        c = self.canvas
        center = gx + l / 2
        half = max(l, HEAD) / 2
        c.box("poly", gx, bar_y, gx + l, diff_y + w + 0.13)
        c.box("poly", center - half, bar_y - HEAD / 2, center + half, bar_y + HEAD / 2)
        c.square("licon", center, bar_y, CONTACT)
        c.box("li", min(outer, center) - CONTACT / 2 - (0.08 if center < outer else 0), bar_y - HEAD / 2,
              max(outer, center) + CONTACT / 2 + (0.08 if center > outer else 0), bar_y + HEAD / 2)
        c.box("li", outer - CONTACT / 2, bar_y - HEAD / 2, outer + CONTACT / 2, diff_y + w / 2)

    def gate_bar(self, row, side, heads, y, x_left, x_right):
        c = self.canvas
        if not heads:
            return
        centers = [x for x, _ in heads]
        c.box("npc", min(centers) - 0.185, y - 0.185, max(centers) + 0.185, y + 0.185)
        live = [(x, finger) for x, finger in heads if finger is not None]
        if not live:
            return
        nets = {finger.gate for _, finger in live}
        if len(nets) != 1:
            raise ValueError(f"more than one gate net on the {side} of a row: {sorted(nets)}")
        net = nets.pop()
        runs = [[live[0]]]
        for x, finger in live[1:]:
            previous_x, previous = runs[-1][-1]
            neighbours = abs(x - previous_x - (previous.l + finger.l) / 2 - SD) < 1e-6
            if neighbours:
                runs[-1].append((x, finger))
            else:
                runs.append([(x, finger)])
        for run in runs:
            half_first = max(run[0][1].l, HEAD) / 2
            half_last = max(run[-1][1].l, HEAD) / 2
            c.box("poly", run[0][0] - half_first, y - HEAD / 2, run[-1][0] + half_last, y + HEAD / 2)
            c.box("li", run[0][0] - CONTACT / 2 - 0.08, y - HEAD / 2, run[-1][0] + CONTACT / 2 + 0.08, y + HEAD / 2)
            for x, _ in run:
                c.square("licon", x, y, CONTACT)
                c.square("mcon", x, y, CONTACT)
        first, last = live[0][0], live[-1][0]
        c.box("met1", first - 0.145, y - HEAD / 2, last + 0.145, y + HEAD / 2)
        self.via1_line(first, last, y)
        self.track(net, y, x_left, x_right)

    # metal

    def via1(self, x, y):
        self.canvas.square("met1", x, y, 0.32)
        self.canvas.square("via1", x, y, 0.15)

    def via1_line(self, x1, x2, y, pitch=2.0):
        count = max(1, int((x2 - x1) / pitch) + 1)
        step = (x2 - x1) / (count - 1) if count > 1 else 0.0
        for k in range(count):
            self.canvas.square("via1", x1 + k * step, y, 0.15)

    def track(self, net, y, x1, x2):
        self.canvas.box("met2", x1, y - TRACK_W / 2, x2, y + TRACK_W / 2)
        self.tracks.append((net, y, x1, x2))

    def spine(self, net, x, extra=()):
        """A metal 3 line at x joining every metal 2 track of net that it crosses, and every
        capacitor strap (net, x, y) in extra that ends on it."""
        ys = [y for name, y, x1, x2 in self.tracks if name == net and x1 + 0.3 <= x <= x2 - 0.3]
        ys += [y for name, at, y in extra if name == net and abs(at - x) < 1e-6]
        if not ys:
            raise ValueError(f"spine {net} at {x} meets no track")
        for name, y, x1, x2 in self.tracks:
            if name == net and x1 + 0.3 <= x <= x2 - 0.3:
                self.canvas.square("via2", x, y, 0.2)
        low, high = min(ys) - 0.3, max(ys) + 0.3
        self.canvas.box("met3", x - SPINE_W / 2, low, x + SPINE_W / 2, high)
        self.spines.append((net, x, low, high))

    def pin(self, net):
        for name, x, low, high in self.spines:
            if name == net:
                middle = (low + high) / 2
                self.canvas.label(net, x, middle, x - SPINE_W / 2, middle - 0.5, x + SPINE_W / 2, middle + 0.5)
                return
        raise ValueError(f"port {net} has no spine")

    def mim(self, x, y, w, l, top, bottom, contact="right"):
        """A cap_mim_m3_1 of w by l from (x, y), its bottom plate taken to a metal 4 strip on one side."""
        c = self.canvas
        c.box("capm", x, y, x + w, y + l)
        c.box("met4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
        for i in range(int((w - 0.6) / 0.4)):
            for j in range(int((l - 0.6) / 0.4)):
                c.square("via3", x + 0.5 + i * 0.4, y + 0.5 + j * 0.4, 0.2)
        if contact == "right":
            plate = (x - 0.2, x + w + 1.66)
            strip = (x + w + 1.16, x + w + 1.64)
        else:
            plate = (x - 1.66, x + w + 0.2)
            strip = (x - 1.64, x - 1.16)
        c.box("met3", plate[0], y - 0.2, plate[1], y + l + 0.2)
        c.box("met4", strip[0], y + 0.14, strip[1], y + l - 0.14)
        for j in range(int((l - 0.6) / 0.4)):
            c.square("via3", (strip[0] + strip[1]) / 2, y + 0.4 + j * 0.4, 0.2)
        self.grow(plate[0], y - 0.2, plate[1], y + l + 0.2)
        return {"top": (top, x + 0.195, x + w - 0.195, y + 0.195, y + l - 0.195),
                "bottom": (bottom, strip[0], strip[1], y + 0.14, y + l - 0.14)}

    def join(self, plate, spine_x, route_y=None):
        """A metal 4 strap from a capacitor plate to spine_x, straight across at the plate's middle or,
        given route_y, out of the plate to route_y first. Returns the strap's end as (net, x, y)."""
        net, x1, x2, y1, y2 = plate
        c = self.canvas
        middle_x = (x1 + x2) / 2
        if route_y is None:
            route_y = (y1 + y2) / 2
        else:
            c.box("met4", middle_x - STRAP_W / 2, (y1 + y2) / 2, middle_x + STRAP_W / 2, route_y)
        c.box("met4", min(middle_x, spine_x) - STRAP_W / 2, route_y - STRAP_W / 2,
              max(middle_x, spine_x) + STRAP_W / 2, route_y + STRAP_W / 2)
        c.square("via3", spine_x, route_y, 0.2)
        return net, spine_x, route_y

    def poly_resistor(self, x, y, w, l, direction=1):
        """A res_high_po of w by l lying along x from its inner end at x, outwards in direction.
        Returns the centres of its two heads, inner first, each carried up to metal 4."""
        c = self.canvas
        length = l + 2 * RES_HEAD
        x_end = x + direction * length
        c.box("poly", x, y - w / 2, x_end, y + w / 2)
        c.box("psdm", x - direction * 0.11, y - w / 2 - 0.11, x_end + direction * 0.11, y + w / 2 + 0.11)
        c.box("npc", x - direction * 0.095, y - w / 2 - 0.095, x_end + direction * 0.095, y + w / 2 + 0.095)
        c.box("rpm", x - direction * 0.2, y - w / 2 - 0.2, x_end + direction * 0.2, y + w / 2 + 0.2)
        body = x + direction * RES_HEAD
        c.box("polyres", body, y - w / 2, body + direction * l, y + w / 2)

        slots = max(1, int((w - 2 * RES_SLOT_EDGE - RES_SLOT[0]) / RES_SLOT_PITCH + 1e-6) + 1)
        heads = []
        for edge in (body, body + direction * l):
            outward = -direction if edge == body else direction
            head = edge + outward * RES_HEAD / 2
            for k in range(slots):
                slot_y = y + (k - (slots - 1) / 2) * RES_SLOT_PITCH
                c.box("licon", edge, slot_y - RES_SLOT[0] / 2, edge + outward * RES_SLOT[1], slot_y + RES_SLOT[0] / 2)
            c.box("li", edge - outward * 0.08, y - w / 2, edge + outward * RES_HEAD, y + w / 2)
            c.box("met1", edge - outward * 0.02, y - w / 2, edge + outward * RES_HEAD, y + w / 2)
            for i in range(-2, 3):
                for j in (-1, 0, 1):
                    c.square("mcon", head + i * 0.38, y + j * 0.4, CONTACT)
            self.via_stack(head, y)
            heads.append(head)
        self.grow(min(x, x_end) - 0.2, y - w / 2 - 0.2, max(x, x_end) + 0.2, y + w / 2 + 0.2)
        return heads

    def via_stack(self, x, y):
        """Metal 1 to metal 4 at (x, y), the metal 3 kept small for the capacitors' spacing."""
        c = self.canvas
        for dx in (-0.3, 0.3):
            c.square("via1", x + dx, y, 0.15)
        c.box("met2", x - 0.6, y - 0.3, x + 0.6, y + 0.3)
        c.square("via2", x, y, 0.2)
        c.box("met3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        c.square("via3", x, y, 0.2)
        c.box("met4", x - 0.3, y - 0.3, x + 0.3, y + 0.3)

    def grow(self, x1, y1, x2, y2):
        if self.extent == [0.0, 0.0, 0.0, 0.0]:
            self.extent = [x1, y1, x2, y2]
        self.extent = [min(self.extent[0], x1), min(self.extent[1], y1),
                       max(self.extent[2], x2), max(self.extent[3], y2)]


# cells

def symmetric(center, pairs, shared, pitch=SPINE_PITCH):
    """Spine positions: center nets on the axis, then shared nets on both sides, then each (left, right)
    pair mirrored about the axis."""
    spots = [(net, 0.0) for net in center]
    k = 1 if center else 0.5
    for item in shared + pairs:
        left, right = (item, item) if isinstance(item, str) else item
        spots += [(left, -k * pitch), (right, k * pitch)]
        k += 1
    return spots


def spread(nets, pitch=SPINE_PITCH):
    return [(net, (k - (len(nets) - 1) / 2) * pitch) for k, net in enumerate(nets)]


def span(spots):
    xs = [x for _, x in spots]
    return min(xs) - 0.6, max(xs) + 0.6


def split(count, parts):
    """count as parts near-equal whole numbers, the larger first."""
    return [count // parts + (1 if k < count % parts else 0) for k in range(parts)]


def pairs(device, fingers):
    """fingers of device in units of two that share its drain, a lone finger last."""
    return [units(device, 2)] * (fingers // 2) + ([units(device, 1)] if fingers % 2 else [])


def interleave(groups):
    """Units of several devices spread evenly along a row: each step takes the device that is
    furthest behind its share."""
    totals = [len(group) for group in groups]
    taken = [0] * len(groups)
    order = []
    for _ in range(sum(totals)):
        k = min((k for k in range(len(groups)) if taken[k] < totals[k]),
                key=lambda k: ((taken[k] + 0.5) / totals[k], k))
        order += groups[k][taken[k]]
        taken[k] += 1
    return order


def abba(first, second):
    """Units of two devices as ABBA ABBA ..., any surplus at the end."""
    order = []
    a, b = list(first), list(second)
    while a or b:
        for source in (a, b, b, a):
            if source:
                order += source.pop(0)
    return order


def draw_tgate(layout, library):
    schematic = devices.read(library["reeve_tgate"])
    n, p = schematic.device("xn"), schematic.device("xp")
    rows = [
        Row("n", chain(units(n)), {n.nets[1]: "bottom"}, n.nets[3], lvt=n.lvt, dummies=False),
        Row("p", chain(units(p)), {p.nets[1]: "bottom"}, p.nets[3], lvt=p.lvt, dummies=False),
    ]
    # the two signal spines at the ends, away from each other
    a, b = schematic.ports[:2]
    spots = spread([a] + schematic.ports[2:] + [b])
    drawing = Drawing(layout, schematic.name)
    drawing.stack(rows, span=span(spots))
    for net, x in spots:
        drawing.spine(net, x)
    return drawing, schematic


def draw_bias(layout, library):
    schematic = devices.read(library["reeve_bias"])
    d = schematic.device
    gate = lambda name: d(name).nets[1]

    # PMOS sources on vbp interleaved in pairs, their lone fingers at the ends
    sources = [d("xpdiode"), d("xpnsrc"), d("xpssrc")]
    full = [[units(device, 2)] * (device.fingers // 2) for device in sources]
    lone = [units(device, 1) for device in sources if device.fingers % 2]
    source_order = (lone[0] if lone else []) + interleave(full) + sum(lone[1:], []) + units(d("xpcsrc"))

    rows = [
        Row("n", chain(units(d("xnref")) + units(d("xncopy")) + units(d("xnsdiode"))),
            {gate("xnref"): "bottom", gate("xnsdiode"): "top"}, d("xnref").nets[3]),
        Row("n", chain(units(d("xndiode")) + units(d("xncsink")) + units(d("xndcas")) + units(d("xncdiode"))),
            {gate("xndiode"): "bottom", gate("xndcas"): "top"}, d("xnref").nets[3]),
        Row("p", chain(source_order), {gate("xpdiode"): "bottom"}, d("xpdiode").nets[3]),
        Row("p", chain(units(d("xpdcas")) + units(d("xpcdiode"))), {gate("xpdcas"): "bottom"}, d("xpdiode").nets[3]),
    ]
    check_counts(schematic, rows)
    spots = spread(schematic.ports + ["pmid"])
    drawing = Drawing(layout, schematic.name)
    drawing.stack(rows, span=span(spots))
    for net, x in spots:
        drawing.spine(net, x)
    return drawing, schematic


def draw_cmfb(layout, library):
    schematic = devices.read(library["reeve_cmfb"])
    flat = {device.name: device for device in devices.flatten(schematic, {"reeve_tgate": open(library["reeve_tgate"]).read()})}
    order = ["xs2tp", "xs1tp", "xs1tn", "xs2tn", "xs2bp", "xs1bp", "xs1bn", "xs2bn"]
    nmos = [flat[f"{name}/xn"] for name in order]
    pmos = [flat[f"{name}/xp"] for name in order]
    # refresh switches (cm1) contacted below, sharing switches (cm2) above
    rows = [
        Row(kind, chain(sum((units(device) for device in group), [])),
            {group[1].nets[1]: "bottom", group[0].nets[1]: "top"}, group[0].nets[3], lvt=group[0].lvt,
            dummies=False)
        for kind, group in (("n", nmos), ("p", pmos))
    ]
    check_counts(schematic, rows, flat.values())
    spots = symmetric(["cmc"], [("botn", "botp"), ("topn", "topp"), ("outn", "outp")],
                      ["vcm", "vref", "cm1", "cm1_b", "cm2", "cm2_b", "vdd", "vss"])
    left = {net: x for net, x in spots if x <= 0}
    right = {net: x for net, x in spots if x >= 0}
    low, high = span(spots)
    drawing = Drawing(layout, schematic.name)
    drawing.stack(rows, span=(low, high))

    # capacitors beside the switches, bottom contacts facing them
    d = schematic.device
    straps = []
    for side, sense, refresh in (("left", d("xsensen"), d("xrefn")), ("right", d("xsensep"), d("xrefp"))):
        y = 0.0
        spines = left if side == "left" else right
        for cap in (refresh, sense):
            w, l = cap.size("w"), cap.size("l")
            if side == "left":
                x = low - CAP_GAP - 1.66 - w
                plates = drawing.mim(x, y, w, l, cap.nets[0], cap.nets[1], "right")
            else:
                x = high + CAP_GAP + 1.66
                plates = drawing.mim(x, y, w, l, cap.nets[0], cap.nets[1], "left")
            straps.append(drawing.join(plates["bottom"], spines[cap.nets[1]]))
            straps.append(drawing.join(plates["top"], spines[cap.nets[0]], y + l + CAP_GAP / 2))
            y += l + CAP_GAP
    for net, x in spots:
        drawing.spine(net, x, straps)
    for net in schematic.ports:
        drawing.pin(net)
    return drawing, schematic


def draw_ota(layout, library):
    schematic = devices.read(library["reeve_ota"])
    d = schematic.device
    tail, pair_a, pair_b = d("xtail"), d("xin1"), d("xin2")

    # tail in two rows, sinks interleaved with their sides swapped in the second row
    tail_rows = [Row("n", chain(units(tail, count)), {tail.nets[1]: "bottom"}, tail.nets[3])
                 for count in split(tail.fingers, 2)]
    fix = (d("xfixa"), d("xfixb"))
    cmf = (d("xcmfp"), d("xcmfn"))
    sink_rows = []
    for row in range(2):
        order = (cmf[0], cmf[1], fix[0], fix[1]) if row == 0 else (cmf[1], cmf[0], fix[1], fix[0])
        groups = [pairs(device, split(device.fingers, 2)[row]) for device in order]
        sink_rows.append(Row("n", chain(interleave(groups)), {fix[0].nets[1]: "bottom", cmf[0].nets[1]: "top"},
                             fix[0].nets[3]))

    # NMOS cascodes as A B A in six rows, since their sources differ
    ncas = (d("xncasa"), d("xncasb"))
    ncas_rows = []
    for count_a, count_b in zip(split(ncas[0].fingers, 6), split(ncas[1].fingers, 6)):
        left, right = split(count_a, 2)
        ncas_rows.append(Row("n", chain(units(ncas[0], left) + units(ncas[1], count_b) + units(ncas[0], right)),
                             {ncas[0].nets[1]: "bottom"}, ncas[0].nets[3]))

    # common-centroid input pair, ABBA in units of two fingers on a shared tail
    pair_row = Row("n", chain(abba(pairs(pair_a, pair_a.fingers), pairs(pair_b, pair_b.fingers))),
                   {pair_a.nets[1]: "bottom", pair_b.nets[1]: "top"}, pair_a.nets[3])

    # folding sources, ABBA and BAAB rows on a shared vdd
    src = (d("xsrca"), d("xsrcb"))
    source_rows = []
    for row, (count_a, count_b) in enumerate(zip(split(src[0].fingers, 16), split(src[1].fingers, 16))):
        groups = (pairs(src[0], count_a), pairs(src[1], count_b))
        order = abba(*groups) if row % 2 == 0 else abba(*reversed(groups))
        source_rows.append(Row("p", chain(order), {src[0].nets[1]: "bottom"}, src[0].nets[3]))

    # PMOS cascodes, AB over BA in four rows
    pcas = (d("xpcasa"), d("xpcasb"))
    cascode_rows = []
    for row, (count_a, count_b) in enumerate(zip(split(pcas[0].fingers, 4), split(pcas[1].fingers, 4))):
        halves = (units(pcas[0], count_a), units(pcas[1], count_b))
        order = halves[0] + halves[1] if row % 2 == 0 else halves[1] + halves[0]
        cascode_rows.append(Row("p", chain(order), {pcas[0].nets[1]: "bottom"}, pcas[0].nets[3]))

    rows = tail_rows + sink_rows + ncas_rows + [pair_row] + source_rows + cascode_rows
    check_counts(schematic, rows)
    spots = symmetric(["vss"], [("inp", "inn"), ("folda", "foldb"), ("sinka", "sinkb"), ("outn", "outp")],
                      ["tail", "vbn", "cmc", "vbcn", "vbp", "vbcp", "vdd"])
    where = {}
    for net, x in spots:
        where.setdefault(net, []).append(x)
    low, high = span(spots)

    # compensation capacitors below the rows, bottom contacts facing the vss spine on the axis, each
    # with its zero resistor above it, from the output's spine outwards to a strap down to the top plate
    drawing = Drawing(layout, schematic.name)
    straps = []
    left, right = (d("xcompn"), d("xrzn")), (d("xcompp"), d("xrzp"))
    w, l = left[0].size("w"), left[0].size("l")
    # metal 3 keeps 1.34 um from a MIM capacitor of another net
    route = l + 0.2 + 1.6
    for (cap, resistor), x, contact, direction in ((left, -1.0 - 1.66 - w, "right", -1), (right, 1.0 + 1.66, "left", 1)):
        plates = drawing.mim(x, 0.0, cap.size("w"), cap.size("l"), cap.nets[0], cap.nets[1], contact)
        straps.append(drawing.join(plates["bottom"], 0.0))
        middle = cap.nets[0]
        output = next(net for net in resistor.nets[:2] if net != middle)
        if middle not in resistor.nets[:2]:
            raise ValueError(f"{resistor.name} does not meet the top plate of {cap.name}")
        spine_x = max(where[output], key=abs)
        inner, outer = drawing.poly_resistor(spine_x + direction * 1.0, route, resistor_width(resistor),
                                             resistor.size("l"), direction)
        drawing.canvas.box("met4", spine_x - direction * STRAP_W / 2, route - STRAP_W / 2, inner, route + STRAP_W / 2)
        drawing.canvas.square("via3", spine_x, route, 0.2)
        straps.append((output, spine_x, route))
        top = plates["top"]
        drawing.canvas.box("met4", outer - STRAP_W / 2, top[4] - 1.0, outer + STRAP_W / 2, route)
    drawing.y = route + 3.0
    drawing.stack(rows, span=(low, high))
    for net, x in spots:
        drawing.spine(net, x, straps)
    for net in schematic.ports:
        drawing.pin(net)
    return drawing, schematic


def resistor_width(device):
    """The kit's fixed width of a res_high_po, from its name (sky130_fd_pr__res_high_po_1p41)."""
    return float(device.model.rsplit("_", 1)[1].replace("p", "."))


def check_counts(schematic, rows, flat=None):
    """Every finger of every schematic device is drawn, with its width and length."""
    drawn = {}
    for row in rows:
        for island in row.islands:
            for finger in island:
                if not finger.dummy:
                    drawn.setdefault(finger.device, []).append(finger)
    for device in flat or schematic.devices:
        if device.kind != "mos":
            continue
        fingers = drawn.get(device.name, [])
        if len(fingers) != device.fingers:
            raise ValueError(f"{device.name}: {len(fingers)} fingers drawn, {device.fingers} in the schematic")
        total = sum(finger.w for finger in fingers)
        if abs(total - device.size("w")) > 0.01 * device.size("w") or fingers[0].l != device.size("l"):
            raise ValueError(f"{device.name}: drawn {total:g}/{fingers[0].l:g}, schematic "
                             f"{device.size('w'):g}/{device.size('l'):g}")


DRAWERS = {"reeve_tgate": draw_tgate, "reeve_bias": draw_bias, "reeve_cmfb": draw_cmfb, "reeve_ota": draw_ota}


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the OTA core cells from their schematics")
    parser.add_argument("--design", default="design")
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("cells", nargs="*", default=list(DRAWERS))
    args = parser.parse_args(argv)
    library = {name: os.path.join(args.design, f"{name}.spice") for name in DRAWERS}
    os.makedirs(args.out, exist_ok=True)
    for name in args.cells:
        layout = db.Layout()
        layout.dbu = 0.001
        drawing, schematic = DRAWERS[name](layout, library)
        if name in ("reeve_tgate", "reeve_bias"):
            for net in schematic.ports:
                drawing.pin(net)
        path = os.path.join(args.out, f"{name}.gds")
        layout.write(path)
        x1, y1, x2, y2 = drawing.extent
        print(f"{name}: {x2 - x1:.2f} x {y2 - y1:.2f} um, {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
