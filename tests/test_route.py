import os
import random
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import pytest

from isoplate import mim, route, tech
from isoplate.layout import Drawn, Pin, write_gds
from isoplate.via import single_via

ROOT = Path(__file__).resolve().parents[1]
METALS = ["met1", "met2", "met3", "met4"]
STACK = ["met1", "via", "met2", "via2", "met3", "via3", "met4"]
PITCH = 630
WIDE_HALF = tech.dbu(tech.WIDE) // 2  # as in the kit's decks, metal exactly 3 um wide is not wide
NARROW = {"met1": 140, "met2": 140, "met3": 300, "met4": 300}  # least width of a pin


@dataclass
class Case:
    drawn: Drawn
    nets: list = field(default_factory=list)
    pairs: list = field(default_factory=list)
    area: kdb.Box = None

    def route(self, **options):
        return route.route(self.drawn, self.nets, area=self.area, pairs=self.pairs, **options)

    def every_net(self):
        return self.nets + [net for pair in self.pairs for net in (pair.first, pair.second)]


def pin(drawn, net, layer, box):
    """Metal of one pin, labelled as port NET.N."""
    drawn.add(layer, box.left, box.bottom, box.right, box.top)
    drawn.pin(f"{net}.{sum(other.net == net for other in drawn.pins.values())}", layer, box, net)
    return Pin(net, layer, box)


def block(drawn, layer, box):
    drawn.add(layer, box.left, box.bottom, box.right, box.top)
    return box


def mirrored(box, axis):
    return kdb.Box(2 * axis - box.right, box.bottom, 2 * axis - box.left, box.top)


def track(index, half):
    """Span of a pin centred on track index."""
    return index * PITCH - half, index * PITCH + half


def layer_shapes(shapes, layer):
    return kdb.Region([box for name, box in shapes if name == layer])


def combined(case, routed):
    cell = Drawn(list(case.drawn.shapes))
    cell.pins = dict(case.drawn.pins)
    cell.shapes += routed.drawn.shapes
    return cell


def write(path, case, routed):
    write_gds(path, "route", combined(case, routed), sorted(case.drawn.pins))
    return path


# CONNECTIVITY CHECK
def trace(path):
    """Port names on each net traced in a GDS, with met1 to met4 joined through their vias.

    A via3 on capm joins met4 to the capacitor's top plate and not to the met3 of its bottom plate.
    """
    layout = kdb.Layout()
    layout.read(str(path))
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, layout.top_cell(), []))
    layers = {name: extractor.make_layer(layout.layer(*tech.LAYERS[name]), name) for name in STACK}
    capm = extractor.make_layer(layout.layer(*tech.LAYERS["capm"]), "capm")
    plate_cuts = layers["via3"].interacting(capm)
    extractor.register(plate_cuts, "via3_on_capm")
    layers["via3"] = layers["via3"] - plate_cuts
    extractor.register(layers["via3"], "via3_off_capm")
    for region in list(layers.values()) + [capm, plate_cuts]:
        extractor.connect(region)
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(layers[lower], layers[upper])
    extractor.connect(plate_cuts, capm)
    extractor.connect(plate_cuts, layers["met4"])
    for metal in METALS:
        labels = extractor.make_text_layer(layout.layer(*tech.LABELS[metal]), f"{metal}_label")
        extractor.connect(layers[metal], labels)
    extractor.extract_netlist()
    # A net carrying several labels is named by all of them, joined by commas.
    return [set(net.name.split(",")) - {""} for net in extractor.netlist().top_circuit().each_net()]


def connection_errors(path, drawn):
    traced = trace(path)
    errors = []
    for ports in traced:
        names = sorted({port.split(".")[0] for port in ports})
        if len(names) > 1:
            errors.append(f"{' and '.join(names)} share one net")
    for name in sorted({pin.net for pin in drawn.pins.values()}):
        ports = {port for port, pin in drawn.pins.items() if pin.net == name}
        holding = [found & ports for found in traced if found & ports]
        if len(holding) != 1 or holding[0] != ports:
            errors.append(f"{name} is open: {sorted(sorted(found) for found in holding)} of {sorted(ports)}")
    return errors


# SPACING CHECK
def metal_by_owner(case, routed, layer):
    """Metal of each net (its pins' polygons and its routed shapes), and each unowned polygon, on one layer."""
    metal = layer_shapes(case.drawn.shapes, layer).merged()
    owned = {}
    claimed = kdb.Region()
    for net in case.every_net():
        pins = metal.interacting(kdb.Region([pin.box for pin in net.pins if pin.layer == layer]))
        claimed += pins
        owned[net.name] = pins + layer_shapes(routed.shapes[net.name], layer)
    unowned = (metal - claimed).each()
    obstacles = {f"obstacle {index}": kdb.Region(polygon) for index, polygon in enumerate(unowned)}
    return owned, obstacles


def wide_part(region):
    return region.merged().sized(-WIDE_HALF).sized(WIDE_HALF)


def too_close(region, others, space):
    pairs = region.separation_check(others, space, metrics=kdb.Metrics.Euclidian)
    return region.interacting(others).count() + pairs.count()


