import argparse
import math
import re
from collections import Counter, namedtuple
from pathlib import Path

import klayout.db as db

from isoplate import tech
from isoplate.measure import MeasureError, run
from isoplate.measure.wiring import IGNORED_NODES, device, inside_cards, net_of, number

# A node takes the layer of its own net's shapes in the GDS at the place Magic gives it in its .res.ext, metal
# first, so a node at a contact counts as metal. A device terminal takes the layer of its terminal instead,
# because Magic puts every terminal of a device near its gate. A resistor counts in the well or substrate if
# either end does, else with diffusion or poly if either end does, else in metal.

METAL, WELL, DEVICE, UNKNOWN = "metal", "well or substrate", "diffusion or poly", "unclassified"
CLASSES = (METAL, WELL, DEVICE, UNKNOWN)
HIGH = 10e3  # Ohm
MAGIC_UNIT = 1e-8  # um per unit of a .res.ext's length scale, checked on the GDS labels

METAL_LAYERS = ("li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3_met", "via3_cap", "met4", "capm")
DEVICE_LAYERS = ("poly", "sd")
WELL_LAYERS = ("ntap", "ptap", "nwell")
DRAWN = ("nwell", "diff", "tap", "poly", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3",
         "met4", "capm")
CONTACTS = [("nwell", "ntap"), ("ntap", "licon"), ("ptap", "licon"), ("sd", "licon"), ("poly", "licon"),
            ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
            ("met2", "via2"), ("via2", "met3"), ("met3", "via3_met"), ("via3_met", "met4"),
            ("capm", "via3_cap"), ("via3_cap", "met4")]

Resistor = namedtuple("Resistor", "name a b ohm")
Netlist = namedtuple("Netlist", "cell devices resistors nodes left_out")


# NETLIST
def parse(text):
    """Devices, resistors and nodes of a flat rc netlist with one .subckt. Resistors to untied_substrate or
    ground are signoff's substrate ties and not wiring, and they are kept apart."""
    devices, resistors, left_out, nodes = [], [], [], set()
    header, inside = inside_cards(text)
    cell = header[1]
    nodes.update(header[2:])
    for line_number, words in inside:
        card = words[0].lower()
        if card.startswith("x"):
            part = device(line_number, words)
            devices.append(part)
            nodes.update(part.nodes)
        elif card.startswith("r") or card.startswith("c"):
            if len(words) < 4:
                raise MeasureError(f"line {line_number}: {words[0]} has not two nodes and a value")
            value = number(words[3])
            if value is None or not 0 < value < math.inf:
                raise MeasureError(f"line {line_number}: {words[0]} has the value {words[3]!r}")
            nodes.update(words[1:3])
            if card.startswith("r"):
                wire = Resistor(words[0], words[1], words[2], value)
                if {wire.a, wire.b} & IGNORED_NODES:
                    left_out.append(wire)
                elif net_of(wire.a) != net_of(wire.b):
                    raise MeasureError(f"line {line_number}: {words[0]} joins the nets {net_of(wire.a)} and "
                                       f"{net_of(wire.b)}")
                else:
                    resistors.append(wire)
        else:
            raise MeasureError(f"line {line_number}: {words[0]} is not a device, resistor or capacitor")

    return Netlist(cell, devices, resistors, nodes - IGNORED_NODES, left_out)


def roles(part):
    """The class of each terminal of a device, from its model."""
    model = part.model.lower()
    if "fet" in model and len(part.nodes) == 4:
        return [DEVICE, DEVICE, DEVICE, WELL]
    if "cap_mim" in model and len(part.nodes) == 2:
        return [METAL, METAL]
    if re.search(r"res_\w*po", model) and len(part.nodes) == 3:
        return [DEVICE, DEVICE, WELL]
    return [UNKNOWN] * len(part.nodes)


def body(part):
    """Position of the terminal that sits on the well or substrate, or None."""
    found = [index for index, role in enumerate(roles(part)) if role == WELL]
    return found[0] if found else None


def shorted(part):
    """A device whose terminals, apart from its body, all lie on one net."""
    nets = {net_of(node) for index, node in enumerate(part.nodes) if index != body(part)}
    return len(nets) == 1


