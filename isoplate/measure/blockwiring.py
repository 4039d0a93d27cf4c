import argparse
import math
import re
from pathlib import Path

from isoplate.measure import MeasureError, run
from isoplate.measure import netstats, wiring

SIDES = ("XI", "XO")
GROUND = "VSS"
TRIM = re.compile(r"^TRIM\d+$")
CHANNEL = "box of the channel between core and bank in um, X0,Y0,X1,Y1 with the core at x <= X0 and the bank at x >= X1"


# DEVICES
def sides(part):
    """Nets of the two diffusion terminals of a MOS."""
    return {wiring.net_of(part.nodes[0]), wiring.net_of(part.nodes[2])}


def pierce(devices):
    """Fingers of the Pierce nfet: gate on XI, drain on XO and source on VSS, either way round."""
    found = [part for part in devices if "nfet" in part.model and len(part.nodes) == 4
             and wiring.net_of(part.nodes[1]) == "XI" and sides(part) == {"XO", GROUND}]
    if not found:
        raise MeasureError("no nfet has its gate on XI, a drain on XO and a source on VSS")
    return found


def on_net(parts, positions, net):
    """{node: weight} of the terminals at any of the positions that lie on the net."""
    found = {}
    for part in parts:
        for position in positions:
            node = part.nodes[position]
            if wiring.net_of(node) == net:
                found[node] = found.get(node, 0.0) + wiring.weight(part)
    if not found:
        raise MeasureError(f"no terminal at {'+'.join(map(str, positions))} of {parts[0].name} and the others "
                           f"on net {net}")
    return found


def switches(devices, side):
    """Trim switches of one side: an nfet with its gate on a TRIM bit, a source on VSS and a drain on the
    bottom plate of a MIM whose top plate is on the side's net."""
    plates = {wiring.net_of(part.nodes[1]) for part in devices
              if "cap_mim" in part.model and len(part.nodes) == 2 and wiring.net_of(part.nodes[0]) == side}
    found = [part for part in devices if "nfet" in part.model and len(part.nodes) == 4
             and TRIM.search(wiring.net_of(part.nodes[1])) and GROUND in sides(part)
             and sides(part) - {GROUND} <= plates and sides(part) != {GROUND}]
    if not found:
        raise MeasureError(f"no trim switch on a bottom plate of {side}")
    return found


# ROUTES
def capacitors(text):
    """(a, b, farad) of every capacitor of a flat netlist with one .subckt."""
    found = []
    for line_number, words in wiring.inside_cards(text)[1]:
        if words[0].lower().startswith("c"):
            value = wiring.number(words[3]) if len(words) >= 4 else None
            if value is None or not 0 <= value < math.inf:
                raise MeasureError(f"line {line_number}: capacitor {words[0]} has no value in farad")
            found.append((words[1], words[2], value))
    return found


def magic_nets(nodes, places):
    """{net: Magic's name of it} from the netlist's nodes NET__labelNxtM and Magic's nodes labelNx.tM."""
    index = {name.replace(".", ""): name for name in places}
    stems = {}
    for node in nodes:
        net, _, magic = node.partition("__")
        if magic in index:
            stems.setdefault(net, set()).add(index[magic].rsplit(".", 1)[0])
    for net, found in stems.items():
        if len(found) != 1:
            raise MeasureError(f"net {net} has the Magic names {', '.join(sorted(found))}")
    return {net: found.pop() for net, found in stems.items()}


def route(magic_net, resistors, caps, places, unit, channel):
    """(Ohm across the channel, farad on the net's nodes inside it, [(x, y) of each end], resolved) of one net in
    Magic's own rc netlist. The bank's ends are tied, and so are the core's."""
    left, bottom, right, top = channel
    where = {}
    for name, (x, y) in places.items():
        if name == magic_net or name.startswith(magic_net + "."):
            x, y = x * unit, y * unit
            if bottom <= y <= top:
                where[name] = "core" if x <= left else "bank" if x >= right else "channel"

    tied, ends = [], set()
    for wire in resistors:
        a, b = where.get(wire.a), where.get(wire.b)
        if a and b and (a != b or a == "channel"):
            ends |= {node for node, side in ((wire.a, a), (wire.b, b)) if side != "channel"}
            tied.append(wiring.Resistor(a if a != "channel" else wire.a, b if b != "channel" else wire.b, wire.ohm))
    if not tied:
        raise MeasureError(f"no resistor of {magic_net} crosses the channel")
    if not {"core", "bank"} <= {node for wire in tied for node in (wire.a, wire.b)}:
        raise MeasureError(f"the resistors of {magic_net} in the channel do not join the core to the bank")
    ohm, _ = wiring.between(tied, {"bank": 1.0}, {"core": 1.0})
    inside = {node for wire in tied for node in (wire.a, wire.b) if where.get(node) == "channel"}

    # Magic lumps a net's coupling and the rest of its ground capacitance on the net's label node, so only the
    # nodes inside the channel are counted.
    farad = sum(value for a, b, value in caps if a in inside or b in inside)
    points = sorted((places[name][0] * unit, places[name][1] * unit) for name in ends)
    return ohm, farad, points, bool(inside)


