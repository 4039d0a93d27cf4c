import argparse
import math
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from itertools import combinations
from pathlib import Path

import klayout.db as kdb

from isoplate import tech

PATTERNS = ("common-centroid", "interdigitated")
UNIT_KINDS = ("mos", "mim")
SIZE = re.compile(r"(nfet|pfet|mim)_([0-9]+(?:p[0-9]+)?)x([0-9]+(?:p[0-9]+)?)")
KINDS = {"nfet": "NMOS", "pfet": "PMOS", "mim": "MIM"}
NEEDS = {"NMOS": "p-tap", "PMOS": "n-tap", "MIM": "p-tap", "RES": "p-tap"}
NAMES = {"NMOS": "NMOS gate", "PMOS": "PMOS gate", "MIM": "MIM unit", "RES": "resistor body"}
TRANSFORMS = [kdb.Trans(rotation, mirror, 0, 0) for mirror in (False, True) for rotation in range(4)]
DUMMY = "dummy"


class CheckError(Exception):
    pass


@dataclass
class Device:
    kind: str  # NMOS, PMOS, MIM or RES
    nets: dict  # terminal name -> net name
    area: float  # gate, plate or resistor body area in dbu^2
    centre: tuple  # area centre in dbu
    region: kdb.Region  # gate, capm or resistor body shapes
    sources: dict = field(default_factory=dict)  # MOS: net -> centre of its diffusion terminal
    w: float = 0.0  # MOS: finger width in um
    l: float = 0.0  # MOS: gate length in um

    def where(self):
        x, y = self.centre
        return f"({tech.um(x):.3f}, {tech.um(y):.3f}) um"


@dataclass
class Unit:
    outline: kdb.Box
    devices: list
    group: str = DUMMY
    shape: kdb.Region = None  # drawn layers that tell one unit drawing from another
    marks: tuple = ()  # points that tell a turned unit from one that is only mirrored onto itself
    column: int = 0
    row: int = 0

    @property
    def active(self):
        return self.group != DUMMY

    @property
    def centre(self):
        return weighted_centre(self.devices)

    def where(self):
        x, y = self.centre
        return f"({tech.um(x):.3f}, {tech.um(y):.3f}) um"


@dataclass
class Report:
    cell: str
    units: str
    pattern: str
    lines: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    centroids: dict = field(default_factory=dict)  # group -> (x, y) in nm
    worst: tuple = None  # (distance in nm, group, group)

    def fail(self, text):
        self.failures.append(text)

    @property
    def passed(self):
        return not self.failures

    def text(self):
        verdict = "CHECK PASS" if self.passed else "CHECK FAIL"
        return "\n".join(self.lines + [f"FAIL: {line}" for line in self.failures] + [verdict]) + "\n"


# GEOMETRY
def polygon_moments(polygon):
    """Area (dbu^2) and area centre of a polygon with holes, by the shoelace formula."""
    area = cx = cy = 0.0
    contours = [list(polygon.each_point_hull())] + [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]
    for points in contours:
        part = sx = sy = 0.0
        for first, second in zip(points, points[1:] + points[:1]):
            cross = first.x * second.y - second.x * first.y
            part += cross
            sx += (first.x + second.x) * cross
            sy += (first.y + second.y) * cross
        # a hull and its holes run in opposite senses, so the sum subtracts the holes
        area += part / 2
        cx += sx / 6
        cy += sy / 6
    if area == 0:
        raise CheckError(f"polygon at {polygon.bbox()} has no area")
    return abs(area), (cx / area, cy / area)


def region_moments(region):
    total = sx = sy = 0.0
    for polygon in region.each_merged():
        area, (x, y) = polygon_moments(polygon)
        total += area
        sx += area * x
        sy += area * y
    if total == 0:
        raise CheckError("a device terminal has no shapes")
    return total, (sx / total, sy / total)


def weighted_centre(devices):
    total = sum(device.area for device in devices)
    return (sum(device.area * device.centre[0] for device in devices) / total,
            sum(device.area * device.centre[1] for device in devices) / total)


def centroid(units):
    return weighted_centre([device for unit in units for device in unit.devices])


def distance(first, second):
    """Distance between two centroids; the same in either order."""
    return math.hypot(first[0] - second[0], first[1] - second[1])


