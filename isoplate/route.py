from dataclasses import dataclass

from isoplate import tech
from isoplate.route_access import Access
from isoplate.route_draw import Drawing, Routed
from isoplate.route_grid import CUT_ABOVE, HORIZONTAL, LAYERS, Grid, Work, least_pitch, on_tracks
from isoplate.route_pairs import Mirror, shared_axis
from isoplate.route_search import Search

# The router's parts, each a module of its own kind of knowledge:
#   route_grid    the track grid, the obstacles and keep-outs at each crossing, and what each net holds
#   route_search  A* over the crossings: the moves, their costs and penalties, and the window
#   route_access  the crossings near a pin and the stubs swept from them onto it
#   route_pairs   mirror images about the pairs' axis and the copy of a pair's second net
#   route_draw    a found path committed into the grid, and the shapes of every net
# This module holds the nets, the order they are routed in and the tear-ups.
__all__ = ["CUT_ABOVE", "HORIZONTAL", "LAYERS", "Net", "Pair", "RouteError", "Routed", "Router", "least_pitch",
           "on_tracks", "route"]


# NETS
class RouteError(ValueError):
    """A net that cannot be routed. The message starts with the net's name."""

    def __init__(self, net, reason):
        super().__init__(f"net {net}: {reason}")
        self.net = net


@dataclass
class Net:
    name: str
    pins: list  # a layout.Pin for each terminal; only its layer and box are read
    width: float = 0.0  # um, 0 for one track


@dataclass
class Pair:
    """Two nets drawn as mirror images of each other about a vertical axis at x (um)."""

    first: Net
    second: Net
    axis: float