def spacing_errors(case, routed):
    errors = []
    for layer in METALS:
        space = tech.dbu(tech.rule(tech.SPACE_RULE[layer]))
        wide_space = tech.dbu(tech.rule(tech.WIDE_SPACE_RULE[layer]))
        owned, obstacles = metal_by_owner(case, routed, layer)
        everyone = {**owned, **obstacles}
        for name, region in everyone.items():
            # Obstacles are only checked against nets, never against each other.
            others = kdb.Region()
            for other, metal in (everyone if name in owned else owned).items():
                if other != name:
                    others += metal
            if name in owned and too_close(region, others, space):
                errors.append(f"{name} on {layer} closer than {tech.um(space):.2f} um to other metal")
            if too_close(wide_part(region), others, wide_space):
                errors.append(f"wide {name} on {layer} closer than {tech.um(wide_space):.2f} um to other metal")
    return errors


# CUT CHECK
def cut_errors(case, routed):
    """Cuts of one kind, drawn or routed, closer than their spacing, or overlapping without coinciding."""
    errors = []
    shapes = case.drawn.shapes + routed.drawn.shapes
    for cut in route.CUT_ABOVE:
        size_rule, space_rule, _, _ = tech.CUT_RULES[cut]
        size = tech.dbu(tech.rule(size_rule))
        merged = layer_shapes(shapes, cut).merged()
        if merged.space_check(tech.dbu(tech.rule(space_rule)), metrics=kdb.Metrics.Euclidian).count():
            errors.append(f"{cut} closer than {tech.rule(space_rule):.2f} um")
        if any(polygon.bbox().width() != size or polygon.bbox().height() != size or not polygon.is_box()
               for polygon in merged.each()):
            errors.append(f"{cut} overlapping another")
    return errors


def hole_errors(case, routed):
    """Holes in metal, drawn and routed together, below the kit's least hole area."""
    shapes = case.drawn.shapes + routed.drawn.shapes
    errors = []
    for layer in METALS:
        least = round(tech.rule(tech.HOLE_RULE[layer]) / tech.DBU ** 2)
        holes = layer_shapes(shapes, layer).merged().holes().with_area(0, least, False)
        errors += [f"hole of {tech.um(tech.um(hole.area())):.3f} um2 in {layer}" for hole in holes.each()]
    return errors


def capm_edge_errors(case, routed):
    """Edges of met3 that face a capm from closer than capm.11, which is how Magic's deck reads the rule."""
    shapes = case.drawn.shapes + routed.drawn.shapes
    facing = layer_shapes(shapes, "met3").merged().edges().extended(0, 0, tech.dbu(tech.rule("capm.11")), 0, False)
    return (facing & layer_shapes(shapes, "capm")).count()


# CASES
def random_case(seed, count, size=30000):
    """Two- and three-pin nets, a mirrored pair, a wide net and obstacles, 1 um apart, in a square of size."""
    rng = random.Random(seed)
    drawn = Drawn()
    taken = []
    axis = size // 2

    def free(box):
        return all(not box.enlarged(1000, 1000).overlaps(other) for other in taken)

    def place(width, height, right=size):
        for _ in range(1000):
            x = rng.randrange(1000, right - 1000 - width, tech.GRID)
            y = rng.randrange(1000, size - 1000 - height, tech.GRID)
            box = kdb.Box(x, y, x + width, y + height)
            if free(box):
                taken.append(box)
                return box
        raise RuntimeError(f"no room for a {width} x {height} box")

    def pin_shape(layer):
        narrow = NARROW[layer]
        return rng.choice([(narrow, 1000), (1000, narrow), (500, 500), (1000, 1000)])

    wide = [place(5000, 5000) for _ in range(2)]
    for _ in range(4):
        block(drawn, rng.choice(METALS), place(rng.choice([500, 3500, 6000]), rng.choice([500, 3500, 6000])))
    nets = []
    for number in range(count):
        name = f"N{number}"
        pins = []
        for _ in range(rng.choice([2, 2, 3])):
            layer = rng.choice(METALS)
            pins.append(pin(drawn, name, layer, place(*pin_shape(layer))))
        nets.append(route.Net(name, pins))
    nets.append(route.Net("W", [pin(drawn, "W", "met4", box) for box in wide], width=3.2))

    # pair pins on the left half, mirrored onto free room on the right
    first, second = [], []
    while len(first) < 2:
        layer = rng.choice(METALS)
        box = place(*pin_shape(layer), right=axis)
        image = mirrored(box, axis)
        if not free(image):
            taken.remove(box)
            continue
        taken.append(image)
        first.append(pin(drawn, "P", layer, box))
        second.append(pin(drawn, "Q", layer, image))
    pair = route.Pair(route.Net("P", first), route.Net("Q", second), tech.um(axis))
    return Case(drawn, nets, [pair], kdb.Box(0, 0, size, size))


def wall_case(layer, metals):
    """Nets on layer from left to right across a full-height wall on each of metals."""
    drawn = Drawn()
    area = kdb.Box(0, 0, 14000, 10000)
    for metal in metals:
        block(drawn, metal, kdb.Box(6500, 0, 7500, 10000))
    narrow = NARROW[layer]
    nets = []
    for number, y in enumerate([2000, 5000, 8000]):
        name = f"N{number}"
        nets.append(route.Net(name, [pin(drawn, name, layer, kdb.Box(2000, y, 3000, y + narrow)),
                                     pin(drawn, name, layer, kdb.Box(11000, y + 500, 12000, y + 500 + narrow))]))
    return Case(drawn, nets, area=area)


