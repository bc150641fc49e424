#!/usr/bin/env python3
# Draws the Jewelo core (cells/core.sp) into build/layout/core.gds
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (PITCH, Bank, Channel, Group, Ladder, Mos, Sheet, Tower, Unit, at, check_spacing,  # noqa: E402
                     draw_bands, draw_block, dummy_column, gate_via, join_channels, load_kit, microns, pcell,
                     place_group, read_subckt, sd_pad, side_via, size, snap)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build/layout/core.gds")

# block pins to core nets, as in the instances of cells/core.sp
PINS = {
    "input_stage": {"VDDA": "VDDA", "VSS": "VSS", "inp": "vref", "inm": "inm", "outp": "outp", "outn": "outn"},
    "sources": {"VDDA": "VDDA", "VSS": "VSS", "ibias": "ibias", "dn": "dn", "dp": "dp", "out": "out"},
    "cal_switches": {"VDDA": "VDDA", "VSS": "VSS", "cal": "cal", "calb": "calb", "out": "out", "ce": "ce",
                     "re": "re", "inm": "inm", "ccal": "ccal"},
    "cal_cap": {"VSS": "VSS", "ccal": "ccal"},
}
PORTS = ["VDDA", "VSS", "vref", "ibias", "dn", "dp", "cal", "calb", "ce", "re", "outp", "outn"]

# Shared nets run up a spine of Metal4 columns in this order. ibias takes the outer column
# with VSS beside it: a first cut with ibias next to dn coupled 21 fF into it, and every
# dn edge moved the bias by 2 mV, which settles over about one clock period. vref keeps an
# empty column (None) between it and VDDA. The stage outputs have no column: they leave
# through the bottom of the stage.
SPINE = ["ibias", "VSS", "VDDA", None, "vref", "dn", "dp", "cal", "calb", "ce", "re", "out", "inm", "ccal"]

# bias lines, routed between supply tracks
QUIET = ["ibias", "pbias", "ref", "feed"]

load_kit()
layout = db.Layout()
layout.dbu = 0.001


def netlist(name):
    return read_subckt(os.path.join(ROOT, f"cells/{name}.sp"), name)


def fingers(element):
    return int(element.params.get("ng", "1"))


def mos_of(element, parts=1):
    """The PCell of one of a device's parallel parts."""
    w = microns(element.params["w"]) / parts
    return Mos(layout, element.kind, w, microns(element.params["l"]))


def unit(elements, name, parts=1, flip=False, **options):
    """A device of the schematic, drain on the left unless flipped."""
    drain, gate, source, _ = elements[name].nodes
    left, right = (source, drain) if flip else (drain, source)
    return Unit(mos_of(elements[name], parts), left, gate, right, name, **options)


def units_of(rows):
    return [(one.name, one.mos.w, group.well) for row in rows for group in row for one in group.units]


def check_drawn(name, elements, units):
    """Every device is drawn in full (parallel parts add up), in a well or substrate on its own bulk."""
    drawn = {}
    for device, w, well in units:
        bulk = elements[device].nodes[3]
        assert bulk == well, f"{name}: {device} has bulk {bulk} but is drawn in {well}"
        drawn[device] = drawn.get(device, 0) + w
    for element in elements.values():
        if element.kind in ("nmos", "pmos"):
            width, done = microns(element.params["w"]), drawn.get(element.name, 0)
            assert abs(done - width) < 1e-6, f"{name}: {element.name} is drawn {done:g} um wide, not {width:g} um"


# input stage
# The stage is two bands of towers, devices stacked in columns between tap strips. Below: the
# header pair and the load pair. Above: the PMOS pair with its tap devices, and the NMOS
# stacks. The channel between the bands carries the outputs and nothing else, and each output
# runs straight down from the pair's drains, through the header's gate, to its pin at the
# bottom edge. rail stays inside the towers. When the stage changes, the script stops on a
# device that is not drawn in full.

STAGE = {
    "header": ("xha", "xhb"),
    "stacks": (("xna1", "xna2", "xna3"), ("xnb1", "xnb2", "xnb3")),
    "pair": ("xpa", "xpb"),
    "taps": ("xta", "xtb"),
    "load": ("xla", "xlb"),
}

