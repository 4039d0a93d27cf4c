import argparse
import heapq
import math
import re
from collections import namedtuple
from pathlib import Path

from isoplate.measure import MeasureError, run

Device = namedtuple("Device", "name nodes model params")
Resistor = namedtuple("Resistor", "a b ohm")

IGNORED_NODES = {"untied_substrate", "0"}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?")
FRINGE_UM = 0.15  # added to each side of a MIM plate, so the weight follows area plus perimeter


def number(text):
    """A SPICE number with an optional scale suffix, or None."""
    found = NUMBER.fullmatch(text.lower())
    if not found:
        return None
    return float(found.group(1)) * SCALES.get(found.group(2), 1.0)


def net_of(node):
    return node.split("__", 1)[0]


# NETLIST
def cards(text):
    """(line number, words) of every card, with continuation lines joined and comments dropped."""
    joined = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MeasureError(f"line {line_number}: continuation with no card before it")
            joined[-1][1].extend(line[1:].split())
            continue
        joined.append((line_number, line.split()))
    return joined


def device(line_number, words):
    names = []
    for word in words[1:]:
        if "=" in word:
            break
        names.append(word)
    *nodes, model = names or [None]
    if not nodes:
        raise MeasureError(f"line {line_number}: device {words[0]} has no nodes and model")
    params = {}
    for word in words[1 + len(names):]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise MeasureError(f"line {line_number}: device {words[0]} has {word!r} among its parameters")
        params[key.lower()] = value
    return Device(words[0], nodes, model, params)


def resistor(line_number, words):
    if len(words) < 4:
        raise MeasureError(f"line {line_number}: resistor {words[0]} has no value")
    ohm = number(words[3])
    if ohm is None:
        raise MeasureError(f"line {line_number}: resistor {words[0]} value {words[3]!r} is not a number")
    if not 0 < ohm < math.inf:
        raise MeasureError(f"line {line_number}: resistor {words[0]} is {words[3]} Ohm")
    return Resistor(words[1], words[2], ohm)


def inside_cards(text):
    """(line number, words) of every card inside the one .subckt of a flat netlist, and the .subckt line's words."""
    header, inside = None, []
    state = "before"
    for line_number, words in cards(text):
        card = words[0].lower()
        if card == ".subckt":
            if state != "before":
                raise MeasureError(f"line {line_number}: a second .subckt, and a flat netlist is expected")
            if len(words) < 2:
                raise MeasureError(f"line {line_number}: .subckt has no name")
            header, state = words, "inside"
        elif card == ".ends":
            if state != "inside":
                raise MeasureError(f"line {line_number}: .ends with no .subckt open")
            state = "after"
        elif card.startswith("."):
            continue
        elif state != "inside":
            raise MeasureError(f"line {line_number}: {words[0]} is outside the .subckt")
        else:
            inside.append((line_number, words))
    if state == "before":
        raise MeasureError("no .subckt in the netlist")
    if state == "inside":
        raise MeasureError("the .subckt has no .ends")
    return header, inside


def parse(text):
    """Devices and wiring resistors of a flat netlist with one .subckt, as Magic writes it with parasitics."""
    devices, resistors = [], []
    for line_number, words in inside_cards(text)[1]:
        card = words[0].lower()
        if card.startswith("x"):
            devices.append(device(line_number, words))
        elif card.startswith("r"):
            wire = resistor(line_number, words)
            if wire.a not in IGNORED_NODES and wire.b not in IGNORED_NODES:
                resistors.append(wire)
        elif not card.startswith("c"):
            raise MeasureError(f"line {line_number}: {words[0]} is not a device, resistor or capacitor")
    return devices, resistors


# SINKS
def weight(part):
    """Share of the load current drawn by one device, relative to others of its kind."""
    values = {}
    for key in ("w", "l", "m"):
        if key in part.params:
            values[key] = number(part.params[key])
            if values[key] is None or not 0 < values[key] < math.inf:
                raise MeasureError(f"device {part.name} has {key}={part.params[key]}")
    needs = ("w", "l") if "cap_mim" in part.model else ("w",) if "fet" in part.model else None
    if needs is None:
        raise MeasureError(f"device {part.name}: no weight rule for model {part.model}")
    missing = [key for key in needs if key not in values]
    if missing:
        raise MeasureError(f"device {part.name} ({part.model}) has no {' or '.join(missing)}")
    if "cap_mim" in part.model:
        share = (values["w"] + FRINGE_UM) * (values["l"] + FRINGE_UM)
    else:
        share = values["w"]
    return share * values.get("m", 1.0)