def pair_case(axis, obstacles, pins):
    """A pair whose first net has pins, with each obstacle drawn on both sides of the axis (dbu)."""
    drawn = Drawn()
    for layer, box in obstacles:
        block(drawn, layer, box)
        block(drawn, layer, mirrored(box, axis))
    first = [pin(drawn, "P", layer, box) for layer, box in pins]
    second = [pin(drawn, "Q", layer, mirrored(box, axis)) for layer, box in pins]
    pair = route.Pair(route.Net("P", first), route.Net("Q", second), tech.um(axis))
    return Case(drawn, [], [pair], kdb.Box(0, 0, 20000, 12000))


PAIRS = {
    "straight": (10000, [], [("met1", kdb.Box(2000, 6000, 3000, 6140)), ("met1", kdb.Box(6000, 2000, 7000, 2140))]),
    "over a met2 wall": (
        10005,
        [("met2", kdb.Box(4000, 0, 5000, 12000))],
        [("met1", kdb.Box(2000, 6000, 3000, 6140)), ("met3", kdb.Box(7000, 2000, 8000, 2300))],
    ),
    "three pins on right": (
        10000,
        [("met1", kdb.Box(11000, 4000, 17000, 5000)), ("met3", kdb.Box(11000, 4000, 17000, 5000))],
        [("met4", kdb.Box(17700, 8000, 18000, 9000)), ("met1", kdb.Box(12000, 2000, 13000, 2140)),
         ("met2", kdb.Box(11360, 9000, 11500, 10000))],
    ),
}


def stack_case(walls, count=8):
    """Nets on neighbouring met1 tracks across a full-height wall on each of walls, so their vias sit side by side."""
    drawn = Drawn()
    for layer in walls:
        block(drawn, layer, kdb.Box(3500, 0, 4000, (count + 4) * PITCH))
    nets = []
    for number in range(count):
        name = f"N{number}"
        bottom, top = track(2 + number, 70)
        nets.append(route.Net(name, [pin(drawn, name, "met1", kdb.Box(1000, bottom, 2000, top)),
                                     pin(drawn, name, "met1", kdb.Box(7000, bottom, 8000, top))]))
    return Case(drawn, nets, area=kdb.Box(0, 0, 9000, (count + 4) * PITCH))


def column_case(count=8):
    """A column of met1 pins to a column of met4 pins, one pin on each track."""
    drawn = Drawn()
    nets = []
    for number in range(count):
        name = f"N{number}"
        low, high = track(2 + number, 70)
        bottom, top = track(2 + number, 165)
        nets.append(route.Net(name, [pin(drawn, name, "met1", kdb.Box(1000, low, 2000, high)),
                                     pin(drawn, name, "met4", kdb.Box(8000, bottom, 8800, top))]))
    return Case(drawn, nets, area=kdb.Box(0, 0, 10000, (count + 3) * PITCH))


def cave(drawn, column, row, suffix):
    """Net B in a met1 channel roofed on met2 to met4, whose mouth lies on the track of net A's straight wire.

    A is routed first and takes the mouth, which B can only leave through.
    """
    x, y = column * PITCH, row * PITCH
    top = y + 5 * PITCH
    block(drawn, "met1", kdb.Box(x - 815, y + 315, x - 315, top + 500))
    block(drawn, "met1", kdb.Box(x + 315, y + 315, x + 815, top + 500))
    block(drawn, "met1", kdb.Box(x - 815, top, x + 815, top + 500))
    for layer in ("met2", "met3", "met4"):
        block(drawn, layer, kdb.Box(x - 815, y + 315, x + 815, top + 500))
    a, b = f"A{suffix}", f"B{suffix}"
    return (route.Net(a, [pin(drawn, a, "met1", kdb.Box(x - 6 * PITCH, y - 70, x - 5 * PITCH, y + 70)),
                          pin(drawn, a, "met1", kdb.Box(x + 5 * PITCH, y - 70, x + 6 * PITCH, y + 70))]),
            route.Net(b, [pin(drawn, b, "met1", kdb.Box(x - 70, top - 700, x + 70, top - 100)),
                          pin(drawn, b, "met2", kdb.Box(x - 70, y - 5 * PITCH - 300, x + 70, y - 5 * PITCH + 300))]))


def cave_case(caves):
    drawn = Drawn()
    nets = []
    for number in range(caves):
        nets += cave(drawn, 8 + 16 * number, 6, number)
    return Case(drawn, nets, area=kdb.Box(0, 0, 16 * caves * PITCH, 14 * PITCH))


def capm_case():
    """A met3 net from left to right of a MIM capacitor, held on met3 by plates on met2 and met4 over the whole area.

    The capm edges sit 1.49 um from tracks, so a wire 1.34 um clear of the capm is possible on every side.
    """
    drawn = Drawn()
    area = kdb.Box(0, 0, 15000, 15000)
    block(drawn, "met2", area)
    block(drawn, "met4", area)
    capm = kdb.Box(3 * PITCH + 1490, 3 * PITCH + 1490, 18 * PITCH - 1490, 18 * PITCH - 1490)
    block(drawn, "met3", capm.enlarged(140, 140))
    block(drawn, "capm", capm)
    low, high = track(12, 150)
    nets = [route.Net("A", [pin(drawn, "A", "met3", kdb.Box(1000, low, 2000, high)),
                            pin(drawn, "A", "met3", kdb.Box(13000, low, 14000, high))])]
    return Case(drawn, nets, area=area), capm


