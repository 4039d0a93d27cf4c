import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as kdb
import pytest

from isoplate import bank, mim, tech
from isoplate.layout import Drawn
from isoplate.measure.load import read_bank

ROOT = Path(__file__).resolve().parents[1]
LOAD = ROOT / "build" / "signoff" / "xosc" / "spec" / "load" / "tt" / "load.txt"
NETLIST = ROOT / "build" / "signoff" / "matched" / "netlists" / "bank.spice"


@pytest.fixture(scope="module")
def built():
    return bank.bank()


def units(spice):
    """(top net, bottom net, w, l) of every capacitor line that is not a dummy."""
    found = []
    for line in spice.splitlines():
        words = line.split()
        if words and words[0].startswith("XC"):
            sizes = dict(word.split("=") for word in words[4:])
            found.append((words[1], words[2], float(sizes["w"]), float(sizes["l"])))
    return found


def groups(slots):
    """{(side, group): [(x, y) centre of each capm in database units]} from the description's geometry."""
    grid = bank.Grid(len(slots), len(slots[0]))
    found = defaultdict(list)
    for row in slots:
        for slot in row:
            if slot.active:
                box = bank.capm_box(grid, slot)
                found[(slot.side, slot.group)].append((box.center().x, box.center().y))
    return grid, found


# DESCRIPTION
def test_each_side_holds_fixed_units_and_31_switched_units(built):
    weight = defaultdict(float)
    for top, bottom, w, l in units(built[2]):
        group = "F" if bottom == "VSS" else bottom[2]
        weight[(top, group)] += w * l / bank.UNIT**2
    for side in ("XI", "XO"):
        assert weight[(side, "F")] == pytest.approx(14)
        for bit in range(5):
            assert weight[(side, str(bit))] == pytest.approx(2**bit)


def test_every_group_shares_the_array_centre():
    grid, found = groups(bank.read_array())
    assert len(found) == 12
    for key, places in found.items():
        x = sum(p[0] for p in places) / len(places)
        y = sum(p[1] for p in places) / len(places)
        assert abs(x - grid.axis) <= tech.GRID, key
        assert abs(y) <= tech.GRID, key
        assert len(places) % 2 == 0, key


def test_lsb_is_two_half_units_placed_point_symmetrically():
    grid, found = groups(bank.read_array())
    for side in ("XI", "XO"):
        (x0, y0), (x1, y1) = found[(side, "0")]
        assert (x0 + x1, y0 + y1) == (2 * grid.axis, 0)


def test_a_moved_unit_moves_its_centroid():
    # The build asserts nothing about centroids, so a patched description still builds.
    text = bank.ARRAY.replace("-- I4 I4 I3 IF -- I0", "-- I4 I4 I3 IF I0 --", 1)
    grid, found = groups(bank.read_array(text))
    x = sum(p[0] for p in found[("XI", "0")]) / 2
    assert x - grid.axis == -grid.pitch_x // 2
    drawn, _, _ = bank.bank(text)
    assert drawn.shapes


def test_a_removed_unit_still_builds():
    text = bank.ARRAY.replace("-- I4 I4 I3 IF IF I1", "-- .. I4 I3 IF IF I1", 1)
    _, _, spice = bank.bank(text)
    weight = sum(w * l for top, bottom, w, l in units(spice) if top == "XI" and bottom.startswith("BI4"))
    assert weight == pytest.approx(15 * bank.UNIT**2)


@pytest.mark.parametrize("text, message", [
    ("-- --\n-- X4", "unknown label"),
    ("-- --\n-- I9", "unknown label"),
    ("-- -- --\n-- --", "equal length"),
    ("-- --\n-- --\n-- --", "even count"),
])
def test_description_errors(text, message):
    with pytest.raises(ValueError, match=message):
        bank.read_array(text)