def residual(first, second, gradient):
    """Worst difference in ppm between two groups under a linear gradient of gradient ppm/um, and its angle.

    Under a gradient along the unit vector u each group sees the gradient at its centroid, so the residual is
    gradient * (c1 - c2) . u, which is largest along c1 - c2.
    """
    dx, dy = first[0] - second[0], first[1] - second[1]
    angle = math.degrees(math.atan2(dy, dx)) % 180 if (dx or dy) else 0.0
    return gradient * tech.um(math.hypot(dx, dy)), angle


def normalised(region, marks, trans=kdb.Trans()):
    """A unit's shapes and marks under trans, moved so that the shapes' lower left is at the origin."""
    moved = region.transformed(trans)
    corner = moved.bbox().p1
    shift = kdb.Trans(-corner.x, -corner.y)
    points = tuple(sorted((p.x, p.y) for p in (trans.trans(kdb.Point(x, y)) for x, y in marks)))
    points = tuple((x - corner.x, y - corner.y) for x, y in points)
    return moved.transformed(shift), points


def same(first, second):
    return first[1] == second[1] and (first[0] ^ second[0]).is_empty()


# EXTRACTION
def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not read as GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, the check needs exactly one")
    if abs(layout.dbu - tech.DBU) > 1e-12:
        raise CheckError(f"{path}: database unit {layout.dbu} um, not {tech.DBU} um")
    top = tops[0]
    layout.flatten(top.cell_index(), -1, True)
    return layout, top


class Extraction:
    """Devices and nets of a flat GDS, traced by KLayout's netlist extraction."""

    def __init__(self, layout, top):
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        self.l2n = l2n
        layer = {name: l2n.make_layer(layout.layer(*tech.LAYERS[name]), name) for name in tech.LAYERS}
        self.drawn = {name: kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))) for name in tech.LAYERS}

        # DEVICE LAYERS
        gate = layer["diff"] & layer["poly"]
        diffusion = layer["diff"] - layer["poly"]
        nsd, psd = diffusion - layer["nwell"], diffusion & layer["nwell"]
        self.sd_layers = {l2n.layer_of(nsd), l2n.layer_of(psd)}
        l2n.register(nsd, "nsd")
        l2n.register(psd, "psd")
        # The poly under the resistor marker is a resistor's body and joins nothing, so that the nets at its two
        # heads stay apart.
        wire = layer["poly"] - layer["polyres"]
        l2n.register(wire, "poly_wire")
        l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("NMOS"),
                            {"SD": nsd, "G": gate - layer["nwell"], "P": wire})
        l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("PMOS"),
                            {"SD": psd, "G": gate & layer["nwell"], "P": wire})
        l2n.extract_devices(kdb.DeviceExtractorCapacitor("MIM", 2e-15), {"P1": layer["capm"], "P2": layer["met3"]})

        # CONNECTIONS
        # A via3 on capm reaches the top plate; elsewhere it joins met3 to met4.
        plate_via = layer["via3"] & layer["capm"]
        metal_via = layer["via3"] - layer["capm"]
        l2n.register(plate_via, "plate_via")
        l2n.register(metal_via, "metal_via")
        stack = [("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"),
                 ("via", "met2"), ("met2", "via2"), ("via2", "met3")]
        conductors = [wire] + [layer[name] for name in ("licon", "li1", "mcon", "met1", "via", "met2", "via2",
                                                        "met3", "met4", "capm", "tap")]
        for region in conductors + [nsd, psd, plate_via, metal_via]:
            l2n.connect(region)
        l2n.connect(wire, layer["licon"])
        for lower, upper in stack:
            l2n.connect(layer[lower], layer[upper])
        for region in (nsd, psd, layer["tap"]):
            l2n.connect(region, layer["licon"])
        for lower, upper in ((layer["met3"], metal_via), (metal_via, layer["met4"]), (layer["capm"], plate_via),
                             (plate_via, layer["met4"])):
            l2n.connect(lower, upper)
        for metal, (number, purpose) in tech.LABELS.items():
            labels = l2n.make_text_layer(layout.layer(number, purpose), f"{metal}_label")
            l2n.connect(layer[metal], labels)
        l2n.extract_netlist()

        circuit = l2n.netlist().circuit_by_name(top.name)
        if circuit is None:
            raise CheckError(f"no netlist was extracted for {top.name}")
        # A net that touches tap is a supply: the substrate's or a well's.
        self.tied = {net.expanded_name() for net in circuit.each_net()
                     if not l2n.shapes_of_net(net, layer["tap"], False).is_empty()}
        terminals = {}
        for net in circuit.each_net():
            for reference in net.each_terminal():
                terminals[(reference.device().id(), reference.terminal_id())] = reference
        self.devices = [self.device(device, terminals) for device in circuit.each_device()]

        # RESISTOR BODIES
        # The poly under the marker is the body of a res_xhigh_po segment, which the extraction leaves as wire.
        self.resistors = []
        for polygon in (self.drawn["poly"] & self.drawn["polyres"]).each_merged():
            area, centre = region_moments(kdb.Region(polygon))
            self.resistors.append(Device("RES", {}, area, centre, kdb.Region(polygon)))

    def terminal_region(self, reference, layers):
        shapes = self.l2n.shapes_of_terminal(reference, kdb.ICplxTrans())
        region = kdb.Region()
        for index, found in shapes.items():
            if index in layers:
                region += found
        return region

    def device(self, device, terminals):
        kind = device.device_class().name
        nets, references = {}, {}
        for definition in device.device_class().terminal_definitions():
            net = device.net_for_terminal(definition.id())
            if net is None:
                raise CheckError(f"{kind} device {device.expanded_name()} has terminal {definition.name} on no net")
            nets[definition.name] = net.expanded_name()
            references[definition.name] = terminals[(device.id(), definition.id())]
        if kind == "MIM":
            region = self.terminal_region(references["A"], {self.l2n.layer_of(self.l2n.layer_by_name("capm"))})
        else:
            region = self.terminal_region(references["G"], {self.l2n.layer_of(self.l2n.layer_by_name("poly_wire"))})
            region &= self.drawn["diff"]
        area, centre = region_moments(region)
        found = Device(kind, nets, area, centre, region)
        if kind != "MIM":
            found.w, found.l = device.parameter("W"), device.parameter("L")
            for name in ("S", "D"):
                _, where = region_moments(self.terminal_region(references[name], self.sd_layers))
                found.sources.setdefault(nets[name], []).append(where)
        return found