def difference(first, second):
    """|first - second| relative to the smaller, in percent."""
    smaller = min(first, second)
    if smaller <= 0:
        raise MeasureError(f"cannot compare {first:g} and {second:g}")
    return abs(first - second) / smaller * 100


# COMMAND LINE
def box(text):
    values = [wiring.number(word) for word in text.split(",")]
    if len(values) != 4 or None in values or not (values[0] < values[2] and values[1] < values[3]):
        raise MeasureError(f"channel {text!r} is not X0,Y0,X1,Y1 with X0 < X1 and Y0 < Y1")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="XI and XO of the block from the bank to the Pierce nfet, the "
                                     "bank's returns and the routes between core and bank, in the rc extraction")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--magic", type=Path, help="folder of Magic's flat.spice and flat.res.ext of the netlist")
    parser.add_argument("--work", type=Path, default=Path("build/signoff"),
                        help="signoff's work folders, searched for Magic's files when --magic is not given")
    parser.add_argument("--budget", type=float, default=3.0, help="Ohm")
    parser.add_argument("--match", type=float, default=2.0, help="percent between the XI and XO routes")
    parser.add_argument("--channel", required=True, help=CHANNEL)
    args = parser.parse_args(argv)

    for name, value in (("budget", args.budget), ("match", args.match)):
        if not 0 < value < math.inf:
            raise MeasureError(f"{name} {value}")
    channel = box(args.channel)
    try:
        text = args.netlist.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"netlist {args.netlist} not read: {getattr(error, 'strerror', None) or error}") from error
    cell = wiring.inside_cards(text)[0][1]
    devices, resistors = wiring.parse(text)
    magic = args.magic or netstats.find_magic(cell, args.work)
    try:
        magic_text = (magic / "flat.spice").read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{magic / 'flat.spice'} not read: {getattr(error, 'strerror', None) or error}") from error
    magic_resistors = wiring.parse(magic_text)[1]
    caps = capacitors(magic_text)
    unit, places, _ = netstats.read_res_ext(magic / "flat.res.ext")

    # PATHS
    fingers = pierce(devices)
    paths = []
    for side in SIDES:
        lower = side.lower()
        paths.append((f"{lower}_bank", {side: 1.0}, wiring.terminals(devices, "cap_mim", 0, side)))
        pins = [1] if side == "XI" else [0, 2]
        paths.append((f"{lower}_pierce", {side: 1.0}, on_net(fingers, pins, side)))
    sources = on_net(fingers, [0, 2], GROUND)
    for side in SIDES:
        paths.append((f"return_{side.lower()}", sources, on_net(switches(devices, side), [0, 2], GROUND)))

    over = 0
    for label, port, sinks in paths:
        ohm, worst = wiring.between(resistors, port, sinks)
        print(f"{label}_ohm = {ohm:.5f}")
        print(f"{label}_worst_ohm = {worst:.5f}")
        over += ohm > args.budget

    # ROUTES
    names = magic_nets({node for part in devices for node in part.nodes} |
                       {node for wire in resistors for node in (wire.a, wire.b)}, places)
    routes, unresolved = {}, 0
    for side in SIDES:
        if side not in names:
            raise MeasureError(f"no node of {side} is named in Magic's {magic / 'flat.res.ext'}")
        ohm, farad, ends, resolved = route(names[side], magic_resistors, caps, places, unit, channel)
        lower = side.lower()
        print(f"{lower}_route_ohm = {ohm:.5f}")
        ends_text = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in ends)
        if resolved:
            print(f"{lower}_route_ff = {farad * 1e15:.4f}")
        else:
            # Magic folds a route with no node in the channel into a resistor that runs on into the core or
            # the bank, so neither its resistance nor its capacitance is the route's own.
            print(f"{side} route: no node of Magic's network inside the channel, so it is not resolved")
            unresolved += 1
        print(f"{side} route ends at {ends_text} um")
        over += resolved and ohm > args.budget
        routes[side] = (ohm, farad, resolved)

    mismatch = 0
    if all(resolved for _, _, resolved in routes.values()):
        (xi_ohm, xi_farad, _), (xo_ohm, xo_farad, _) = routes["XI"], routes["XO"]
        for name, first, second in (("ohm", xi_ohm, xo_ohm), ("ff", xi_farad, xo_farad)):
            apart = difference(first, second)
            print(f"route_{name}_difference_pct = {apart:.3f}")
            mismatch += apart > args.match
    else:
        print("routes not compared, because a route is not resolved")

    print(f"wiring_over_budget = {over}")
    print(f"route_mismatch = {mismatch}")
    print(f"route_unresolved = {unresolved}")
    if over or mismatch or unresolved:
        raise MeasureError(f"{over} over the budget of {args.budget:g} Ohm, {mismatch} routes apart by more than "
                           f"{args.match:g}%, {unresolved} routes not resolved")


if __name__ == "__main__":
    run(main)
