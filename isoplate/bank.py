from dataclasses import dataclass

import klayout.db as kdb

from isoplate import guard, mim, route, tech
from isoplate.layout import Drawn, Pin
from isoplate.mos import mos
from isoplate.spice import size_text
from isoplate.via import cuts, via_stack

# DESCRIPTION
# The load bank of both crystal nodes as one array, one label a slot, top row first. A label is the
# side (I for XI, O for XO) and the group: F fixed, 0 to 4 the trim bits. "--" is a dummy with both
# plates on VSS, ".." an empty slot. The array is cut in two halves by the channel that carries XI
# and XO, and every column of a half holds units of one side.
ARRAY = """
-- -- -- -- -- -- -- -- -- -- -- -- -- --
-- I4 I4 I3 IF -- I0 O0 -- OF O3 O4 O4 --
-- I4 I4 I3 IF IF I1 O1 OF OF O3 O4 O4 --
-- I4 I4 I3 IF IF I2 O2 OF OF O3 O4 O4 --
-- I4 I4 I3 IF IF I2 O2 OF OF O3 O4 O4 --
-- O4 O4 O3 OF OF O2 I2 IF IF I3 I4 I4 --
-- O4 O4 O3 OF OF O2 I2 IF IF I3 I4 I4 --
-- O4 O4 O3 OF OF O1 I1 IF IF I3 I4 I4 --
-- O4 O4 O3 OF -- O0 I0 -- IF I3 I4 I4 --
-- -- -- -- -- -- -- -- -- -- -- -- -- --
"""
SIDES = {"I": "XI", "O": "XO"}
TRIM = {"0": 0, "1": 1, "2": 2, "3": 3, "4": 4}  # group -> TRIM bit of its switches
HALF = {"0"}  # groups drawn as half units
UNIT = 14.3  # um, square unit
SWITCH = (2.7, 0.15)  # nfet finger w, l of one unit
BIAS = (0.42, 16)  # pfet from MID to an off bottom plate
DIVIDER = (0.42, 8)  # each of the two diode pfets that make MID

