from isoplate import guard, mim, mirror, place, res, route, tech
from isoplate.layout import Drawn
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


def res_structure(length, segments):
    """A poly resistor chain in a p-tap ring, with ports P, N and B."""
    device = res.resistor(length, segments)
    # 1 um keeps the tap clear of the urpm, which reaches 0.46 um beside a lone segment.
    return device.merge(guard.ptap_ring(guard.outline(device), clearance=1.0, net="B")), ["P", "N", "B"]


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


def ringed_nfet(w, l, nf, suffix, clearance):
    """An nfet in its own p-tap ring with pins D, G, S and B renamed with a suffix."""
    device = mos("nfet_01v8", w, l, nf, name=suffix)
    ring = guard.ptap_ring(guard.outline(device), clearance=clearance, net="B")
    guard.check_reach(device, ring, "LU.2")
    names = {pin: pin + suffix for pin in ("D", "G", "S", "B")}
    return device.merge(ring).renamed(names)


def routed_mos_structure():
    """Two cross-coupled nfets in p-tap rings, routed over the met1 and met2 strap that ties the rings."""
    left = ringed_nfet(2, 0.15, 2, "1", 1.5)
    right = ringed_nfet(2, 0.15, 2, "2", 1.5)
    outer = left.bbox()
    strap = tech.dbu(1.0)

    # The strap spans the cell's height on met1 and met2, so the nets must climb to met3 to cross it.
    shift = tech.snap(outer.right + strap - right.bbox().left)
    right = right.moved(shift, 0)
    rings = left.bbox() + right.bbox()
    wall = via_stack("met1", "met2", tech.um(strap), tech.um(rings.height()))
    cell = left.merge(right)
    cell.merge(wall.renamed({"met1": "strap1", "met2": "strap2"}).moved(outer.right, rings.bottom))
    for ring_metal in (cell.pins["B1"].box, cell.pins["B2"].box):
        cell.add("met1", min(ring_metal.left, outer.right), ring_metal.bottom, max(ring_metal.right, outer.right + strap),
                 ring_metal.top)

    nets = [route.Net("X", [cell.pins["D1"], cell.pins["G2"]]),
            route.Net("Y", [cell.pins["D2"], cell.pins["G1"]]),
            route.Net("S", [cell.pins["S1"], cell.pins["S2"]])]
    routed = route.route(cell, nets, area=cell.bbox())
    cell.shapes.extend(routed.drawn.shapes)
    cell.pins.update({"X": cell.pins["D1"], "Y": cell.pins["D2"], "S": cell.pins["S1"], "B": cell.pins["B1"]})
    return cell, ["X", "Y", "S", "B"], routed