def mim_case(bottom_pin, walls=()):
    """A 10 x 10 um MIM unit of mim.py, its top plate on net T and its bottom plate on net B, with obstacles walls.

    T runs from the met4 bus over the top plate to a met4 pin up right, and B from the met3 bar under the bottom
    plate to bottom_pin, a (layer, Box).
    """
    drawn = Drawn()
    unit = mim.mim_array(100, 1, 10, dummies=None).moved(5000, 6300)
    drawn.shapes.extend(unit.shapes)
    for layer, box in walls:
        block(drawn, layer, box)
    nets = [route.Net("T", [pin(drawn, "T", "met4", unit.pins["TOP"].box),
                            pin(drawn, "T", "met4", kdb.Box(18000, 20000, 18300, 21000))]),
            route.Net("B", [pin(drawn, "B", "met3", unit.pins["BOT"].box), pin(drawn, "B", *bottom_pin)])]
    capm = next(box for layer, box in drawn.shapes if layer == "capm")
    return Case(drawn, nets, area=kdb.Box(0, 0, 22000, 24000)), capm


CASES = {
    "random 13": lambda: random_case(13, 11),
    "random 17": lambda: random_case(17, 15),
    "random 20": lambda: random_case(20, 12),
    "stacks": lambda: stack_case(["met1", "met2", "met3"]),
    **{f"pair {name}": (lambda spec=spec: pair_case(*spec)) for name, spec in PAIRS.items()},
}


@pytest.fixture(scope="module", params=sorted(CASES))
def result(request, tmp_path_factory):
    case = CASES[request.param]()
    routed = case.route()
    return case, routed, write(tmp_path_factory.mktemp("route") / "case.gds", case, routed)


def write_case(name, path):
    case = CASES[name]()
    write(Path(path), case, case.route())


# UNROUTABLE NETS
def walled_case(order):
    """Net A with a full-height wall on met1 to met4 between its pins, and net B on one side of the wall."""
    drawn = Drawn()
    for layer in METALS:
        block(drawn, layer, kdb.Box(5500, 0, 6500, 12000))
    nets = {
        "A": route.Net("A", [pin(drawn, "A", "met1", kdb.Box(2000, 6000, 3000, 6500)),
                             pin(drawn, "A", "met1", kdb.Box(9000, 6000, 10000, 6500))]),
        "B": route.Net("B", [pin(drawn, "B", "met2", kdb.Box(2000, 2000, 2500, 2500)),
                             pin(drawn, "B", "met3", kdb.Box(2000, 9000, 3000, 9300))]),
    }
    return Case(drawn, [nets[name] for name in order], area=kdb.Box(0, 0, 12000, 12000))


def enclosed_case():
    """Net A with one pin in a met1 ring roofed over by met2 to met4."""
    drawn = Drawn()
    for box in [kdb.Box(3000, 3000, 7500, 3500), kdb.Box(3000, 7000, 7500, 7500),
                kdb.Box(3000, 3000, 3500, 7500), kdb.Box(7000, 3000, 7500, 7500)]:
        block(drawn, "met1", box)
    for layer in ("met2", "met3", "met4"):
        block(drawn, layer, kdb.Box(3000, 3000, 7500, 7500))
    nets = [route.Net("A", [pin(drawn, "A", "met1", kdb.Box(5000, 5000, 5500, 5500)),
                            pin(drawn, "A", "met1", kdb.Box(9000, 9000, 9500, 9500))]),
            route.Net("B", [pin(drawn, "B", "met1", kdb.Box(9000, 1000, 9500, 1500)),
                            pin(drawn, "B", "met2", kdb.Box(10000, 5000, 10140, 6000))])]
    return Case(drawn, nets, area=kdb.Box(0, 0, 12000, 12000))


@pytest.mark.parametrize("build", [lambda: walled_case("AB"), lambda: walled_case("BA"), enclosed_case],
                         ids=["wall, A first", "wall, B first", "enclosed"])
def test_unroutable_net_named(build):
    case = build()
    with pytest.raises(route.RouteError, match=r"^net A: ") as error:
        case.route()
    assert error.value.net == "A"


def test_net_beside_unroutable_one_routes_alone():
    case = walled_case("AB")
    case.nets = case.nets[1:]
    assert case.route().shapes["B"]


def test_failed_route_leaves_drawn_unchanged():
    case = walled_case("BA")
    shapes, pins = list(case.drawn.shapes), dict(case.drawn.pins)
    with pytest.raises(route.RouteError):
        case.route()
    assert case.drawn.shapes == shapes
    assert case.drawn.pins == pins


def test_route_leaves_drawn_unchanged():
    case = random_case(13, 11)
    shapes, pins = list(case.drawn.shapes), dict(case.drawn.pins)
    case.route()
    assert case.drawn.shapes == shapes
    assert case.drawn.pins == pins


# MIRRORED PAIRS
@pytest.mark.parametrize("name", sorted(PAIRS))
def test_pair_mirror_identical(name):
    case = pair_case(*PAIRS[name])
    axis = PAIRS[name][0]
    routed = case.route()
    images = {(layer, mirrored(box, axis)) for layer, box in routed.shapes["P"]}
    assert images
    assert images == set(routed.shapes["Q"])