# The second output of a tower leaves this far out from the first, to couple less to it.
REACH = 1.2

# between a tower in a well and one in the substrate
WELL_GAP = 1.0


def header_tower(cell, names):
    """The header pair, a above b between dummies; the gates (the outputs) rise on Metal2."""
    a, b = (cell[name] for name in names)
    mos = mos_of(a)
    rail, vdd, well = a.nodes[0], a.nodes[2], a.nodes[3]
    assert b.nodes[0] == rail and b.nodes[2] == vdd == well, "input_stage: header pair on rail and VDDA"
    tower = Tower(layout, "input_stage_header", mos, well, 4, 1.5 + mos.length)
    x = 1.2
    below = tower.dummy(x, 0)
    low = tower.device(x, 1, rail, b.nodes[1], vdd, 1.0, b.name)
    high = tower.device(x, 2, rail, a.nodes[1], vdd, -1.0, a.name)
    above = tower.dummy(x, 3)

    # drains on rail, which rises from the top; sources and dummies on the right strap
    tower.strap(below.left_x, tower.bottom_tap.center().y, tower.centre(below), well)
    tower.strap(low.left_x, tower.centre(low), tower.centre(high), rail)
    tower.rail = sd_pad(tower, high, "left")
    tower.strap(above.left_x, above.gate_via_y, tower.top_tap.center().y, well)
    tower.strap(low.right_x, tower.bottom_tap.center().y, tower.top_tap.center().y, vdd)
    tower.gates = {}
    for one in (high, low):
        tower.up.append(gate_via(tower, one) + (one.nets["gate"],))
        tower.gates[one.nets["gate"]] = one.gate_x
    return tower.finish()


def stack_tower(cell, stacks):
    """The two NMOS stacks in one column between dummies, interleaved ABBAAB like the row they
    replace. The drains rise on the right from the top two levels, the sources meet VSS at the
    bottom, and the two nodes that skip levels jump on Metal2."""
    first, second = ([cell[name] for name in names] for names in stacks)
    nodes = []
    for stack in (first, second):
        assert all(upper.nodes[2] == lower.nodes[0] for upper, lower in zip(stack, stack[1:])), "input_stage: series stacks"
        nodes.append([stack[0].nodes[0]] + [one.nodes[2] for one in stack])
    (a, b), well = nodes, first[0].nodes[3]
    ga, gb = first[0].nodes[1], second[0].nodes[1]
    assert a[3] == b[3] == well, "input_stage: stacks end on their bulk"
    mos = mos_of(first[0])
    tower = Tower(layout, "input_stage_stacks", mos, well, 8, 1.5 + mos.length + REACH)
    x = 1.2

    # levels from the bottom, the first stack's gates left of centre and the second's right of it
    lowest = tower.dummy(x, 0)
    b3 = tower.device(x, 1, b[3], gb, b[2], 1.0, second[2].name)
    a3 = tower.device(x, 2, a[3], ga, a[2], -1.0, first[2].name)
    a2 = tower.device(x, 3, a[1], ga, a[2], -1.0, first[1].name)
    b2 = tower.device(x, 4, b[1], gb, b[2], 1.0, second[1].name)
    b1 = tower.device(x, 5, b[1], gb, b[0], 1.0, second[0].name)
    a1 = tower.device(x, 6, a[1], ga, a[0], -1.0, first[0].name)
    highest = tower.dummy(x, 7)

    # straps between neighbours, and the two jumps
    below, above = tower.bottom_tap.center().y, tower.top_tap.center().y
    tower.strap(lowest.left_x, below, tower.centre(a3), well)
    tower.strap(lowest.right_x, below, tower.centre(lowest), well)
    tower.strap(b2.left_x, tower.centre(b2), tower.centre(b1), b[1])
    tower.strap(a3.right_x, tower.centre(a3), tower.centre(a2), a[2])
    tower.strap(highest.left_x, highest.gate_via_y, above, well)
    tower.strap(highest.right_x, tower.centre(highest), above, well)
    tower.wire("Metal2", *sd_pad(tower, a1, "left", "bottom"), *sd_pad(tower, a2, "left"), a[1])
    tower.wire("Metal2", *sd_pad(tower, b2, "right", "bottom"), *sd_pad(tower, b3, "right"), b[2])

    # outputs up, gates and VSS down
    tower.up.append(sd_pad(tower, a1, "right") + (a[0],))
    tower.up.append(side_via(tower, b1, "right", REACH) + (b[0],))
    for one in (b3, a3, a2, b2, b1, a1):
        gate_via(tower, one)
    tower.down.append((a1.gate_x, a1.gate_via_y, ga))
    tower.down.append((b1.gate_x, b1.gate_via_y, gb))
    tower.tie(0.45, "down")
    return tower.finish()