# UNITS AND GROUPS
def parse_size(text):
    """(device kind, W, L) of a unit size written like the cell names: pfet_24x3, nfet_0p42x0p15 or mim_14p3x14p3."""
    match = SIZE.fullmatch(text or "")
    if not match:
        raise CheckError(f"unit size {text!r}: write it as nfet_WxL, pfet_WxL or mim_WxL in um, with p for the "
                         "point (pfet_24x3, nfet_0p42x0p15, mim_14p3x14p3)")
    width, length = (float(value.replace("p", ".")) for value in match.group(2, 3))
    if width <= 0 or length <= 0:
        raise CheckError(f"unit size {text!r}: W and L must be positive")
    return KINDS[match.group(1)], width, length


def size_name(kind, width, length):
    short = next(name for name, device in KINDS.items() if device == kind)
    return f"{short}_{width:g}x{length:g}".replace(".", "p")


def unit_size(unit):
    """(device kind, total width, length) of a MOS unit; None if its fingers differ in kind or length."""
    kinds = {device.kind for device in unit.devices}
    lengths = {round(device.l, 4) for device in unit.devices}
    if len(kinds) != 1 or len(lengths) != 1:
        return None
    return kinds.pop(), round(sum(device.w for device in unit.devices), 4), lengths.pop()


def same_size(found, wanted):
    # half a grid step either way, so that a unit one step wider or longer is another size
    step = tech.GRID * tech.DBU / 2
    return (found is not None and found[0] == wanted[0] and abs(found[1] - wanted[1]) < step
            and abs(found[2] - wanted[2]) < step)


def of_sizes(found, sizes):
    return any(same_size(found, wanted) for wanted in sizes)


def sizes_name(sizes):
    return " or ".join(size_name(*size) for size in sizes)