# MAGIC'S FILES
def read_res_ext(path):
    """(um per unit, {node: (x, y)}, [Ohm of each resistor]) from Magic's .res.ext."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path} not read: {getattr(error, 'strerror', None) or error}") from error
    unit, places, ohms = None, {}, []
    for line_number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if words[:1] == ["scale"]:
            if len(words) != 4 or number(words[3]) is None:
                raise MeasureError(f"{path}, line {line_number}: {line!r} is not 'scale R C L'")
            unit = number(words[3]) * MAGIC_UNIT
        elif words[:1] == ["rnode"]:
            if len(words) != 7 or not all(re.fullmatch(r"-?\d+", word) for word in words[4:6]):
                raise MeasureError(f"{path}, line {line_number}: {line!r} is not 'rnode NAME R C X Y TYPE'")
            places[words[1].strip('"')] = (int(words[4]), int(words[5]))
        elif words[:1] == ["resist"]:
            value = number(words[3]) if len(words) == 4 else None
            if value is None or not 0 <= value < math.inf:
                raise MeasureError(f"{path}, line {line_number}: {line!r} is not 'resist NAME NAME OHM'")
            ohms.append(value)
    if unit is None or not places:
        raise MeasureError(f"{path} has no scale line or no rnode")
    return unit, places, ohms


def placed(netlist, places):
    """{node: (x, y)} of the netlist's nodes. Magic's node a.t3 is NET__at3 in the netlist, and the net's own
    name stands for the node of its label, which is the common stem of the net's other nodes."""
    keys = Counter(name.replace(".", "") for name in places)
    index = {name.replace(".", ""): name for name in places if keys[name.replace(".", "")] == 1}
    found, stems = {}, {}
    for node in netlist.nodes:
        net, _, magic = node.partition("__")
        if magic and magic in index:
            found[node] = places[index[magic]]
            stems.setdefault(net, set()).add(index[magic].rsplit(".", 1)[0])
    for node in netlist.nodes:
        if "__" not in node and len(stems.get(node, ())) == 1:
            stem = next(iter(stems[node]))
            if stem in places:
                found[node] = places[stem]
    return found


def check_labels(layout, unit, places, gds):
    """Each label of the GDS must lie where Magic put the node of that name, which confirms the unit."""
    top = layout.top_cell()
    checked = 0
    for index in layout.layer_indexes():
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text_string in places:
                x, y = places[shape.text_string]
                where = shape.text.transformed(shapes.trans())
                if abs(where.x - x * unit / layout.dbu) > 1 or abs(where.y - y * unit / layout.dbu) > 1:
                    raise MeasureError(f"label {shape.text_string} of {gds} lies at {where.x * layout.dbu:.3f}, "
                                       f"{where.y * layout.dbu:.3f} um and its node at {x * unit:.3f}, "
                                       f"{y * unit:.3f} um")
                checked += 1
            shapes.next()
    if not checked:
        raise MeasureError(f"no label of {gds} names a node of the .res.ext, so its unit is not confirmed")


# CONNECTIVITY
class Layers:
    """The conducting layers of a GDS and the nets they form."""

    def __init__(self, gds):
        self.layout = db.Layout()
        try:
            self.layout.read(str(gds))
        except RuntimeError as error:
            raise MeasureError(f"{gds} not read: {error}") from None
        if len(self.layout.top_cells()) != 1:
            raise MeasureError(f"{gds} has {len(self.layout.top_cells())} top cells, not 1")
        top = self.layout.top_cell()
        self.nets = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, top, []))

        drawn = {}
        for name in DRAWN:
            index = self.layout.find_layer(*tech.LAYERS[name])
            drawn[name] = self.nets.make_layer(index, name) if index is not None else self.nets.make_layer(name)
        derived = {
            "sd": drawn["diff"] - drawn["poly"],
            "ntap": drawn["tap"] & drawn["nwell"],
            "ptap": drawn["tap"] - drawn["nwell"],
            # a via3 on capm lands on the top plate and not on met3
            "via3_cap": drawn["via3"] & drawn["capm"],
            "via3_met": drawn["via3"] - drawn["capm"],
        }
        for name, region in derived.items():
            self.nets.register(region, name)
        self.regions = {**drawn, **derived}
        for name in METAL_LAYERS + DEVICE_LAYERS + WELL_LAYERS + ("licon",):
            self.nets.connect(self.regions[name])
        for lower, upper in CONTACTS:
            self.nets.connect(self.regions[lower], self.regions[upper])
        self.nets.extract_netlist()

    def at(self, point):
        """{layer: net id} of the conducting layers under a point in um."""
        found = {}
        for name in METAL_LAYERS + DEVICE_LAYERS + WELL_LAYERS:
            net = self.nets.probe_net(self.regions[name], point)
            if net is not None:
                found[name] = net.cluster_id
        return found

    def tapped(self, net_id):
        """Whether a net reaches the substrate through a p-tap."""
        circuit = self.nets.netlist().top_circuits()[0]
        net = circuit.net_by_cluster_id(net_id)
        return net is not None and not self.nets.shapes_of_net(net, self.regions["ptap"], True).is_empty()


