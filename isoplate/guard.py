import math

import klayout.db as kdb

from isoplate import tech
from isoplate.layout import Drawn
from isoplate.via import cut_line

# layers that a ring keeps its clearance from; wells and implants may reach under it
OUTLINE = ["diff", "tap", "poly", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "capm"]


def outline(drawn):
    return drawn.bbox(OUTLINE)


def box_units(box):
    if isinstance(box, kdb.Box):
        return box
    left, bottom, right, top = (tech.on_grid("box edge", value) for value in box)
    return kdb.Box(left, bottom, right, top)


def ring(box, clearance, width, net, tap_implant, kit):
    tech.check_kit(kit)
    inner = box_units(box)
    if inner.empty() or inner.width() <= 0 or inner.height() <= 0:
        raise ValueError("a guard ring needs a box with area")
    gap = tech.on_grid("clearance", clearance)
    # The box is an outline that may end on diffusion, so the ring keeps at least the diffusion spacing.
    tech.at_least("clearance", clearance, "difftap.3")
    least = tech.rule("licon.1") + 2 * tech.rule("licon.7")
    width = least if width is None else width
    if width < 0:
        raise ValueError(f"ring width = {width} um is negative")
    tap = tech.on_grid("ring width", width)
    if tap < tech.dbu(least):
        raise ValueError(f"ring width = {width} um is below {least:.2f} um (licon.1 with licon.7 on both sides)")

    drawn = Drawn()
    i = inner.enlarged(gap, gap)
    o = i.enlarged(tap, tap)

    def frame(layer, offset, across):
        """A closed frame whose strips run at a distance offset outside the inner edge, each across wide."""
        left, bottom, right, top = i.left - offset, i.bottom - offset, i.right + offset, i.top + offset
        drawn.add(layer, left - across, bottom - across, right + across, bottom)
        drawn.add(layer, left - across, top, right + across, top + across)
        drawn.add(layer, left - across, bottom, left, top)
        drawn.add(layer, right, bottom, right + across, top)

    # TAP AND IMPLANT
    frame("tap", 0, tap)
    implant = tech.dbu(tech.rule("nsd.5a"))
    frame(tap_implant, -implant, tap + 2 * implant)

    # CONTACTS AND METAL
    licon = tech.dbu(tech.rule("licon.1"))
    middle = tech.snap((tap - licon) // 2)
    frame("li1", middle, licon)
    for cut in ("licon", "mcon"):
        # Cuts stop short of the corners, where those of two sides would meet diagonally.
        space = tech.dbu(tech.rule(tech.CUT_RULES[cut][1]))
        corner = max(0, tech.snap_up(math.ceil(space / math.sqrt(2)) - middle))
        cut_line(drawn, cut, i.left, i.right, i.bottom - middle - licon, corner, False)
        cut_line(drawn, cut, i.left, i.right, i.top + middle, corner, False)
        cut_line(drawn, cut, i.bottom, i.top, i.left - middle - licon, corner, True)
        cut_line(drawn, cut, i.bottom, i.top, i.right + middle, corner, True)
    m1 = tech.dbu(tech.rule("m1.5"))
    frame("met1", middle - m1, licon + 2 * m1)
    drawn.pin(net, "met1", kdb.Box(i.left, i.bottom - middle - licon - m1, i.right, i.bottom - middle + m1))
    centre = middle + licon // 2
    drawn.marks = {"inner": i, "outer": o, "contacts": i.enlarged(centre, centre)}
    return drawn


def ptap_ring(box, clearance=0.4, width=None, net="B", kit="sky130"):
    """Closed p-tap ring, one net, at a clearance (um) outside a box (um tuple or database-unit Box)."""
    return ring(box, clearance, width, net, "psdm", kit)


def nwell_ring(box, clearance=0.4, width=None, net="B", kit="sky130"):
    """Closed n-tap ring in an n-well that also covers everything inside it."""
    drawn = ring(box, clearance, width, net, "nsdm", kit)
    well = tech.dbu(tech.rule("difftap.10"))
    outer = drawn.marks["outer"]
    drawn.add("nwell", outer.left - well, outer.bottom - well, outer.right + well, outer.top + well)
    return drawn


def reach(drawn, ring):
    """Greatest distance (database units) from any diffusion of drawn to the nearest contact centre line of its ring.

    Magic's full rules grow the tap contacts by 14.915 um and flag diffusion outside, which is the 15 um of the
    latch-up rules counted from the contact centres.
    """
    if "contacts" not in ring.marks:
        raise ValueError("the ring carries no contact rows to measure from")
    contacts = ring.marks["contacts"]

    def deepest(low, high, start, end):
        # distance to the nearer of two parallel rows, at the point of [low, high] nearest their middle
        point = min(max((start + end) / 2, low), high)
        return min(point - start, end - point)

    diffusion = [box for layer, box in drawn.shapes if layer == "diff"]
    if not diffusion:
        raise ValueError("no diffusion to measure")
    for box in diffusion:
        if not contacts.contains(box.p1) or not contacts.contains(box.p2):
            raise ValueError(f"diffusion {box} lies outside the ring's contact rows")
    return max(min(deepest(box.left, box.right, contacts.left, contacts.right),
                   deepest(box.bottom, box.top, contacts.bottom, contacts.top)) for box in diffusion)


def check_reach(drawn, ring, rule_name):
    """Raise ValueError naming the latch-up rule where diffusion of drawn lies too far from the ring's contacts."""
    distance = reach(drawn, ring)
    if distance >= tech.dbu(tech.rule(rule_name)):
        raise ValueError(f"diffusion lies {tech.um(distance):.3f} um from the tap contacts of its ring, not below "
                         f"{rule_name} ({tech.rule(rule_name):g} um); use narrower fingers")


def tap_strip(ring, bottom, kit="sky130"):
    """A tap strip across the inside of a ring, bottom edge at bottom (database units).

    The strip is the ring's own kind, with licon and li1 along it and no metal. Its tap and li1 run into the
    ring's sides, so it is on the ring's net.
    """
    tech.check_kit(kit)
    if not {"inner", "outer", "contacts"} <= set(ring.marks):
        raise ValueError("a tap strip needs a ring from ptap_ring or nwell_ring")
    inner, outer, contacts = ring.marks["inner"], ring.marks["outer"], ring.marks["contacts"]
    implant = next(layer for layer, box in ring.shapes if layer in ("psdm", "nsdm"))
    licon = tech.dbu(tech.rule("licon.1"))
    enclosure = tech.dbu(tech.rule("licon.7"))
    height = licon + 2 * enclosure
    drawn = Drawn()
    drawn.add("tap", outer.left, bottom, outer.right, bottom + height)
    grow = tech.dbu(tech.rule("nsd.5a"))
    drawn.add(implant, outer.left - grow, bottom - grow, outer.right + grow, bottom + height + grow)
    middle = tech.snap(bottom + (height - licon) // 2)
    cut_line(drawn, "licon", inner.left, inner.right, middle, enclosure, False)
    drawn.add("li1", contacts.left - licon // 2, middle, contacts.right + licon // 2, middle + licon)
    return drawn


def uncovered(drawn, rule_name):
    """Diffusion of drawn that lies rule_name or more from every tap contact (licon on tap), as a Region."""
    taps = kdb.Region([box for layer, box in drawn.shapes if layer == "tap"])
    contacts = kdb.Region([box for layer, box in drawn.shapes if layer == "licon"]) & taps
    if contacts.is_empty():
        raise ValueError("no tap contact to measure from")
    diffusion = kdb.Region([box for layer, box in drawn.shapes if layer == "diff"])
    if diffusion.is_empty():
        raise ValueError("no diffusion to measure")
    # Distance counts from the contact's centre line, as in reach().
    grow = tech.dbu(tech.rule(rule_name)) - tech.dbu(tech.rule("licon.1")) // 2 - 1
    covered = kdb.Region([polygon.bbox().enlarged(grow, grow) for polygon in contacts.each()])
    return diffusion - covered


def check_taps(drawn, rule_name):
    """Raise ValueError naming the latch-up rule where any diffusion of drawn lies too far from a tap contact."""
    far = uncovered(drawn, rule_name)
    if not far.is_empty():
        box = far.bbox()
        raise ValueError(f"diffusion at ({tech.um(box.left):.3f}, {tech.um(box.bottom):.3f}) um lies "
                         f"{tech.rule(rule_name):g} um or more from every tap contact ({rule_name})")
