import re
from functools import lru_cache

import klayout.db as kdb

from isoplate import tech
from isoplate.layout import Drawn
from isoplate.models import pdk_root
from isoplate.spice import size_text
from isoplate.via import cut_line

DEVICE = "sky130_fd_pr__cap_mim_m3_1"

# the kit's capacitor parameter file of each cap corner
CAP_FILES = {"tt": "parameters_cap_nom.spice", "high": "parameters_cap_high.spice", "low": "parameters_cap_low.spice"}

TOP_GAP = 0.5  # capm edge to the top-plate bus
LANDING = 0.43  # capm edge to the far side of a dummy's via3 landing, with its met3 enclosure
VSS_BAR = 1.0  # width of the met4 bar that joins the end dummies

# Size limits of mim_array, from the size table of the segmentation study note. Below them the
# straps, the bus and the straps over the gaps between rows add enough wiring capacitance between
# the plates to take the extracted C more than 3% above the formula at some corner.
LEAST_WIDTH = 5.0  # um of segment width per strap
LEAST_LENGTH = 5.0  # um of segment length
MOST_SPACE = 2.5  # um between segments
FORMULA_ROW = "the specification's mim_formula row (3% of the formula at tt, ss and ff)"


# FORMULA
@lru_cache(maxsize=None)
def coefficients(corner):
    """Area capacitance in fF/um2 and width offset dW in um of cap_mim_m3_1 at a cap corner, read from the kit."""
    if corner not in CAP_FILES:
        raise ValueError(f"unknown cap corner '{corner}': corners are {', '.join(CAP_FILES)}")
    combined = pdk_root() / "libs.tech" / "combined"
    name = CAP_FILES[corner]
    path = combined / "continuous" / name
    if not path.is_file():
        raise RuntimeError(f"kit capacitor parameters missing: {path}")
    text = path.read_text()

    # The parameter files scale each corner's offset by corner_factor, which the library's
    # section that includes the file sets.
    factor = None
    for section in re.split(r"^\.lib\s+", (combined / "sky130.lib.spice").read_text(), flags=re.M)[1:]:
        if re.search(rf"^\.include\s+\S*{re.escape(name)}\s*$", section, flags=re.M):
            found = re.search(r"^\.param\s+corner_factor\s*=\s*([-+0-9.eE]+)", section, flags=re.M)
            if found:
                factor = float(found.group(1))
                break
    if factor is None:
        raise RuntimeError(f"no section of sky130.lib.spice includes {name} with a corner_factor")

    values = {}
    for key in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(rf"^\.param\s+{key}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}",
                          text, flags=re.M)
        if not found:
            raise RuntimeError(f"{key} not read from {path}")
        values[key] = float(found.group(1)) + factor * float(found.group(2))
    return values["sw_cap_mim_ca"] * 1e15, values["sw_cap_mim_dw"] * 1e6


def formula(w, l, corner="tt"):
    """Capacitance in fF of a w x l um plate, as area plus perimeter with the kit's coefficients at a cap corner.

    The kit model is Ca (w + dW)(l + dW), which is Ca A + (Ca dW / 2) P + Ca dW^2.
    """
    if w <= 0 or l <= 0:
        raise ValueError(f"plate {w} x {l} um is empty")
    ca, dw = coefficients(corner)
    return ca * w * l + ca * dw / 2 * 2 * (w + l) + ca * dw**2