def mos_units(extraction, sizes=None):
    """Units as pieces of joined diffusion, each with the fingers that lie on it.

    With sizes, each (kind, W, L), only the units of those sizes are kept, so that a cell can hold other MOS groups
    beside one matched structure.
    """
    devices = [device for device in extraction.devices if device.kind != "MIM"]
    pieces = list(extraction.drawn["diff"].each_merged())
    units = [Unit(piece.bbox(), []) for piece in pieces]
    for device in devices:
        x, y = device.centre
        point = kdb.Point(round(x), round(y))
        for piece, unit in zip(pieces, units):
            if piece.inside(point):
                unit.devices.append(device)
                break
        else:
            raise CheckError(f"{device.kind} gate at {point} lies on no diffusion")
    units = [unit for unit in units if unit.devices]
    if sizes is not None:
        present = Counter(unit_size(unit) for unit in units)
        units = [unit for unit in units if of_sizes(unit_size(unit), sizes)]
        if not units:
            present = ", ".join(f"{size_name(*found)} ({count})" if found else f"mixed ({count})"
                                for found, count in sorted(present.items(), key=str))
            raise CheckError(f"no MOS unit of {sizes_name(sizes)} in the layout; its units are {present or 'none'}")

    # active units by the nets of their gates and diffusions; the source is the net that every one of them shares
    nets = []
    for unit in units:
        gates = {device.nets["G"] for device in unit.devices}
        diffusions = {net for device in unit.devices for net in (device.nets["S"], device.nets["D"])}
        nets.append((gates, diffusions))
    shared = None
    for gates, diffusions in nets:
        if len(gates | diffusions) > 1:
            shared = diffusions if shared is None else shared & diffusions
    source = next(iter(shared)) if shared and len(shared) == 1 else None
    for unit, (gates, diffusions) in zip(units, nets):
        if len(gates | diffusions) == 1:
            continue
        drains = sorted(diffusions - {source}) if source else sorted(diffusions)
        unit.group = f"D={','.join(drains)} G={','.join(sorted(gates))}"
    return units, source


def plate_size(device):
    """(MIM, W, L) of a MIM plate in um, from its capm outline."""
    box = device.region.bbox()
    return "MIM", round(tech.um(box.width()), 4), round(tech.um(box.height()), 4)


def mim_units(extraction, sizes=None):
    """Units as capm plates, grouped by the top-plate net and the gates of the switches on the bottom plate.

    A bottom plate on a supply (a net that touches tap) or on a named net that no switch reaches is grouped by
    that net. With sizes, each (MIM, W, L), only the plates of those sizes are kept, so that a cell can hold other
    capacitors beside one array.
    """
    plates = [device for device in extraction.devices if device.kind == "MIM"]
    if sizes is not None:
        present = Counter(plate_size(device) for device in plates)
        plates = [device for device in plates if of_sizes(plate_size(device), sizes)]
        if not plates:
            present = ", ".join(f"{size_name(*found)} ({count})" for found, count in sorted(present.items()))
            raise CheckError(f"no MIM unit of {sizes_name(sizes)} in the layout; its units are {present or 'none'}")
    switches = {}
    for device in extraction.devices:
        if device.kind != "MIM":
            for net in (device.nets["S"], device.nets["D"]):
                switches.setdefault(net, set()).add(device.nets["G"])
    units = []
    for device in plates:
        unit = Unit(device.region.bbox(), [device])
        top, bottom = device.nets["A"], device.nets["B"]
        if top != bottom:
            if bottom in extraction.tied or (not bottom.startswith("$") and bottom not in switches):
                kind = bottom
            elif bottom in switches:
                kind = "switched by " + ",".join(sorted(switches[bottom]))
            else:
                kind = f"open {bottom}"
            unit.group = f"{top}/{kind}"
        units.append(unit)
    return units


def mos_shape(extraction, unit, source):
    """Diffusion, the poly that crosses it and their contacts, with the source side of every active finger."""
    diffusion = kdb.Region(unit.outline) & extraction.drawn["diff"]
    poly = extraction.drawn["poly"].interacting(diffusion)
    contacts = extraction.drawn["licon"] & (diffusion + poly)
    marks = []
    if unit.active and source is not None:
        for device in unit.devices:
            for x, y in device.sources.get(source, []):
                marks.append((round(x), round(y)))
    return diffusion + poly + contacts, marks


