from dataclasses import dataclass

from isoplate import guard, mim, mirror, place, res, route, spice, tech
from isoplate.layout import Drawn, Pin
from isoplate.mos import mos

MOS = {"sky130_fd_pr__nfet_01v8": "nfet_01v8", "sky130_fd_pr__pfet_01v8": "pfet_01v8"}
MIM = "sky130_fd_pr__cap_mim_m3_1"

DEVICE_GAP = 2.5  # um between the outlines of devices in one ring, room for a route between their pins
GROUP_GAP = 6.0  # um between rings, a routing channel of about nine tracks
MARGIN = 4.0  # um from the outermost ring to the cell edge, where the port pads sit
RES_CLEARANCE = 1.0  # um, keeps the ring's tap clear of the resistor's urpm
PAD = 1.0  # um, side of a port pad on met3
STUB = 1.0  # um that a gate pad is carried up past the drain rail, where a route can reach it
PAIR_OFFSET = 3.0  # um from the Pierce nfet's centre line to the middle of the XI and XO port pads


class LayoutError(ValueError):
    pass


@dataclass
class Group:
    kind: str  # "mos", "mirror", "res" or "mim"
    names: tuple  # instance names, in the order drawn


@dataclass
class Floorplan:
    cell: str
    rows: tuple  # rows of groups, bottom row first, each drawn left to right
    ports: dict  # port -> (side, position from 0 to 1 along that side, or (instance, um from its group's centre))


# FLOORPLANS
CORE = Floorplan(
    "core",
    rows=(
        (Group("res", tuple(f"XRD{k}" for k in range(1, 21))), Group("mim", ("XCD",)), Group("mim", ("XCC",)),
         Group("mos", ("XMD", "XMR", "XMR2", "XMDK", "XMRK", "XMRK2")),
         Group("mos", ("XMB", "XMS", "XMF", "XSN", "XSW"))),
        (Group("mos", ("XCF", "XPD", "XPC", "XPC2", "XP3", "XSP")), Group("res", tuple(f"XRB{k}" for k in range(1, 6))),
         Group("mos", ("XMN",))),
        (Group("mirror", ("XP1",) + tuple(f"XP2_{k}" for k in range(1, 23))), Group("mos", ("XPK",))),
    ),
    # XI and XO are mirror images about the Pierce nfet's centre line, which the block puts on the bank's axis
    ports={"XI": ("right", ("XMN", PAIR_OFFSET)), "XO": ("right", ("XMN", -PAIR_OFFSET)), "IREF": ("left", 0.5),
           "VDDA": ("top", 0.5), "VSS": ("bottom", 0.5)},
)

BUFFER = Floorplan(
    "buffer",
    rows=(
        (Group("res", tuple(f"XRS{k}" for k in range(1, 21))), Group("mim", ("XCB",))),
        (Group("mos", ("XN1", "XN2", "XN3", "XN4")), Group("mos", ("XP1", "XP2", "XP3", "XP4"))),
    ),
    # CLKOUT leaves on the side away from XI, because 4 fF between them made the buffer oscillate on its own
    ports={"XI": ("bottom", 0.75), "CLKOUT": ("top", 0.75), "VDD": ("top", 0.25), "VSS": ("bottom", 0.25)},
)

FLOORPLANS = {plan.cell: plan for plan in (CORE, BUFFER)}


# SCHEMATIC
def read(text, cell):
    """(ports, {instance name: (Instance, line)}) of one subcircuit of a schematic."""
    circuits = spice.parse(text)
    if cell not in circuits:
        raise LayoutError(f"the schematic has no subcircuit {cell}")
    subckt = circuits[cell]
    lines = {}
    inside = False
    for line in spice.lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            lines[words[0]] = line
    return subckt.ports, {instance.name: (instance, lines[instance.name]) for instance in subckt.instances}


def um(value):
    return round(value * 1e6, 6) if value < 1e-3 else value


def size(instance, key, line):
    if key not in instance.params:
        raise LayoutError(f"no {key}= in: {line}")
    return um(instance.params[key])


