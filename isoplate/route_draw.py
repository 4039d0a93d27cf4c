from dataclasses import dataclass

import klayout.db as kdb

from isoplate import tech
from isoplate.layout import Drawn
from isoplate.route_grid import CUT_ABOVE, HORIZONTAL, LAYERS
from isoplate.via import single_via, via_stack


@dataclass
class Routed:
    drawn: Drawn  # the wires, landings and cuts of every net
    shapes: dict  # net name -> list of (layer, Box) of that net alone
    vias: int
    length: float  # um of wire between track centres
    tear_ups: int
    nets: int = 0


class Drawing:
    """The metal of each net: a found path committed into the grid as wires and vias, and in the end every net's
    wires, vias and stubs drawn as shapes."""

    def __init__(self, grid):
        self.grid = grid

    # COMMIT
    def commit_path(self, work, path, soft):
        """Hold a path's crossings for work and keep clear those its landings or wide metal come close to.

        The path of a soft search holds nothing: it only joins the crossings from which the next pin is searched.
        """
        grid = self.grid
        g = grid.geometry
        if soft:
            work.nodes.extend(path)
            return
        for node in path:
            if grid.occupant.get(node) != work.name:
                grid.hold(work, node)
        for a, b in zip(path, path[1:]):
            la, ia, ja = grid.decode(a)
            lb, ib, jb = grid.decode(b)
            if la == lb:
                work.edges.append((a, b))
                if work.wide:
                    for kind in ("core", "east" if ja == jb else "north"):
                        i, j = (min(ia, ib), min(ja, jb)) if kind != "core" else (ib, jb)
                        self.commit_wide(work, la, i, j, kind)
            else:
                cut = CUT_ABOVE[min(la, lb)]
                work.vias.append((min(a, b), cut))
                if not work.wide:
                    for layer, node in ((la, a), (lb, b)):
                        _, i, j = grid.decode(node)
                        grid.reserve_around(work, layer, i, j, g.pad_blocks[(layer, cut)])
                else:
                    self.commit_wide(work, lb, ib, jb, "core")
        if work.wide:
            la, ia, ja = grid.decode(path[0])
            self.commit_wide(work, la, ia, ja, "core")

    def commit_wide(self, work, layer, i, j, kind):
        """Hold the crossings under a wide net's square or wire at (i, j) and keep clear those around it."""
        grid = self.grid
        cover, halo, _ = grid.wide_blocks(work, layer, kind)
        for di, dj in cover:
            if grid.inside(i + di, j + dj):
                node = grid.index(layer, i + di, j + dj)
                if grid.occupant.get(node) is None:
                    grid.hold(work, node)
        grid.reserve_around(work, layer, i, j, halo)
        for box in grid.wide_shapes(work, layer, i, j, kind):
            grid.add_routed(work, layer, box)

    # SHAPES
    def draw(self, nets, tear_ups):
        """Every net's wires, vias and stubs, with the tear-ups the routing took."""
        grid = self.grid
        g = grid.geometry
        drawn = Drawn()
        shapes = {}
        vias = 0
        length = 0
        for net in nets:
            work = grid.work[net.name]
            own = Drawn()
            metal = [kdb.Region() for _ in LAYERS]
            for a, b in work.edges:
                layer, ia, ja = grid.decode(a)
                _, ib, jb = grid.decode(b)
                (xa, ya), (xb, yb) = grid.centre(ia, ja), grid.centre(ib, jb)
                half = (work.wide or g.width[layer]) // 2
                metal[layer].insert(kdb.Box(min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half,
                                            max(ya, yb) + half))
                length += grid.pitch
            for node, cut in work.vias:
                layer, i, j = grid.decode(node)
                x, y = grid.centre(i, j)
                if work.wide:
                    half = work.wide // 2
                    stack = via_stack(LAYERS[layer], LAYERS[layer + 1], tech.um(work.wide), tech.um(work.wide))
                    part = stack.moved(x - half, y - half)
                else:
                    part = single_via(cut, x, y, HORIZONTAL[layer], HORIZONTAL[layer + 1])
                for name, box in part.shapes:
                    if name in LAYERS:
                        metal[LAYERS.index(name)].insert(box)
                    else:
                        own.add(name, box.left, box.bottom, box.right, box.top)
                vias += 1
            for layer, boxes in work.stubs:
                for box in boxes:
                    metal[layer].insert(kdb.Box(*box))
            for layer, region in enumerate(metal):
                if region.is_empty():
                    continue
                # Same-net metal closer than the spacing, such as a landing beside a wire of its own net, is filled,
                # and so is a hole too small for the kit that a stub leaves between a wire and the pins' metal.
                space = g.wide_space[layer] if work.keeps_wide_space else g.space[layer]
                close = tech.snap_up(-(-space // 2))
                pins = grid.owned[layer].get(net.name, kdb.Region())
                joined = (region + pins).merged().sized(close).sized(-close)
                joined += joined.holes().with_area(0, g.hole[layer], False)
                filled = joined.merged() - pins
                for piece in filled.decompose_trapezoids_to_region().each():
                    box = piece.bbox()
                    own.add(LAYERS[layer], box.left, box.bottom, box.right, box.top)
            shapes[net.name] = list(own.shapes)
            drawn.shapes.extend(own.shapes)
        return Routed(drawn, shapes, vias, tech.um(length), tear_ups, len(nets))
