from isoplate import guard, tech
from isoplate.mos import mos
from isoplate.via import via_stack


def mos_structure(kind, w, l, nf):
    """A MOS device in its guard ring, with ports D, G, S and B."""
    device = mos(kind, w, l, nf)
    if tech.device_name(kind).startswith("p"):
        ring, rule_name = guard.nwell_ring(guard.outline(device), net="B"), "LU.3"
    else:
        ring, rule_name = guard.ptap_ring(guard.outline(device), net="B"), "LU.2"
    guard.check_reach(device, ring, rule_name)
    return device.merge(ring), ["D", "G", "S", "B"]


def via_structure(bottom, top, size):
    """A square via stack on the drain of a small nfet in its ring, with D labelled on the top metal."""
    if bottom not in ("li1", "met1"):
        raise ValueError(f"via stack from '{bottom}': the stack starts on the drain rail, so from li1 or met1")
    device = mos("nfet_01v8", 0.42, 0.15, 1)
    drain = device.pins["D"].box
    space = tech.dbu(tech.rule("m3.2"))
    stack = via_stack(bottom, top, size, size).moved(device.bbox().right + space, drain.bottom)

    # met1 bridge from the drain rail to the stack
    device.add("met1", drain.left, drain.bottom, stack.pins["met1"].box.left, drain.top)
    cell = device.merge(stack)
    cell.pin("D", top, stack.pins[top].box)
    cell.merge(guard.ptap_ring(guard.outline(cell), net="B"))
    return cell, ["D", "G", "S", "B"]


def ring_structure(kind, size):
    """A lone guard ring around an empty square box, with port B."""
    rings = {"ptap": guard.ptap_ring, "nwell": guard.nwell_ring}
    if kind not in rings:
        raise ValueError(f"unknown ring '{kind}': rings are {', '.join(rings)}")
    return rings[kind]((0, 0, size, size), net="B"), ["B"]