def pair_tower(cell, pair, taps):
    """The PMOS pair as a common-centroid quad between dummy columns: A below B in the left
    column, B below A in the right one, half the fingers each, the drains on the inner strips
    and rail on the outer ones. The tap devices sit on top. The drains cross between the
    halves, A in Metal1 and B in Metal2, and fall from the bottom."""
    a, b, ta, tb = (cell[name] for name in (*pair, *taps))
    count = fingers(a)
    half = count // 2
    mos = mos_of(a, count)
    rail, well, mid = a.nodes[2], a.nodes[3], ta.nodes[0]
    assert fingers(b) == count == 2 * half, "input_stage: even finger counts"
    assert all(one.nodes[2] == rail for one in (b, ta, tb)) and tb.nodes[0] == mid, "input_stage: pair and taps on rail"
    assert (ta.nodes[1], tb.nodes[1]) == (a.nodes[1], b.nodes[1]), "input_stage: tap devices on the pair's gates"
    assert all(mos_of(one).pcell is mos.pcell for one in (ta, tb)), "input_stage: tap devices like a finger"
    # The inner columns stand 0.7 um further apart, which spaces the drains of A from those of
    # B and puts them 2 um apart, over the header's gates.
    step = snap(mos.length + 1.0)
    columns = [snap(1.2 + step * index + (0.7 if index > 1 else 0.0)) for index in range(4)]

    # Fingers that share a gate stand 1 um apart, their gates joined by a poly spine with one
    # contact below the first: 0.24 um between poly end caps, clear of Gat.b.
    room = {half: 1.0}  # between the halves, for the drains' crossing
    tower = Tower(layout, "input_stage_pair", mos, well, count + 1, columns[-1] + mos.length + 0.3, room, 1.0)

    # fingers; the lower half's contact sits 0.6 um towards rail, the upper half's at the centre
    left, right = [], []
    for k in range(count + 1):
        shift = (0.0 if k else 0.6) if k in (0, half) else None
        inward, outward = (None, None) if shift is None else (-shift, shift)
        if k < half:
            left.append(tower.device(columns[1], k, rail, a.nodes[1], a.nodes[0], inward, a.name))
            right.append(tower.device(columns[2], k, b.nodes[0], b.nodes[1], rail, outward, b.name))
        elif k < count:
            left.append(tower.device(columns[1], k, rail, b.nodes[1], b.nodes[0], inward, b.name))
            right.append(tower.device(columns[2], k, a.nodes[0], a.nodes[1], rail, outward, a.name))
        else:
            left.append(tower.device(columns[1], k, rail, tb.nodes[1], mid, None, tb.name))
            right.append(tower.device(columns[2], k, mid, ta.nodes[1], rail, None, ta.name))
    for column in (left, right):
        tower.spine(column[:half])
        tower.spine(column[half:])
    for column in (columns[0], columns[3]):
        tower.placed.append(dummy_column(tower, mos, column, left[0].bottom, left[-1].top, well,
                                         tower.bottom_tap.center().y, tower.top_tap.center().y))

    # rail on the outer strips, joined over the tap devices
    bridge = snap(left[-1].top + 0.35)
    inner_left, inner_right = left[0].right_x, right[0].left_x
    tower.strap(left[0].left_x, tower.centre(left[0]), bridge, rail)
    tower.strap(right[0].right_x, tower.centre(right[0]), bridge, rail)
    tower.wire("Metal1", left[0].left_x, bridge, right[0].right_x, bridge, rail)
    tower.rail = sd_pad(tower, left[0], "left", "bottom")

    # drains: A from the lower left to the upper right in Metal1, B the other way in Metal2,
    # up the middle so that the two cross at one point
    low, high = left[half - 1], left[half]
    cross = snap(low.top + 0.8)
    tower.strap(inner_left, tower.centre(left[0]), cross, a.nodes[0])
    tower.wire("Metal1", inner_left, cross, inner_right, cross, a.nodes[0])
    tower.strap(inner_right, cross, tower.centre(right[count - 1]), a.nodes[0])
    tower.strap(inner_right, tower.centre(right[0]), tower.centre(right[half - 1]), b.nodes[0])
    tower.strap(inner_left, tower.centre(high), tower.centre(left[count - 1]), b.nodes[0])
    x1, y1 = sd_pad(tower, right[half - 1], "left")
    x2, y2 = sd_pad(tower, high, "right", "bottom")
    centre = snap((x1 + x2) / 2)
    tower.wire("Metal2", x1, y1, centre, y1, b.nodes[0])
    tower.wire("Metal2", centre, y1, centre, y2, b.nodes[0])
    tower.wire("Metal2", centre, y2, x2, y2, b.nodes[0])
    tower.down.append(sd_pad(tower, left[0], "right", "bottom") + (a.nodes[0],))
    tower.down.append(sd_pad(tower, right[0], "left", "bottom") + (b.nodes[0],))
    tower.drains = {a.nodes[0]: inner_left, b.nodes[0]: inner_right}

    # tap devices' drains joined between the columns
    tower.wire("Metal1", inner_left, tower.centre(left[-1]), inner_right, tower.centre(left[-1]), mid)
    tower.via(1, centre, tower.centre(left[-1]), mid)
    tower.up.append((centre, tower.centre(left[-1]), mid))

    # four gate lines up, one per column and half
    for one in (left[0], left[half], right[0], right[half]):
        tower.up.append(gate_via(tower, one) + (one.nets["gate"],))
    tower.via(1, 0.45, tower.top_tap.center().y, well)
    tower.up.append((0.45, tower.top_tap.center().y, well))
    return tower.finish()