def terminals(devices, model, position, net, where=None):
    """{node: weight} of terminal `position` of devices of `model` on `net`, filtered by {position: regex} on other nets."""
    patterns = {other: re.compile(pattern) for other, pattern in (where or {}).items()}
    if position < 0 or any(other < 0 for other in patterns):
        raise MeasureError("terminal positions count from 0")
    sinks = {}
    for part in devices:
        if model not in part.model:
            continue
        if max([position, *patterns]) >= len(part.nodes):
            raise MeasureError(f"device {part.name} ({part.model}) has {len(part.nodes)} terminals, "
                               f"and terminal {max([position, *patterns])} was asked for")
        node = part.nodes[position]
        if net_of(node) != net:
            continue
        if all(pattern.search(net_of(part.nodes[other])) for other, pattern in patterns.items()):
            sinks[node] = sinks.get(node, 0.0) + weight(part)
    if not sinks:
        condition = "".join(f", {other}={pattern.pattern}" for other, pattern in patterns.items())
        raise MeasureError(f"no {model} device has terminal {position} on net {net}{condition}")
    return sinks


# NODAL ANALYSIS
def eliminate(resistors, port):
    """Steps of a sparse LDL factorization of the port's resistor network with the port grounded, or None.

    Nodes are taken in order of fewest neighbours, which keeps the fill small on extracted wiring.
    """
    graph = {}
    for wire in resistors:
        if wire.a == wire.b:
            continue
        for one, other in ((wire.a, wire.b), (wire.b, wire.a)):
            neighbours = graph.setdefault(one, {})
            neighbours[other] = neighbours.get(other, 0.0) + 1 / wire.ohm
    if port not in graph:
        return None

    # connected piece of the port
    reached = {port}
    pending = [port]
    while pending:
        for other in graph[pending.pop()]:
            if other not in reached:
                reached.add(other)
                pending.append(other)

    reached.discard(port)
    diagonal = {node: sum(graph[node].values()) for node in reached}
    coupling = {node: {other: -siemens for other, siemens in graph[node].items() if other != port} for node in reached}

    queue = [(len(coupling[node]), node) for node in sorted(reached)]
    heapq.heapify(queue)
    steps = []
    while queue:
        degree, node = heapq.heappop(queue)
        if node not in coupling or degree != len(coupling[node]):
            continue
        pivot = diagonal.pop(node)
        row = coupling.pop(node)
        for other in row:
            del coupling[other][node]
        for other, entry in row.items():
            ratio = entry / pivot
            diagonal[other] -= ratio * entry
            entries = coupling[other]
            for third, value in row.items():
                if third != other:
                    entries[third] = entries.get(third, 0.0) - ratio * value
            heapq.heappush(queue, (len(entries), other))
        steps.append((node, pivot, row))
    return steps


def solve(steps, currents):
    """Node voltages for currents injected at nodes and drawn out at the grounded port."""
    right = dict(currents)
    for node, pivot, row in steps:
        value = right.get(node, 0.0)
        if value:
            for other, entry in row.items():
                right[other] = right.get(other, 0.0) - entry / pivot * value
    volts = {}
    for node, pivot, row in reversed(steps):
        volts[node] = (right.get(node, 0.0) - sum(entry * volts[other] for other, entry in row.items())) / pivot
    return volts


def effective(resistors, port, sinks):
    """(P / I^2 with 1 A shared among the sinks by weight, largest port-to-sink resistance with the others open)."""
    if not sinks:
        raise MeasureError(f"no sinks for port {port}")
    for node, share in sinks.items():
        if not 0 < share < math.inf:
            raise MeasureError(f"sink {node} has weight {share}")
    total = sum(sinks.values())
    shares = {node: share / total for node, share in sinks.items() if node != port}
    if not shares:
        return 0.0, 0.0

    steps = eliminate(resistors, port)
    if steps is None:
        raise MeasureError(f"port {port} is on no resistor")
    connected = {node for node, _, _ in steps}
    for node in shares:
        if node not in connected:
            raise MeasureError(f"sink {node} is not connected to port {port} through the resistor network")

    # The flow is reversed (sinks in, port out), which leaves the dissipated power unchanged.
    volts = solve(steps, shares)
    resistance = sum(share * volts[node] for node, share in shares.items())
    worst = max(solve(steps, {node: 1.0})[node] for node in shares)
    return resistance, worst


