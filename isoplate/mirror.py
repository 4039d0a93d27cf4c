import klayout.db as kdb

from isoplate import guard, place, route, tech
from isoplate.layout import Drawn
from isoplate.mos import mos
from isoplate.via import via_stack

PORTS = ["IN", "OUT", "S", "B"]


def gate_bar(unit):
    """The li1 strip along a unit's gate strap, which spans the unit's whole length."""
    left = min(box.left for layer, box in unit.shapes if layer == "diff")
    right = max(box.right for layer, box in unit.shapes if layer == "diff")
    bars = [box for layer, box in unit.shapes if layer == "li1" and box.left == left and box.right == right]
    return max(bars, key=lambda box: box.bottom)


def gate_stub(unit, reach):
    """Carry a unit's gate pad up past its drain rail on met1, so that a route can reach it from above."""
    gate, drain = unit.pins["G"].box, unit.pins["D"].box
    stub = unit.add("met1", gate.left, gate.bottom, gate.right, drain.top + reach)
    unit.pin("G", "met1", stub)


def tie_dummy(unit):
    """Join a dummy's gate and drain to its source, on met1 over its first source strip."""
    gate, drain, source = (unit.pins[name].box for name in ("G", "D", "S"))
    unit.add("met1", gate.left, source.bottom, gate.right, drain.top)
    if drain.left > gate.right:
        unit.add("met1", gate.left, drain.bottom, drain.left, drain.top)


def runs(row):
    """(first, last) columns of each run of active units in a pattern row."""
    found = []
    start = None
    for column, label in enumerate(row + place.DUMMY):
        if label != place.DUMMY and start is None:
            start = column
        elif label == place.DUMMY and start is not None:
            found.append((start, column - 1))
            start = None
    return found


def mirror(kind, w, l, nf, pattern, column_gap=1.0, channel=2.0, bus=1.0, strap=2.0, diode=True, kit="sky130"):
    """A current mirror of unit devices placed by a pattern of place.py, in one guard ring.

    A units are the reference: diode-connected, drains on IN. B units drive OUT. Every unit is mos(kind, w, l,
    nf) in one orientation, and dummies have gate, source and drain on S. With diode=False the gates are
    a net of their own, G, and IN joins the A drains alone. Each row stands on a met1 source bus
    over a tap strip, the buses meet a met1-to-met3 strap on each side, and the gates of each run of active
    units in a row are joined on li1. IN and OUT are routed. Sizes are in um. Returns the cell, its ports, the
    units' (label, Box) in database units and the routing.
    """
    tech.check_kit(kit)
    short = tech.device_name(kind)
    if not isinstance(pattern, place.Pattern) or pattern.labels() != ["A", "B"]:
        raise ValueError("a mirror needs a pattern of units A and B from place.py")
    proto = mos(kind, w, l, nf)
    outline = guard.outline(proto)
    gap = max(tech.on_grid("column gap", column_gap), tech.dbu(tech.rule("difftap.3")))
    bus_height = tech.on_grid("bus", bus)
    lane = tech.on_grid("channel", channel)
    space = tech.dbu(tech.rule("m1.2"))
    strap_width = tech.on_grid("strap", strap)

    # ROW STACK: tap strip and source bus under each row of units, then the routing channel
    source = proto.pins["S"].box
    strip_height = tech.dbu(tech.rule("licon.1")) + 2 * tech.dbu(tech.rule("licon.7"))
    strip_room = tech.dbu(tech.rule("difftap.3")) + strip_height
    bus_bottom = source.top - bus_height
    row_bottom = min(bus_bottom, outline.bottom - strip_room)
    # Pitches and origin on the routing grid, so that every unit meets the tracks alike.
    pitch_x = route.on_tracks(outline.width() + gap)
    pitch_y = route.on_tracks(outline.top - row_bottom + lane)
    origin_x = route.on_tracks(strap_width + 2 * space - outline.left)
    origin_y = route.on_tracks(-row_bottom)

    cell = Drawn()
    units = []
    placed = []
    ends = (origin_x + outline.left - 2 * space - strap_width, origin_x + (pattern.columns - 1) * pitch_x
            + outline.right + 2 * space + strap_width)
    for row, text in enumerate(pattern.rows):
        y = origin_y + row * pitch_y
        for column, label in enumerate(text):
            unit = mos(kind, w, l, nf, name=f"{label if label != place.DUMMY else 'D'}{row}_{column}")
            unit = unit.moved(origin_x + column * pitch_x, y)
            placed.append((label, guard.outline(unit)))
            if label == place.DUMMY:
                tie_dummy(unit)
            else:
                gate_stub(unit, lane // 2)
            units.append((label, row, column, unit))
            cell.shapes.extend(unit.shapes)
        cell.add("met1", ends[0], y + bus_bottom, ends[1], y + source.top)

        # gates of each run joined on li1
        for first, last in runs(text):
            bars = [gate_bar(unit) for label, r, c, unit in units if r == row and first <= c <= last]
            for left, right in zip(bars, bars[1:]):
                cell.add("li1", left.right, left.bottom, right.left, left.top)

    # SOURCE STRAPS
    top = origin_y + (len(pattern.rows) - 1) * pitch_y + source.top
    for x in (ends[0], ends[1] - strap_width):
        stack = via_stack("met1", "met3", tech.um(strap_width), tech.um(top - origin_y - bus_bottom))
        cell.shapes.extend(stack.moved(x, origin_y + bus_bottom).shapes)
    cell.pin("S", "met3", kdb.Box(ends[0], origin_y + bus_bottom, ends[0] + strap_width, top))

    # RING AND TAP STRIPS
    if short.startswith("p"):
        ring, rule_name = guard.nwell_ring(guard.outline(cell), net="B"), "LU.3"
    else:
        ring, rule_name = guard.ptap_ring(guard.outline(cell), net="B"), "LU.2"
    # The bottom row stands on the ring itself.
    for row in range(1, len(pattern.rows)):
        cell.shapes.extend(guard.tap_strip(ring, origin_y + row * pitch_y + outline.bottom - strip_room).shapes)
    cell.merge(ring)
    guard.check_taps(cell, rule_name)

    # ROUTING
    reference = [unit for label, _, _, unit in units if label == "A"]
    outputs = [unit for label, _, _, unit in units if label == "B"]
    gates = []
    for row, text in enumerate(pattern.rows):
        for first, _ in runs(text):
            gates.extend(unit.pins["G"] for label, r, c, unit in units if r == row and c == first)
    drains = [unit.pins["D"] for unit in reference]
    if diode:
        nets = [route.Net("IN", drains + gates)]
    else:
        nets = [route.Net(name, pins) for name, pins in (("IN", drains), ("G", gates)) if len(pins) > 1]
    nets.append(route.Net("OUT", [unit.pins["D"] for unit in outputs]))
    routed = route.route(cell, nets, area=ring.marks["inner"])
    cell.shapes.extend(routed.drawn.shapes)
    cell.pin("IN", "met1", reference[0].pins["D"].box)
    cell.pin("OUT", "met1", outputs[0].pins["D"].box)
    if diode:
        return cell, PORTS, placed, routed
    cell.pin("G", "met1", gates[0].box)
    return cell, PORTS + ["G"], placed, routed
