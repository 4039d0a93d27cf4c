import klayout.db as kdb

from isoplate import bank, core, guard, route, tech
from isoplate.core import LayoutError
from isoplate.layout import Drawn, Pin

CELL_GAP = 8.0  # um between the three cells' outlines, a routing channel
MARGIN = 6.0  # um from the cells to the block's ring, where the port pads sit
PAD = 1.0  # um, side of a port pad on met3
PAD_PITCH = 3.0  # um between the pads of one side

PORTS = ["VDDA", "VSS", "XI", "XO", "IREF", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "VDD", "CLKOUT"]
# pads of the block's ports other than XI and XO, which are labelled on the bank's line ends
PADS = {"top": ["VDD", "CLKOUT", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "VDDA"], "left": ["IREF"],
        "bottom": ["VSS"]}


def pins_of(drawn, names, where):
    found = []
    for name in names:
        if name not in drawn.pins:
            raise LayoutError(f"{where} has no pin {name}")
        found.append(drawn.pins[name])
    return found


def rotated(drawn, turn):
    """The shapes of a drawing turned about the origin by a multiple of 90 degrees."""
    return Drawn([(layer, box.transformed(turn)) for layer, box in drawn.shapes])


def pair_route(drawn, xi, xo, area):
    """XI and XO from the bank's line ends to the core's ports, as mirror images about the bank's axis y = 0.

    The router mirrors pairs about a vertical axis, so the pair is routed on the drawing turned by 90 degrees and
    its wires turned back.
    """
    turn = rotated(drawn, kdb.Trans.R90)

    def turned(pins):
        return [Pin(pin.net, pin.layer, pin.box.transformed(kdb.Trans.R90)) for pin in pins]

    first, second = route.Net("XI", turned(xi)), route.Net("XO", turned(xo))
    routed = route.route(turn, [], area=area.transformed(kdb.Trans.R90),
                         pairs=[route.Pair(first, second, 0.0)])
    return rotated(routed.drawn, kdb.Trans.R270)


def draw(schematic):
    """The block: the bank with its channel on y = 0, the core to its left with the Pierce nfet on that line, and
    the buffer above the core's right end; (drawing, ports)."""
    bank_drawn, bank_ports, _ = bank.bank()
    core_drawn, core_ports = core.draw(schematic, core.CORE)
    buffer_drawn, buffer_ports = core.draw(schematic, core.BUFFER)
    gap = tech.dbu(CELL_GAP)

    # PLACEMENT
    bank_box = bank_drawn.bbox()
    xi, xo = pins_of(core_drawn, ["XI", "XO"], "core")
    middle = (xi.box.center().y + xo.box.center().y) // 2
    if xi.box.bottom + xo.box.top != 2 * middle or middle % tech.GRID:
        raise LayoutError("the core's XI and XO pads are not mirror images about a line on the grid")
    core_box = core_drawn.bbox()
    core_drawn = core_drawn.moved(tech.snap(bank_box.left - gap - core_box.right), -middle)
    xi, xo = pins_of(core_drawn, ["XI", "XO"], "core")
    buffer_box = buffer_drawn.bbox()
    buffer_drawn = buffer_drawn.moved(tech.snap(bank_box.left - buffer_box.left),
                                      tech.snap(bank_box.top + gap - buffer_box.bottom))

    block = Drawn()
    for part in (bank_drawn, core_drawn, buffer_drawn):
        block.shapes.extend(part.shapes)

    # RING AND PADS
    inner = block.bbox()
    margin = tech.dbu(MARGIN)
    ring = guard.ptap_ring(inner.enlarged(margin, margin), net="VSS")
    pads = {}
    pad = tech.dbu(PAD)
    pitch = tech.dbu(PAD_PITCH)
    reach = (margin - pad) // 2
    for side, names in PADS.items():
        for number, name in enumerate(names):
            if side == "top":
                x, y = tech.snap(inner.center().x) + (number - len(names) // 2) * pitch, inner.top + reach
            elif side == "bottom":
                x, y = tech.snap(inner.center().x) + (number - len(names) // 2) * pitch, inner.bottom - reach - pad
            else:
                x, y = inner.left - reach - pad, tech.snap(inner.center().y) + (number - len(names) // 2) * pitch
            pads[name] = Pin(name, "met3", block.add("met3", x, y, x + pad, y + pad))

    # ROUTING
    area = ring.marks["outer"]
    bank_xi, bank_xo = pins_of(bank_drawn, ["XI", "XO"], "bank")
    block.shapes.extend(pair_route(block, [bank_xi, xi], [bank_xo, xo], area).shapes)
    nets = {name: [pads[name]] for name in pads}
    nets["XI"] = [xi]
    for part, names, where in ((bank_drawn, ["TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "VDDA", "VSS"], "bank"),
                               (core_drawn, ["VDDA", "VSS", "IREF"], "core"),
                               (buffer_drawn, ["VDD", "VSS", "XI", "CLKOUT"], "buffer")):
        for pin in pins_of(part, names, where):
            nets[pin.net].append(pin)
    nets["VSS"].append(Pin("VSS", "met1", ring.pins["VSS"].box))
    routed = route.route(block, [route.Net(name, pins) for name, pins in sorted(nets.items())], area=area)
    block.shapes.extend(routed.drawn.shapes)
    block.merge(ring)

    # PORTS
    for name, pin in pads.items():
        block.pin(name, pin.layer, pin.box)
    block.pin("XI", bank_xi.layer, bank_xi.box)
    block.pin("XO", bank_xo.layer, bank_xo.box)

    # The bank's switch drains are labelled with their names in the schematic, so that the extraction names
    # them. Their units are symmetric, and LVS alone leaves them unnamed.
    labels = {f"xbank/{mark.split()[1]}": ("met1", box) for mark, box in bank_drawn.marks.items()
              if mark.startswith("drain ")}
    return block, PORTS, labels


def header():
    return "xosc drawn by cells/block_cell.py from the bank's description and cells/xosc.spice"