def test_mixed_column_is_refused():
    text = bank.ARRAY.replace("-- I4 I4 I3 IF IF I2 O2", "-- O4 I4 I3 IF IF I2 O2", 1)
    with pytest.raises(ValueError, match="mixes XI and XO"):
        bank.bank(text)


def test_dummy_under_a_strap_is_refused():
    text = bank.ARRAY.replace("-- I4 I4 I3 IF IF I1", "-- -- I4 I3 IF IF I1", 1)
    with pytest.raises(ValueError, match="under the top-plate strap"):
        bank.bank(text)


# DRAWING
def test_every_unit_has_one_orientation():
    """Each capm has its via3 column on its vertical centre line, and its tab above it."""
    slots = bank.read_array()
    grid = bank.Grid(len(slots), len(slots[0]))
    drawn = bank.draw_array(slots)[0]
    via3 = [box for layer, box in drawn.shapes if layer == "via3"]
    met3 = [box for layer, box in drawn.shapes if layer == "met3"]
    for row in slots:
        for slot in row:
            if not slot.active:
                continue
            box = bank.capm_box(grid, slot)
            inside = [v for v in via3 if box.contains(v.p1) and box.contains(v.p2)]
            assert inside and {v.center().x for v in inside} == {box.center().x}
            above = [m for m in met3 if m.bottom == box.top + tech.dbu(tech.rule("capm.3"))
                     and box.left <= m.left and m.right <= box.right]
            assert above, (slot.row, slot.column)


def channel_metal(drawn, low, high):
    """Merged met4 of the drawing between y = low and y = high, in database units."""
    metal = kdb.Region([box for layer, box in drawn.shapes if layer == "met4"]).merged()
    return metal & kdb.Region(kdb.Box(-10**9, low, 10**9, high))


def test_both_ports_leave_at_the_left_end(built):
    drawn = built[0]
    xi, xo = drawn.pins["XI"], drawn.pins["XO"]
    assert xi.layer == xo.layer == "met4"
    assert (xi.box.left, xi.box.right) == (xo.box.left, xo.box.right)
    assert xi.box.right < 0  # left of the first capm column
    assert (xi.box.bottom, xi.box.top) == (-xo.box.top, -xo.box.bottom)
    assert xi.box.bottom > 0
    assert xi.box.width() == xo.box.width() == xi.box.height() == tech.dbu(bank.LINE)
    assert (tech.um(xi.box.center().x), tech.um(xi.box.center().y)) == pytest.approx((-6.40, 1.85))
    assert (tech.um(xo.box.center().x), tech.um(xo.box.center().y)) == pytest.approx((-6.40, -1.85))


def test_channel_lines_are_mirrored_but_for_the_crossing(built):
    drawn = built[0]
    slots = bank.read_array()
    grid = bank.Grid(len(slots), len(slots[0]))
    reach = tech.dbu(bank.LINE_SPACE) // 2 + tech.dbu(bank.LINE)
    crossing = tech.dbu(bank.LINE) // 2 + tech.dbu(bank.LINE_SPACE)
    lines = channel_metal(drawn, -reach, reach)
    outside = lines - kdb.Region(kdb.Box(grid.axis - crossing, -reach, grid.axis + crossing, reach))
    assert not outside.is_empty()
    assert (outside ^ outside.transformed(kdb.Trans.M0)).is_empty()
    assert lines.bbox().left == drawn.pins["XI"].box.left


def test_each_line_ends_at_its_last_strap_on_the_right(built):
    drawn = built[0]
    reach = tech.dbu(bank.LINE_SPACE) // 2 + tech.dbu(bank.LINE)
    step = tech.dbu(1.0)
    for low, high, beyond in ((0, reach, (reach, reach + step)), (-reach, 0, (-reach - step, -reach))):
        line = channel_metal(drawn, low, high).bbox()
        straps = channel_metal(drawn, *beyond).bbox()
        assert line.right == straps.right