# ARRAY
def strap_columns(width, straps):
    """Centres of the via3 columns across a capm width, in database units from its left edge."""
    via = tech.dbu(tech.rule("via3.1"))
    edge = tech.dbu(tech.rule("capm.4")) + via // 2
    strap = via + 2 * tech.dbu(tech.rule("m4.3"))
    if straps == "plate":
        pitch = via + tech.dbu(tech.rule("via3.2"))
        count = (width - 2 * edge) // pitch + 1
        start = tech.snap((width - (count - 1) * pitch) // 2)
        return [start + index * pitch for index in range(count)]
    if not isinstance(straps, int) or straps < 1:
        raise ValueError(f"straps = {straps!r}: give a count of one or more, or 'plate'")
    centres = [tech.snap(width * (2 * index + 1) // (2 * straps)) for index in range(straps)]
    least = strap + tech.dbu(tech.rule("m4.2"))
    if centres[0] < edge or (straps > 1 and centres[1] - centres[0] < least):
        raise ValueError(f"{straps} straps do not fit a {tech.um(width):.3f} um capm (pitch below "
                         f"{tech.um(least):.2f} um, m4.2 beside via3 with m4.3)")
    return centres


def segment(drawn, left, bottom, width, length, straps):
    """Draw one capm with its via3 columns, and return the x spans of its straps and the y ends that they cover."""
    drawn.add("capm", left, bottom, left + width, bottom + length)
    via = tech.dbu(tech.rule("via3.1"))
    enclosure = tech.dbu(tech.rule("m4.3"))
    spans = []
    for centre in strap_columns(width, straps):
        first, last = cut_line(drawn, "via3", bottom, bottom + length, left + centre - via // 2,
                               tech.dbu(tech.rule("capm.4")), vertical=True)
        spans.append((left + centre - via // 2 - enclosure, left + centre + via // 2 + enclosure))
    if straps == "plate":
        spans = [(spans[0][0], spans[-1][1])]
    return spans, first - enclosure, last + enclosure


def mim_array(total_area, segments, unit_width, rows=1, space=1.48, dummies="ends", straps=1, bus=1.0, bar=1.0):
    """One capm area split into equal segments of one width, with ports TOP (met4), BOT (met3) and VSS.

    The segments sit in rows on one met3 bottom plate, which runs out below the bottom row as a bar.
    Each segment is reached through met4 straps over its via3 columns, and the straps run up to a
    met4 bus above the top row. Dummies hold both plates on VSS. With "ends" they sit at both ends
    of every row and are joined by a met4 bar under the array. With "ring" a dummy row above and
    below closes the ring, which is one met3 sheet.

    Sizes whose extracted C can leave the specification's formula row are refused: a segment
    narrower than LEAST_WIDTH per strap or shorter than LEAST_LENGTH, a space wider than
    MOST_SPACE, and straps over the whole plate.
    """
    if not isinstance(segments, int) or segments < 1:
        raise ValueError(f"segments = {segments!r}: give a count of one or more")
    if not isinstance(rows, int) or rows < 1 or segments % rows:
        raise ValueError(f"{segments} segments do not fill {rows} rows")
    if dummies not in (None, "ends", "ring"):
        raise ValueError(f"dummies = {dummies!r}: give None, 'ends' or 'ring'")
    if straps == "plate":
        raise ValueError(f"straps = 'plate' puts met4 over the whole capm, and the extracted C then misses {FORMULA_ROW}")
    if not isinstance(straps, int) or straps < 1:
        raise ValueError(f"straps = {straps!r}: give a count of one or more")
    tech.on_grid("segment width", unit_width)
    if tech.dbu(unit_width) < straps * tech.dbu(LEAST_WIDTH):
        raise ValueError(f"segment width {unit_width} um is below {straps} x {LEAST_WIDTH:g} um, the least of "
                         f"{LEAST_WIDTH:g} um per strap, and the extracted C could miss {FORMULA_ROW}")
    length = length_of(total_area, segments, unit_width)
    if length < tech.dbu(LEAST_LENGTH):
        raise ValueError(f"segment length {tech.um(length):g} um is below the least of {LEAST_LENGTH:g} um, "
                         f"and the extracted C could miss {FORMULA_ROW}")
    if tech.dbu(space) > tech.dbu(MOST_SPACE):
        raise ValueError(f"space = {space} um is above the most of {MOST_SPACE:g} um, "
                         f"and the extracted C could miss {FORMULA_ROW}")
    return _array(total_area, segments, unit_width, rows, space, dummies, straps, bus, bar)


def length_of(total_area, segments, unit_width):
    """Segment length in database units on the grid, for a total capm area split into segments of one width."""
    return int(round(total_area / segments / unit_width / tech.DBU / tech.GRID)) * tech.GRID


def _array(total_area, segments, unit_width, rows, space, dummies, straps, bus, bar):
    """The drawing of mim_array without its size limits; the coverage study draws refused sizes with it."""
    width = tech.on_grid("segment width", unit_width)
    tech.at_least("segment width", unit_width, "capm.1")
    length = length_of(total_area, segments, unit_width)
    tech.at_least("segment length", tech.um(length), "capm.1")
    enclosure = tech.dbu(tech.rule("capm.3"))
    gap = tech.on_grid("space", space)
    plates = tech.dbu(tech.rule("capm.2b"))
    if gap - 2 * enclosure < plates:
        raise ValueError(f"space = {space} um leaves the bottom plates closer than capm.2b "
                         f"({tech.rule('capm.2b')} um with capm.3 on each side)")
    top_bus = tech.on_grid("bus width", bus)
    tech.at_least("bus width", bus, "m4.1")
    bottom_bar = tech.on_grid("bar width", bar)
    tech.at_least("bar width", bar, "m3.1")

    columns = segments // rows
    sizes = f"{DEVICE} w={size_text(unit_width)} l={size_text(tech.um(length))}"
    pitch_x, pitch_y = width + gap, length + gap
    top = (rows - 1) * pitch_y + length
    right = (columns - 1) * pitch_x + width
    bus_low = top + tech.dbu(TOP_GAP)
    drawn = Drawn()

    # ACTIVE SEGMENTS
    lines = []
    strap_spans = []
    for row in range(rows):
        for column in range(columns):
            spans, first, _ = segment(drawn, column * pitch_x, row * pitch_y, width, length, straps)
            if row == 0:
                strap_spans += [(x0, x1, first) for x0, x1 in spans]
            lines.append(f"XC{len(lines) + 1} TOP BOT {sizes}")
    for x0, x1, first in strap_spans:
        drawn.add("met4", x0, first, x1, bus_low)
    drawn.pin("TOP", "met4", drawn.add("met4", strap_spans[0][0], bus_low, strap_spans[-1][1], bus_low + top_bus))
    drawn.add("met3", -enclosure, -enclosure, right + enclosure, top + enclosure)
    drawn.pin("BOT", "met3", drawn.add("met3", -enclosure, -enclosure - bottom_bar, right + enclosure, -enclosure))
    drawn.spice = "\n".join(lines)
    if dummies is None:
        return drawn

    # DUMMIES
    landing = tech.dbu(LANDING)
    via = tech.dbu(tech.rule("via3.1"))
    outside = tech.dbu(tech.rule("capm.5"))
    places = [(x, row * pitch_y) for row in range(rows) for x in (-pitch_x, columns * pitch_x)]
    if dummies == "ring":
        below = -bottom_bar - enclosure - plates - enclosure - length
        above = max(top + gap, bus_low + top_bus + tech.dbu(TOP_GAP))
        places = [(column * pitch_x, y) for column in range(-1, columns + 1) for y in (below, above)] + places
    straps_down = []
    for number, (x, y) in enumerate(places, start=1):
        spans, first, last = segment(drawn, x, y, width, length, 1)
        x0, x1 = spans[0]
        if dummies == "ring" and y != below:
            land = y + length + outside
            drawn.add("met4", x0, first, x1, land + via + tech.dbu(tech.rule("m4.3")))
        else:
            land = y - outside - via
            low = land - tech.dbu(tech.rule("m4.3"))
            drawn.add("met4", x0, low, x1, last)
            if y == 0:
                straps_down.append((x0, x1, low))
        drawn.add("via3", (x0 + x1) // 2 - via // 2, land, (x0 + x1) // 2 + via // 2, land + via)
        lines.append(f"XD{number} VSS VSS {sizes}")

    if dummies == "ring":
        outer = (-pitch_x - enclosure, below - landing, columns * pitch_x + width + enclosure, above + length + landing)
        inner = (-gap + enclosure, below + length + enclosure, columns * pitch_x - enclosure, above - enclosure)
        drawn.add("met3", outer[0], outer[1], outer[2], inner[1])
        drawn.add("met3", outer[0], inner[3], outer[2], outer[3])
        drawn.add("met3", outer[0], inner[1], inner[0], inner[3])
        drawn.add("met3", inner[2], inner[1], outer[2], inner[3])
        drawn.pin("VSS", "met3", kdb.Box(outer[0], outer[1], inner[0], inner[1]))
    else:
        for x in (-pitch_x, columns * pitch_x):
            drawn.add("met3", x - enclosure, -landing, x + width + enclosure, top + enclosure)
        low = -enclosure - bottom_bar - tech.dbu(TOP_GAP) - tech.dbu(VSS_BAR)
        for x0, x1, start in straps_down:
            drawn.add("met4", x0, low, x1, start)
        drawn.pin("VSS", "met4", drawn.add("met4", straps_down[0][0], low, straps_down[-1][1], low + tech.dbu(VSS_BAR)))
    drawn.spice = "\n".join(lines)
    return drawn