@pytest.mark.parametrize("name", ["over a met2 wall", "three pins on right"])
def test_pair_changes_layer(name):
    routed = pair_case(*PAIRS[name]).route()
    assert len({layer for layer, _ in routed.shapes["P"] if layer in METALS}) >= 2
    assert routed.vias >= 2


@pytest.mark.parametrize("name", sorted(PAIRS))
def test_pair_keeps_own_side(name):
    axis = PAIRS[name][0]
    routed = pair_case(*PAIRS[name]).route()
    sides = {net: kdb.Region([box for _, box in routed.shapes[net]]).bbox() for net in ("P", "Q")}
    left, right = sorted(sides.values(), key=lambda box: box.left)
    assert left.right <= axis <= right.left


# REPEATABILITY
def test_same_case_same_bytes(tmp_path):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    write_case("random 20", first)
    write_case("random 20", second)
    assert first.read_bytes() == second.read_bytes()


@pytest.mark.parametrize("seed", ["1", "2"])
def test_same_bytes_under_other_hash_seed(tmp_path, seed):
    here, there = tmp_path / "here.gds", tmp_path / "there.gds"
    write_case("random 20", here)
    script = "import sys; sys.path.insert(0, 'tests'); import test_route; test_route.write_case(*sys.argv[1:])"
    environment = dict(os.environ, PYTHONHASHSEED=seed)
    subprocess.run([sys.executable, "-c", script, "random 20", str(there)], cwd=ROOT, env=environment, check=True)
    assert here.read_bytes() == there.read_bytes()


# OBSTACLES
@pytest.mark.parametrize("layer", METALS)
def test_wall_never_crossed_on_own_layer(tmp_path, layer):
    case = wall_case(layer, [layer])
    routed = case.route()
    wall = layer_shapes(case.drawn.shapes, layer) - kdb.Region([pin.box for net in case.nets for pin in net.pins])
    space = tech.dbu(tech.rule(tech.SPACE_RULE[layer]))
    for net in case.nets:
        metal = layer_shapes(routed.shapes[net.name], layer)
        assert not too_close(metal, wall, space), net.name
        assert {name for name, _ in routed.shapes[net.name] if name in METALS} - {layer}, net.name
    assert connection_errors(write(tmp_path / "wall.gds", case, routed), case.drawn) == []


# CONNECTIVITY AND SPACING
def test_pins_joined_and_nets_apart(result):
    case, _, path = result
    assert connection_errors(path, case.drawn) == []


def test_spacing_between_nets(result):
    case, routed, _ = result
    assert spacing_errors(case, routed) == []


def test_cuts_apart_and_no_small_holes(result):
    case, routed, _ = result
    assert cut_errors(case, routed) == []
    assert hole_errors(case, routed) == []


@pytest.mark.parametrize("name", [name for name in sorted(CASES) if name.startswith("random")])
def test_random_pins_legal_alone(name):
    for terminal in CASES[name]().drawn.pins.values():
        box = terminal.box
        assert min(box.width(), box.height()) >= tech.dbu(tech.rule(tech.WIDTH_RULE[terminal.layer])), terminal
        assert tech.um(box.width()) * tech.um(box.height()) >= tech.rule(tech.AREA_RULE[terminal.layer]), terminal


def test_every_net_routed(result):
    case, routed, _ = result
    assert sorted(routed.shapes) == sorted(net.name for net in case.every_net())
    assert routed.nets == len(case.every_net())
    assert all(routed.shapes[net.name] for net in case.every_net())


def obstacle_case(layer, width):
    """Net A passing an obstacle of width on layer, with a track 0.46 um from the obstacle.

    A 0.3 um wire on that track is 0.31 um clear, legal only beside metal no wider than 3 um.
    """
    drawn = Drawn()
    edge = 14 * PITCH - 460
    obstacle = kdb.Box(3000, edge - width, 11000, edge)
    low, high = track(14, 150)
    pins = [kdb.Box(1000, low, 1600, high), kdb.Box(12400, low, 13000, high)]
    if layer == "met4":
        obstacle = kdb.Box(obstacle.bottom, obstacle.left, obstacle.top, obstacle.right)
        pins = [kdb.Box(box.bottom, box.left, box.top, box.right) for box in pins]
    block(drawn, layer, obstacle)
    nets = [route.Net("A", [pin(drawn, "A", layer, box) for box in pins])]
    return Case(drawn, nets, area=kdb.Box(0, 0, 14000, 14000)), obstacle


@pytest.mark.parametrize("layer", ["met3", "met4"])
@pytest.mark.parametrize("width", [3005, 3500])
def test_wide_obstacle_keeps_wide_spacing(layer, width):
    case, obstacle = obstacle_case(layer, width)
    routed = case.route()
    metal = layer_shapes(routed.shapes["A"], layer)
    assert not too_close(metal, kdb.Region(obstacle), tech.dbu(tech.rule(tech.WIDE_SPACE_RULE[layer])))
    assert spacing_errors(case, routed) == []