def load_tower(cell, names):
    """The load pair, a below b between dummies. Drains and gates share mid on the left strip and
    the sources (the outputs) are on the right one, and all three rise from the top."""
    a, b = (cell[name] for name in names)
    mid, well = a.nodes[0], a.nodes[3]
    assert a.nodes[1] == mid and b.nodes[:2] == [mid, mid], "input_stage: load pair diode-connected on mid"
    mos = mos_of(a)
    near_left = snap(mos.gate.left + 0.35 - mos.gate.center().x)
    tower = Tower(layout, "input_stage_load", mos, well, 4, 1.5 + mos.length + REACH)
    x = 1.2
    lowest = tower.dummy(x, 0)
    low = tower.device(x, 1, mid, mid, a.nodes[2], near_left, a.name)
    high = tower.device(x, 2, mid, mid, b.nodes[2], near_left, b.name)
    highest = tower.dummy(x, 3)

    below, above = tower.bottom_tap.center().y, tower.top_tap.center().y
    for strip in (lowest.left_x, lowest.right_x):
        tower.strap(strip, below, tower.centre(lowest), well)
    tower.strap(low.left_x, low.gate_via_y, tower.centre(high), mid)
    for one in (low, high):
        tower.wire("Metal1", one.left_x, one.gate_via_y, one.gate_x, one.gate_via_y, mid)
    tower.strap(highest.left_x, highest.gate_via_y, above, well)
    tower.strap(highest.right_x, tower.centre(highest), above, well)

    tower.mid = sd_pad(tower, high, "left")
    tower.over.append(tower.mid + (mid,))
    tower.up.append(sd_pad(tower, high, "right") + (b.nodes[2],))
    tower.up.append(side_via(tower, low, "right", REACH) + (a.nodes[2],))
    tower.tie(0.45)
    return tower.finish()


