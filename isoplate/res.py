import math
import numbers

from isoplate import tech
from isoplate.layout import Drawn
from isoplate.spice import size_text
from isoplate.via import cut_line

DEVICE = "sky130_fd_pr__res_xhigh_po_0p35"
WIDTH = 0.35  # um, the only width that this model takes
# Magic takes 0.08 um at each end of the marker as contact, so a segment under 0.51 um leaves a body
# shorter than the 0.35 um width rule (P+ poly.1a) in its full rules. The model states no range of l.
LEAST_LENGTH = 0.51  # um

# The sign-off simulates the kit's combined library, where the body is RSHEET per square of the
# effective length over the effective width and each head is 188.2 Ohm um over weff + 1.41 um. The kit's
# older ngspice library reads about 22% lower for this device.
RSHEET = 2000.0  # Ohm per square at the typical corner


def effective_width():
    """weff of the combined model less its narrow-line term, in um."""
    return WIDTH - 0.056 - 0.0672 * (0.69 - WIDTH)


def effective_length(length):
    return length - 0.0592


def heads():
    """Resistance in Ohm of the two heads of one segment at the typical corner."""
    return 2 * 188.2 / (effective_width() + 1.41)


def check_length(length):
    if isinstance(length, bool) or not isinstance(length, numbers.Real) or not math.isfinite(length):
        raise ValueError(f"segment length = {length!r}: a length in um is needed")
    if length < LEAST_LENGTH - 1e-9:
        raise ValueError(f"segment length = {length} um is below the least of {DEVICE} ({LEAST_LENGTH} um)")
    return tech.on_grid("segment length", length)


def check_segments(segments):
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise ValueError(f"segments = {segments!r}: the number of segments must be a whole number of at least 1")


def nominal(length, segments):
    """Resistance in Ohm at the typical corner of segments in series, each length um long."""
    check_length(length)
    check_segments(segments)
    return segments * (RSHEET * effective_length(length) / effective_width() + heads())


def segments_for(r_ohm, length):
    """The number of segments, each length um long, whose typical resistance is nearest r_ohm."""
    if isinstance(r_ohm, bool) or not isinstance(r_ohm, numbers.Real) or not math.isfinite(r_ohm):
        raise ValueError(f"r = {r_ohm!r}: a resistance in Ohm is needed")
    one = nominal(length, 1)
    if r_ohm < one:
        raise ValueError(f"r = {r_ohm:g} Ohm is below one segment of {length} um ({one:.1f} Ohm)")
    return int(math.floor(r_ohm / one + 0.5))


def resistor(length, segments, width=WIDTH, name="1", kit="sky130"):
    """A chain of equal poly resistor segments in series, ports P and N on met1, body B.

    Segments run vertically side by side and are joined head to head on li1, top and bottom in turn.
    P is on the bottom head of the first segment and N on the free head of the last. The substrate
    under the chain is left to a guard ring.
    """
    tech.check_kit(kit)
    if width != WIDTH:
        raise ValueError(f"width = {width} um: {DEVICE} is {WIDTH} um wide, and isoplate draws no other")
    L = check_length(length)
    check_segments(segments)

    W = tech.dbu(WIDTH)
    slot = tech.dbu(tech.rule("licon.1c"))
    border = tech.dbu(tech.rule("licon.8a"))
    if tech.dbu(tech.rule("licon.1b")) + 2 * border != W:
        raise ValueError("the licon slot and its poly border do not make the resistor's width")
    head = slot + border  # poly beyond the marker at each end
    li_end = tech.dbu(tech.rule("li.5"))
    pitch = W + tech.dbu(max(tech.rule("poly.2"), tech.rule("li.3")))
    drawn = Drawn()

    # SEGMENTS
    # The marker ends at the front edge of each slot, where the kit's model measures l from.
    for index in range(segments):
        left = index * pitch
        drawn.add("poly", left, -head, left + W, L + head)
        drawn.add("polyres", left, 0, left + W, L)
        drawn.add("licon", left + border, -slot, left + W - border, 0)
        drawn.add("licon", left + border, L, left + W - border, L + slot)

    # HEADS AND LINKS
    bottom = (-head, li_end)
    top = (L - li_end, L + head)
    for index in range(segments):
        left = index * pitch
        for low, high in (bottom, top):
            drawn.add("li1", left, low, left + W, high)
        if index + 1 < segments:
            low, high = top if index % 2 == 0 else bottom
            drawn.add("li1", left, low, left + pitch + W, high)

    # IMPLANTS
    body = drawn.bbox(["poly"])
    for layer, rule_name in (("psdm", "rpm.4"), ("npc", "rpm.5")):
        grow = tech.dbu(tech.rule(rule_name))
        drawn.add(layer, body.left - grow, body.bottom - grow, body.right + grow, body.top + grow)
    grow = tech.dbu(tech.rule("rpm.3"))
    least = tech.dbu(tech.rule("rpm.1a"))
    across = max(grow, tech.snap_up(-(-(least - body.width()) // 2)))
    drawn.add("urpm", body.left - across, body.bottom - grow, body.right + across, body.top + grow)

    # PORTS
    last = (segments - 1) * pitch
    ends = {"P": (0, bottom), "N": (last, top if segments % 2 else bottom)}
    mcon_end = tech.dbu(tech.rule("m1.5"))
    mcon_side = (W - tech.dbu(tech.rule("ct.1"))) // 2
    for port, (left, (low, high)) in ends.items():
        cut_line(drawn, "mcon", low, high, tech.snap(left + mcon_side), mcon_end, True)
        drawn.pin(port, "met1", drawn.add("met1", left, low, left + W, high))

    nets = ["P"] + [f"r{name}_{index}" for index in range(1, segments)] + ["N"]
    drawn.spice = "\n".join(
        f"XR{name}_{index + 1} {nets[index]} {nets[index + 1]} B {DEVICE} l={size_text(length)}"
        for index in range(segments))
    return drawn