# GROUPS
def mos_group(devices):
    """Devices side by side in one ring of their tap kind; pins named by their schematic nets."""
    kinds = {MOS.get(instance.model) for instance, _ in devices}
    bodies = {instance.nets[3] for instance, _ in devices}
    if None in kinds or len(kinds) > 1:
        raise LayoutError(f"a MOS group mixes device kinds: {devices[0][1]}")
    if len(bodies) > 1:
        raise LayoutError(f"a MOS group mixes bodies {', '.join(sorted(bodies))}: {devices[0][1]}")
    kind = kinds.pop()
    group = Drawn()
    pins = []
    placed = []
    x = 0
    for instance, line in devices:
        if len(instance.nets) != 4:
            raise LayoutError(f"a MOS device needs 4 terminals: {line}")
        nf = instance.params.get("nf", 1)
        if nf != int(nf):
            raise LayoutError(f"nf is not a whole number: {line}")
        try:
            device = mos(kind, size(instance, "w", line), size(instance, "l", line), int(nf), name=instance.name[2:])
        except ValueError as error:
            raise LayoutError(f"{error}: {line}") from None
        mirror.gate_stub(device, tech.dbu(STUB))
        outline = guard.outline(device)
        device = device.moved(x - outline.left, 0)
        x += outline.width() + tech.dbu(DEVICE_GAP)
        group.shapes.extend(device.shapes)
        placed.append((instance, device))
    body = bodies.pop()
    if kind.startswith("p"):
        ring, rule_name = guard.nwell_ring(guard.outline(group), net=body), "LU.3"
    else:
        ring, rule_name = guard.ptap_ring(guard.outline(group), net=body), "LU.2"
    for instance, device in placed:
        drain, gate, source, _ = instance.nets
        for terminal, net in (("G", gate), ("D", drain), ("S", source)):
            pins.append(Pin(net, "met1", device.pins[terminal].box))
    group.merge(ring)
    guard.check_taps(group, rule_name)
    pins.append(Pin(body, "met1", ring.pins[body].box))
    return group, pins


def res_group(devices):
    """A chain of equal poly segments in a p-tap ring; the instances must run head to tail in order."""
    first, line = devices[0]
    length = size(first, "l", line)
    bodies = set()
    for number, (instance, line) in enumerate(devices):
        if instance.model != res.DEVICE or len(instance.nets) != 3:
            raise LayoutError(f"not a {res.DEVICE} with 3 terminals: {line}")
        if size(instance, "l", line) != length:
            raise LayoutError(f"segment length differs from {length} um: {line}")
        if number and instance.nets[0] != devices[number - 1][0].nets[1]:
            raise LayoutError(f"does not continue the chain from {devices[number - 1][0].name}: {line}")
        bodies.add(instance.nets[2])
    if len(bodies) > 1:
        raise LayoutError(f"a resistor chain on bodies {', '.join(sorted(bodies))}: {line}")
    body = bodies.pop()
    try:
        chain = res.resistor(length, len(devices), name=first.name[1:])
    except ValueError as error:
        raise LayoutError(f"{error}: {devices[0][1]}") from None
    ring = guard.ptap_ring(guard.outline(chain), clearance=RES_CLEARANCE, net=body)
    pins = [Pin(first.nets[0], "met1", chain.pins["P"].box), Pin(devices[-1][0].nets[1], "met1", chain.pins["N"].box),
            Pin(body, "met1", ring.pins[body].box)]
    return chain.merge(ring), pins


def mim_group(devices):
    """One cap_mim_m3_1 unit, top plate on met4 and bottom plate on met3, with no dummies."""
    if len(devices) != 1:
        raise LayoutError(f"a MIM group holds one capacitor: {devices[0][1]}")
    instance, line = devices[0]
    if instance.model != MIM or len(instance.nets) != 2:
        raise LayoutError(f"not a {MIM} with 2 terminals: {line}")
    w, l = size(instance, "w", line), size(instance, "l", line)
    try:
        unit = mim.mim_array(w * l, 1, w, dummies=None)
    except ValueError as error:
        raise LayoutError(f"{error}: {line}") from None
    drawn_l = tech.um(mim.length_of(w * l, 1, w))
    if abs(drawn_l - l) > 1e-6:
        raise LayoutError(f"the unit is drawn {drawn_l} um long, not {l}: {line}")
    top, bottom = instance.nets
    return unit, [Pin(top, "met4", unit.pins["TOP"].box), Pin(bottom, "met3", unit.pins["BOT"].box)]