@pytest.mark.parametrize("layer", ["met3", "met4"])
def test_obstacle_3_um_wide_keeps_normal_spacing(layer):
    case, obstacle = obstacle_case(layer, 3000)
    routed = case.route()
    metal = layer_shapes(routed.shapes["A"], layer)
    assert not too_close(metal, kdb.Region(obstacle), tech.dbu(tech.rule(tech.SPACE_RULE[layer])))
    assert too_close(metal, kdb.Region(obstacle), tech.dbu(tech.rule(tech.WIDE_SPACE_RULE[layer])))
    assert spacing_errors(case, routed) == []


# PITCH AND KEEP-OUTS
def test_least_pitch_by_hand():
    # via2 with m3.4 on every side and via3 with m4.3 give 0.33 um landings, each needing 0.3 um spacing
    met3 = tech.rule("via2.1a") + 2 * tech.rule("m3.4") + tech.rule("m3.2")
    met4 = tech.rule("via3.1") + 2 * tech.rule("m4.3") + tech.rule("m4.2")
    assert tech.dbu(met3) == tech.dbu(met4) == 630
    assert route.least_pitch() == 630


@pytest.mark.parametrize("pitch, message", [
    (0.62, "below the least legal pitch"),
    (0.635, "not a multiple of 10 nm"),
    (0.6333, "off the 5 nm grid"),
])
def test_pitch_refused(pitch, message):
    with pytest.raises(ValueError, match=message):
        pair_case(*PAIRS["straight"]).route(pitch=pitch)


@pytest.mark.parametrize("pitch", [0.63, 0.64])
def test_pitch_accepted(pitch):
    case = stack_case(["met1"], count=3)
    assert spacing_errors(case, case.route(pitch=pitch)) == []


def cut_centres(routed, cut):
    return {(box.center().x, box.center().y, net) for net, shapes in routed.shapes.items()
            for name, box in shapes if name == cut}


@pytest.mark.parametrize("name, cut", [("stacks", "via"), ("stacks", "via2"), ("stacks", "via3"), ("column", "via3")])
def test_landings_on_neighbouring_tracks(name, cut):
    case = stack_case(["met1", "met2", "met3"]) if name == "stacks" else column_case()
    routed = case.route()
    centres = cut_centres(routed, cut)
    neighbours = [(a, b) for a in centres for b in centres if a[2] != b[2] and a[0] == b[0] and b[1] - a[1] == PITCH]
    assert len(neighbours) >= 7
    assert spacing_errors(case, routed) == []


@pytest.mark.parametrize("walls, vias", [(["met1"], 2), (["met1", "met2"], 4), (["met1", "met2", "met3"], 6)])
def test_vias_by_hand(walls, vias):
    routed = stack_case(walls).route()
    assert routed.vias == 8 * vias
    assert sum(name in STACK[1::2] for name, _ in routed.drawn.shapes) == 8 * vias


@pytest.mark.parametrize("upper, vias", [("met1", 0), ("met2", 1)])
def test_length_by_hand(upper, vias):
    # both pins hold one crossing each, eight tracks apart
    drawn = Drawn()
    pins = [pin(drawn, "A", layer, kdb.Box(x - 70, 2 * PITCH - 300, x + 70, 2 * PITCH + 300))
            for layer, x in (("met1", 3 * PITCH), (upper, 11 * PITCH))]
    routed = Case(drawn, [route.Net("A", pins)], area=kdb.Box(0, 0, 9000, 3000)).route()
    assert routed.length == pytest.approx(8 * tech.um(PITCH))
    assert routed.vias == vias


@pytest.mark.parametrize("layer", ["met3", "met4"])
def test_straight_bus_on_neighbouring_tracks(layer):
    drawn = Drawn()
    nets = []
    for number in range(2):
        bottom, top = track(4 + number, 150)
        name = f"N{number}"
        nets.append(route.Net(name, [pin(drawn, name, layer, kdb.Box(1000, bottom, 2000, top)),
                                     pin(drawn, name, layer, kdb.Box(8000, bottom, 9000, top))]))
    case = Case(drawn, nets, area=kdb.Box(0, 0, 10000, 10 * PITCH))
    assert spacing_errors(case, case.route()) == []


def test_net_keeps_capm_keep_out_on_met3():
    case, capm = capm_case()
    metal = layer_shapes(case.route().shapes["A"], "met3")
    keep_out = tech.dbu(tech.rule("capm.11"))
    assert not too_close(metal, kdb.Region(capm), keep_out)
    # the wire passes the capm on the nearest track outside the keep-out
    assert too_close(metal, kdb.Region(capm), keep_out + tech.GRID)


def test_plate_net_may_come_close_on_met3():
    case, capm = capm_case()
    plate = next(box for name, box in case.drawn.shapes if name == "met3")
    low, high = track(22, 150)
    case.nets.append(route.Net("B", [pin(case.drawn, "B", "met3", plate),
                                     pin(case.drawn, "B", "met3", kdb.Box(6000, low, 7000, high))]))
    metal = layer_shapes(case.route().shapes["B"], "met3")
    assert too_close(metal, kdb.Region(capm), tech.dbu(tech.rule("capm.11")))


def test_top_plate_cuts_leave_plates_apart(tmp_path):
    case, _ = mim_case(("met3", kdb.Box(18000, 2000, 19000, 2300)))
    routed = case.route()
    assert connection_errors(write(tmp_path / "mim.gds", case, routed), case.drawn) == []
    assert spacing_errors(case, routed) == []


