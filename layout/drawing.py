# Drawing helpers for the core: kit PCells, straight wires, vias, rows and channels
import os
import re
import sys
from collections import defaultdict

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21}

# Every wire is 0.3 um wide and runs 0.15 um past its end points, so a 0.19 um via
# at an end point has 0.055 um of metal on every side.
WIRE = 0.3
VIA = 0.19
PITCH = 0.6
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def load_kit():
    sys.path.insert(0, os.path.join(KIT, "python"))
    sys.path.insert(0, os.path.join(KIT, "python/pycell4klayout-api/source/python"))
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library


# schematic

class Element:
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params

    @property
    def kind(self):
        return {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "cap_cmim": "cmim"}.get(self.model)


def read_subckt(path, name):
    """The elements of one subcircuit, by instance name."""
    lines, inside, found = [], False, {}
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip():
            lines.append(line.strip())
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == name
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and not line.startswith("*") and words[0][0].lower() in "xm":
            params = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            found[words[0]] = Element(words[0], plain[:-1], plain[-1], params)
    return found


def microns(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    match = re.fullmatch(r"([0-9.]+)([unm]?)", text.strip().lower())
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def size(value):
    return f"{snap(value):g}u"


# cells with net bookkeeping

class Sheet:
    """One GDS cell, with the nets of the wires that the script draws in it."""

    def __init__(self, layout, name):
        self.layout, self.cell, self.name = layout, layout.create_cell(name), name
        self.drawn = []  # (layer, net, DBox) in this cell's coordinates
        self.children = []  # (Sheet, DTrans)
        self.pins = None  # a block's {own net: net of the level above}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, layer, x1, y1, x2, y2, net=None):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layer(layer)).insert(box)
        if net is not None:
            self.drawn.append((layer, net, box))
        return box

    def wire(self, layer, x1, y1, x2, y2, net, width=WIRE):
        half = width / 2
        return self.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half, net)

    def via(self, level, x, y, net):
        """A via between Metal<level> and Metal<level+1>, with its landing pads."""
        self.rect(f"Via{level}", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        for metal in (METALS[level - 1], METALS[level]):
            self.wire(metal, x, y, x, y, net)

    def label(self, metal, text, x, y):
        number = LAYERS[metal][0]
        self.cell.shapes(self.layout.layer(number, 25)).insert(db.DText(text, snap(x), snap(y)))

    def place(self, child, x, y, mirrored=False, flipped=False):
        """The child with its origin at (x, y), mirrored left to right or flipped upside down
        over the same box if asked."""
        rotation = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
                    (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[(mirrored, flipped)]
        shift = db.DVector(snap(x + child.width if mirrored else x), snap(y + child.height if flipped else y))
        trans = db.DTrans(rotation, shift)
        self.cell.insert(db.DCellInstArray(child.cell.cell_index(), trans))
        self.children.append((child, trans))

    def all_drawn(self, trans=db.DTrans(), rename=lambda net: net):
        for layer, net, box in self.drawn:
            yield layer, rename(net), box.transformed(trans)
        for child, placement in self.children:
            inner = rename
            if child.pins is not None:
                def inner(net, child=child):
                    return rename(child.pins[net]) if net in child.pins else f"{child.name}/{net}"
            yield from child.all_drawn(trans * placement, inner)


def check_spacing(sheet):
    """Shapes of different nets on one metal that touch or come closer than the rule."""
    regions = defaultdict(lambda: defaultdict(db.Region))
    for layer, net, box in sheet.all_drawn():
        regions[layer][net].insert(box.to_itype(sheet.layout.dbu))
    problems = []
    for layer, nets in regions.items():
        names = sorted(nets)
        for index, net in enumerate(names):
            others = db.Region()
            for other in names[index + 1:]:
                others += nets[other]
            if others.is_empty():
                continue
            grown = nets[net].merged().sized(int(round(SPACE[layer] / sheet.layout.dbu)) - 1)
            close = grown & others
            if not close.is_empty():
                box = close.bbox().to_dtype(sheet.layout.dbu)
                culprits = [other for other in names[index + 1:] if not (grown & nets[other]).is_empty()]
                problems.append(f"{layer}: {net} against {', '.join(culprits)} near {box}")
    return problems


# devices

PCELLS = {}


def pcell(layout, kind, **params):
    """One variant of a kit PCell, created once and reused."""
    key = (kind, *sorted(params.items()))
    if key not in PCELLS:
        PCELLS[key] = layout.create_cell(kind, "SG13_dev", params)
    return PCELLS[key]


class Mos:
    """A kit nmos or pmos PCell with its Activ and gate boxes."""

    def __init__(self, layout, kind, w, l):
        self.pcell = pcell(layout, kind, w=size(w), l=size(l), ng="1")
        self.kind, self.w, self.l = kind, w, l
        activ = db.Region(self.pcell.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).bbox().to_dtype(layout.dbu)
        gate = db.Region(self.pcell.begin_shapes_rec(layout.layer(*LAYERS["GatPoly"]))).bbox().to_dtype(layout.dbu)
        self.activ, self.gate = activ, gate
        self.length = activ.width()


class Placed:
    """A placed device: its nets and where its strips, gate contact and pads lie."""

    def __init__(self, mos, x, y, left, gate, right, contact=0.0):
        self.mos, self.x = mos, x
        self.nets = {"left": left, "gate": gate, "right": right}
        self.left_x = x + 0.15
        self.right_x = x + mos.length - 0.15
        self.gate_x = snap(x + mos.gate.center().x - mos.activ.left + contact)
        self.bottom = y
        self.top = y + mos.activ.height()
        self.gate_via_y = snap(self.bottom - 0.38)
        self.pad_via_y = snap(self.top + 0.1)


def place_mos(sheet, mos, x, y, left, gate, right, contact=0.0):
    """The device with its Activ's lower left corner at (x, y), and a gate contact below it,
    contact um right of the gate's centre (none if contact is None).

    The kit's PCell has no gate contact, so we run the poly down and contact it 0.3 um
    below Activ (Cnt.e asks for 0.14 um)."""
    x, y = snap(x), snap(y)
    sheet.cell.insert(db.DCellInstArray(mos.pcell.cell_index(), db.DTrans(x - mos.activ.left, y - mos.activ.bottom)))
    placed = Placed(mos, x, y, left, gate, right, contact or 0.0)
    if contact is None:
        return placed
    cx, cy = placed.gate_x, placed.gate_via_y
    poly_bottom = y + mos.gate.bottom - mos.activ.bottom
    sheet.rect("GatPoly", cx - 0.15, cy - 0.15, cx + 0.15, cy + 0.15)
    sheet.rect("GatPoly", cx - min(0.15, mos.l / 2), cy, cx + min(0.15, mos.l / 2), poly_bottom + 0.01)
    sheet.rect("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    sheet.rect("Metal1", cx - 0.17, cy - 0.15, cx + 0.17, cy + 0.15, gate)
    return placed


def dummy_column(sheet, mos, x, bottom, top, net, tie_y1, tie_y2):
    """A dummy column drawn as one device from bottom to top, with the Activ edge and gate of
    the columns beside it, so that ngspice evaluates one transistor instead of a stack. Its
    strips run to the ties at tie_y1 and tie_y2 and its gate is tied to its left strip."""
    one = place_mos(sheet, Mos(sheet.layout, mos.kind, snap(top - bottom), mos.l), x, bottom, net, net, net)
    for sx in (one.left_x, one.right_x):
        sheet.wire("Metal1", sx, tie_y1, sx, tie_y2, net)
    sheet.wire("Metal1", one.left_x, one.gate_via_y, one.gate_x, one.gate_via_y, net)
    return one


def sd_pad(sheet, placed, side, end="top"):
    """Metal1 pad and Via1 on one end of a contact strip; returns the via centre."""
    x = placed.left_x if side == "left" else placed.right_x
    net = placed.nets[side]
    if end == "top":
        y = placed.pad_via_y
        sheet.rect("Metal1", x - 0.15, placed.top - 0.2, x + 0.15, placed.top + 0.3, net)
    else:
        y = snap(placed.bottom - 0.1)
        sheet.rect("Metal1", x - 0.15, placed.bottom - 0.3, x + 0.15, placed.bottom + 0.2, net)
    sheet.via(1, x, y, net)
    return x, y


def side_via(sheet, placed, side, reach=0.6):
    """The strip's net run out past the end of Activ in Metal1, to a Via1 reach um from the
    strip, so that Metal2 can pass the devices above and below; returns the via centre."""
    x = placed.left_x if side == "left" else placed.right_x
    out = snap(x - reach if side == "left" else x + reach)
    y = snap((placed.bottom + placed.top) / 2)
    net = placed.nets[side]
    sheet.wire("Metal1", x, y, out, y, net)
    sheet.via(1, out, y, net)
    return out, y


def gate_via(sheet, placed):
    sheet.via(1, placed.gate_x, placed.gate_via_y, placed.nets["gate"])
    return placed.gate_x, placed.gate_via_y


# ntap1 is drawn 1 um high, which keeps its nBuLay wide enough for NBL.a
TAP = {"nmos": ("ptap1", 0.78), "pmos": ("ntap1", 1.0)}


def tap(sheet, kind, x1, x2, y, net):
    """A kit ptap1 (kind nmos) or ntap1 strip from x1 to x2 on Activ from y; returns its Metal1 box."""
    name, height = TAP[kind]
    strip = pcell(sheet.layout, name, w=size(x2 - x1), l=size(height))
    sheet.cell.insert(db.DCellInstArray(strip.cell_index(), db.DTrans(snap(x1), snap(y))))
    return sheet.rect("Metal1", x1 + 0.16, y + 0.09, x2 - 0.16, y + height - 0.09, net)


# channels

class Channel:
    """Horizontal Metal3 tracks, one a net, fed by vertical Metal2 stubs."""

    def __init__(self, nets, bottom, quiet=(), shield=None, spaced=()):
        nets = [net for index, net in enumerate(nets) if net is None or net not in nets[:index]]
        extra = object()  # a supply track put in as a shield, not the net's own track
        # Each bias line runs between two supply tracks, so no other track lies beside it.
        calm = [net for net in nets if net in quiet]
        if calm:
            rest = [net for net in nets if net not in quiet and net != shield]
            nets = [extra] + [net for one in calm for net in (one, extra)][:-1] + [shield] + rest
        # Spaced nets keep an empty track on each side, which cuts their load far more than
        # a shield beside them would, and a supply track lies between any two of them.
        apart = [net for net in nets if net in spaced]
        if apart:
            rest = [net for net in nets if net not in spaced]
            order = [None, apart[0], None]
            for one in apart[1:]:
                order += [extra, None, one, None]
            nets = order + rest
        self.shields = [(shield, snap(bottom + 0.45 + PITCH * index)) for index, net in enumerate(nets)
                        if net is extra]
        self.nets = [shield if net is extra else net for net in nets]
        self.bottom = bottom
        self.top = snap(bottom + PITCH * len(self.nets) + 0.3)

    def track(self, net):
        index = len(self.nets) - 1 - self.nets[::-1].index(net)
        return snap(self.bottom + 0.45 + PITCH * index)


def route_channel(sheet, channel, terminals, reach):
    """Join terminals [(x, y, net)] to their tracks; reach {net: x} runs a track on to the right."""
    spans = defaultdict(list)
    for x, y, net in terminals:
        track = channel.track(net)
        sheet.wire("Metal2", x, y, x, track, net)
        sheet.via(2, x, track, net)
        spans[net].append(x)
    for net, right in reach.items():
        if net in channel.nets:
            spans[net].append(right)
    for net, xs in spans.items():
        sheet.wire("Metal3", min(xs), channel.track(net), max(xs), channel.track(net), net)
    tracks = [(net, channel.track(net)) for net in spans]
    start = min(x for x, _, _ in terminals)
    for net, y in channel.shields:
        sheet.wire("Metal3", start, y, reach[net], y, net)
        tracks.append((net, y))
    return tracks


# rows of devices

class Unit:
    """One device of a row: its PCell and the nets of its left strip, gate and right strip.

    A strip's pad goes up unless its side is in down (pad below the device) or tied (strapped
    to the group's tap). contact moves the gate contact sideways."""

    def __init__(self, mos, left, gate, right, name="dummy", down=(), tied=(), contact=0.0):
        self.mos, self.left, self.gate, self.right, self.name = mos, left, gate, right, name
        self.down, self.tied, self.contact = down, tied, contact


class Group:
    """Devices that share a well (or the substrate) and one tap strip under them."""

    def __init__(self, units, well):
        self.units, self.well = units, well
        self.kind = units[0].mos.kind


# Activ starts 1.9 um above its tap strip: room for the gate contact, and pSD clear of an ntap
ABOVE_TAP = 1.9


def group_width(group):
    return snap(1.2 + sum(unit.mos.length + 0.6 for unit in group.units) - 0.3)


def row_width(groups):
    return snap(sum(group_width(group) for group in groups) + 3.0 * (len(groups) - 1))


def place_group(sheet, group, start, tap_y, emit=True):
    """The group from start, above its tap strip at tap_y, with a terminal on the tap unless emit
    is false. Returns the terminals that go down and up, the placed devices and the right end."""
    x, positions = start + 1.2, []
    for unit in group.units:
        positions.append(x)
        x += unit.mos.length + 0.6
    end = snap(x - 0.6 + 0.3)
    bottom = snap(tap_y + ABOVE_TAP)
    strip = tap(sheet, group.kind, start, end, tap_y, group.well)
    down, up, placed = [], [], []
    if emit:
        sheet.via(1, start + 0.45, strip.center().y, group.well)
        down.append((start + 0.45, strip.center().y, group.well))
    for unit, px in zip(group.units, positions):
        one = place_mos(sheet, unit.mos, px, bottom, unit.left, unit.gate, unit.right, unit.contact)
        placed.append(one)
        down.append(gate_via(sheet, one) + (one.nets["gate"],))
        for side in ("left", "right"):
            if side in unit.tied:
                strip_x = one.left_x if side == "left" else one.right_x
                sheet.wire("Metal1", strip_x, strip.center().y, strip_x, one.bottom + 0.15, one.nets[side])
            elif side in unit.down:
                down.append(sd_pad(sheet, one, side, "bottom") + (one.nets[side],))
            else:
                up.append(sd_pad(sheet, one, side) + (one.nets[side],))
    if group.kind == "pmos":
        # One well and one pSD over the group. The PCells' own pSD pieces leave notches
        # narrower than pSD.b allows between neighbours.
        highest = max(one.top for one in placed)
        sheet.rect("NWell", start - 0.24, tap_y - 0.24, end + 0.24, highest + 0.45)
        last = placed[-1].x + placed[-1].mos.length
        sheet.rect("pSD", positions[0] - 0.18, bottom - 0.3, last + 0.18, highest + 0.3)
    return down, up, placed, end


def draw_row(sheet, groups, x0, y, quiet=(), spaced=()):
    """One row of groups from x0, above a gate channel that starts at y. Returns the gate channel
    with its terminals, the terminals that go up, the row's top and its right end."""
    down_nets = [unit.gate for group in groups for unit in group.units] + [group.well for group in groups]
    gate_channel = Channel(down_nets, y, quiet, groups[0].well, spaced)
    tap_y = snap(gate_channel.top + 0.3)
    down, up, top, x = [], [], snap(tap_y + ABOVE_TAP), x0
    for group in groups:
        below, above, placed, end = place_group(sheet, group, x, tap_y)
        down += below
        up += above
        top = max([top] + [one.top for one in placed])
        x = end + 3.0
    return (gate_channel, down), up, snap(top + 0.3), x - 3.0


def draw_block(sheet, rows, pins, quiet=(), spaced=()):
    """Rows of Groups from the bottom up, then their channels and a spine. Rows end flush on the
    right, the spine's side, which keeps tracks short.

    Nets in pins leave the block: their tracks run on to the block's right edge, listed in sheet.ends.
    Nets in quiet run between supply tracks and beside empty columns, nets in spaced between
    empty tracks."""
    channels, y, right = [], 0.0, 0.0
    widths = [row_width(row) for row in rows]
    for row, width in zip(rows, widths):
        x0 = snap(max(widths) - width)
        below, up, top, row_right = draw_row(sheet, row, x0, y, quiet, spaced)
        channels.append(below)
        channel = Channel([net for _, _, net in up], top, quiet, row[0].well, spaced)
        channels.append((channel, up))
        y = snap(channel.top + 0.3)
        right = max(right, row_right)

    return join_channels(sheet, channels, right, pins, quiet, y)


def join_channels(sheet, channels, right, pins, quiet=(), height=0.0, drops=None):
    """Routes the channels [(Channel, terminals)] of a block whose rows end at right, and joins
    what they share. Nets in pins run on to the block's right edge (sheet.ends), nets in drops
    {net: x} leave through the bottom of the block on Metal2 at x (sheet.drops)."""
    drops = drops or {}

    # local spine for nets that meet in more than one channel
    seen = defaultdict(set)
    for index, (channel, _) in enumerate(channels):
        for net in channel.nets:
            if net is not None:
                seen[net].add(index)
    local = [net for net in seen if len(seen[net]) > 1 and net not in pins and net not in drops]
    local.sort(key=lambda net: net not in quiet)
    column, x = {}, snap(right + 1.0)
    for net in local:
        column[net] = x
        x = snap(x + PITCH * (2 if net in quiet else 1))  # an empty column beside each bias line
    edge = snap(x + 0.6)
    reach = {**column, **{net: edge for net in pins if net not in drops}, **drops}
    spine, sheet.ends = defaultdict(list), defaultdict(list)
    for channel, terminals in channels:
        for net, track in route_channel(sheet, channel, terminals, reach):
            if net in column:
                sheet.via(3, column[net], track, net)
                spine[net].append(track)
            elif net in drops:
                sheet.via(2, drops[net], track, net)
                sheet.wire("Metal2", drops[net], 0.0, drops[net], track, net)
            elif net in pins:
                sheet.ends[net].append(track)
    for net, tracks in spine.items():
        sheet.wire("Metal4", column[net], min(tracks), column[net], max(tracks), net)
    sheet.edge, sheet.height, sheet.drops = edge, height, drops
    return sheet


# banks of ladders

class Ladder:
    """A column of a bank: rungs in series from nodes[0] at the top to nodes[-1] at the bottom, each
    rung `fingers` parallel fingers of mos on gate, named by names (one name a rung). Rungs snake
    down, the first with nodes[0] on its left strip, or on its right one if mirrored. Without nodes
    it is a dummy on the bank's well."""

    def __init__(self, mos, nodes=None, gate=None, names=(), fingers=1, mirrored=False):
        self.mos, self.nodes, self.gate, self.names = mos, nodes, gate, list(names)
        self.fingers, self.mirrored = fingers, mirrored
        self.slots = fingers * (len(nodes) - 1) if nodes else 0


# Fingers of a ladder stand this far apart. Their gates and the gaps between them are one poly
# sheet, so no finger needs a contact of its own.
FINGER_GAP = 0.4


class Bank(Sheet):
    """Ladders side by side above a tap strip, and below a second one if roofed, in a cell of its own.

    The origin is the lower left corner of the lower tap. Every finger sits on one pitch, the lowest
    floor above the origin, and each ladder's gate is contacted once, above its top finger or below
    its lowest. The caller joins the strips (pad, tie, link) and lists the terminals."""

    def __init__(self, layout, name, ladders, well, gate_end="top", roof=False, floor=ABOVE_TAP, gap=1.0):
        super().__init__(layout, name)
        self.well = well
        self.kind = ladders[0].mos.kind
        self.width = snap(1.2 + sum(ladder.mos.length for ladder in ladders) + gap * (len(ladders) - 1) + 0.3)
        finger = max(ladder.mos.w for ladder in ladders if ladder.nodes)
        pitch = snap(finger + FINGER_GAP)
        slots = max(ladder.slots for ladder in ladders)
        self.low = snap(floor)
        self.high = snap(self.low + pitch * (slots - 1) + finger)
        self.bottom_tap = tap(self, self.kind, 0.0, self.width, 0.0, well)
        self.roof = None
        if roof:
            self.roof = tap(self, self.kind, 0.0, self.width, snap(self.high + 0.8), well)
            self.height = snap(self.roof.top + 0.09)
        else:
            self.height = snap(self.high + 0.3)

        self.columns, self.gates, self.units = [], [], []
        x = 1.2
        for ladder in ladders:
            if ladder.nodes:
                self.columns.append(self.ladder(ladder, x, pitch, slots, gate_end))
            else:
                above = self.roof.center().y if roof else self.high
                dummy_column(self, ladder.mos, x, self.low, self.high, well, self.bottom_tap.center().y, above)
                self.columns.append({"strips": {}, "gate": None})
            x = snap(x + ladder.mos.length + gap)

        if self.kind == "pmos":
            self.rect("NWell", -0.24, -0.24, self.width + 0.24, self.height + 0.24)
            self.rect("pSD", 1.02, self.low - 0.3, x - gap + 0.18, self.high + 0.3)

    def ladder(self, ladder, x, pitch, slots, gate_end):
        mos, placed, strips = ladder.mos, [], {}
        for k in range(len(ladder.nodes) - 1):
            upper, lower = ladder.nodes[k], ladder.nodes[k + 1]
            left, right = (upper, lower) if (k % 2 == 0) != ladder.mirrored else (lower, upper)
            for finger in range(ladder.fingers):
                y = snap(self.low + pitch * (slots - 1 - k * ladder.fingers - finger))
                one = place_mos(self, mos, x, y, left, ladder.gate, right, None)
                placed.append(one)
                self.units.append((ladder.names[k], mos.w))
                for strip_x, net in ((one.left_x, left), (one.right_x, right)):
                    _, low, high = strips.get(net, (strip_x, one.bottom, one.top))
                    strips[net] = (strip_x, min(low, one.bottom), max(high, one.top))
        for net, (strip_x, low, high) in strips.items():
            self.rect("Metal1", strip_x - 0.15, low, strip_x + 0.15, high, net)

        # one poly sheet over the gates and the gaps between them, contacted at gate_end
        left = x + mos.gate.left - mos.activ.left
        right = x + mos.gate.right - mos.activ.left
        bottom, top = min(one.bottom for one in placed), max(one.top for one in placed)
        self.rect("GatPoly", left, bottom, right, top)
        cx = snap(x + mos.gate.center().x - mos.activ.left)
        edge = self.high if gate_end == "top" else self.low
        cy = snap(edge + 0.38 if gate_end == "top" else edge - 0.38)
        self.rect("GatPoly", cx - 0.15, min(cy, edge) - 0.15, cx + 0.15, max(cy, edge) + 0.15)
        self.rect("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        self.rect("Metal1", cx - 0.17, cy - 0.15, cx + 0.17, cy + 0.15, ladder.gate)
        self.via(1, cx, cy, ladder.gate)
        self.gates.append((cx, cy, ladder.gate))
        return {"strips": strips, "gate": (cx, cy)}

    def strip(self, index, net):
        return self.columns[index]["strips"][net]

    def pad(self, index, net):
        """Metal1 pad and Via1 on the top end of a strip; returns the via centre."""
        x, _, high = self.strip(index, net)
        self.rect("Metal1", x - 0.15, high - 0.2, x + 0.15, high + 0.3, net)
        y = snap(high + 0.1)
        self.via(1, x, y, net)
        return x, y

    def tie(self, index, net, end="bottom"):
        """The strip run on to the tap at that end."""
        x, low, high = self.strip(index, net)
        if end == "bottom":
            self.wire("Metal1", x, self.bottom_tap.center().y, x, low + 0.15, net)
        else:
            self.wire("Metal1", x, high - 0.15, x, self.roof.center().y, net)

    def link(self, pairs):
        """Joins [(index, index, net)] in Metal1 below the lowest fingers, one level a pair, the
        narrowest highest so that every pair's legs stay outside the pairs above it."""
        ends = [tuple(self.strip(index, net)[0] for index in (first, second)) + (net,)
                for first, second, net in pairs]
        ends.sort(key=lambda end: abs(end[1] - end[0]))
        for level, (x1, x2, net) in enumerate(ends):
            y = snap(self.low - 0.45 - 0.5 * level)
            for x in (x1, x2):
                self.wire("Metal1", x, y, x, self.low + 0.15, net)
            self.wire("Metal1", x1, y, x2, y, net)


# towers

class Tower(Sheet):
    """Devices stacked in columns between a tap strip below and one above, in a cell of its own.

    The origin is the lower left corner of the lower tap. Every device is mos; level k starts
    at levels[k], with room[k] more space below it. Terminals [(x, y, net)] leave on Metal2
    through the taps: down, up, or over, which passes the band above to the channel over it.
    units lists the devices drawn, [(name, w)]."""

    def __init__(self, layout, name, mos, well, count, width, room=None, pitch=None):
        super().__init__(layout, name)
        self.mos, self.kind, self.well, self.width = mos, mos.kind, well, snap(width)
        pitch = pitch or snap(mos.activ.height() + 1.1)
        self.levels, y = [], ABOVE_TAP
        for k in range(count):
            y += (room or {}).get(k, 0.0)
            self.levels.append(snap(y))
            y += pitch
        top_tap_y = snap(self.levels[-1] + mos.activ.height() + 0.8)
        self.height = snap(top_tap_y + TAP[self.kind][1])
        self.bottom_tap = tap(self, self.kind, 0.0, self.width, 0.0, well)
        self.top_tap = tap(self, self.kind, 0.0, self.width, top_tap_y, well)
        self.down, self.up, self.over, self.units, self.placed = [], [], [], [], []

    def device(self, x, k, left, gate, right, contact=0.0, name="dummy"):
        one = place_mos(self, self.mos, x, self.levels[k], left, gate, right, contact)
        self.placed.append(one)
        if name != "dummy":
            self.units.append((name, self.mos.w))
        return one

    def dummy(self, x, k, contact=0.0):
        """A device on the well net, its gate tied to its left strip if it has a contact."""
        one = self.device(x, k, self.well, self.well, self.well, contact)
        if contact is not None:
            self.wire("Metal1", one.left_x, one.gate_via_y, one.gate_x, one.gate_via_y, self.well)
        return one

    def spine(self, devices):
        """One poly line through the gates of devices stacked without contacts of their own, at
        the gate contact of the first. Narrow, to keep it away from the drain straps."""
        x = devices[0].gate_x
        self.rect("GatPoly", x - 0.15, devices[0].bottom, x + 0.15, devices[-1].top)

    def strap(self, x, y1, y2, net):
        self.wire("Metal1", x, y1, x, y2, net)

    def centre(self, one):
        return snap((one.bottom + one.top) / 2)

    def tie(self, x, emit=None):
        """Both taps joined by a Metal1 strap at x, with a terminal on the tap at the emit side."""
        below, above = self.bottom_tap.center().y, self.top_tap.center().y
        self.strap(x, below, above, self.well)
        if emit is None:
            return
        y = below if emit == "down" else above
        self.via(1, x, y, self.well)
        (self.down if emit == "down" else self.up).append((x, y, self.well))

    def finish(self):
        if self.kind == "pmos":
            # One well and one pSD over the devices, as in a row
            self.rect("NWell", -0.24, -0.24, self.width + 0.24, self.height + 0.24)
            low = min(one.bottom for one in self.placed)
            high = max(one.top for one in self.placed)
            left = min(one.x for one in self.placed)
            right = max(one.x + one.mos.length for one in self.placed)
            self.rect("pSD", left - 0.18, low - 0.3, right + 0.18, high + 0.3)
        return self


def draw_bands(sheet, bands, pins, drops=None, spaced=()):
    """Bands of towers from the bottom up, each [(tower, x, mirrored, flipped)], with a channel
    below the first, between each two and above the last, left out where nothing uses it. A
    tower's down terminals go to the channel below it and its up terminals to the one above,
    swapped if it is flipped; its over terminals rise past the band above, which must leave
    them a free lane. Spaced nets keep an empty track beside them. Sets tower.origin, and
    returns the block."""

    def order(nets):
        nets = list(dict.fromkeys(nets))
        rest = [net for net in nets if net not in spaced]
        for net in (net for net in nets if net in spaced):
            rest += [None, net] if rest else [net]
        return rest

    def placed(tower, terminals):
        return [at(tower, x, y) + (net,) for x, y, net in terminals]

    channels, waiting, passing, y, right = [], [], [], 0.0, 0.0
    for band in bands + [[]]:
        sides = [(tower, tower.up if flipped else tower.down, tower.down if flipped else tower.up)
                 for tower, _, _, flipped in band]
        nets = [net for _, _, net in waiting] + [net for _, down, _ in sides for _, _, net in down]
        channel = Channel(order(nets), y)
        base = snap(channel.top + 0.3) if nets else y
        for tower, x, mirrored, flipped in band:
            tower.origin = (snap(x), base, mirrored, flipped)
            sheet.place(tower, x, base, mirrored, flipped)
            right = max(right, snap(x + tower.width))
        if nets:
            channels.append((channel, waiting + [terminal for tower, down, _ in sides for terminal in placed(tower, down)]))
        waiting = passing + [terminal for tower, _, up in sides for terminal in placed(tower, up)]
        passing = [terminal for tower, _, _ in sides for terminal in placed(tower, tower.over)]
        y = snap(base + max((tower.height for tower, _, _, _ in band), default=-0.3))
    return join_channels(sheet, channels, right, pins, height=snap(y + 0.3), drops=drops)


def at(tower, x, y):
    """A point of a placed tower in the coordinates of the block."""
    x0, y0, mirrored, flipped = tower.origin
    return snap(x0 + (tower.width - x if mirrored else x)), snap(y0 + (tower.height - y if flipped else y))