def test_channel_without_a_strap_on_the_right_is_refused():
    slots = bank.read_array()
    grid = bank.Grid(len(slots), len(slots[0]))
    strap = (grid.left(1), tech.dbu(bank.LINE_SPACE) // 2, grid.left(1) + 330, tech.dbu(20.0))
    with pytest.raises(ValueError, match="no strap reaches the upper line"):
        bank.draw_channel(Drawn(), grid, "XI", "XO", [strap])


def test_switch_and_bias_per_switched_piece(built):
    spice = built[2]
    switches = [line.split() for line in spice.splitlines() if line.startswith("XS")]
    biases = [line.split() for line in spice.splitlines() if line.startswith("XB")]
    pieces = defaultdict(float)
    for top, bottom, w, l in units(spice):
        if bottom != "VSS":
            pieces[bottom] += w / bank.UNIT
    assert {words[1] for words in switches} == set(pieces) == {words[1] for words in biases}
    for words in switches:
        sizes = dict(word.split("=") for word in words[6:])
        assert words[2] == f"TRIM{words[1][2]}" and words[3] == "VSS"
        # one finger a unit, W/L 18 a unit
        assert float(sizes["w"]) / float(sizes["l"]) == pytest.approx(18 * pieces[words[1]])
    for words in biases:
        assert words[2] == f"TRIM{words[1][2]}" and words[3].startswith("MID_") and words[4] == "VDDA"


def test_schematic_is_generated_from_the_description(built):
    committed = (ROOT / "cells" / "bank.spice").read_text()
    assert committed.splitlines()[0] == bank.header().strip()
    assert committed == bank.header() + built[2] + "\n"


# EXTRACTED FIGURES
def loads():
    if not LOAD.is_file():
        pytest.fail(f"{LOAD} missing: the load bench of signoff/xosc.toml has not run (make test)")
    return read_bank(LOAD)


def test_code_31_against_a_hand_calculation():
    # 44 units of 14.3 um and two half units of 7.15 x 14.3 um on each side at the typical corner:
    # 44 x 417.6 fF + 2 x 211.0 fF = 18.80 pF. The extraction adds wiring and strap capacitance.
    unit = mim.formula(14.3, 14.3, "tt")
    half = mim.formula(7.15, 14.3, "tt")
    assert unit == pytest.approx(417.6, abs=0.1)
    hand = (44 * unit + 2 * half) / 1000
    assert hand == pytest.approx(18.80, abs=0.01)
    c1, c2 = loads()
    for side in (c1, c2):
        assert 1.0 < side[31] / hand < 1.03


def test_fixed_part_lies_in_its_window():
    # fixed units and the off-state residue, at the typical corner
    c1, c2 = loads()
    for side in (c1, c2):
        assert 5.3 < side[0] < 6.8


def test_wiring_resistance_within_budget():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} missing: signoff/matched.toml has not run (make test)")
    run = subprocess.run([sys.executable, "-m", "isoplate.measure.wiring", str(NETLIST),
                          "--path", "xi:XI:cap_mim:0", "--path", "xo:XO:cap_mim:0",
                          "--path", "return:VSS:nfet:0+2:1=^TRIM"], capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, flags=re.M))
    for label in ("xi", "xo", "return"):
        assert 0 < float(figures[f"{label}_ohm"]) < 3.0
    assert figures["wiring_over_budget"] == "0"


def test_switched_tracks_grow_with_their_units():
    _, _, tracks, _ = bank.draw_array(bank.read_array())
    widths = {}
    for quadrant in tracks.values():
        for track in quadrant:
            if track.net != "VSS":
                widths.setdefault(track.units, set()).add(track.right - track.left)
    per_unit = tech.dbu(bank.TRACK_PER_UNIT)
    assert widths == {0.5: {per_unit // 2}, 1.0: {per_unit}, 2.0: {2 * per_unit}, 4.0: {4 * per_unit}}