def own_nets(under):
    """{netlist net: the layout net under most of its nodes}, or None where two lead equally. A well lies under
    every other net's nodes in it, so it takes part only where a net has no node on metal, diffusion or poly."""
    votes, well_votes = {}, {}
    for node, seen in under.items():
        votes.setdefault(net_of(node), Counter()).update(
            {net_id for name, net_id in seen.items() if name not in WELL_LAYERS})
        well_votes.setdefault(net_of(node), Counter()).update(
            {net_id for name, net_id in seen.items() if name in WELL_LAYERS})
    own = {}
    for net in votes:
        ranked = (votes[net] or well_votes[net]).most_common(2)
        own[net] = ranked[0][0] if ranked and (len(ranked) == 1 or ranked[0][1] > ranked[1][1]) else None
    return own


def classify_places(netlist, found, unit, layers):
    """{node: class} of the nodes that are no device terminal, by the layers of their own net at their place."""
    under = {node: layers.at(db.DPoint(x * unit, y * unit)) for node, (x, y) in found.items()}
    own = own_nets(under)

    classes = {}
    for node, seen in under.items():
        mine = own.get(net_of(node))
        layers_here = {name for name, net_id in seen.items() if net_id == mine}
        if mine is None:
            classes[node] = UNKNOWN
        elif layers_here & set(METAL_LAYERS):
            classes[node] = METAL
        elif layers_here & set(DEVICE_LAYERS):
            classes[node] = DEVICE
        elif layers_here & set(WELL_LAYERS):
            classes[node] = WELL
        elif "nwell" not in seen and layers.tapped(mine):
            classes[node] = WELL
        else:
            classes[node] = UNKNOWN
    return classes


def classify(netlist, magic):
    """{node: class} of every node and {resistor name: class} of every resistor of the netlist, and the values
    of the resistors in Magic's own network."""
    terminal = {}
    for part in netlist.devices:
        for node, role in zip(part.nodes, roles(part)):
            terminal.setdefault(node, set()).add(role)

    classes = {node: next(iter(found)) if len(found) == 1 else UNKNOWN for node, found in terminal.items()}
    unit, places, ohms = read_res_ext(magic / "flat.res.ext")
    layers = Layers(magic / "flat.gds")
    check_labels(layers.layout, unit, places, magic / "flat.gds")
    found = placed(netlist, places)
    others = netlist.nodes - set(terminal)
    classes.update(classify_places(netlist, {node: found[node] for node in others if node in found}, unit, layers))
    classes.update({node: UNKNOWN for node in others if node not in found})

    wires = {}
    for wire in netlist.resistors:
        ends = {classes[wire.a], classes[wire.b]}
        wires[wire.name] = next(kind for kind in (UNKNOWN, WELL, DEVICE, METAL) if kind in ends)
    return classes, wires, ohms


def find_magic(cell, root):
    """The folder of Magic's rc files for a cell in signoff's work folders, the newest if several."""
    found = sorted(Path(root).glob(f"*/cells/{cell}/rc/flat.res.ext"), key=lambda path: path.stat().st_mtime)
    if not found:
        raise MeasureError(f"no Magic rc files of {cell} under {root}; run signoff extract first")
    return found[-1].parent