def mim_shape(extraction, unit):
    """The plate and its via3, with a mark on the side of the plate where its bottom-plate via2 lie."""
    plate = kdb.Region(unit.outline) & extraction.drawn["capm"]
    vias = extraction.drawn["via3"] & plate
    reach = tech.dbu(tech.rule("capm.11")) // 2
    near = extraction.drawn["via2"] & kdb.Region(unit.outline.enlarged(reach, reach))
    marks = []
    if not near.is_empty():
        box, via = unit.outline, near.bbox().center()
        offsets = {(box.center().x, box.top): via.y - box.top, (box.center().x, box.bottom): box.bottom - via.y,
                   (box.left, box.center().y): box.left - via.x, (box.right, box.center().y): via.x - box.right}
        marks.append(max(offsets, key=offsets.get))
    return plate + vias, marks


# CHECKS
def check_orientation(units, report):
    """Every unit drawn like the others of its kind, without rotation or mirror."""
    def mapping(reference, mine):
        return frozenset(index for index, trans in enumerate(TRANSFORMS)
                         if same(normalised(reference.shape, reference.marks, trans), mine))

    classes = []  # (reference unit, [(unit, transforms that map the reference onto it)])
    for unit in units:
        mine = normalised(unit.shape, unit.marks)
        for reference, members in classes:
            matching = mapping(reference, mine)
            if matching:
                members.append((unit, matching))
                break
        else:
            classes.append((unit, [(unit, mapping(unit, mine))]))
    turned = 0
    for reference, members in classes:
        # The orientation that most units share is taken as drawn.
        counts = Counter(matching for _, matching in members)
        usual = max(counts, key=lambda key: (counts[key], 0 in key))
        for unit, matching in members:
            if not matching & usual:
                turned += 1
                name = str(TRANSFORMS[min(matching)]).split()[0]
                report.fail(f"{'unit' if unit.active else 'dummy'} {unit.group} at {unit.where()} is turned the "
                            f"other way ({name} against the unit at {reference.where()})")
    report.lines.append(f"orientation: {len(classes)} kind(s) of unit drawing, {turned} unit(s) turned")


def place_on_grid(units, report):
    """Columns and rows of the units from their centres, which must fall on a regular array."""
    tolerance = min(min(unit.outline.width(), unit.outline.height()) for unit in units) / 4

    def clusters(values):
        starts = []
        for value in sorted(values):
            if not starts or value - starts[-1][-1] > tolerance:
                starts.append([value])
            else:
                starts[-1].append(value)
        return [(group[0], group[-1]) for group in starts]

    columns = clusters(unit.outline.center().x for unit in units)
    rows = clusters(unit.outline.center().y for unit in units)
    taken = {}
    for unit in units:
        x, y = unit.outline.center().x, unit.outline.center().y
        unit.column = next(index for index, (low, high) in enumerate(columns) if low <= x <= high)
        unit.row = next(index for index, (low, high) in enumerate(rows) if low <= y <= high)
        if (unit.column, unit.row) in taken:
            report.fail(f"units at {taken[(unit.column, unit.row)].where()} and {unit.where()} share one place "
                        "of the array")
        taken[(unit.column, unit.row)] = unit
    return taken, len(columns), len(rows)


def check_neighbours(units, report):
    taken, columns, rows = place_on_grid(units, report)
    active = [unit for unit in units if unit.active]
    report.lines.append(f"units: {len(units)} ({len(active)} active, {len(units) - len(active)} dummies) in "
                        f"{columns} columns and {rows} rows")
    sides = {"left": (-1, 0), "right": (1, 0), "below": (0, -1), "above": (0, 1)}
    missing = 0
    for unit in active:
        empty = [side for side, (dx, dy) in sides.items() if (unit.column + dx, unit.row + dy) not in taken]
        if empty:
            missing += 1
            report.fail(f"unit {unit.group} at {unit.where()} has no unit or dummy {' or '.join(empty)}")
    if not missing:
        report.lines.append("neighbours: every active unit has a unit or dummy on all four sides")