def test_no_via3_on_capm(tmp_path):
    # B's met4 pin lies over the top plate and a met4 sheet covers the bar, so B's nearest via3 is on the capm.
    case, capm = mim_case(("met4", kdb.Box(6500, 12000, 6800, 13000)), [("met4", kdb.Box(0, 0, 22000, 5500))])
    routed = case.route()
    cuts = layer_shapes(routed.drawn.shapes, "via3")
    assert not cuts.is_empty()
    assert not too_close(cuts, kdb.Region(capm), tech.dbu(tech.rule("capm.5")))
    assert connection_errors(write(tmp_path / "mim.gds", case, routed), case.drawn) == []


def test_plate_net_leaves_no_edge_facing_capm():
    # The nearest via3 beside the plate would sit on the first track over the capm, its met3 landing a notch
    # away from the plate's edge.
    case, _ = mim_case(("met4", kdb.Box(15500, 7300, 15800, 8300)))
    routed = case.route()
    assert capm_edge_errors(case, routed) == 0
    assert spacing_errors(case, routed) == []


def test_pins_sharing_a_landing_both_joined(tmp_path):
    # The upper pin's only landing lies on it and within reach of the rail 0.2 um below, so both pins land on one
    # crossing.
    drawn = Drawn()
    nets = [route.Net("A", [pin(drawn, "A", "met1", kdb.Box(1000, 1440, 3000, 1580)),
                            pin(drawn, "A", "met1", kdb.Box(1000, 1780, 3000, 2200))])]
    case = Case(drawn, nets, area=kdb.Box(0, 0, 4000, 4000))
    routed = case.route()
    assert connection_errors(write(tmp_path / "rail.gds", case, routed), case.drawn) == []
    assert spacing_errors(case, routed) == []


def test_stub_to_ring_leaves_no_small_hole(tmp_path):
    # A holds a ring's inside corner and a rail above the ring's bottom side. The wire from the far pin passes
    # between them and drops a stub onto the ring, which would close a hole of 0.07 um2 against the corner.
    drawn = Drawn()
    block(drawn, "met1", kdb.Box(6135, 1365, 6425, 4020))
    block(drawn, "met1", kdb.Box(6135, 1365, 11330, 1655))
    nets = [route.Net("A", [pin(drawn, "A", "met1", kdb.Box(2330, 1820, 2830, 1960)),
                            pin(drawn, "A", "met1", kdb.Box(6915, 2115, 10330, 2345)),
                            pin(drawn, "A", "met1", kdb.Box(6485, 1365, 11330, 1655))])]
    case = Case(drawn, nets, area=kdb.Box(0, 0, 12600, 5040))
    routed = case.route()
    assert hole_errors(case, routed) == []
    assert connection_errors(write(tmp_path / "ring.gds", case, routed), case.drawn) == []


def test_via_keeps_clear_of_drawn_cut():
    # A via already joins A's met1 pin to met2 midway between two tracks, where a new via on either would be
    # 0.165 um from it.
    drawn = Drawn()
    low, high = track(2, 70)
    nets = [route.Net("A", [pin(drawn, "A", "met1", kdb.Box(1000, low, 3000, high)),
                            pin(drawn, "A", "met2", kdb.Box(1190, 6000, 1330, 7000))])]
    drawn.shapes.extend(single_via("via", 1575, 2 * PITCH, True, False).shapes)
    case = Case(drawn, nets, area=kdb.Box(0, 0, 8000, 8000))
    routed = case.route()
    assert routed.vias == 1
    assert cut_errors(case, routed) == []


# TEAR-UPS
@pytest.mark.parametrize("caves", [1, 2])
def test_tear_ups_counted(caves):
    assert cave_case(caves).route().tear_ups == caves


@pytest.mark.parametrize("caves", [1, 2])
def test_tear_ups_just_enough(caves):
    assert cave_case(caves).route(tear_ups=caves).tear_ups == caves


@pytest.mark.parametrize("caves", [1, 2])
def test_tear_ups_one_short(caves):
    with pytest.raises(route.RouteError, match=rf"^net B{caves - 1}: ") as error:
        cave_case(caves).route(tear_ups=caves - 1)
    assert error.value.net == f"B{caves - 1}"


def test_blocked_net_first_needs_no_tear_up():
    case = cave_case(1)
    case.nets.reverse()
    assert case.route().tear_ups == 0


# BAD INPUTS
def two_pins(drawn, name, y, layers=("met1", "met1")):
    return [pin(drawn, name, layer, kdb.Box(x, y, x + 1000, y + 140)) for layer, x in zip(layers, (1000, 8000))]


def bad_case(kind):
    drawn = Drawn()
    case = Case(drawn, area=kdb.Box(0, 0, 10000, 10000))
    if kind == "one pin":
        case.nets = [route.Net("A", two_pins(drawn, "A", 2000)[:1])]
    elif kind == "li1 pin":
        case.nets = [route.Net("A", two_pins(drawn, "A", 2000, ("met1", "li1")))]
    elif kind == "one name twice":
        case.nets = [route.Net("A", two_pins(drawn, "A", 2000)), route.Net("A", two_pins(drawn, "A", 5000))]
    elif kind == "pair not mirrored":
        # the images of P's pins about x = 5 um lie 0.5 um lower than Q's
        first = [pin(drawn, "P", "met1", kdb.Box(1000, y, 2000, y + 140)) for y in (2000, 5000)]
        second = [pin(drawn, "Q", "met1", kdb.Box(8000, y, 9000, y + 140)) for y in (2500, 5500)]
        case.pairs = [route.Pair(route.Net("P", first), route.Net("Q", second), 5.0)]
    elif kind == "wide net with three pins":
        case.nets = [route.Net("W", two_pins(drawn, "W", 2000) + two_pins(drawn, "W", 6000)[:1], width=3.2)]
    return case


