KIT = "sky130"
DBU = 0.001  # um per database unit
GRID = 5  # manufacturing grid in database units (5 nm)

# LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "npc": (95, 20),
    "urpm": (79, 20),
    "polyres": (66, 13),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

# label and pin purposes of the routing layers
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

METALS = ["li1", "met1", "met2", "met3", "met4"]
CUTS = {("li1", "met1"): "mcon", ("met1", "met2"): "via", ("met2", "met3"): "via2", ("met3", "met4"): "via3"}

# RULES
# Values in um, keyed by the rule names of the kit's periphery rules.
RULES = {
    "nwell.1": 0.84,  # nwell width
    "nwell.2a": 1.27,  # nwell spacing
    "difftap.1": 0.15,  # diff or tap width
    "difftap.2": 0.42,  # transistor width
    "difftap.3": 0.27,  # diff or tap spacing
    "difftap.8": 0.18,  # nwell enclosure of p+ diff
    "difftap.9": 0.34,  # n+ diff to nwell
    "difftap.10": 0.18,  # nwell enclosure of n+ tap
    "difftap.11": 0.13,  # p+ tap to nwell
    "poly.1a": 0.15,  # poly width, least gate length
    "poly.2": 0.21,  # poly spacing
    "poly.4": 0.075,  # poly on field to diff
    "poly.5": 0.055,  # poly on field to tap
    "poly.7": 0.25,  # diff extension beyond gate
    "poly.8": 0.13,  # poly endcap beyond diff
    "licon.1": 0.17,  # licon size
    "licon.2": 0.17,  # licon spacing
    "licon.5a": 0.04,  # diff enclosure of licon
    "licon.5c": 0.06,  # diff enclosure of licon, one direction
    "licon.7": 0.12,  # tap enclosure of licon, one direction
    "licon.8": 0.05,  # poly enclosure of licon
    "licon.8a": 0.08,  # poly enclosure of licon, one direction
    "licon.9": 0.235,  # poly licon to p+ diff (with psdm.5a)
    "licon.11": 0.055,  # diff licon to gate
    "licon.14": 0.19,  # poly licon to diff
    "licon.15": 0.1,  # npc enclosure of poly licon
    "npc.1": 0.27,  # npc width
    "poly.9": 0.48,  # poly resistor to diff, tap or other poly
    "licon.1b": 0.19,  # licon slot width on a poly resistor
    "licon.1c": 2.0,  # licon slot length on a poly resistor
    "rpm.1a": 1.27,  # rpm and urpm width
    "rpm.3": 0.2,  # rpm and urpm enclosure of a poly resistor
    "rpm.4": 0.11,  # psdm enclosure of a poly resistor
    "rpm.5": 0.095,  # npc enclosure of a poly resistor
    "li.1": 0.17,  # li1 width
    "li.3": 0.17,  # li1 spacing
    "li.5": 0.08,  # li1 enclosure of licon, one direction
    "li.6": 0.0561,  # li1 area, um2
    "ct.1": 0.17,  # mcon size
    "ct.2": 0.19,  # mcon spacing
    "m1.1": 0.14,  # met1 width
    "m1.2": 0.14,  # met1 spacing
    "m1.4": 0.03,  # met1 enclosure of mcon
    "m1.5": 0.06,  # met1 enclosure of mcon, one direction
    "m1.6": 0.083,  # met1 area, um2
    "m1.7": 0.14,  # met1 hole area, um2
    "m1.3ab": 0.28,  # met1 spacing beside met1 wider than 3 um
    "via.1a": 0.15,  # via size
    "via.2": 0.17,  # via spacing
    "via.4a": 0.055,  # met1 enclosure of via
    "via.5a": 0.085,  # met1 enclosure of via, one direction
    "m2.1": 0.14,  # met2 width
    "m2.2": 0.14,  # met2 spacing
    "m2.4": 0.055,  # met2 enclosure of via
    "m2.5": 0.085,  # met2 enclosure of via, one direction
    "m2.6": 0.0676,  # met2 area, um2
    "m2.7": 0.14,  # met2 hole area, um2
    "m2.3ab": 0.28,  # met2 spacing beside met2 wider than 3 um
    "via2.1a": 0.2,  # via2 size
    "via2.2": 0.2,  # via2 spacing
    "via2.4": 0.04,  # met2 enclosure of via2
    "via2.5": 0.085,  # met2 enclosure of via2, one direction
    "m3.1": 0.3,  # met3 width
    "m3.2": 0.3,  # met3 spacing
    "m3.4": 0.065,  # met3 enclosure of via2
    "m3.6": 0.24,  # met3 area, um2
    "m3.7": 0.2,  # met3 hole area, um2
    "m3.3ab": 0.4,  # met3 spacing beside met3 wider than 3 um
    "via3.1": 0.2,  # via3 size
    "via3.2": 0.2,  # via3 spacing
    "via3.4": 0.06,  # met3 enclosure of via3
    "via3.5": 0.09,  # met3 enclosure of via3, one direction
    "m4.1": 0.3,  # met4 width
    "m4.2": 0.3,  # met4 spacing
    "m4.3": 0.065,  # met4 enclosure of via3
    "m4.4a": 0.24,  # met4 area, um2
    "m4.7": 0.2,  # met4 hole area, um2
    "m4.5ab": 0.4,  # met4 spacing beside met4 wider than 3 um
    "capm.1": 1.0,  # capm width
    "capm.2a": 0.84,  # capm spacing
    "capm.2b": 1.2,  # spacing of met3 bottom plates
    "capm.3": 0.14,  # met3 enclosure of capm
    "capm.4": 0.14,  # capm enclosure of via3
    "capm.5": 0.14,  # capm to via3 outside it
    "capm.11": 1.34,  # capm to met3 of another net (Magic's full rules)
    "capm.8": 0.14,  # capm to via2
    "nsd.1": 0.38,  # implant width and spacing
    "nsd.5a": 0.125,  # implant enclosure of diff or tap
    "LU.2": 15.0,  # n-diff to p-tap contact
    "LU.3": 15.0,  # p-diff to n-tap contact
}