def check_centroids(groups, pattern, gradient, report):
    names = sorted(groups)
    for name in names:
        x, y = centroid(groups[name])
        report.centroids[name] = (x * tech.DBU * 1000, y * tech.DBU * 1000)
        report.lines.append(f"group {name}: {len(groups[name])} unit(s), centroid ({report.centroids[name][0]:.1f}, "
                            f"{report.centroids[name][1]:.1f}) nm")
    worst = None
    for first, second in combinations(names, 2):
        apart = distance(report.centroids[first], report.centroids[second])
        ppm, angle = residual(centroid(groups[first]), centroid(groups[second]), gradient)
        report.lines.append(f"pair {first} / {second}: centroids {apart:.1f} nm apart, gradient residual "
                            f"{ppm:.4f} ppm at {gradient:g} ppm/um, worst at {angle:.1f} deg")
        if worst is None or apart > worst[0]:
            worst = (apart, first, second)
    report.worst = worst
    report.lines.append(f"worst pair: {worst[1]} / {worst[2]}, centroids {worst[0]:.1f} nm apart")
    if pattern == "common-centroid":
        limit = tech.GRID * tech.DBU * 1000
        if worst[0] > limit + 1e-6:
            report.fail(f"centroids of {worst[1]} and {worst[2]} are {worst[0]:.1f} nm apart, more than one grid "
                        f"step ({limit:.0f} nm)")


def check_symmetry(units, groups, report):
    """An interdigitated pattern must map onto itself under the mirror about its vertical centre line."""
    box = kdb.Box()
    for unit in units:
        box += unit.outline
    twice_axis = box.left + box.right

    def places(members, mirrored):
        found = []
        for unit in members:
            x, y = unit.centre
            found.append((twice_axis - x if mirrored else x, y))
        return sorted(found)

    def coincide(first, second):
        return len(first) == len(second) and all(distance(a, b) <= tech.GRID for a, b in zip(first, second))

    names = sorted(groups)
    images = {}
    for name in names:
        image = places(groups[name], True)
        images[name] = [other for other in names if coincide(image, places(groups[other], False))]
    dummies = [unit for unit in units if not unit.active]
    if not coincide(places(dummies, True), places(dummies, False)):
        report.fail("the dummies are not symmetric about the pattern's vertical centre line")
    for name in names:
        if not images[name]:
            report.fail(f"the mirror image of group {name} about the vertical centre line at "
                        f"{tech.um(twice_axis / 2):.3f} um falls on no group")
        else:
            report.lines.append(f"symmetry: group {name} mirrors onto {', '.join(images[name])}")


@dataclass
class Opening:
    """One opening of a closed ring of tap."""
    kind: str  # p-tap or n-tap
    ring: kdb.Region  # the ring's merged tap, openings and tap strips included
    region: kdb.Region  # the opening
    area: int  # dbu^2
    others: kdb.Region  # tap inside the opening: another ring, an opened one or a loose tap
    wells: kdb.Region = None  # n-tap: the n-well under the ring


def box_text(box):
    return ", ".join(f"{tech.um(value):.3f}" for value in (box.left, box.bottom, box.right, box.top))


def tap_kinds(drawn):
    """p-tap and n-tap; an n-tap counts only in n-well, where it ties the well."""
    return {"p-tap": drawn["tap"] & drawn["psdm"], "n-tap": drawn["tap"] & drawn["nsdm"] & drawn["nwell"]}


def find_openings(drawn, report):
    """Every opening of every closed ring, and a report line for each ring, open or closed."""
    openings = []
    for kind, region in tap_kinds(drawn).items():
        for polygon in region.each_merged():
            where = box_text(polygon.bbox())
            if not polygon.holes():
                report.lines.append(f"ring: {kind} ({where}) um is open")
                continue
            ring = kdb.Region(polygon)
            wells = drawn["nwell"].interacting(ring) if kind == "n-tap" else None
            for hole in ring.holes().each():
                inside = kdb.Region(hole)
                openings.append(Opening(kind, ring, inside, hole.area(), drawn["tap"].overlapping(inside), wells))
    return openings


def enclosing(device, openings):
    """The openings that hold the whole of a device."""
    box = device.region.bbox()
    return [opening for opening in openings
            if box.inside(opening.region.bbox()) and (device.region - opening.region).is_empty()]


def innermost(openings):
    """The smallest of a device's openings, which lies inside every other that holds the device."""
    return min(openings, key=lambda opening: opening.area, default=None)