def input_stage():
    cell = netlist("input_stage")
    header = header_tower(cell, STAGE["header"])
    # B's stack goes first in the tower, which puts A's drain on the lane nearer the pair
    stacks = stack_tower(cell, STAGE["stacks"][::-1])
    pair = pair_tower(cell, STAGE["pair"], STAGE["taps"])
    load = load_tower(cell, STAGE["load"])
    towers = (header, stacks, pair, load)
    check_drawn("input_stage", cell, [(name, w, tower.well) for tower in towers for name, w in tower.units])

    # The header sits under the pair, its gates under the pair's drains, and the load beside it,
    # mirrored to bring its outputs nearer. Its mid rises just clear of the stacks, which sit
    # beside the pair mirrored and flipped, outputs down and nearest the pair.
    outputs = list(pair.drains)
    header_x = snap(pair.drains[outputs[0]] - header.gates[outputs[0]])
    assert all(snap(header_x + header.gates[net]) == pair.drains[net] for net in outputs), "input_stage: gates under drains"
    stacks_x = snap(pair.width + WELL_GAP)
    mid_lane = snap(stacks_x + stacks.width + 0.3)
    load_x = snap(max(header_x + header.width + WELL_GAP, mid_lane - (load.width - load.mid[0])))
    bands = [[(header, header_x, False, False), (load, load_x, True, False)],
             [(pair, 0.0, False, False), (stacks, stacks_x, True, True)]]
    sheet = Sheet(layout, "input_stage")
    sheet.pins = PINS["input_stage"]
    draw_bands(sheet, bands, PINS["input_stage"], pair.drains, spaced=outputs)

    # The header's drains rise into the pair's rail, and each lower tower's upper tap meets the
    # lower tap of the tower above it (the load's at the middle of the stacks), so no channel
    # runs below the lower band.
    rail = cell[STAGE["pair"][0]].nodes[2]
    x1, y1 = at(header, *header.rail)
    x2, y2 = at(pair, *pair.rail)
    sheet.wire("Metal2", x1, y1, x1, y2, rail)
    sheet.wire("Metal2", x1, y2, x2, y2, rail)
    for lower, upper, x in ((header, pair, header_x + 0.45), (load, stacks, stacks_x + 0.5 * stacks.width)):
        _, y1 = at(lower, 0.0, lower.top_tap.center().y)
        _, y2 = at(upper, 0.0, (upper.top_tap if upper.origin[3] else upper.bottom_tap).center().y)
        sheet.via(1, x, y1, lower.well)
        sheet.via(1, x, y2, lower.well)
        sheet.wire("Metal2", x, y1, x, y2, lower.well)
    return sheet


# sources
# Row one is a bank of NMOS ladders closed by a dummy at each end: the reference (A) and the
# feed (B) each in two halves placed ABBA, and the sink's halves outside them. The lower half
# of every ladder is drawn upside down, so the two halves meet at the bottom of the bank in
# nested Metal1 links. Row two holds the cascodes, the PMOS bank (diode between its four
# copies, dummies at the ends), the pull-up steering pair beside the copies, and the pull-down
# steering with both inverters. The bias nets stay left of every dn, dp, dnb and dpb stub.

LINK_FLOOR = 2.55  # room for three link levels between the lower tap and the lowest finger


def ladder_of(cell, prefix):
    names = [name for name in cell if name.startswith(prefix + "_") and name[len(prefix) + 1:].isdigit()]
    names.sort(key=lambda name: int(name.rsplit("_", 1)[1]))
    nodes = [cell[names[0]].nodes[0]] + [cell[name].nodes[2] for name in names]
    assert all(cell[name].nodes[0] == node for name, node in zip(names, nodes)), f"sources: {prefix} in series"
    return names, nodes


def halves(cell, prefix):
    """The ladder's upper half from its drain, and its lower half from VSS up, both hanging from the top."""
    names, nodes = ladder_of(cell, prefix)
    first = cell[names[0]]
    count = fingers(first)
    mos, gate, middle = mos_of(first, count), first.nodes[1], len(names) // 2
    upper = Ladder(mos, nodes[:middle + 1], gate, names[:middle], count)
    lower = Ladder(mos, nodes[middle:][::-1], gate, names[middle:][::-1], count)
    return upper, lower