# TABLE
def table(netlist, classes, wires):
    """Rows of (net, resistors, above HIGH, then resistors and above HIGH of each class, then nodes and nodes
    of each class), ordered by resistors, then by name."""
    rows = {}
    for wire in netlist.resistors:
        row = rows.setdefault(net_of(wire.a), Counter())
        high = wire.ohm > HIGH
        row["resistors"] += 1
        row["high"] += high
        row[wires[wire.name]] += 1
        row[(wires[wire.name], "high")] += high
    for node in netlist.nodes:
        row = rows.setdefault(net_of(node), Counter())
        row["nodes"] += 1
        row[(classes[node], "node")] += 1
    ordered = sorted(rows, key=lambda net: (-rows[net]["resistors"], net))
    return [[net, rows[net]["resistors"], rows[net]["high"],
             *(value for kind in CLASSES for value in (rows[net][kind], rows[net][(kind, "high")])),
             rows[net]["nodes"], *(rows[net][(kind, "node")] for kind in CLASSES)] for net in ordered]


def print_report(netlist, classes, wires, ohms):
    rows = table(netlist, classes, wires)
    total = ["total", *(sum(row[index] for row in rows) for index in range(1, len(rows[0])))] if rows else None
    above = f"above {HIGH / 1e3:g} kOhm"
    heads = ["net", "resistors", above] + [head for kind in CLASSES for head in (kind, f"{kind}, {above}")] + \
        ["nodes", *(f"{kind} nodes" for kind in CLASSES)]
    print("| " + " | ".join(heads) + " |")
    print("|" + "---|" * len(heads))
    for row in rows + ([total] if total else []):
        print("| " + " | ".join(str(value) for value in row) + " |")

    dummies = [part for part in netlist.devices if shorted(part)]
    print()
    print(f"shorted dummies: {len(dummies)} of {len(netlist.devices)} devices")
    for model, count in sorted(Counter(part.model for part in dummies).items()):
        nets = sorted({net_of(part.nodes[0]) for part in dummies if part.model == model})
        print(f"  {count} {model} on {', '.join(nets)}")
    if netlist.left_out:
        print(f"left out, to untied_substrate or ground: {', '.join(wire.name for wire in netlist.left_out)}")

    lost_nodes = sorted(node for node, kind in classes.items() if kind == UNKNOWN)
    lost_wires = sorted(name for name, kind in wires.items() if kind == UNKNOWN)
    for node in lost_nodes:
        print(f"unclassified node {node}")
    for name in lost_wires:
        print(f"unclassified resistor {name}")

    print()
    print(f"resistors = {len(netlist.resistors)}")
    print(f"resistors_above_10k = {sum(wire.ohm > HIGH for wire in netlist.resistors)}")
    for kind in CLASSES:
        key = kind.replace(" or ", "_").replace(" ", "_")
        print(f"{key}_resistors = {sum(value == kind for value in wires.values())}")
    print(f"nodes = {len(netlist.nodes)}")
    for kind in CLASSES:
        key = kind.replace(" or ", "_").replace(" ", "_")
        print(f"{key}_nodes = {sum(value == kind for value in classes.values())}")
    # Magic's own network, beside the values of the netlist
    print(f"magic_resistors = {len(ohms)}")
    print(f"magic_largest_ohm = {max(ohms, default=0):g}")
    print(f"devices = {len(netlist.devices)}")
    print(f"shorted_dummies = {len(dummies)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Resistors and nodes of each net of an rc netlist by layer, and "
                                     "the shorted dummy devices")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--magic", type=Path, help="folder of Magic's flat.res.ext and flat.gds of the netlist")
    parser.add_argument("--work", type=Path, default=Path("build/signoff"),
                        help="signoff's work folders, searched for Magic's files when --magic is not given")
    args = parser.parse_args(argv)

    try:
        text = args.netlist.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"netlist {args.netlist} not read: {getattr(error, 'strerror', None) or error}") from error
    netlist = parse(text)
    magic = args.magic or find_magic(netlist.cell, args.work)
    classes, wires, ohms = classify(netlist, magic)
    print(f"{netlist.cell}: {args.netlist}, layers from {magic}")
    print_report(netlist, classes, wires, ohms)


if __name__ == "__main__":
    run(main)