def strangers(extraction, opening, openings):
    """What an opening around MIM plates holds that is not theirs: a line for each, first to last.

    The plates' own circuit is every MOS device with a source or drain on a net of one of the plates that touches
    no tap, so a supply shared with other circuits does not count. A ring inside the opening is the plates' when
    any device that it holds belongs to that circuit; the rest of its devices, such as a bias divider beside the
    bias pfets, go with it. A resistor body is never the plates'.
    """
    inside = [device for device in extraction.devices + extraction.resistors if enclosing(device, [opening])]
    plates = {net for device in inside if device.kind == "MIM" for net in device.nets.values()} - extraction.tied
    found = [f"a {NAMES[device.kind]} at {device.where()}" for device in inside if device.kind == "RES"]
    rings = {}
    for other in openings:
        if other.ring is not opening.ring and (other.ring - opening.region).is_empty():
            rings.setdefault(id(other.ring), []).append(other)
    for members in rings.values():
        held = [device for device in inside if device.kind in ("NMOS", "PMOS") and enclosing(device, members)]
        if held and not any(set(device.sources) & plates for device in held):
            found.append(f"the {members[0].kind} ring ({box_text(members[0].ring.bbox())}) um of {len(held)} "
                         f"MOS device(s)")
    return found


def check_rings(extraction, kind, report, sizes=None):
    """Every MOS device and resistor body in a ring of its own tap kind, and MIM plates in a ring of their own.

    A device's own ring is the innermost closed ring of its tap kind around it, and the opening that holds the
    device must hold no other tap. A ring whose opening also holds another ring, such as a block's ring around
    several groups, is therefore no device's own ring, and a group whose ring is deleted fails inside it. A
    pfet's own ring must also sit in the n-well of its gate. MIM plates are checked when kind is mim. The ring of
    a unit-cap array also holds the rings of its switches, so a plate's own ring is the innermost closed p-tap
    ring around it that holds nothing but plates and the rings of their own circuit (see strangers). A block's
    ring around the array and other circuits is therefore no plate's own ring. A second ring drawn around the
    array alone holds the same things as the array's own, and it still stands in for it. With sizes, each
    (MIM, W, L), only the plates of those sizes need a ring, so that a block's other capacitors are left out.
    """
    openings = find_openings(extraction.drawn, report)
    guarded = [device for device in extraction.devices if device.kind != "MIM" or
               (kind == "mim" and (sizes is None or of_sizes(plate_size(device), sizes)))]
    guarded += extraction.resistors
    own, foreign = {}, {}
    for device in guarded:
        needed = NEEDS[device.kind]
        around = enclosing(device, [opening for opening in openings if opening.kind == needed])
        what = f"{NAMES[device.kind]} at {device.where()}"
        if not around:
            report.fail(f"{what} is not inside a closed {needed} ring")
            continue
        ring = innermost(around)
        if device.kind == "MIM":
            if id(ring) not in foreign:
                foreign[id(ring)] = strangers(extraction, ring, openings)
            if foreign[id(ring)]:
                report.fail(f"{what} has no ring of its own: its innermost closed {needed} ring "
                            f"({box_text(ring.ring.bbox())}) um also holds {len(foreign[id(ring)])} thing(s) off "
                            f"its plates' circuit, the first {foreign[id(ring)][0]}")
            continue
        if not ring.others.is_empty():
            other = next(ring.others.each_merged()).bbox()
            report.fail(f"{what} has no ring of its own: its innermost closed {needed} ring "
                        f"({box_text(ring.ring.bbox())}) um also holds tap at ({box_text(other)}) um")
            continue
        if ring.wells is not None and ring.wells.interacting(device.region).is_empty():
            report.fail(f"{what} lies in an n-well that its n-tap ring ({box_text(ring.ring.bbox())}) um does "
                        "not tie")
            continue
        own.setdefault(id(ring.ring), []).append(device)

    rings = {}
    for opening in openings:
        rings.setdefault(id(opening.ring), []).append(opening)
    for members in rings.values():
        first = members[0]
        held = sum(1 for device in guarded if NEEDS[device.kind] == first.kind and enclosing(device, members))
        others = sum(1 for opening in members for _ in opening.others.each_merged())
        line = (f"ring: {first.kind} ({box_text(first.ring.bbox())}) um is closed with {len(members)} opening(s) "
                f"and holds {held} device(s) of its kind")
        if others:
            line += f" and {others} other tap shape(s), so it is the own ring of no MOS device or resistor"
        else:
            line += f", the own ring of {len(own.get(id(first.ring), []))}"
        report.lines.append(line)
    counts = Counter(device.kind for device in guarded)
    report.lines.append(f"rings: {counts['NMOS'] + counts['PMOS']} MOS gate(s), {counts['RES']} resistor body(ies) "
                        f"and {counts['MIM']} MIM plate(s) need a ring")
    return len(guarded)


