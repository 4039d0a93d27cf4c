import math
from dataclasses import dataclass, field

import klayout.db as kdb

from isoplate import tech
from isoplate.via import landings

LAYERS = ["met1", "met2", "met3", "met4"]
HORIZONTAL = [True, False, True, False]  # preferred direction of each layer
CUT_ABOVE = [tech.CUTS[(lower, upper)] for lower, upper in zip(LAYERS, LAYERS[1:])]
BLOCK = 8  # tracks on a side of the blocks that count held and kept-clear crossings

DIRECTIONS = [(1, 0), (-1, 0), (0, 1), (0, -1)]


# MEASURES
def gap(a, b):
    """Largest of the x and y gaps between two boxes given as (left, bottom, right, top); negative when they overlap."""
    return max(b[0] - a[2], a[0] - b[2]), max(b[1] - a[3], a[1] - b[3])


def too_close(a, b, space):
    # The square measure is stricter than the Euclidean one of the kit's deck near corners.
    x, y = gap(a, b)
    return x < space and y < space


def shifted(rect, dx, dy):
    return (rect[0] + dx, rect[1] + dy, rect[2] + dx, rect[3] + dy)


def on_tracks(length):
    """A length in database units rounded up to whole least pitches, for cells placed on the router's tracks."""
    pitch = least_pitch()
    return -(-length // pitch) * pitch


def cut_space(cut):
    return tech.dbu(tech.rule(tech.CUT_RULES[cut][1]))


def least_pitch():
    """Least track pitch in database units: a landing on one track and a landing on the next keep their spacing."""
    least = 0
    for index, metal in enumerate(LAYERS):
        width = tech.dbu(tech.rule(tech.WIDTH_RULE[metal]))
        sizes = [(width, width)]
        if index:
            sizes.append(landings(CUT_ABOVE[index - 1], HORIZONTAL[index - 1], HORIZONTAL[index])[1])
        if index < len(LAYERS) - 1:
            sizes.append(landings(CUT_ABOVE[index], HORIZONTAL[index], HORIZONTAL[index + 1])[0])
        across = max(height if HORIZONTAL[index] else width for width, height in sizes)
        least = max(least, across + tech.dbu(tech.rule(tech.SPACE_RULE[metal])))
    step = 2 * tech.GRID
    return -(-least // step) * step


# SHAPES AT A CROSSING
class Geometry:
    """Shapes that may sit around one track crossing of each layer, about the crossing, in database units."""

    def __init__(self, step):
        self.pitch = step
        self.width = [tech.dbu(tech.rule(tech.WIDTH_RULE[metal])) for metal in LAYERS]
        self.space = [tech.dbu(tech.rule(tech.SPACE_RULE[metal])) for metal in LAYERS]
        self.wide_space = [tech.dbu(tech.rule(tech.WIDE_SPACE_RULE[metal])) for metal in LAYERS]
        self.area = [tech.rule(tech.AREA_RULE[metal]) / tech.DBU ** 2 for metal in LAYERS]
        self.hole = [round(tech.rule(tech.HOLE_RULE[metal]) / tech.DBU ** 2) for metal in LAYERS]
        self.pads = {}  # (layer, cut) -> landing box
        for lower, cut in enumerate(CUT_ABOVE):
            below, above = landings(cut, HORIZONTAL[lower], HORIZONTAL[lower + 1])
            self.pads[(lower, cut)] = self.centred(*below)
            self.pads[(lower + 1, cut)] = self.centred(*above)
        self.core = [self.centred(w, w) for w in self.width]
        sizes = [tech.dbu(tech.rule(tech.CUT_RULES[cut][0])) for cut in CUT_ABOVE]
        self.cut = [self.centred(size, size) for size in sizes]  # the cut of a via from each layer up
        half = step // 2
        self.arms = []  # the four half wires to the neighbouring crossings, in DIRECTIONS order
        self.edges = []  # the wire to the crossing east and the one north
        self.runs = []  # those wires with the cores at both ends
        for w in self.width:
            self.arms.append([(0, -w // 2, half, w // 2), (-half, -w // 2, 0, w // 2),
                              (-w // 2, 0, w // 2, half), (-w // 2, -half, w // 2, 0)])
            self.edges.append([(0, -w // 2, step, w // 2), (-w // 2, 0, w // 2, step)])
            self.runs.append([(-w // 2, -w // 2, step + w // 2, w // 2), (-w // 2, -w // 2, w // 2, step + w // 2)])
        self.through = [self.through_area(layer) >= self.area[layer] for layer in range(len(LAYERS))]
        self.pad_blocks = {key: self.blockset(key[0], [box], self.space[key[0]]) for key, box in self.pads.items()}

    @staticmethod
    def centred(width, height):
        return (-width // 2, -height // 2, width // 2, height // 2)

    def layer_pads(self, layer):
        return [box for (index, _), box in self.pads.items() if index == layer]

    def through_area(self, layer):
        """Area of the two landings of a via in and a via out of one crossing, with no wire on the layer."""
        pads = self.layer_pads(layer)
        if len(pads) < 2:
            return 0
        a, b = pads
        overlap = (min(a[2], b[2]) - max(a[0], b[0])) * (min(a[3], b[3]) - max(a[1], b[1]))
        return (a[2] - a[0]) * (a[3] - a[1]) + (b[2] - b[0]) * (b[3] - b[1]) - overlap

    def most(self, layer):
        """Core and landings of one crossing: what another net may hold there, arms aside."""
        return [self.core[layer]] + self.layer_pads(layer)

    def blockset(self, layer, shapes, space):
        """Offsets (in tracks) of crossings whose core, landings or arms would come closer than space to shapes,
        given about a crossing.

        An arm counts only where it points at a crossing that another net may hold.
        """
        def near(others):
            offsets = set()
            for box in shapes:
                for other in others:
                    # crossings whose shape lies closer than space, along x and along y
                    i0 = math.floor((box[0] - other[2] - space) / self.pitch) + 1
                    i1 = math.ceil((box[2] - other[0] + space) / self.pitch) - 1
                    j0 = math.floor((box[1] - other[3] - space) / self.pitch) + 1
                    j1 = math.ceil((box[3] - other[1] + space) / self.pitch) - 1
                    offsets.update((di, dj) for di in range(i0, i1 + 1) for dj in range(j0, j1 + 1))
            return offsets

        first = near(self.most(layer)) | {(0, 0)}
        blocked = set(first)
        for (ai, aj), arm in zip(DIRECTIONS, self.arms[layer]):
            blocked.update(offset for offset in near([arm]) if (offset[0] + ai, offset[1] + aj) not in first)
        blocked.discard((0, 0))
        return sorted(blocked)


# OBSTACLES
@dataclass
class Obstacle:
    box: tuple
    owner: str  # None for metal of no routed net
    space: int  # database units this obstacle asks of other nets' metal; 0 for the layer's own rule
    wide: bool = False
    plate: kdb.Region = None  # a capm's bottom plate, whose net may come close only as it merges with it


class Index:
    """Obstacle boxes of one layer in square buckets."""

    SIZE = 4000

    def __init__(self):
        self.buckets = {}

    def keys(self, box):
        for bx in range(box[0] // self.SIZE, box[2] // self.SIZE + 1):
            for by in range(box[1] // self.SIZE, box[3] // self.SIZE + 1):
                yield bx, by

    def add(self, obstacle):
        for key in self.keys(obstacle.box):
            self.buckets.setdefault(key, []).append(obstacle)

    def remove(self, obstacle):
        for key in self.keys(obstacle.box):
            self.buckets[key].remove(obstacle)

    def near(self, box, reach):
        seen = set()
        for key in self.keys((box[0] - reach, box[1] - reach, box[2] + reach, box[3] + reach)):
            for obstacle in self.buckets.get(key, ()):
                if id(obstacle) not in seen:
                    seen.add(id(obstacle))
                    yield obstacle


@dataclass
class KeepOut:
    box: tuple
    space: int  # database units that a new cut keeps from box
    reusable: bool  # a drawn cut, which a new cut may sit exactly on


# HOLDINGS
@dataclass
class Work:
    """What one net holds while it is routed."""

    name: str
    wide: int = 0  # width in database units for a wide net
    nodes: list = field(default_factory=list)
    reserved: list = field(default_factory=list)
    edges: list = field(default_factory=list)  # (node, node) on one layer
    vias: list = field(default_factory=list)  # (lower node, cut)
    stubs: list = field(default_factory=list)  # (layer, [box, ...])
    dynamic: list = field(default_factory=list)  # (layer, Obstacle) for wide metal and stubs

    @property
    def keeps_wide_space(self):
        return self.wide > tech.dbu(tech.WIDE)


# GRID
class Grid:
    """The crossings of the tracks over one area, the obstacles and keep-outs at each, and what each net holds.

    A crossing is a node: an index over the layer, the column i and the row j. A net holds the crossings its wires
    and vias pass (one net to a crossing) and keeps clear those that another net's metal would come too close to.
    """

    def __init__(self, drawn, nets, box, step, axis=None):
        """Tracks at pitch step over box, a column's edge on the mirror axis when there is one (database units)."""
        self.geometry = Geometry(step)
        self.pitch = step
        phase_x = 0 if axis is None else (axis - step // 2) % step
        margin = step // 2
        self.ox = phase_x + math.ceil((box.left + margin - phase_x) / step) * step
        self.oy = math.ceil((box.bottom + margin) / step) * step
        self.nx = (box.right - margin - self.ox) // step + 1
        self.ny = (box.top - margin - self.oy) // step + 1
        if self.nx < 2 or self.ny < 2:
            raise ValueError(f"the area holds fewer than two tracks each way at a pitch of {tech.um(step):g} um")
        self.plane = self.nx * self.ny

        self.obstacles(drawn, nets)
        self.wide_offsets = {}
        self.busy = {}
        self.occupant = {}
        self.reservations = {}
        self.work = {}  # net name -> Work of each net routed so far

    # CROSSINGS
    def index(self, layer, i, j):
        return (layer * self.ny + j) * self.nx + i

    def decode(self, node):
        layer, rest = divmod(node, self.plane)
        j, i = divmod(rest, self.nx)
        return layer, i, j

    def centre(self, i, j):
        return self.ox + i * self.pitch, self.oy + j * self.pitch

    def inside(self, i, j):
        return 0 <= i < self.nx and 0 <= j < self.ny

    def column(self, x):
        """Column of the crossing nearest x, as a pin's centre is taken."""
        return (x - self.ox + self.pitch // 2) // self.pitch

    # OBSTACLES
    def obstacles(self, drawn, nets):
        self.index_of = [Index() for _ in LAYERS]
        self.routed_of = [Index() for _ in LAYERS]  # metal of routed nets that other nets must keep clear of
        self.static_ok = {}
        self.facing = {}  # (box, capm) -> faces_capm's answer
        self.owned = [dict() for _ in LAYERS]  # net -> Region of its pins' metal
        self.blocked = {}  # (kind, node) -> set of owners whose metal is too close
        space_capm = tech.dbu(tech.rule("capm.11"))
        wide = tech.dbu(tech.WIDE)
        metals = [kdb.Region([box for name, box in drawn.shapes if name == metal]).merged() for metal in LAYERS]
        for layer, metal in enumerate(LAYERS):
            for net in nets:
                pins = kdb.Region([pin.box for pin in net.pins if pin.layer == metal])
                if not pins.is_empty():
                    self.owned[layer][net.name] = metals[layer].interacting(pins)

        # A net also owns the metal that cuts join to its pins' metal, such as the rest of a via stack. A via3 on
        # capm joins met4 to the top plate alone, and the met3 under it is the other plate.
        capm = kdb.Region([box for name, box in drawn.shapes if name == "capm"])
        cuts = [kdb.Region([box for name, box in drawn.shapes if name == cut]) for cut in CUT_ABOVE]
        cuts[-1] = cuts[-1].not_interacting(capm)
        for _ in range(len(LAYERS)):
            for lower in range(len(CUT_ABOVE)):
                for here, there in ((lower, lower + 1), (lower + 1, lower)):
                    for name, own in list(self.owned[here].items()):
                        joined = metals[there].interacting(cuts[lower].interacting(own))
                        if not joined.is_empty():
                            self.owned[there][name] = (self.owned[there].get(name, kdb.Region()) + joined).merged()

        for layer, metal in enumerate(LAYERS):
            merged = metals[layer]
            names = sorted(self.owned[layer])
            for polygon in merged.each():
                single = kdb.Region(polygon)
                owners = [name for name in names if not self.owned[layer][name].interacting(single).is_empty()]
                if len(owners) > 1:
                    raise ValueError(f"pins of nets {' and '.join(owners)} share metal on {metal}")
                owner = owners[0] if owners else None
                huge = single.sized(-(wide // 2)).sized(wide // 2)
                for piece in single.decompose_trapezoids_to_region().each():
                    self.add_obstacle(layer, Obstacle(self.box_of(piece), owner, 0))
                for piece in huge.decompose_trapezoids_to_region().each():
                    self.add_obstacle(layer, Obstacle(self.box_of(piece), owner, 0, wide=True))
        met3 = LAYERS.index("met3")
        plates = metals[met3]
        for name, box in drawn.shapes:
            if name != "capm":
                continue
            # Routing keeps clear of capm below met4, and only the net of the plate may bring met3 close, where it
            # leaves no edge of its own facing the capm.
            plate = plates.interacting(kdb.Region(box))
            owner = next((net for net, own in sorted(self.owned[met3].items())
                          if not own.interacting(plate).is_empty()), None)
            for layer in range(met3):
                self.add_obstacle(layer, Obstacle(self.box_of(box), None, space_capm))
            self.add_obstacle(met3, Obstacle(self.box_of(box), owner, space_capm, plate=plate))

        # CUT KEEP-OUTS
        # No net's via3 may land on capm, where it would join the top plate. A new cut also keeps the cut spacing
        # from cuts already drawn, because the pin metal of its own net does not keep it away from them.
        self.cut_index = {cut: Index() for cut in CUT_ABOVE}
        for name, box in drawn.shapes:
            if name == "capm":
                self.keep_cut_off(KeepOut(self.box_of(box), tech.dbu(tech.rule("capm.5")), reusable=False), "via3")
            elif name in CUT_ABOVE:
                self.keep_cut_off(KeepOut(self.box_of(box), cut_space(name), reusable=True), name)

    def keep_cut_off(self, keep_out, cut):
        """Forbid a via of cut at every crossing where its cut would come too close to keep_out.

        A cut drawn exactly where a via's cut would be is that cut again, so a reusable keep-out leaves it free.
        """
        lower = CUT_ABOVE.index(cut)
        self.cut_index[cut].add(keep_out)
        cut_box = self.geometry.cut[lower]
        left, bottom, right, top = keep_out.box
        reach = keep_out.space + cut_box[2]
        i0 = max(0, math.ceil((left - reach - self.ox) / self.pitch))
        i1 = min(self.nx - 1, (right + reach - self.ox) // self.pitch)
        j0 = max(0, math.ceil((bottom - reach - self.oy) / self.pitch))
        j1 = min(self.ny - 1, (top + reach - self.oy) // self.pitch)
        for i in range(i0, i1 + 1):
            for j in range(j0, j1 + 1):
                x, y = self.centre(i, j)
                box = shifted(cut_box, x, y)
                if (keep_out.reusable and box == keep_out.box) or not too_close(box, keep_out.box, keep_out.space):
                    continue
                for layer in (lower, lower + 1):
                    self.blocked.setdefault((cut, self.index(layer, i, j)), set()).add(None)

    def cuts_clear(self, cut, box):
        """True when cuts anywhere in box (absolute) keep clear of every cut keep-out of their kind."""
        reach = max([cut_space(name) for name in CUT_ABOVE] + [tech.dbu(tech.rule("capm.5"))])
        return not any(too_close(box, keep_out.box, keep_out.space)
                       for keep_out in self.cut_index[cut].near(box, reach))

    @staticmethod
    def box_of(shape):
        box = shape.bbox()
        return (box.left, box.bottom, box.right, box.top)

    def keeps_off(self, boxes, obstacle, net):
        """True when metal of net in boxes, one piece, must keep the obstacle's spacing."""
        if obstacle.owner != net:
            return True
        return obstacle.plate is not None and self.faces_capm(boxes, obstacle)

    def faces_capm(self, boxes, obstacle, run=None):
        """True when an edge of the metal in boxes, off the plate, comes closer than the keep-out to the capm.

        The check area of an edge runs out from it, and on past its ends except where they meet the plate, so metal
        that only widens the plate is left free, as Magic's capm.11 leaves it. For a wire one track long (run is
        "east" or "north") only its sides count, because its ends lie in cores that the wires or landings beside them
        cover.
        """
        key = (tuple(boxes), obstacle.box, run)
        if key in self.facing:
            return self.facing[key]
        plate = obstacle.plate
        capm = kdb.Region(kdb.Box(*obstacle.box))
        metal = kdb.Region([kdb.Box(*box) for box in boxes]).merged()
        found = False
        for edge in ((metal - plate).edges() - plate.edges()).each():
            if run is not None:
                if (edge.dy() == 0) != (run == "east"):
                    continue
                ends = [0, 0]
            else:
                ends = [0 if self.touches(plate, point) else obstacle.space for point in (edge.p1, edge.p2)]
            if not (kdb.Edges([edge]).extended(ends[0], ends[1], obstacle.space, 0, False) & capm).is_empty():
                found = True
                break
        self.facing[key] = found
        return found

    @staticmethod
    def touches(region, point):
        spot = kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
        return not region.interacting(kdb.Region(spot)).is_empty()

    def spacing(self, layer, obstacle, wide):
        if obstacle.space:
            return obstacle.space
        if wide or obstacle.wide:
            return self.geometry.wide_space[layer]
        return self.geometry.space[layer]

    def kinds(self, layer):
        """Shapes checked against obstacles at each crossing: core, the wires east and north, and each landing."""
        g = self.geometry
        kinds = [("core", [g.core[layer]]), ("east", [g.edges[layer][0]]), ("north", [g.edges[layer][1]])]
        kinds += [(cut, [box]) for (index, cut), box in g.pads.items() if index == layer]
        return kinds

    def add_obstacle(self, layer, obstacle):
        self.index_of[layer].add(obstacle)
        g = self.geometry
        space = self.spacing(layer, obstacle, False)
        left, bottom, right, top = obstacle.box
        reach = space + self.pitch
        i0 = max(0, math.ceil((left - reach - self.ox) / self.pitch))
        i1 = min(self.nx - 1, (right + reach - self.ox) // self.pitch)
        j0 = max(0, math.ceil((bottom - reach - self.oy) / self.pitch))
        j1 = min(self.ny - 1, (top + reach - self.oy) // self.pitch)
        kinds = self.kinds(layer)
        for i in range(i0, i1 + 1):
            for j in range(j0, j1 + 1):
                x, y = self.centre(i, j)
                node = self.index(layer, i, j)
                for kind, shapes in kinds:
                    if not any(too_close(shifted(box, x, y), obstacle.box, space) for box in shapes):
                        continue
                    owner = obstacle.owner
                    # A core is judged with the wire or the landing it always belongs to.
                    if obstacle.plate is not None and kind != "core":
                        run = kind if kind in ("east", "north") else None
                        faces = [g.runs[layer][kind == "north"]] if run else shapes
                        if self.faces_capm([shifted(box, x, y) for box in faces], obstacle, run):
                            owner = None
                    self.blocked.setdefault((kind, node), set()).add(owner)

    def conflicts(self, layer, boxes, net, wide=False):
        """Routed nets whose metal comes too close to boxes (absolute), or None where other metal does."""
        reach = max(self.geometry.wide_space[layer], tech.dbu(tech.rule("capm.11")))
        key = (layer, tuple(boxes), net, wide)
        if key not in self.static_ok:
            self.static_ok[key] = not any(
                too_close(box, obstacle.box, self.spacing(layer, obstacle, wide))
                and self.keeps_off(boxes, obstacle, net)
                for box in boxes for obstacle in self.index_of[layer].near(box, reach))
        if not self.static_ok[key]:
            return None
        found = set()
        for box in boxes:
            for obstacle in self.routed_of[layer].near(box, reach):
                if obstacle.owner != net and too_close(box, obstacle.box, self.spacing(layer, obstacle, wide)):
                    found.add(obstacle.owner)
        return found

    def kind_ok(self, kind, node, net):
        owners = self.blocked.get((kind, node))
        return not owners or owners == {net}


    # OCCUPANCY
    def others(self, node, net):
        """Other nets that hold or keep clear the crossing."""
        found = set()
        occupant = self.occupant.get(node)
        if occupant is not None and occupant != net:
            found.add(occupant)
        for name in self.reservations.get(node, ()):
            if name != net:
                found.add(name)
        return found

    def holders(self, layer, i, j, offsets, net):
        """Other nets that hold a crossing at one of the offsets from (i, j)."""
        found = set()
        for di, dj in offsets:
            if self.inside(i + di, j + dj):
                occupant = self.occupant.get(self.index(layer, i + di, j + dj))
                if occupant is not None and occupant != net:
                    found.add(occupant)
        return found

    def block(self, node):
        layer, i, j = self.decode(node)
        return layer, i // BLOCK, j // BLOCK

    def count(self, node, change):
        key = self.block(node)
        self.busy[key] = self.busy.get(key, 0) + change

    def quiet(self, layer, i0, j0, i1, j1):
        """True when no net holds or keeps clear a crossing between (i0, j0) and (i1, j1) on a layer."""
        return not any(self.busy.get((layer, bi, bj)) for bi in range(i0 // BLOCK, i1 // BLOCK + 1)
                       for bj in range(j0 // BLOCK, j1 // BLOCK + 1))

    def hold(self, work, node):
        self.occupant[node] = work.name
        work.nodes.append(node)
        self.count(node, 1)

    def reserve(self, work, node):
        counts = self.reservations.setdefault(node, {})
        counts[work.name] = counts.get(work.name, 0) + 1
        work.reserved.append(node)
        self.count(node, 1)

    def release(self, name):
        work = self.work.pop(name)
        for node in work.nodes:
            if self.occupant.get(node) == name:
                del self.occupant[node]
                self.count(node, -1)
        for node in work.reserved:
            self.count(node, -1)
            counts = self.reservations[node]
            counts[name] -= 1
            if not counts[name]:
                del counts[name]
            if not counts:
                del self.reservations[node]
        for layer, obstacle in work.dynamic:
            self.routed_of[layer].remove(obstacle)

    def reserve_around(self, work, layer, i, j, offsets):
        """Keep clear for work the crossings at offsets from (i, j) that lie on the grid."""
        for di, dj in offsets:
            if self.inside(i + di, j + dj):
                self.reserve(work, self.index(layer, i + di, j + dj))

    def add_routed(self, work, layer, box):
        """Metal of work off the crossings, such as a stub or a wide net's square, that other nets keep clear of."""
        obstacle = Obstacle(box, work.name, 0, wide=work.keeps_wide_space)
        self.routed_of[layer].add(obstacle)
        work.dynamic.append((layer, obstacle))

    # WIDE NETS
    def wide_shapes(self, work, layer, i, j, kind):
        x, y = self.centre(i, j)
        half = work.wide // 2
        if kind == "core":
            return [(x - half, y - half, x + half, y + half)]
        if kind == "east":
            return [(x, y - half, x + self.pitch, y + half)]
        return [(x - half, y, x + half, y + self.pitch)]

    def wide_blocks(self, work, layer, kind):
        """Offsets of crossings under a wide shape, and of those that other nets' shapes must keep clear of."""
        key = (work.wide, layer, kind)
        if key not in self.wide_offsets:
            g = self.geometry
            shapes = self.wide_shapes(work, layer, 0, 0, kind)
            shapes = [shifted(box, -self.ox, -self.oy) for box in shapes]
            space = g.wide_space[layer] if work.keeps_wide_space else g.space[layer]
            halo = g.blockset(layer, shapes, space)
            half = self.pitch // 2
            cover = [(di, dj) for di, dj in halo
                     if any(too_close(box, (di * self.pitch - half, dj * self.pitch - half,
                                            di * self.pitch + half, dj * self.pitch + half), 1) for box in shapes)]
            reach = max(max(abs(di), abs(dj)) for di, dj in halo)
            self.wide_offsets[key] = (cover + [(0, 0)], halo, reach)
        return self.wide_offsets[key]
