from mim_study import CORNERS, coverage, simulate, study_folder, write_bench, write_cell

from isoplate import mim, tech
from isoplate.layout import Drawn

LEAST = mim.LEAST_WIDTH
assert mim.LEAST_LENGTH == LEAST, "the arrays are drawn of square segments"

# Lone units: (name, width, length). The size limits lie at 5 um, and the units below them are drawn
# without the limits to show why they are refused.
UNITS = [("unit_1", 1, 1), ("unit_2", 2, 2), ("unit_3", 3, 3), ("unit_4", 4, 4), ("unit_4p995", 4.995, 4.995),
         ("unit_5", 5, 5), ("unit_6", 6, 6), ("unit_8", 8, 8), ("unit_10", 10, 10), ("unit_14p3", 14.3, 14.3),
         ("unit_20", 20, 20), ("unit_30", 30, 30), ("strip_5x30", 5, 30), ("strip_30x5", 30, 5),
         ("half_7p15x14p3", 7.15, 14.3)]

# Arrays of square segments: (name, words, options). Each is drawn with segments of 5 um, the least
# size, and of 4 um, which mim_array refuses.
ARRAYS = [
    ("row8", "1 x 8, end dummies", dict(rows=1, columns=8, dummies="ends")),
    ("row8_space", "1 x 8, end dummies, space 2.5 um", dict(rows=1, columns=8, dummies="ends", space=2.5)),
    ("row16_space", "1 x 16, end dummies, space 2.5 um", dict(rows=1, columns=16, dummies="ends", space=2.5)),
    ("row32_space", "1 x 32, end dummies, space 2.5 um", dict(rows=1, columns=32, dummies="ends", space=2.5)),
    ("ring3x4", "3 x 4, dummy ring", dict(rows=3, columns=4, dummies="ring")),
    ("ring3x4_space", "3 x 4, dummy ring, space 2.5 um", dict(rows=3, columns=4, dummies="ring", space=2.5)),
    ("ring6x6_space", "6 x 6, dummy ring, space 2.5 um", dict(rows=6, columns=6, dummies="ring", space=2.5)),
    ("ring3x4_bus30", "3 x 4, dummy ring, 30 um bus", dict(rows=3, columns=4, dummies="ring", bus=30)),
    ("ring3x4_straps3", "3 x 4, dummy ring, 3 straps per segment, 16 um bus",
     dict(rows=3, columns=4, dummies="ring", straps=3, bus=16)),
    ("row4_straps4", "1 x 4, end dummies, 4 straps per segment", dict(rows=1, columns=4, dummies="ends", straps=4)),
]
SIDES = (4, LEAST)  # um per strap, and the segment length


def accepts(width, length, **options):
    """Whether mim_array accepts segments of width x length um, refusing only by the formula row."""
    try:
        mim.mim_array(width * length, 1, width, **options)
    except ValueError as error:
        if "mim_formula" not in str(error):
            raise
        return False
    return True


def unit(width, length):
    """A lone unit without dummies, drawn without the size limits, and whether mim_array accepts it."""
    return mim._array(width * length, 1, width, 1, 1.48, None, 1, 1.0, 1.0), accepts(width, length, dummies=None)


def end_via(width, length):
    """The drawing measured against the limits and not taken: one via3 at the bus end, whose strap leaves the plate at once."""
    drawn = Drawn()
    right, top = tech.dbu(width), tech.dbu(length)
    via = tech.dbu(tech.rule("via3.1"))
    margin = tech.dbu(tech.rule("capm.4"))
    enclosure = tech.dbu(tech.rule("m4.3"))
    plate = tech.dbu(tech.rule("capm.3"))
    left = tech.snap((right - via) // 2)
    drawn.add("capm", 0, 0, right, top)
    drawn.add("via3", left, top - margin - via, left + via, top - margin)
    bus = top + tech.dbu(mim.TOP_GAP)
    drawn.add("met4", left - enclosure, top - margin - via - enclosure, left + via + enclosure, bus)
    drawn.pin("TOP", "met4", drawn.add("met4", left - enclosure, bus, left + via + enclosure, bus + tech.dbu(1)))
    drawn.add("met3", -plate, -plate, right + plate, top + plate)
    drawn.pin("BOT", "met3", drawn.add("met3", -plate, -plate - tech.dbu(1), right + plate, -plate))
    drawn.spice = f"XC1 TOP BOT {mim.DEVICE} w={width:g} l={length:g}"
    return drawn


def array(side, rows, columns, dummies, straps=1, space=1.48, bus=1.0):
    """Square segments of side um per strap in an array, drawn without the size limits, and whether mim_array accepts it."""
    width = side * straps
    area = width * side * rows * columns
    drawn = mim._array(area, rows * columns, width, rows, space, dummies, straps, bus, 1.0)
    return drawn, accepts(width, side, space=space, straps=straps, bus=bus)


def errors(caps, name, corners=CORNERS):
    return " | ".join(f"{caps[corner][f'error_pct_{name}']:+.2f}%" for corner in corners)


def table(caps, units, arrays):
    """The markdown tables of formula error against size, from each corner's figures."""
    lines = ["| W x L (um) | mim_array | met4 over capm | " + " | ".join(f"Error at {c}" for c in CORNERS)
             + " | End via: met4 over capm | End via: error at ff |", "|---|---|---|" + "---|" * (len(CORNERS) + 2)]
    for name, width, length, share, accepted, end_share in units:
        lines.append(f"| {width:g} x {length:g} | {'accepts' if accepted else 'refuses'} | {100 * share:.1f}% | "
                     f"{errors(caps, name)} | {100 * end_share:.1f}% | {errors(caps, f'end_{name}', ['ff'])} |")
    small, least = SIDES
    lines += ["", f"| Segments | {small:g} um, refused: error at ff | "
              + " | ".join(f"{least:g} um: error at {c}" for c in CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for name, words in arrays:
        lines.append(f"| {words} | {errors(caps, f'{name}_{small:g}', ['ff'])} | {errors(caps, f'{name}_{least:g}')} |")
    return "\n".join(lines)


def main():
    folder = study_folder("formula error of MIM units against their size, run by signoff sim", "build/sizes")

    units = []
    for name, width, length in UNITS:
        drawn, accepted = unit(width, length)
        write_cell(folder, name, drawn, ["TOP", "BOT"])
        other = end_via(width, length)
        write_cell(folder, f"end_{name}", other, ["TOP", "BOT"])
        units.append((name, width, length, coverage(drawn), accepted, coverage(other)))
    arrays, grounded = [], []
    for name, words, options in ARRAYS:
        for side in SIDES:
            drawn, accepted = array(side, **options)
            if accepted != (side >= LEAST):
                raise SystemExit(f"mim_array {'accepts' if accepted else 'refuses'} {name} of {side} um")
            write_cell(folder, f"{name}_{side:g}", drawn, ["TOP", "BOT", "VSS"])
            grounded.append(f"{name}_{side:g}")
        arrays.append((name, words))

    cells = [name for name, *_ in units] + [f"end_{name}" for name, *_ in units] + grounded
    write_bench(folder, "sizes", cells, "ac lin 1 16meg 16meg", lambda index: f"imag(i(vbot{index}))/(2*pi*16e6)",
                ("caps.txt", "c_farad"), f"mim --layouts {folder}/gds --density {cells[0]}", "formula_error_pct",
                grounded=grounded)
    caps = {corner: simulate(folder / "sizes.toml", "sizes", corner) for corner in CORNERS}
    print(table(caps, units, arrays))


if __name__ == "__main__":
    main()