def routed_dense_structure(count=6, wide=3.8):
    """A bundle of count nets on neighbouring tracks over a ground wall, beside two straight nets and a wide tie.

    Net k leaves a met1 pad on row k, climbs to met3 in the one column between a met2 net (AV) and the wall (VSS
    on met1 and met2 over the cell's height), runs along row k and drops onto its met4 pad in the column beside a
    met4 net (BV). A ground tie wide um wide runs up on met4 four columns from BV, where its keep-out leaves BV's
    column free, and joins the wall to the ring of an nfet whose gate IN0 also drives.
    """
    step = route.least_pitch()
    cell = Drawn()
    half = tech.dbu(0.3) // 2
    wall_x = tech.dbu(3.0)
    climb, tie_column, out = 4, 17, 22  # columns of the climb to met3, the tie and the output pads
    for k in range(count):
        y = k * step
        cell.pin(f"IN{k}", "met1", cell.add("met1", 0, y - half, tech.dbu(1.0), y + half))
        cell.pin(f"OUT{k}", "met4", cell.add("met4", out * step - half, y - half, out * step + tech.dbu(0.65),
                                             y + half))

    # the two straight nets beside the climb and beside the output pads
    length = tech.dbu(0.8)
    for name, metal, column in (("AV", "met2", climb - 1), ("BV", "met4", out - 1)):
        x = column * step
        for end, y in (("0", -2 * step - length), ("1", (count + 1) * step)):
            cell.pin(name + end, metal, cell.add(metal, x - half, y, x + half, y + length))

    # tie stacks below and above the bundle
    tie = tech.on_grid("tie width", wide)
    tie_x = tie_column * step - tie // 2
    low_y = -3 * step - length - tie
    high_y = (count + 2) * step + length
    for end, y in (("L", low_y), ("H", high_y)):
        stack = via_stack("met1", "met4", wide, wide).moved(tie_x, y)
        cell.merge(stack.renamed({metal: f"TIE{index}{end}" for index, metal in enumerate(route.LAYERS, start=1)}))

    # wall over the cell's height, joined to the lower tie stack by met1 along the bottom
    wall = via_stack("met1", "met2", 1.0, tech.um(high_y + tie - low_y)).moved(wall_x, low_y)
    cell.merge(wall.renamed({"met1": "VSS", "met2": "WALL2"}))
    cell.add("met1", wall_x, low_y, tie_x + tie, low_y + tech.dbu(1.0))

    # the nfet beside the upper tie stack, its ring joined to the stack on met1
    device = ringed_nfet(1, 0.15, 1, "1", 1.0)
    box = device.bbox()
    device = device.moved(tech.snap(out * step + tech.dbu(3.0) - box.left), tech.snap(high_y - box.bottom))
    cell.merge(device)
    ring = cell.pins["B1"].box
    cell.add("met1", tie_x, high_y, ring.left + tech.dbu(1.0), high_y + tech.dbu(1.0))

    nets = [route.Net("AV", [cell.pins["AV0"], cell.pins["AV1"]]), route.Net("BV", [cell.pins["BV0"], cell.pins["BV1"]]),
            route.Net("IN0", [cell.pins["IN0"], cell.pins["OUT0"], cell.pins["G1"]])]
    nets += [route.Net(f"IN{k}", [cell.pins[f"IN{k}"], cell.pins[f"OUT{k}"]]) for k in range(1, count)]
    nets.append(route.Net("TIE", [cell.pins["TIE4L"], cell.pins["TIE4H"]], width=wide))
    routed = route.route(cell, nets, area=cell.bbox())
    cell.shapes.extend(routed.drawn.shapes)
    cell.pins.update({"D": cell.pins["D1"], "S": cell.pins["S1"], "AV": cell.pins["AV0"], "BV": cell.pins["BV0"]})
    ports = [f"IN{k}" for k in range(count)] + ["AV", "BV", "D", "S", "VSS"]
    return cell, ports, routed


def routed_mirror_structure(unit=10.0, gap=6.0):
    """Two MIM units mirrored about a vertical axis, each top plate routed from a met1 pin as a mirrored pair.

    Ports A and B are the pins (and top plates), BA and BB the bottom plates.
    """
    left = mim.mim_array(unit * unit, 1, unit, dummies=None)
    axis = tech.snap(left.bbox().right + tech.dbu(gap) // 2)
    right = left.mirrored(axis)
    cell = left.renamed({"TOP": "TOPA", "BOT": "BA"}).merge(right.renamed({"TOP": "TOPB", "BOT": "BB"}))

    # pins below the bottom-plate bars, near the axis
    pad = tech.dbu(0.5)
    below = left.pins["BOT"].box.bottom - tech.dbu(2.0)
    x = axis - tech.dbu(1.5)
    cell.pin("A", "met1", cell.add("met1", x - pad, below - pad, x, below))
    cell.pin("B", "met1", cell.add("met1", 2 * axis - x, below - pad, 2 * axis - x + pad, below))

    first = route.Net("A", [cell.pins["A"], cell.pins["TOPA"]])
    second = route.Net("B", [cell.pins["B"], cell.pins["TOPB"]])
    area = cell.bbox().enlarged(tech.dbu(1.0), tech.dbu(1.0))
    routed = route.route(cell, [], area=area, pairs=[route.Pair(first, second, tech.um(axis))])
    cell.shapes.extend(routed.drawn.shapes)
    return cell, ["A", "B", "BA", "BB"], routed


# The bias mirror is the oscillator's: P1 of 16/2 um in 4 fingers at the centre and P2 of 22 copies of it.
# bias_24x3 is the smallest P1 of the size study that meets 3% with the IREF pin's headroom.
MIRRORS = {
    "cc": ("nfet_01v8", 2, 16, 1, lambda: place.common_centroid(2, 2, rows=2)),
    "id": ("nfet_01v8", 2, 16, 1, lambda: place.interdigitated(2, 2)),
    "bias": ("pfet_01v8", 16, 2, 4, lambda: place.common_centroid(1, 22)),
    "bias_24x3": ("pfet_01v8", 24, 3, 6, lambda: place.common_centroid(1, 22)),
}


def mirror_structure(kind):
    """One of the mirror test cells: (cell, ports, placed units, routing)."""
    if kind not in MIRRORS:
        raise ValueError(f"unknown mirror '{kind}': mirrors are {', '.join(MIRRORS)}")
    device, w, l, nf, pattern = MIRRORS[kind]
    return mirror.mirror(device, w, l, nf, pattern())