def mirror_group(devices):
    """P1 and its copies in the common-centroid pattern of mirror_bias_24x3, in one n-well ring."""
    reference, line = devices[0]
    copies = devices[1:]
    if not copies:
        raise LayoutError(f"a mirror needs copies beside its reference: {line}")
    kind = MOS.get(reference.model)
    shape = (reference.model, size(reference, "w", line), size(reference, "l", line), reference.params.get("nf", 1))
    drain, gate, source, body = reference.nets
    outputs = {instance.nets[0] for instance, _ in copies}
    for instance, text in copies:
        if (instance.model, size(instance, "w", text), size(instance, "l", text), instance.params.get("nf", 1)) != shape:
            raise LayoutError(f"a copy differs in size from {reference.name}: {text}")
        if instance.nets[1:] != [gate, source, body]:
            raise LayoutError(f"a copy differs in gate, source or body from {reference.name}: {text}")
    if kind is None or len(outputs) != 1 or drain in outputs:
        raise LayoutError(f"a mirror needs one MOS reference and copies on one other drain net: {line}")
    pattern = place.common_centroid(1, len(copies))
    try:
        cell, _, _, _ = mirror.mirror(kind, shape[1], shape[2], int(shape[3]), pattern, diode=False)
    except ValueError as error:
        raise LayoutError(f"{error}: {line}") from None
    pins = [Pin(drain, "met1", cell.pins["IN"].box), Pin(outputs.pop(), "met1", cell.pins["OUT"].box),
            Pin(gate, "met1", cell.pins["G"].box), Pin(body, "met1", cell.pins["B"].box)]
    return cell, pins + [Pin(source, "met3", cell.pins["S"].box)]


DRAW = {"mos": mos_group, "res": res_group, "mim": mim_group, "mirror": mirror_group}


# CELL
def draw(text, plan):
    """The cell of a floorplan drawn from its subcircuit: (drawing, ports)."""
    ports, instances = read(text, plan.cell)
    used = [name for row in plan.rows for group in row for name in group.names]
    missing = sorted(set(instances) - set(used))
    if missing:
        raise LayoutError(f"no group of the floorplan draws {instances[missing[0]][1]}")
    unknown = sorted(set(used) - set(instances))
    if unknown:
        raise LayoutError(f"the floorplan names {unknown[0]}, which {plan.cell} does not hold")
    if sorted(plan.ports) != sorted(ports):
        raise LayoutError(f"the floorplan's ports {' '.join(sorted(plan.ports))} are not those of {plan.cell}")

    # PLACEMENT
    cell = Drawn()
    pins = []
    gap = tech.dbu(GROUP_GAP)
    centres = {}  # instance -> y of its group's centre line
    y = 0
    for row in plan.rows:
        drawn = []
        for group in row:
            if group.kind not in DRAW:
                raise LayoutError(f"unknown group kind {group.kind}")
            drawn.append(DRAW[group.kind]([instances[name] for name in group.names]))
        x = 0
        height = 0
        for group, (part, part_pins) in zip(row, drawn):
            box = part.bbox()
            dx, dy = x - box.left, y - box.bottom
            cell.shapes.extend(part.moved(dx, dy).shapes)
            pins += [Pin(pin.net, pin.layer, pin.box.moved(dx, dy)) for pin in part_pins]
            centres.update({name: box.moved(dx, dy).center().y for name in group.names})
            x += box.width() + gap
            height = max(height, box.height())
        y += height + gap

    # PORT PADS
    inner = cell.bbox()
    margin = tech.dbu(MARGIN)
    outer = inner.enlarged(margin, margin)
    pad = tech.dbu(PAD)
    reach = (margin - pad) // 2
    for port in ports:
        side, along = plan.ports[port]
        if side in ("left", "right"):
            x = inner.left - reach - pad if side == "left" else inner.right + reach
            if isinstance(along, tuple):
                name, offset = along
                y = tech.snap(centres[name]) + tech.dbu(offset) - pad // 2
            else:
                y = tech.snap(outer.bottom + along * outer.height())
        else:
            x = tech.snap(outer.left + along * outer.width())
            y = inner.bottom - reach - pad if side == "bottom" else inner.top + reach
        box = cell.add("met3", tech.snap(x), y, tech.snap(x) + pad, y + pad)
        cell.pin(port, "met3", box)
        pins.append(Pin(port, "met3", box))

    # ROUTING
    nets = {}
    for pin in pins:
        nets.setdefault(pin.net, []).append(pin)
    lone = sorted(name for name, net_pins in nets.items() if len(net_pins) < 2)
    if lone:
        raise LayoutError(f"net {lone[0]} reaches only one terminal")
    routed = route.route(cell, [route.Net(name, net_pins) for name, net_pins in sorted(nets.items())], area=outer)
    cell.shapes.extend(routed.drawn.shapes)
    return cell, ports


def header(plan):
    return f"{plan.cell} drawn by cells/core_cell.py from its subcircuit in cells/xosc.spice"