def between(resistors, sources, sinks):
    """effective() with the port spread over several nodes: 1 A leaves through the sources and enters through
    the sinks, each shared by weight. The worst is one sink alone against the same sources."""
    for group, kind in ((sources, "source"), (sinks, "sink")):
        if not group:
            raise MeasureError(f"no {kind}s")
        for node, share in group.items():
            if not 0 < share < math.inf:
                raise MeasureError(f"{kind} {node} has weight {share}")
    ground = min(sources)
    steps = eliminate(resistors, ground)
    if steps is None:
        raise MeasureError(f"source {ground} is on no resistor")
    connected = {node for node, _, _ in steps} | {ground}
    for node in [*sources, *sinks]:
        if node not in connected:
            raise MeasureError(f"{node} is not connected to {ground} through the resistor network")

    drawn = sum(sources.values())
    out = {node: -share / drawn for node, share in sources.items() if node != ground}

    def power(injected):
        currents = dict(out)
        for node, amps in injected.items():
            if node != ground:
                currents[node] = currents.get(node, 0.0) + amps
        volts = solve(steps, currents)
        return sum(amps * volts[node] for node, amps in currents.items())

    total = sum(sinks.values())
    resistance = power({node: share / total for node, share in sinks.items()})
    worst = max(power({node: 1.0}) for node in sinks)
    return resistance, worst


# COMMAND LINE
def path_argument(text):
    """(label, port, model, positions, where) from LABEL:PORT:MODEL:POSITION[+POSITION][:POS=REGEX]...

    Several positions take the terminal at any of them, for a MOS whose drain and source Magic may swap.
    """
    pieces = text.split(":")
    if len(pieces) < 4:
        raise MeasureError(f"path {text!r} is not LABEL:PORT:MODEL:POSITION[:POS=REGEX]")
    label, port, model, position, *conditions = pieces
    if not re.fullmatch(r"\w+", label) or not port or not model:
        raise MeasureError(f"path {text!r} needs a word as label, a port and a model")
    if not re.fullmatch(r"\d+(\+\d+)*", position):
        raise MeasureError(f"path {text!r}: position {position!r} is not a whole number or numbers joined by +")
    where = {}
    last = None
    for condition in conditions:
        found = re.fullmatch(r"(\d+)=(.*)", condition)
        if found:
            last = int(found.group(1))
            where[last] = found.group(2)
        elif last is not None:
            # a colon inside the regex split it
            where[last] += ":" + condition
        else:
            raise MeasureError(f"path {text!r}: {condition!r} is not POS=REGEX")
    for other, pattern in where.items():
        try:
            re.compile(pattern)
        except re.error as error:
            raise MeasureError(f"path {text!r}: regex {pattern!r} of terminal {other}: {error}") from None
    return label, port, model, [int(value) for value in position.split("+")], where


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring resistance from a port to device terminals in an rc extraction")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--budget", type=float, default=3.0, help="Ohm")
    parser.add_argument("--path", action="append", required=True,
                        metavar="LABEL:PORT:MODEL:POSITION[+POSITION][:POS=REGEX]")
    args = parser.parse_args(argv)

    if not 0 < args.budget < math.inf:
        raise MeasureError(f"budget {args.budget} Ohm")
    paths = [path_argument(text) for text in args.path]
    labels = [path[0] for path in paths]
    doubled = sorted({label for label in labels if labels.count(label) > 1})
    if doubled:
        raise MeasureError(f"path label {', '.join(doubled)} given twice")
    try:
        text = args.netlist.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"netlist {args.netlist} not read: {getattr(error, 'strerror', None) or error}") from error
    devices, resistors = parse(text)

    over = 0
    for label, port, model, positions, where in paths:
        sinks = {}
        for position in positions:
            try:
                found = terminals(devices, model, position, net_of(port), where)
            except MeasureError:
                if len(positions) == 1:
                    raise
                continue
            for node, share in found.items():
                sinks[node] = sinks.get(node, 0.0) + share
        if not sinks:
            raise MeasureError(f"path {label}: no {model} device has a terminal at {'+'.join(map(str, positions))} "
                               f"on net {net_of(port)}")
        resistance, worst = effective(resistors, port, sinks)
        print(f"{label}_ohm = {resistance:.5f}")
        print(f"{label}_worst_ohm = {worst:.5f}")
        over += resistance > args.budget
    print(f"wiring_over_budget = {over}")


if __name__ == "__main__":
    run(main)