def ladder_bank(cell):
    sink, reference, feed = (halves(cell, prefix) for prefix in ("xsink", "xref", "xfeed"))
    end = Ladder(reference[0].mos)
    ladders = [end, sink[1], reference[0], feed[0], feed[1], reference[1], sink[0], end]
    bank = Bank(layout, "sources_ladders", ladders, "VSS", "top", roof=True, floor=LINK_FLOOR)
    up = list(bank.gates)
    for index, ladder in enumerate(ladders):
        if ladder.nodes and ladder.nodes[0] == "VSS":
            bank.tie(index, "VSS", "top")
        elif ladder.nodes:
            up.append(bank.pad(index, ladder.nodes[0]) + (ladder.nodes[0],))
    bank.link([(index, len(ladders) - 1 - index, ladders[index].nodes[-1]) for index in (1, 2, 3)])
    roof = bank.roof.center().y
    bank.via(1, 0.45, roof, "VSS")
    up.append((0.45, roof, "VSS"))
    return bank, up


def mirror_bank(cell):
    """The diode between its copies, each one ladder of a single rung. Facing copy drains are
    joined in Metal1 and run up to y_bus; the diode's drain meets its gate below the bank."""
    diode = cell["xpdiode"]
    count = fingers(diode)
    pbias, vdda = diode.nodes[1], diode.nodes[2]

    def device(name, mirrored=False):
        element = cell[name]
        assert element.nodes[1:3] == [pbias, vdda] and fingers(element) == count, f"sources: {name} in the mirror"
        return Ladder(mos_of(element, count), [element.nodes[0], vdda], pbias, [name], count, mirrored)

    end = Ladder(mos_of(diode, count))
    copies = ("xsource1", "xsource2", "xsource3", "xsource4")
    ladders = [end, device(copies[0], True), device(copies[1]), device("xpdiode"), device(copies[2], True),
               device(copies[3]), end]
    bank = Bank(layout, "sources_mirror", ladders, vdda, "bottom")
    for index in range(1, 6):
        bank.tie(index, vdda)
    source = cell[copies[0]].nodes[0]
    bank.y_bus = snap(bank.high + 0.45)
    bank.joints = []
    for left in (1, 4):
        x1, low, high = bank.strip(left, source)
        x2 = bank.strip(left + 1, source)[0]
        bank.rect("Metal1", x1 - 0.15, low, x2 + 0.15, high, source)
        middle = snap((x1 + x2) / 2)
        bank.wire("Metal1", middle, high - 0.15, middle, bank.y_bus, source)
        bank.via(1, middle, bank.y_bus, source)
        bank.joints.append(middle)

    # diode drain to its gate, and the gates joined in Metal2
    gx, gy = bank.columns[3]["gate"]
    x, low, _ = bank.strip(3, pbias)
    bank.wire("Metal1", x, gy, x, low + 0.15, pbias)
    bank.wire("Metal1", x, gy, gx, gy, pbias)
    xs = [column["gate"][0] for column in bank.columns[1:6]]
    bank.wire("Metal2", min(xs), gy, max(xs), gy, pbias)
    tie = bank.bottom_tap.center().y
    bank.via(1, 0.45, tie, vdda)
    bank.down = [(gx, gy, pbias), (0.45, tie, vdda)]
    return bank


def steering_row(cell):
    """Row two in a cell of its own, its taps at y = 0. Returns the cell, the terminals that go
    down and up, and the devices drawn."""
    row = Sheet(layout, "sources_row")
    mirror = mirror_bank(cell)
    cascodes = Group([unit(cell, "xref_cas", flip=True, down=("left", "right")),
                      unit(cell, "xfeed_cas", down=("left", "right"))], "VSS")
    # The pair's well is node source, tied to its sources through the tap. xsource_out's gate
    # contact moves 0.1 um off its tied strip to keep Metal1 apart.
    pair = Group([unit(cell, "xsource_out", flip=True, tied=("left",), contact=0.1),
                  unit(cell, "xsource_idle", flip=True, tied=("left",))], "source")
    pulldown = Group([unit(cell, "xsink_out", down=("left",)), unit(cell, "xsink_idle", down=("left",)),
                      unit(cell, "xdn_invn"), unit(cell, "xdp_invn")], "VSS")
    inverters = Group([unit(cell, "xdn_invp"), unit(cell, "xdp_invp")], "VDDA")

    down, up, units = [], [], []
    x = 0.0
    for group in (cascodes, mirror, pair, pulldown, inverters):
        if group is mirror:
            row.place(mirror, x, 0.0)
            down += [(snap(x + dx), y, net) for dx, y, net in mirror.down]
            units += [(name, w, mirror.well) for name, w in mirror.units]
            mirror_x = x
            row.mirror_end = x = snap(x + mirror.width)
        else:
            below, above, placed, x = place_group(row, group, x, 0.0, emit=group is not pair)
            down += below
            up += above
            units += [(one.name, one.mos.w, group.well) for one in group.units]
            if group is pair:
                switch = placed[0]
        x = snap(x + 3.0)

    # source: the copies' joints along the top of the mirror to xsource_out
    source = switch.nets["left"]
    px, py = sd_pad(row, switch, "left")
    bus = mirror.y_bus
    row.wire("Metal2", snap(mirror_x + mirror.joints[0]), bus, px, bus, source)
    row.wire("Metal2", px, py, px, bus, source)
    row.width = snap(x - 3.0)
    row.height = snap(max(bus + 0.45, mirror.height))
    row.shelf = snap(max(y for _, y, _ in up) + 0.2)
    return row, down, up, units