# cut size, spacing and the least enclosure by the metal below and above, as
# (all sides, one direction) pairs of rule names
CUT_RULES = {
    "licon": ("licon.1", "licon.2", (None, None), (None, None)),  # enclosures set by each generator
    "mcon": ("ct.1", "ct.2", (None, None), ("m1.4", "m1.5")),  # li1 needs only to cover mcon
    "via": ("via.1a", "via.2", ("via.4a", "via.5a"), ("m2.4", "m2.5")),
    "via2": ("via2.1a", "via2.2", ("via2.4", "via2.5"), ("m3.4", None)),
    "via3": ("via3.1", "via3.2", ("via3.4", "via3.5"), ("m4.3", None)),
}

WIDTH_RULE = {"li1": "li.1", "met1": "m1.1", "met2": "m2.1", "met3": "m3.1", "met4": "m4.1"}
SPACE_RULE = {"li1": "li.3", "met1": "m1.2", "met2": "m2.2", "met3": "m3.2", "met4": "m4.2"}
WIDE_SPACE_RULE = {"met1": "m1.3ab", "met2": "m2.3ab", "met3": "m3.3ab", "met4": "m4.5ab"}
WIDE = 3.0  # um, metal wider than this keeps the wide spacing
AREA_RULE = {"li1": "li.6", "met1": "m1.6", "met2": "m2.6", "met3": "m3.6", "met4": "m4.4a"}
HOLE_RULE = {"met1": "m1.7", "met2": "m2.7", "met3": "m3.7", "met4": "m4.7"}

DEVICES = ["nfet_01v8", "pfet_01v8"]


def rule(name):
    return RULES[name]


def dbu(um):
    """Whole database units of a length in um, without snapping."""
    return int(round(um / DBU))


def um(value):
    return value * DBU


def check_kit(kit):
    if kit != KIT:
        raise ValueError(f"unknown kit '{kit}': isoplate draws only {KIT}")


def on_grid(what, value):
    """Database units of a length in um, which must lie on the 5 nm grid."""
    units = dbu(value)
    if abs(units * DBU - value) > 1e-9 or units % GRID:
        raise ValueError(f"{what} = {value} um is off the {GRID * DBU * 1000:.0f} nm grid")
    return units


def snap(units):
    """Nearest grid point below, in database units."""
    return (units // GRID) * GRID


def snap_up(units):
    return -snap(-units)


def at_least(what, value, rule_name):
    limit = RULES[rule_name]
    if value < 0:
        raise ValueError(f"{what} = {value} um is negative, below {rule_name} ({limit:g} um)")
    if value < limit - 1e-9:
        raise ValueError(f"{what} = {value} um is below {rule_name} ({limit:g} um)")


def device_name(kind):
    short = kind.split("__")[-1]
    prefix = kind[: -len(short) - 2] if "__" in kind else "sky130_fd_pr"
    if prefix != "sky130_fd_pr" or short not in DEVICES:
        raise ValueError(f"unknown device '{kind}': isoplate draws {', '.join(sorted(DEVICES))}")
    return short