def check(path, units="mos", pattern="common-centroid", gradient=1.0, select=None, rings_only=False):
    """The geometric check of one matched structure in a GDS, or of the rings alone: a Report, failed or passed.

    select is a unit size such as pfet_24x3, or several joined by commas (mim_14p3x14p3,mim_7p15x14p3); the
    matched structure is then the units of those sizes, and the rest of the cell is checked for its rings only.
    """
    if units not in UNIT_KINDS:
        raise CheckError(f"unknown unit kind {units!r}: kinds are {', '.join(UNIT_KINDS)}")
    if pattern not in PATTERNS:
        raise CheckError(f"unknown pattern {pattern!r}: patterns are {', '.join(PATTERNS)}")
    if not gradient > 0:
        raise CheckError(f"gradient = {gradient} ppm/um: it must be positive")
    sizes = None
    if select is not None:
        if rings_only:
            raise CheckError("a unit size picks a matched structure, and a check of the rings alone has none")
        texts = select.split(",")
        sizes = [parse_size(text) for text in texts]
        for text, size in zip(texts, sizes):
            if (size[0] == "MIM") != (units == "mim"):
                raise CheckError(f"unit size {text} selects {'MIM' if size[0] == 'MIM' else 'MOS'} units, "
                                 f"not {units} units")
    layout, top = read_layout(path)
    extraction = Extraction(layout, top)

    if rings_only:
        report = Report(top.name, units, "rings")
        report.lines.append(f"check of {top.name} ({path}): rings only, {units} devices")
        if not check_rings(extraction, units, report):
            raise CheckError(f"{path}: the layout holds no device that needs a ring")
        return report

    report = Report(top.name, units, pattern)
    chosen = f", units of {sizes_name(sizes)} only" if sizes else ""
    report.lines.append(f"check of {top.name} ({path}): {units} units, {pattern}{chosen}")
    if units == "mos":
        found, source = mos_units(extraction, sizes)
    else:
        found, source = mim_units(extraction, sizes), None
    if not found:
        raise CheckError(f"{path}: the layout holds no {units} unit")
    for unit in found:
        unit.shape, unit.marks = mos_shape(extraction, unit, source) if units == "mos" else mim_shape(extraction, unit)
    groups = {}
    for unit in found:
        if unit.active:
            groups.setdefault(unit.group, []).append(unit)
    if units == "mos":
        if source is None:
            report.fail("no one net is shared by the diffusions of every active unit, so the current direction of "
                        "the units cannot be compared")
        else:
            report.lines.append(f"source net: {source}")
    if len(groups) < 2:
        report.fail(f"{len(groups)} matched group(s) found, a matched structure needs at least two")

    check_neighbours(found, report)
    check_orientation(found, report)
    if len(groups) >= 2:
        check_centroids(groups, pattern, gradient, report)
        if pattern == "interdigitated":
            check_symmetry(found, groups, report)
    check_rings(extraction, units, report, sizes)
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description="centroid, dummy, orientation and guard-ring check of a GDS")
    parser.add_argument("gds")
    parser.add_argument("--units", choices=UNIT_KINDS, default="mos")
    parser.add_argument("--pattern", choices=PATTERNS, default="common-centroid")
    parser.add_argument("--gradient", type=float, default=1.0, help="ppm/um for the gradient residual")
    scope = parser.add_mutually_exclusive_group()
    scope.add_argument("--select", metavar="SIZE",
                       help="the matched units are the units of this size (pfet_24x3), or of these sizes "
                            "joined by commas; other groups are checked for their rings only")
    scope.add_argument("--rings-only", action="store_true",
                       help="check every device's own ring and no matched structure")
    parser.add_argument("--report", help="also write the report here")
    args = parser.parse_args(argv)
    try:
        report = check(args.gds, args.units, args.pattern, args.gradient, args.select, args.rings_only)
    except CheckError as error:
        print(f"CHECK ERROR: {error}")
        return 2
    text = report.text()
    sys.stdout.write(text)
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(text)
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