def sources():
    cell = netlist("sources")
    sheet = Sheet(layout, "sources")
    sheet.pins = PINS["sources"]
    bank, rising = ladder_bank(cell)
    row, falling, up, units = steering_row(cell)
    units += [(name, w, bank.well) for name, w in bank.units]
    check_drawn("sources", cell, units)

    # Ladders on the left, row two flush right above the channel they share. The channel above
    # row two starts just over the short devices right of the mirror.
    width = max(bank.width, row.width)
    sheet.place(bank, 0.0, 0.0)
    nets = [net for _, _, net in rising + falling]
    shared = Channel(nets, bank.height, QUIET, bank.well)
    row_x, row_y = snap(width - row.width), snap(shared.top + 0.3)
    sheet.place(row, row_x, row_y)
    first = rising + [(snap(row_x + x), snap(row_y + y), net) for x, y, net in falling]
    up = [(snap(row_x + x), snap(row_y + y), net) for x, y, net in up]
    top = Channel([net for _, _, net in up], snap(row_y + row.shelf), QUIET, "VSS")
    assert min(x for x, _, _ in up) > row_x + row.mirror_end, "sources: the upper channel runs over the mirror"
    height = snap(max(top.top + 0.3, row_y + row.height))
    return join_channels(sheet, [(shared, first), (top, up)], width, PINS["sources"], QUIET, height)


# calibration switches

def cal_switches():
    cell = netlist("cal_switches")
    nmos = [unit(cell, name) for name in ("xce_n", "xre_n", "xcal_n", "xfb_n")]
    pmos = [unit(cell, name) for name in ("xce_p", "xre_p", "xcal_p", "xfb_p")]
    return block("cal_switches", cell, [[Group(nmos, "VSS")], [Group(pmos, "VDDA")]])


def block(name, elements, rows, quiet=(), spaced=()):
    check_drawn(name, elements, units_of(rows))
    sheet = Sheet(layout, name)
    sheet.pins = PINS[name]
    return draw_block(sheet, rows, PINS[name], quiet, spaced)


# calibration capacitor
# Four MIM units in a square share one Metal5 bottom plate, which runs on to the right over
# the VSS column of the spine. Their top plates are joined in TopMetal1, and one strap leaves
# the array on the right, in the row nearer the switches, to reach ccal through TopVia1.

ISLAND = 8.0  # the ccal landing, right of the MIM array