# ROUTER
class Router:
    """Routes nets and mirrored pairs one at a time, and tears up the nets in the way of one that fails."""

    def __init__(self, drawn, nets, area, pairs, step, tear_ups):
        self.tear_ups = tear_ups
        self.pairs = list(pairs)
        self.nets = list(nets)
        for pair in self.pairs:
            self.nets += [pair.first, pair.second]
        names = [net.name for net in self.nets]
        duplicates = sorted({name for name in names if names.count(name) > 1})
        if duplicates:
            raise ValueError(f"net {duplicates[0]} is given twice")
        self.by_name = {net.name: net for net in self.nets}
        for net in self.nets:
            if len(net.pins) < 2:
                raise RouteError(net.name, f"has {len(net.pins)} pin, and a net needs two or more")
            for pin in net.pins:
                if pin.layer not in LAYERS:
                    raise RouteError(net.name, f"has a pin on {pin.layer}, and the router works on {', '.join(LAYERS)}")

        box = area if area is not None else drawn.bbox()
        if box.empty():
            raise ValueError("nothing to route in: the area is empty")
        axis = shared_axis(self.pairs)
        self.grid = Grid(drawn, self.nets, box, step, axis)
        self.mirror = Mirror(self.grid, axis) if self.pairs else None
        self.access = Access(self.grid)
        self.search = Search(self.grid, self.mirror)
        self.drawing = Drawing(self.grid)

    # CHECKS
    def check_pair(self, pair):
        """The side of the axis a pair's first net keeps to (True for the left), once its pins are checked."""
        flipped = sorted((pin.layer, *self.mirror.box(Grid.box_of(pin.box))) for pin in pair.first.pins)
        second = sorted((pin.layer, pin.box.left, pin.box.bottom, pin.box.right, pin.box.top)
                        for pin in pair.second.pins)
        if flipped != second:
            raise RouteError(pair.second.name, f"its pins are not the mirror images of those of {pair.first.name}")
        if pair.first.width or pair.second.width:
            raise RouteError(pair.first.name, "a mirrored pair is routed one track wide")
        sides = self.mirror.sides(pair.first.pins)
        if len(sides) != 1:
            raise RouteError(pair.first.name, "its pins lie on both sides of the mirror axis")
        return sides.pop()

    # ONE NET
    def route_net(self, net, soft=False, twin=None):
        """Route one net into the grid. Returns the set of nets in its way after a soft search, else None.

        A hard search that fails leaves nothing behind and raises LookupError. twin is (the partner's name, True for
        the left side) when the net is the first of a mirrored pair.
        """
        grid = self.grid
        wide = tech.on_grid(f"net {net.name} width", net.width) if net.width else 0
        if wide and len(net.pins) != 2:
            raise RouteError(net.name, "a wide net must join exactly two pins")
        if wide and wide % (2 * tech.GRID):
            raise RouteError(net.name, "a wide net's width must be a multiple of 10 nm")
        work = Work(net.name, wide)
        grid.work[net.name] = work
        in_the_way = set()
        try:
            reach = [self.access.reach(net, pin, wide, soft) for pin in net.pins]
            if twin is not None:
                partner = self.by_name[twin[0]]
                landing = set()
                for pin in partner.pins:
                    landing |= set(self.access.reach(partner, pin))
            for number, choices in enumerate(reach):
                if twin is not None:
                    mirror = self.mirror
                    choices = {node: value for node, value in choices.items()
                               if mirror.own_side(grid.decode(node)[1], twin[1])
                               and not mirror.crosses_axis(grid.decode(node)[1], value[1], twin[1])
                               and mirror.flip(node) in landing}
                    reach[number] = choices
                if not choices:
                    raise LookupError(f"pin {number + 1} on {net.pins[number].layer} has no legal landing on the "
                                      f"track grid")
            remaining = list(range(1, len(net.pins)))
            tree = dict(reach[0])
            chosen = []  # (crossing, sweep) of each pin, for two pins may land on one crossing
            first = True
            while remaining:
                number = remaining.pop(0)
                targets = reach[number]
                path = None
                windows = [self.search.window(net.pins, False), self.search.window(net.pins, True)]
                for window in windows[: 1 if windows[0] == windows[1] else 2]:
                    sources = {node: value[3] for node, value in tree.items()} if first else \
                        {node: 0 for node in work.nodes}
                    path = self.search.find(work, sources, {node: value[3] for node, value in targets.items()},
                                            window, soft, twin)
                    if path is not None:
                        break
                if path is None:
                    raise LookupError("no path")
                if first:
                    chosen.append((path[0], reach[0][path[0]]))
                    first = False
                chosen.append((path[-1], targets[path[-1]]))
                if soft:
                    in_the_way |= self.search.path_conflicts(work, path, twin)
                    for _, sweep in chosen:
                        in_the_way |= sweep[2]
                self.drawing.commit_path(work, path, soft)
            if not soft:
                for node, (boxes, offsets, _, _) in sorted(chosen, key=lambda item: item[0]):
                    self.access.commit_stub(work, node, boxes, offsets)
        except LookupError as error:
            grid.release(net.name)
            if soft:
                return None
            raise LookupError(str(error)) from None
        if soft:
            grid.release(net.name)
            return in_the_way
        return set()

    # ORDER AND TEAR-UPS
    def route_unit(self, unit, soft=False):
        """Route a net or a pair; returns the nets in the way (soft), or None when obstacles alone stop it."""
        if isinstance(unit, Pair):
            left = self.check_pair(unit)
            result = self.route_net(unit.first, soft, (unit.second.name, left))
            if result is None or soft:
                return result
            self.mirror.copy(unit.first, unit.second)
            return set()
        return self.route_net(unit, soft)

    def unit_of(self, name):
        for pair in self.pairs:
            if name in (pair.first.name, pair.second.name):
                return pair
        return self.by_name[name]

    def run(self):
        queue = list(self.pairs) + sorted((net for net in self.nets if net.width and not self.in_pair(net)),
                                          key=lambda net: -net.width)
        queue += [net for net in self.nets if not net.width and not self.in_pair(net)]
        tear_ups = 0
        while queue:
            unit = queue.pop(0)
            name = unit.first.name if isinstance(unit, Pair) else unit.name
            try:
                self.route_unit(unit)
                continue
            except LookupError as error:
                reason = str(error)
            if tear_ups >= self.tear_ups:
                raise RouteError(name, f"{reason} after {tear_ups} tear-ups")
            in_the_way = self.route_unit(unit, soft=True)
            if in_the_way is None:
                raise RouteError(name, f"{reason}; obstacles alone block it")
            if not in_the_way:
                raise RouteError(name, f"{reason}, and no other net is in its way")
            tear_ups += 1
            victims = []
            for other in sorted(in_the_way):
                victim = self.unit_of(other)
                if victim not in victims:
                    victims.append(victim)
            for victim in victims:
                for member in ([victim.first, victim.second] if isinstance(victim, Pair) else [victim]):
                    if member.name in self.grid.work:
                        self.grid.release(member.name)
            queue = [unit] + victims + [item for item in queue if item not in victims]
        self.tear_ups_used = tear_ups

    def in_pair(self, net):
        return any(net is pair.first or net is pair.second for pair in self.pairs)

    # DRAWING
    def draw(self):
        return self.drawing.draw(self.nets, self.tear_ups_used)


def route(drawn, nets, area=None, pairs=(), pitch=None, tear_ups=8, kit="sky130"):
    """Route nets (and mirrored pairs) over the metal of drawn, which stays as it is, on met1 to met4.

    area is a Box in database units (default: drawn's bounding box) and pitch is in um (default: the least legal
    one). Every net is routed, or RouteError names the first that is not and nothing is returned.
    """
    tech.check_kit(kit)
    if not isinstance(tear_ups, int) or tear_ups < 0:
        raise ValueError(f"tear_ups = {tear_ups!r}: the number of tear-ups must be a whole number of 0 or more")
    step = least_pitch() if pitch is None else tech.on_grid("pitch", pitch)
    if step % (2 * tech.GRID):
        raise ValueError(f"pitch of {tech.um(step):.3f} um is not a multiple of 10 nm")
    if step < least_pitch():
        raise ValueError(f"pitch of {tech.um(step):.3f} um is below the least legal pitch of "
                         f"{tech.um(least_pitch()):.3f} um")
    router = Router(drawn, nets, area, pairs, step, tear_ups)
    router.run()
    return router.draw()