# DRAWING
COLUMN_SPACE = 1.48  # capm to capm across columns (capm.11 with capm.3)
TAB = 0.45  # bottom-plate tab above each capm, holding via2 and a dummy's via3 landing
CHANNEL = 9.6  # capm to capm across the channel
LINE = 3.2  # width of each XI and XO line in the channel
LINE_SPACE = 0.5
TRACK_SPACE = 0.8  # between met2 tracks under a column
TRACK_MOST = 6.0  # widest met2 track
TRACK_PER_UNIT = 1.5  # met2 track width for each unit on a switched net
OUTER = 8.0  # um from the array's left capm edge to the XI and XO pins
SIDE_WIRES = ("TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "VDDA")
PORTS = ["XI", "XO", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "VDDA", "VSS"]


@dataclass(frozen=True)
class Slot:
    row: int
    column: int
    label: str

    @property
    def active(self):
        return self.label not in ("--", "..")

    @property
    def side(self):
        return SIDES[self.label[0]]

    @property
    def group(self):
        return self.label[1]


def read_array(text=ARRAY):
    """The description's slots as rows of Slot, top row first; a label outside the description is an error."""
    rows = [line.split() for line in text.strip().splitlines()]
    if not rows or any(len(row) != len(rows[0]) for row in rows):
        raise ValueError("the bank array must have rows of equal length")
    if len(rows) % 2:
        raise ValueError(f"the bank array has {len(rows)} rows: the channel needs an even count")
    groups = set(TRIM) | {"F"}
    for r, row in enumerate(rows):
        for c, label in enumerate(row):
            if label in ("--", ".."):
                continue
            if len(label) != 2 or label[0] not in SIDES or label[1] not in groups:
                raise ValueError(f"slot ({r}, {c}): unknown label {label!r}")
    return [[Slot(r, c, label) for c, label in enumerate(row)] for r, row in enumerate(rows)]


def bottom_net(slot, quadrant):
    """The bottom-plate net of an active slot: VSS for a fixed unit, else its group's in its column-half."""
    if slot.group == "F":
        return "VSS"
    return f"B{slot.label}_{quadrant}{slot.column}"


def quadrant_of(slot, rows, columns):
    vertical = "T" if slot.row < rows // 2 else "B"
    horizontal = "L" if slot.column < columns // 2 else "R"
    return vertical + horizontal


def unit_size(slot):
    """(width, length) of the capm of a slot in um."""
    if slot.active and slot.group in HALF:
        return tech.um(tech.snap(tech.dbu(UNIT) // 2)), UNIT
    return UNIT, UNIT


# GEOMETRY
class Grid:
    """Slot positions in database units. The channel runs along y = 0 and the axis is x = axis."""

    def __init__(self, rows, columns):
        self.rows, self.columns = rows, columns
        self.unit = tech.dbu(UNIT)
        self.pitch_x = self.unit + tech.dbu(COLUMN_SPACE)
        self.pitch_y = self.unit + tech.dbu(TAB) + tech.dbu(tech.rule("capm.11"))
        self.half = rows // 2
        self.channel = tech.dbu(CHANNEL)
        self.axis = (columns * self.pitch_x - tech.dbu(COLUMN_SPACE)) // 2
        if self.axis % tech.GRID:
            raise ValueError("the array's axis is off the grid")

    def left(self, column):
        return column * self.pitch_x

    def bottom(self, row):
        """Bottom of a slot's capm."""
        if row < self.half:
            return self.channel // 2 + (self.half - 1 - row) * self.pitch_y
        return -self.channel // 2 - self.unit - (row - self.half) * self.pitch_y

    def centre(self, column):
        return self.left(column) + self.unit // 2


def slots_of(grid_rows, predicate):
    return [slot for row in grid_rows for slot in row if predicate(slot)]


# ARRAY PARTS
def capm_box(grid, slot):
    width, length = (tech.dbu(value) for value in unit_size(slot))
    left = grid.centre(slot.column) - width // 2
    return kdb.Box(left, grid.bottom(slot.row), left + width, grid.bottom(slot.row) + length)


def draw_capm(drawn, box):
    """capm with its via3 column, and its met3 plate with capm.3; returns the strap's x span and via3 y span."""
    spans, first, last = mim.segment(drawn, box.left, box.bottom, box.width(), box.height(), 1)
    enclosure = tech.dbu(tech.rule("capm.3"))
    drawn.add("met3", box.left - enclosure, box.bottom - enclosure, box.right + enclosure, box.top + enclosure)
    return spans[0], first, last


def via3_landing(drawn, x, y_near, upward):
    """A via3 on met3 outside a capm whose edge is at y_near, for a dummy's top-plate tie; returns its met4 box."""
    via = tech.dbu(tech.rule("via3.1"))
    outside = tech.dbu(tech.rule("capm.5"))
    bottom = y_near + outside if upward else y_near - outside - via
    drawn.add("via3", x - via // 2, bottom, x + via // 2, bottom + via)
    enclosure = tech.dbu(tech.rule("m4.3"))
    return bottom - enclosure, bottom + via + enclosure


def track_slots(nets, grid, column, units):
    """(net, left, right) of the met2 track of each bottom net of a column-half, in the order given.

    The tracks share the capm's width, so that each tab stays over its own plate. A switched net's track is
    TRACK_PER_UNIT wide for each unit on it, so that its tab, its via2 and its coupling to the dummy rows
    scale with the units like the plates do. units gives the units of each switched net.
    """
    pitch = grid.unit // len(nets)
    room = min(tech.dbu(TRACK_MOST), pitch - tech.dbu(TRACK_SPACE))
    placed = []
    for index, net in enumerate(nets):
        width = room if net == "VSS" else min(room, tech.snap(int(units[net] * tech.dbu(TRACK_PER_UNIT))))
        width -= width % (2 * tech.GRID)
        centre = tech.snap(grid.left(column) + pitch * index + pitch // 2)
        placed.append((net, centre - width // 2, centre + width // 2))
    return placed


def tab(drawn, box, left, right, skip=None):
    """Bottom-plate tab above a capm from left to right with a row of via2; skip is an x span kept free of via2.

    Returns the y span that the met2 below must cover.
    """
    enclosure = tech.dbu(tech.rule("capm.3"))
    drawn.add("met3", left, box.top + enclosure, right, box.top + tech.dbu(TAB))
    via = tech.dbu(tech.rule("via2.1a"))
    margin = tech.dbu(tech.rule("m3.4"))
    low = box.top + tech.dbu(tech.rule("capm.8")) - margin
    spans = [(left, right)] if skip is None else [(left, skip[0]), (skip[1], right)]
    count = sum(cuts(drawn, "via2", start, low, end - start, via + 2 * margin) for start, end in spans if end > start)
    if not count:
        raise ValueError(f"tab at ({tech.um(left)}, {tech.um(box.top)}) um holds no via2")
    return low, low + via + 2 * margin


@dataclass
class Track:
    net: str
    left: int
    right: int
    units: float  # units on the net in its column-half, a half unit counting 0.5
    pieces: int  # capm plates on the net


def column_halves(slots, grid):
    """Each column-half as (quadrant, column, slots from the switch side to the channel)."""
    rows, columns = grid.rows, grid.columns
    halves = []
    for column in range(1, columns - 1):
        top = [slots[row][column] for row in range(1, grid.half)]
        bottom = [slots[row][column] for row in range(rows - 2, grid.half - 1, -1)]
        horizontal = "L" if column < columns // 2 else "R"
        halves.append(("T" + horizontal, column, top))
        halves.append(("B" + horizontal, column, bottom))
    return halves


def draw_array(slots):
    """Units, dummies, straps, channel and bottom-plate tracks of the array.

    Returns the drawing, the grid, the tracks of each quadrant and the edges of the array's top and bottom
    (the outer edges of the dummy rows' met3), where the tracks end.
    """
    rows, columns = len(slots), len(slots[0])
    grid = Grid(rows, columns)
    drawn = Drawn()
    for slot in slots[0] + slots[-1] + [row[0] for row in slots] + [row[-1] for row in slots]:
        if slot.label != "--":
            raise ValueError(f"slot ({slot.row}, {slot.column}) is on the dummy ring and holds {slot.label!r}")

    top_edge = grid.bottom(0) + grid.unit + tech.dbu(TAB)
    bottom_edge = grid.bottom(rows - 1) - tech.dbu(TAB)
    cover = tech.dbu(tech.rule("m4.3"))  # met4 beyond a via3
    lines = []

    # UNITS AND TRACKS
    tracks = {quadrant: [] for quadrant in ("TL", "TR", "BL", "BR")}
    sides = {}
    straps = []
    for quadrant, column, half in column_halves(slots, grid):
        upper = quadrant[0] == "T"
        nets = []
        for slot in half:
            if slot.label == "..":
                continue
            net = bottom_net(slot, quadrant) if slot.active else "VSS"
            if net not in nets:
                nets.append(net)
        if not nets:
            continue
        # nets of half units take the middle tracks, which lie over their narrower plates
        halves = [net for net in nets if any(s.active and s.group in HALF and bottom_net(s, quadrant) == net
                                             for s in half)]
        others = [net for net in nets if net not in halves]
        nets = others[:len(others) // 2] + halves + others[len(others) // 2:]
        on_net = {net: [s for s in half if s.active and bottom_net(s, quadrant) == net] for net in nets}
        weights = {net: sum(0.5 if s.group in HALF else 1.0 for s in on_net[net]) for net in nets}
        spans = {net: (left, right) for net, left, right in track_slots(nets, grid, column, weights)}
        reach = {}
        far = None  # the active unit furthest from the channel
        side = None
        for slot in half:
            if slot.label == "..":
                continue
            box = capm_box(grid, slot)
            strap, first, last = draw_capm(drawn, box)
            width, length = unit_size(slot)
            sizes = f"{mim.DEVICE} w={size_text(width)} l={size_text(length)}"
            if slot.active:
                net = bottom_net(slot, quadrant)
                left, right = max(spans[net][0], box.left), min(spans[net][1], box.right)
                if right <= left:
                    raise ValueError(f"the track of {net} misses the plate of slot ({slot.row}, {slot.column})")
                low, high = tab(drawn, box, left, right)
                lines.append(f"XC{slot.row}_{slot.column} {slot.side} {net} {sizes}")
                if side not in (None, slot.side):
                    raise ValueError(f"column {column} of quadrant {quadrant} mixes XI and XO")
                side = slot.side
                if far is None:
                    far = (slot, first, last)
            else:
                if far is not None:
                    raise ValueError(f"dummy at slot ({slot.row}, {slot.column}) lies under the top-plate strap "
                                     f"of column {column}")
                net = "VSS"
                low, high = tab(drawn, box, *spans[net], skip=(strap[0] - cover, strap[1] + cover))
                bottom, top = via3_landing(drawn, (strap[0] + strap[1]) // 2, box.top, True)
                drawn.add("met4", strap[0], first - cover, strap[1], top)
                lines.append(f"XD{slot.row}_{slot.column} VSS VSS {sizes}")
            reach[net] = (min(low, reach[net][0]), max(high, reach[net][1])) if net in reach else (low, high)

        # met2 from the furthest tab of each net to the array's edge
        for net in nets:
            left, right = spans[net]
            low, high = reach[net]
            if upper:
                drawn.add("met2", left, low, right, top_edge)
            else:
                drawn.add("met2", left, bottom_edge, right, high)
            tracks[quadrant].append(Track(net, left, right, weights[net], len(on_net[net])))

        # top-plate strap from the channel line to the furthest active unit
        if far is not None:
            slot, first, last = far
            strap = mim.strap_columns(tech.dbu(unit_size(slot)[0]), 1)
            box = capm_box(grid, slot)
            x0 = box.left + strap[0] - tech.dbu(tech.rule("via3.1")) // 2 - cover
            x1 = box.left + strap[0] + tech.dbu(tech.rule("via3.1")) // 2 + cover
            line = tech.dbu(LINE_SPACE) // 2
            if upper:
                straps.append((x0, line, x1, last + cover))
            else:
                straps.append((x0, first - cover, x1, -line))
            sides[quadrant] = sides.get(quadrant, set()) | {side}
    for box in straps:
        drawn.add("met4", *box)

    # DUMMY RING
    enclosure = tech.dbu(tech.rule("capm.3"))
    ring = [slots[0][c] for c in range(columns)] + [slots[rows - 1][c] for c in range(columns)]
    ring += [slots[r][c] for r in range(1, rows - 1) for c in (0, columns - 1)]
    for slot in ring:
        box = capm_box(grid, slot)
        strap, first, last = draw_capm(drawn, box)
        middle = (strap[0] + strap[1]) // 2
        if slot.row < grid.half:
            bottom, top = via3_landing(drawn, middle, box.top, True)
            drawn.add("met4", strap[0], first - cover, strap[1], top)
        else:
            bottom, top = via3_landing(drawn, middle, box.bottom, False)
            drawn.add("met4", strap[0], bottom, strap[1], last + cover)
        width, length = unit_size(slot)
        lines.append(f"XD{slot.row}_{slot.column} VSS VSS {mim.DEVICE} w={size_text(width)} l={size_text(length)}")
    left = grid.left(0) - enclosure
    right = grid.left(columns - 1) + grid.unit + enclosure
    drawn.add("met3", left, grid.bottom(0) - enclosure, right, top_edge)
    drawn.add("met3", left, bottom_edge, right, grid.bottom(rows - 1) + grid.unit + enclosure)
    for column in (0, columns - 1):
        x = grid.left(column)
        drawn.add("met3", x - enclosure, bottom_edge, x + grid.unit + enclosure, top_edge)

    # CHANNEL
    nets = {}
    for quadrant, found in sides.items():
        if len(found) != 1:
            raise ValueError(f"quadrant {quadrant} holds both XI and XO")
        nets[quadrant] = found.pop()
    if set(nets) != {"TL", "TR", "BL", "BR"}:
        raise ValueError("every quadrant of the array needs active units")
    if not (nets["TL"] == nets["BR"] != nets["TR"] == nets["BL"]):
        raise ValueError("the channel joins the quadrants crosswise: TL and BR must be one side, TR and BL the other")
    draw_channel(drawn, grid, nets["TL"], nets["BL"], straps)
    drawn.spice = "\n".join(lines)
    return drawn, grid, tracks, (top_edge, bottom_edge)


def draw_channel(drawn, grid, upper_net, lower_net, straps):
    """Two met4 lines along the channel, both nets leaving at its left end, mirrored about y = 0.

    upper_net takes the upper line left of the axis and the lower line right of it, lower_net the reverse.
    lower_net stays on met4 across the axis and upper_net dips to met3 under it, so only the crossing differs
    between the sides. On the right each line ends at the edge of its last strap.
    """
    axis = grid.axis
    space = tech.dbu(LINE_SPACE)
    width = tech.dbu(LINE)
    upper = (space // 2, space // 2 + width)
    lower = (-space // 2 - width, -space // 2)
    west = -tech.dbu(OUTER)
    half = width // 2
    gap = half + space
    bridge = width

    # right ends at the last strap of each line
    ends = {}
    for name, (low, high) in (("upper", upper), ("lower", lower)):
        found = [box[2] for box in straps if box[0] > axis and box[1] <= high and box[3] >= low]
        if not found:
            raise ValueError(f"no strap reaches the {name} line right of the axis")
        ends[name] = max(found)

    # lower_net: lower line left of the axis, up the axis, upper line right of it
    drawn.add("met4", west, lower[0], axis + half, lower[1])
    drawn.add("met4", axis - half, lower[0], axis + half, upper[1])
    drawn.add("met4", axis - half, upper[0], ends["upper"], upper[1])

    # upper_net: upper line left of the axis, a met3 bridge under the crossing, lower line right of it
    drawn.add("met4", west, upper[0], axis - gap, upper[1])
    drawn.add("met4", axis + gap, lower[0], ends["lower"], lower[1])
    drawn.add("met3", axis - gap - bridge, lower[0], axis - gap, upper[1])
    drawn.add("met3", axis - gap - bridge, lower[0], axis + gap + bridge, lower[1])
    cuts(drawn, "via3", axis - gap - bridge, upper[0], bridge, width)
    cuts(drawn, "via3", axis + gap, lower[0], bridge, width)

    # pins side by side at the left end
    drawn.pin(upper_net, "met4", kdb.Box(west, upper[0], west + width, upper[1]))
    drawn.pin(lower_net, "met4", kdb.Box(west, lower[0], west + width, lower[1]))


# SWITCH REGION
RAIL = 1.0  # width of the switch ring's tap, widened on met1 into the VSS rail
RING_GAP = 1.0  # from the array's edge to the switch ring
CLEARANCE = 0.4  # ring to devices
PFET_SPACE = 1.5  # between pfets, room for the routes
STUB = 1.2  # length of the TRIM and VDDA stubs that meet at the axis
WIRE = 1.0  # width of the side wires and of their pitch's gap
AXIS_MARGIN = 0.6  # routes keep this far from the axis, so that the mirrored region keeps its spacing


def side_wire(index):
    """Left edge of a side wire under the left dummy column, in database units."""
    return tech.dbu(1.0) + index * 2 * tech.dbu(WIRE)


def pad_of(device):
    """A met1 landing over a switch's drain rail, at least 0.6 um wide, for the track's via1."""
    rail = device.pins["D"].box
    right = max(rail.right, rail.left + tech.dbu(0.6))
    return device.add("met1", rail.left, rail.bottom, right, rail.top + tech.dbu(0.3))


def stub_gate(device, reach):
    """Carry a switch's gate pad up past its drain pad on met1."""
    gate = device.pins["G"].box
    top = device.bbox(["met1"]).top + reach
    device.pin("G", "met1", device.add("met1", gate.left, gate.bottom, gate.right, top))


def region(tracks, grid, trims):
    """Switches, bias pfets and MID divider of one quadrant, drawn with the array's edge at y = 0 and the axis on
    the right at x = grid.axis, above the tracks. trims gives the TRIM bit of each switched net.

    Returns the drawing with pins for the nets TRIM0..4, VDDA and VSS at their stubs, and the SPICE lines with
    MID standing for the quadrant's divider node.
    """
    axis = grid.axis
    drawn = Drawn()
    lines = []
    switched = [track for track in tracks if track.net != "VSS"]

    # SWITCHES
    base = tech.dbu(RING_GAP) + tech.dbu(RAIL) + tech.dbu(CLEARANCE)
    reach = tech.dbu(0.8)
    switches = []
    for index, track in enumerate(switched):
        finger = SWITCH[0] * track.units / track.pieces
        width = round(finger * track.pieces, 3)
        device = mos("nfet_01v8", width, SWITCH[1], track.pieces, name=f"S{index}")
        pad = pad_of(device)
        stub_gate(device, reach)
        centre = (track.left + track.right) // 2
        dx = tech.snap(centre - (pad.left + pad.right) // 2)
        dy = base - device.pins["S"].box.bottom
        device = device.moved(dx, dy)
        switches.append((track, device, pad.moved(dx, dy)))
        lines.append(f"XS{index} {track.net} TRIM{trims[track.net]} VSS VSS sky130_fd_pr__nfet_01v8 "
                     f"w={size_text(width)} l={size_text(SWITCH[1])} nf={track.pieces}")

    # SWITCH RING
    left = grid.left(1) - tech.dbu(COLUMN_SPACE) // 2
    right = axis - tech.dbu(AXIS_MARGIN) - tech.dbu(RAIL) - tech.dbu(CLEARANCE)
    devices = Drawn()
    for _, device, _ in switches:
        devices.shapes.extend(device.shapes)
    outline = guard.outline(devices) if switches else kdb.Box(left, base, right, base + tech.dbu(2.0))
    inner = kdb.Box(left + tech.dbu(CLEARANCE), base, right, max(outline.top, base + tech.dbu(2.0)))
    if switches and (outline.left < inner.left or outline.right > inner.right):
        raise ValueError("the switches of a quadrant do not fit between the array's first column and the axis")
    ring = guard.ptap_ring(inner, clearance=CLEARANCE, width=RAIL, net="VSS")
    i, o = ring.marks["inner"], ring.marks["outer"]
    ring.add("met1", o.left, o.bottom, o.right, i.bottom)
    ring.pin("VSS", "met1", ring.add("met1", o.left, i.top, o.right, o.top))
    drawn.merge(ring)
    for _, device, _ in switches:
        drawn.shapes.extend(device.shapes)
        source = device.pins["S"].box
        drawn.add("met1", source.left, i.bottom, source.right, source.bottom)
    guard.check_taps(drawn, "LU.2")

    # TRACKS INTO THE REGION
    via_margin = tech.dbu(0.4)
    for track in tracks:
        if track.net == "VSS":
            drawn.add("met2", track.left, 0, track.right, i.bottom)
            cuts(drawn, "via", track.left, o.bottom, track.right - track.left, i.bottom - o.bottom)
    for track, device, pad in switches:
        drawn.add("met2", track.left, 0, track.right, i.bottom)
        drawn.add("met2", pad.left, i.bottom - tech.dbu(0.3), pad.right, pad.top)
        if not cuts(drawn, "via", pad.left, pad.bottom, pad.width(), pad.height()):
            raise ValueError(f"no via on the drain pad of the switch of {track.net}")

    # VSS RAIL TO THE DUMMY SHEET
    enclosure = tech.dbu(tech.rule("capm.3"))
    drawn.add("met3", grid.left(0) - enclosure, 0, axis, i.bottom)
    busy = sorted((track.left - via_margin, track.right + via_margin) for track in tracks)
    free = []
    start = o.left
    for low, high in busy + [(o.right, o.right)]:
        if low - start >= tech.dbu(1.0):
            free.append((start, min(low, o.right)))
        start = max(start, high)
    for low, high in free:
        width = min(high - low, tech.dbu(5.0))
        width -= width % (2 * tech.GRID)
        stack = via_stack("met1", "met3", tech.um(width), tech.um(i.bottom - o.bottom))
        drawn.shapes.extend(stack.moved(tech.snap(low + (high - low - width) // 2), o.bottom).shapes)

    # BIAS PFETS AND DIVIDER
    pfets = []
    for index, track in enumerate(switched):
        device = mos("pfet_01v8", BIAS[0], BIAS[1], 1, name=f"B{index}")
        pfets.append(("bias", track, device))
        lines.append(f"XB{index} {track.net} TRIM{trims[track.net]} MID VDDA sky130_fd_pr__pfet_01v8 "
                     f"w={size_text(BIAS[0])} l={size_text(BIAS[1])} nf=1")
    for name in ("upper", "lower"):
        pfets.append((name, None, mos("pfet_01v8", DIVIDER[0], DIVIDER[1], 1, name=name)))
    lines.append(f"XU MID MID VDDA VDDA sky130_fd_pr__pfet_01v8 w={size_text(DIVIDER[0])} l={size_text(DIVIDER[1])} nf=1")
    lines.append(f"XL VSS VSS MID VDDA sky130_fd_pr__pfet_01v8 w={size_text(DIVIDER[0])} l={size_text(DIVIDER[1])} nf=1")

    start_x = o.left + tech.dbu(RAIL) + tech.dbu(CLEARANCE) + tech.dbu(PFET_SPACE)
    limit = right
    x, y = start_x, o.top + tech.dbu(2.0) + tech.dbu(RAIL) + tech.dbu(CLEARANCE)
    row_top = y
    placed = []
    for kind, track, device in pfets:
        box = guard.outline(device)
        if x + box.width() > limit and x > start_x:
            x, y = start_x, row_top + tech.dbu(PFET_SPACE)
        moved = device.moved(tech.snap(x - box.left), tech.snap(y - box.bottom))
        placed.append((kind, track, moved))
        x += box.width() + tech.dbu(PFET_SPACE)
        row_top = max(row_top, guard.outline(moved).top)
    pfet_area = Drawn()
    for _, _, device in placed:
        pfet_area.shapes.extend(device.shapes)
    well = guard.nwell_ring(guard.outline(pfet_area), clearance=CLEARANCE, width=RAIL, net="VDDA")
    drawn.merge(well)
    drawn.shapes.extend(pfet_area.shapes)
    guard.check_taps(drawn, "LU.3")
    top = well.marks["outer"].top

    # STUBS AT THE AXIS AND SIDE WIRES
    names = SIDE_WIRES
    step = tech.dbu(1.5)
    pins = {}
    for index, name in enumerate(names):
        low = top + tech.dbu(1.5) + index * step
        stub = drawn.add("met3", axis - tech.dbu(STUB), low, axis, low + tech.dbu(0.6))
        pins[name] = [Pin(name, "met3", stub)]
        x = side_wire(index)
        drawn.add("met2", x, 0, x + tech.dbu(WIRE), low + tech.dbu(0.6))
        pins[name].append(Pin(name, "met2", kdb.Box(x, low - tech.dbu(0.4), x + tech.dbu(WIRE), low + tech.dbu(0.6))))
        drawn.pin(name, "met3", stub)
    region_top = top + tech.dbu(1.5) + len(names) * step + tech.dbu(1.0)

    # ROUTES
    nets = []
    for index, (track, device, pad) in enumerate(switches):
        drawn.marks[f"drain {track.net}"] = pad
        bias = next(moved for kind, t, moved in placed if t is track)
        narrow = kdb.Box(pad.left, i.bottom - tech.dbu(0.3), pad.right, pad.top)
        nets.append(route.Net(f"N{index}", [Pin(track.net, "met2", narrow), bias.pins["D"]]))
        pins[f"TRIM{trims[track.net]}"] += [device.pins["G"], bias.pins["G"]]
    upper = next(moved for kind, _, moved in placed if kind == "upper")
    lower = next(moved for kind, _, moved in placed if kind == "lower")
    mid = [moved.pins["S"] for kind, _, moved in placed if kind == "bias"]
    nets.append(route.Net("MID", mid + [upper.pins["D"], upper.pins["G"], lower.pins["S"]]))
    pins["VDDA"] += [well.pins["VDDA"], upper.pins["S"]]
    nets.append(route.Net("VSSD", [ring.pins["VSS"], lower.pins["G"], lower.pins["D"]]))
    nets += [route.Net(name, pins[name]) for name in names]
    area = kdb.Box(0, i.bottom, axis - tech.dbu(AXIS_MARGIN), region_top)
    routed = route.route(drawn, nets, area=area)
    drawn.shapes.extend(routed.drawn.shapes)
    drawn.pin("VSS", "met1", ring.pins["VSS"].box)
    drawn.spice = "\n".join(lines)
    return drawn


# ASSEMBLY
QUADRANTS = {  # canonical region -> place: mirrored about the axis, about the channel, or both
    "TL": (False, False),
    "TR": (True, False),
    "BL": (False, True),
    "BR": (True, True),
}


def placing(grid, edges, quadrant):
    mirror_x, mirror_y = QUADRANTS[quadrant]
    top_edge, bottom_edge = edges
    if mirror_x and mirror_y:
        return kdb.Trans(kdb.Trans.R180, 2 * grid.axis, bottom_edge)
    if mirror_x:
        return kdb.Trans(kdb.Trans.M90, 2 * grid.axis, top_edge)
    if mirror_y:
        return kdb.Trans(kdb.Trans.M0, 0, bottom_edge)
    return kdb.Trans(0, top_edge)


def canonical(tracks, grid, quadrant):
    """A quadrant's tracks with x taken into the frame of the top-left quadrant."""
    if not QUADRANTS[quadrant][0]:
        return tracks
    return [Track(t.net, 2 * grid.axis - t.right, 2 * grid.axis - t.left, t.units, t.pieces) for t in tracks]


def bank(text=ARRAY):
    """The load bank drawn from its description: (drawing, ports, SPICE subcircuit text)."""
    slots = read_array(text)
    drawn, grid, tracks, edges = draw_array(slots)
    lines = drawn.spice.splitlines()
    trims = {}
    for row in slots:
        for slot in row:
            if slot.active and slot.group != "F":
                quadrant = quadrant_of(slot, grid.rows, grid.columns)
                trims[bottom_net(slot, quadrant)] = TRIM[slot.group]

    # REGIONS
    cache = {}
    for quadrant in QUADRANTS:
        local = canonical(tracks[quadrant], grid, quadrant)
        key = tuple((t.left, t.right, t.units, t.pieces, t.net == "VSS", trims.get(t.net)) for t in local)
        if key not in cache:
            generic = [Track(t.net if t.net == "VSS" else f"N{index}", t.left, t.right, t.units, t.pieces)
                       for index, t in enumerate(local)]
            cache[key] = region(generic, grid, {t.net: trims[l.net] for t, l in zip(generic, local) if l.net != "VSS"})
        part = cache[key]
        names = {f"N{index}": t.net for index, t in enumerate(local)}
        placed = part.transformed(placing(grid, edges, quadrant))
        drawn.shapes.extend(placed.shapes)
        for mark, box in placed.marks.items():
            if mark.startswith("drain "):
                drawn.marks[f"drain {names[mark.split()[1]]}"] = box
        if quadrant == "TL":
            for name in SIDE_WIRES:
                drawn.pin(name, placed.pins[name].layer, placed.pins[name].box)
        for line in part.spice.splitlines():
            words = line.split()
            words[0] = f"{words[0]}_{quadrant}"
            words = [names.get(word, f"MID_{quadrant}" if word == "MID" else word) for word in words]
            lines.append(" ".join(words))

    # SIDE WIRES UNDER THE DUMMY COLUMNS
    top_edge, bottom_edge = edges
    for index in range(len(SIDE_WIRES)):
        x = side_wire(index)
        drawn.add("met2", x, bottom_edge, x + tech.dbu(WIRE), top_edge)
        mirrored = 2 * grid.axis - x
        drawn.add("met2", mirrored - tech.dbu(WIRE), bottom_edge, mirrored, top_edge)

    # GUARD RING AROUND THE BANK, tied to the dummy sheet along both sides
    layers = [layer for layer in guard.OUTLINE if layer != "met4"] + ["nwell"]
    ring = guard.ptap_ring(drawn.bbox(layers), clearance=CLEARANCE, width=RAIL, net="VSS")
    i, o = ring.marks["inner"], ring.marks["outer"]
    for left, right in ((o.left, i.left), (i.right, o.right)):
        ring.add("met1", left, o.bottom, right, o.top)
        stack = via_stack("met1", "met3", tech.um(right - left), tech.um(top_edge - bottom_edge))
        ring.shapes.extend(stack.moved(left, bottom_edge).shapes)
    drawn.add("met3", o.left, bottom_edge, grid.left(0), top_edge)
    drawn.add("met3", grid.left(grid.columns - 1) + grid.unit, bottom_edge, o.right, top_edge)
    drawn.shapes.extend(ring.shapes)

    # VSS PIN ON THE TOP DUMMY ROW
    enclosure = tech.dbu(tech.rule("capm.3"))
    y = grid.bottom(0) - enclosure
    drawn.pin("VSS", "met3", kdb.Box(grid.axis - tech.dbu(1.0), y, grid.axis + tech.dbu(1.0), y + tech.dbu(1.0)))

    spice = "\n".join([f".subckt bank {' '.join(PORTS)}"] + lines + [".ends"])
    return drawn, PORTS, spice


def header():
    return "* load bank of both crystal nodes, written by cells/bank_cell.py from the description in isoplate/bank.py\n"