def cal_cap(toward):
    cell = netlist("cal_cap")
    sheet = Sheet(layout, "cal_cap")
    sheet.pins = PINS["cal_cap"]
    units = sorted(cell.values(), key=lambda element: element.name)
    side = microns(units[0].params["w"])
    assert len(units) == 4 and all(microns(one.params["l"]) == side for one in units), "cal_cap: four square units"
    mim = pcell(layout, "cmim", w=size(side), l=size(side))
    step = snap(side + 4.0)
    for index in range(4):
        sheet.cell.insert(db.DCellInstArray(mim.cell_index(), db.DTrans(step * (index % 2), step * (index // 2))))
    span = snap(step + side)

    # bottom plate
    sheet.rect("Metal5", -0.6, -0.6, span + 2.1, span + 0.6, "VSS")

    # top plates
    middle = snap(side / 2)
    for level in range(2):
        sheet.rect("TopMetal1", middle, step * level + middle - 2, step + middle, step * level + middle + 2, "ccal")
    sheet.rect("TopMetal1", middle - 2, middle, middle + 2, step + middle, "ccal")

    # ccal strap and its landing
    row = min((0, 1), key=lambda level: abs(step * level + middle - toward))
    x, y = snap(span + ISLAND), snap(step * row + middle)
    sheet.rect("TopMetal1", step + middle, y - 2, x + 1.5, y + 2, "ccal")
    sheet.rect("Metal5", x - 1.2, y - 1.2, x + 1.2, y + 1.2, "ccal")
    for dx in (-0.5, 0.5):
        for dy in (-0.5, 0.5):
            sheet.rect("TopVia1", x + dx - 0.21, y + dy - 0.21, x + dx + 0.21, y + dy + 0.21)
    sheet.via(4, x, y, "ccal")
    sheet.island, sheet.span, sheet.step, sheet.middle = (x, y), span, step, middle
    return sheet


# core: blocks stacked on the left, the spine of shared nets on their right, cal_cap over both
# The input stage sits at the bottom against the spine, next to the pins, to keep its outputs
# short. The MIM array covers the transistors: its bottom plate on VSS lies between them and ccal.

def core():
    top = Sheet(layout, "core")
    stage = input_stage()
    blocks = [stage, cal_switches(), sources()]
    spine_x = snap(max(one.edge for one in blocks) + 1.0)
    y = 0.0
    for one in blocks:
        one.x = snap(spine_x - 1.0 - one.edge) if one is stage else 0.0
        one.y = y
        top.place(one, one.x, y)
        y = snap(y + one.height + 1.0)
    column = {net: snap(spine_x + PITCH * index) for index, net in enumerate(SPINE) if net}
    reach = {net: [] for net in column}
    for one in blocks:
        for own, tracks in one.ends.items():
            net = one.pins[own]
            for track in tracks:
                ty = snap(one.y + track)
                top.wire("Metal3", one.x + one.edge, ty, column[net], ty, net)
                top.via(3, column[net], ty, net)
                reach[net].append(ty)

    # cal_cap, its plate over the VSS column
    cap_y = 2.0
    capacitor = cal_cap(toward=sum(reach["ccal"]) / len(reach["ccal"]) - cap_y)
    island_x, island_y = capacitor.island
    cap_x = snap(column["ccal"] - island_x)
    assert cap_x + capacitor.span + 2.1 > column["VSS"] + 0.5 and column["VSS"] > cap_x, "the plate misses the VSS column"
    top.place(capacitor, cap_x, cap_y)
    reach["ccal"].append(snap(cap_y + island_y))
    for index in range(4):
        vy = snap(cap_y + capacitor.middle / 2 + capacitor.step * index / 2)
        top.via(4, column["VSS"], vy, "VSS")
        reach["VSS"].append(vy)

    # ports on Metal4 at the bottom edge
    floor = -2.0
    for net in column:
        low = floor if net in PORTS else min(reach[net])
        top.wire("Metal4", column[net], low, column[net], max(reach[net]), net)
        if net in PORTS:
            top.label("Metal4", net, column[net], floor)

    # the stage's outputs come down on Metal2 and step up to Metal4 there
    for own, x in stage.drops.items():
        net, x = stage.pins[own], snap(stage.x + x)
        top.wire("Metal2", x, floor, x, stage.y, net)
        top.via(2, x, floor, net)
        top.wire("Metal3", x, floor, x, floor + 0.5, net)
        top.via(3, x, floor + 0.5, net)
        top.wire("Metal4", x, floor, x, floor + 0.5, net)
        top.label("Metal4", net, x, floor)
    return top


cell = core()
problems = check_spacing(cell)
for problem in problems:
    print("spacing:", problem)
os.makedirs(os.path.dirname(OUT), exist_ok=True)
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(OUT, options)
box = cell.cell.dbbox()
area = box.width() * box.height()
print(f"core: {box.width():.2f} x {box.height():.2f} um, {area:.0f} um2 -> {os.path.relpath(OUT, ROOT)}")
sys.exit(1 if problems else 0)