@pytest.mark.parametrize("kind, message", [
    ("one pin", r"^net A: has 1 pin"),
    ("li1 pin", r"^net A: has a pin on li1"),
    ("one name twice", r"net A is given twice"),
    ("pair not mirrored", r"^net Q: its pins are not the mirror images of those of P"),
    ("wide net with three pins", r"^net W: a wide net must join exactly two pins"),
])
def test_bad_input_refused(kind, message):
    with pytest.raises(ValueError, match=message):
        bad_case(kind).route()


@pytest.mark.parametrize("tear_ups", [-1, 1.5])
def test_tear_ups_must_be_whole(tear_ups):
    with pytest.raises(ValueError, match=r"tear_ups = .*whole number of 0 or more"):
        walled_case("B").route(tear_ups=tear_ups)


def test_rejects_other_kit():
    with pytest.raises(ValueError, match="nokit"):
        walled_case("B").route(kit="nokit")


# CHECKS
def drawn_nets(layer, gap, wide=None, width=3200):
    """Case and result of nets A and B, each a box on layer from a pin to a pin, gap apart.

    The net named wide is width across, the other the least width of the layer.
    """
    drawn = Drawn()
    nets, shapes = [], {}
    for name in "AB":
        across = width if name == wide else NARROW[layer]
        low = -across if name == "A" else gap
        ends = [pin(drawn, name, layer, kdb.Box(left, low, left + 1000, low + across)) for left in (-1000, 6000)]
        nets.append(route.Net(name, ends))
        shapes[name] = [(layer, kdb.Box(0, low, 6000, low + across))]
    routed = route.Routed(Drawn([item for items in shapes.values() for item in items]), shapes, 0, 0.0, 0)
    return Case(drawn, nets), routed


@pytest.mark.parametrize("layer", METALS)
def test_spacing_check_at_limit(layer):
    space = tech.dbu(tech.rule(tech.SPACE_RULE[layer]))
    assert spacing_errors(*drawn_nets(layer, space)) == []
    assert spacing_errors(*drawn_nets(layer, space - tech.GRID))
    assert spacing_errors(*drawn_nets(layer, -tech.GRID))


@pytest.mark.parametrize("wide", ["A", "B"])
@pytest.mark.parametrize("layer", ["met3", "met4"])
def test_spacing_check_beside_wide_net(layer, wide):
    space = tech.dbu(tech.rule(tech.WIDE_SPACE_RULE[layer]))
    assert spacing_errors(*drawn_nets(layer, space, wide)) == []
    errors = spacing_errors(*drawn_nets(layer, space - tech.GRID, wide))
    assert errors == [f"wide {wide} on {layer} closer than 0.40 um to other metal"]


@pytest.mark.parametrize("layer", ["met3", "met4"])
def test_spacing_check_wide_from_just_over_3_um(layer):
    space = tech.dbu(tech.rule(tech.SPACE_RULE[layer]))
    assert spacing_errors(*drawn_nets(layer, space, "A", 3000)) == []
    errors = spacing_errors(*drawn_nets(layer, space, "A", 3005))
    assert errors == [f"wide A on {layer} closer than 0.40 um to other metal"]


def test_spacing_check_sees_obstacle():
    case, routed = drawn_nets("met1", 140)
    block(case.drawn, "met1", kdb.Box(0, -1275, 6000, -275))
    assert spacing_errors(case, routed) == ["A on met1 closer than 0.14 um to other metal"]


def test_spacing_check_fails_on_missing_net():
    case, routed = drawn_nets("met1", 140)
    del routed.shapes["B"]
    with pytest.raises(KeyError):
        spacing_errors(case, routed)


def test_connection_check_passes_joined_nets(tmp_path):
    case, routed = drawn_nets("met2", 1000)
    assert connection_errors(write(tmp_path / "joined.gds", case, routed), case.drawn) == []


def test_connection_check_finds_open(tmp_path):
    case, routed = drawn_nets("met2", 1000)
    routed.drawn.shapes.remove(routed.shapes.pop("B")[0])
    errors = connection_errors(write(tmp_path / "open.gds", case, routed), case.drawn)
    assert errors == ["B is open: [['B.0'], ['B.1']] of ['B.0', 'B.1']"]


def test_connection_check_finds_short(tmp_path):
    case, routed = drawn_nets("met2", 1000)
    routed.drawn.add("met2", 3000, 0, 3140, 1000)
    errors = connection_errors(write(tmp_path / "short.gds", case, routed), case.drawn)
    assert errors == ["A and B share one net"]


def test_connection_check_fails_without_labels(tmp_path):
    case, routed = drawn_nets("met2", 1000)
    path = tmp_path / "unlabelled.gds"
    write_gds(path, "route", combined(case, routed), [])
    errors = connection_errors(path, case.drawn)
    assert errors == [f"{name} is open: [] of ['{name}.0', '{name}.1']" for name in "AB"]
