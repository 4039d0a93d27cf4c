import math

import klayout.db as kdb
import pytest

from isoplate import bank, check, guard, mirror, place, structures, tech
from isoplate.check import CheckError, Device, Report, Unit
from isoplate.layout import Drawn, write_gds

MIRROR_PORTS = ["IN", "OUT", "S", "B"]
MIRROR_GROUPS = {"D=IN G=IN", "D=OUT G=IN"}
DEVICE_LAYERS = ("diff", "poly", "licon", "npc", "nsdm", "psdm", "li1", "mcon")


def write(tmp_path, name, drawn, ports):
    path = tmp_path / f"{name}.gds"
    write_gds(path, name, drawn, ports)
    return path


def mirror_gds(tmp_path, kind, pattern=None):
    device, w, l, nf, default = structures.MIRRORS[kind]
    cell, ports, placed, _ = mirror.mirror(device, w, l, nf, pattern or default())
    return cell, placed, write(tmp_path, f"mirror_{kind}", cell, ports)


def failures(report, text):
    """The failures that hold text, after checking that no other kind of failure was reported."""
    found = [line for line in report.failures if text in line]
    assert found and len(found) == len(report.failures), report.failures
    return found


# CLEAN CELLS
@pytest.mark.parametrize("kind, pattern", [("cc", "common-centroid"), ("id", "interdigitated"),
                                           ("bias", "common-centroid"), ("bias_24x3", "common-centroid")])
def test_clean_mirrors_pass(tmp_path, kind, pattern):
    _, _, path = mirror_gds(tmp_path, kind)
    report = check.check(path, "mos", pattern)
    assert report.passed, report.failures
    assert set(report.centroids) == MIRROR_GROUPS
    assert report.text().endswith("CHECK PASS\n")


def test_clean_bank_passes(tmp_path):
    drawn, ports, _ = bank.bank()
    report = check.check(write(tmp_path, "bank", drawn, ports), "mim", "common-centroid")
    assert report.passed, report.failures
    names = {f"{side}/{kind}" for side in ("XI", "XO")
             for kind in ["VSS"] + [f"switched by TRIM{bit}" for bit in range(5)]}
    assert set(report.centroids) == names
    assert report.worst[0] <= tech.GRID


def test_centroid_of_the_cross_coupled_mirror_by_hand(tmp_path):
    # Units of mirror_cc sit 17.64 um apart in x and 6.3 um in y, the bottom-left dummy's gate centre at
    # (10.81, 2.26) um. A holds places (1, 1) and (2, 2) of the ringed pattern, so its centroid is 1.5 pitches
    # from that dummy in each direction.
    _, _, path = mirror_gds(tmp_path, "cc")
    report = check.check(path)
    expected = (10810 + 1.5 * 17640, 2260 + 1.5 * 6300)
    assert report.centroids["D=IN G=IN"] == pytest.approx(expected, abs=0.5)


# PLATES BY HAND
def plates(tmp_path, items, ring=True):
    """A GDS of capm plates, each (top net, bottom net, left, bottom, width, height) in um, in a p-tap ring."""
    drawn = Drawn()
    ports = []
    enclosure = tech.dbu(tech.rule("capm.3"))
    via = tech.dbu(tech.rule("via3.1"))
    for index, (top, bottom, left, low, width, height) in enumerate(items):
        box = kdb.Box(tech.dbu(left), tech.dbu(low), tech.dbu(left + width), tech.dbu(low + height))
        drawn.add("capm", box.left, box.bottom, box.right, box.top)
        drawn.add("met3", box.left - enclosure, box.bottom - enclosure, box.right + enclosure, box.top + enclosure)
        x, y = tech.snap(box.center().x), tech.snap(box.center().y)
        drawn.add("via3", x - via // 2, y - via // 2, x + via // 2, y + via // 2)
        strap = drawn.add("met4", x - via, y - via, x + via, y + via)
        drawn.pin(f"T{index}", "met4", strap, net=top)
        drawn.pin(f"P{index}", "met3", kdb.Box(box.left - enclosure, box.bottom - enclosure, box.left,
                                              box.bottom), net=bottom)
        ports += [f"T{index}", f"P{index}"]
    if ring:
        drawn.merge(guard.ptap_ring(drawn.bbox(), net="RING"))
        ports.append("RING")
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    path = tmp_path / "plates.gds"
    # labels carry the net names, not the pin names
    write_gds(path, "plates", drawn, ports)
    layout.read(str(path))
    cell = layout.top_cell()
    for number, purpose in tech.LABELS.values():
        shapes = cell.shapes(layout.layer(number, purpose))
        for shape in list(shapes.each()):
            name = shape.text_string
            pin = drawn.pins[name]
            shape.text_string = pin.net
    layout.write(str(path))
    return path


def test_area_weighted_centroid_by_hand(tmp_path):
    # A is a 10 x 10 um plate centred at (5, 5) and a 10 x 5 um plate centred at (25, 2.5), so its centroid
    # is (100 * 5 + 50 * 25) / 150 = 11.667 um and (100 * 5 + 50 * 2.5) / 150 = 4.167 um. Without the
    # weights it would be (15, 3.75) um.
    path = plates(tmp_path, [("XA", "VSS", 0, 0, 10, 10), ("XA", "VSS", 20, 0, 10, 5), ("XB", "VSS", 40, 0, 10, 10)])
    report = check.check(path, "mim", "common-centroid")
    assert report.centroids["XA/VSS"] == pytest.approx((11666.67, 4166.67), abs=0.5)
    assert report.centroids["XB/VSS"] == pytest.approx((45000, 5000), abs=0.5)
    assert report.worst[0] == pytest.approx(math.hypot(45000 - 11666.67, 5000 - 4166.67), abs=1)
    assert any("apart, more than one grid step" in line for line in report.failures)


# PLANTED LAYOUT FAULTS
def without(cell, keep):
    cell.shapes = [(layer, box) for layer, box in cell.shapes if keep(layer, box)]
    return cell


def test_removed_ring_fails(tmp_path):
    cell, _, _ = mirror_gds(tmp_path, "cc")
    taps = [box for layer, box in cell.shapes if layer == "tap"]
    outer = kdb.Box()
    for box in taps:
        outer += box

    def frame(layer, box):
        # the ring's four sides; the tap strips across it stay
        return layer == "tap" and (box.bottom == outer.bottom or box.top == outer.top or
                                   (box.left == outer.left) != (box.right == outer.right))
    without(cell, lambda layer, box: not frame(layer, box))
    report = check.check(write(tmp_path, "no_ring", cell, MIRROR_PORTS))
    assert len(failures(report, "is not inside a closed p-tap ring")) == 16


def test_removed_dummy_fails(tmp_path):
    cell, placed, _ = mirror_gds(tmp_path, "cc")
    pattern = structures.MIRRORS["cc"][4]()
    # the dummy left of the first active unit of the second row
    outline = placed[1 * pattern.columns][1]
    assert placed[1 * pattern.columns][0] == place.DUMMY and placed[1 * pattern.columns + 1][0] != place.DUMMY
    without(cell, lambda layer, box: not (layer in DEVICE_LAYERS and box.inside(outline)))
    report = check.check(write(tmp_path, "no_dummy", cell, MIRROR_PORTS))
    found = failures(report, "has no unit or dummy")
    assert len(found) == 1 and found[0].endswith("has no unit or dummy left")


def test_unit_moved_by_one_pitch_fails(tmp_path):
    rows = ("-----", "-AB--", "-BA--", "-----")
    moved = ("-----", "-AB--", "-B-A-", "-----")
    _, _, path = mirror_gds(tmp_path, "cc", place.Pattern("common-centroid", rows))
    assert check.check(path).passed
    _, _, path = mirror_gds(tmp_path, "cc", place.Pattern("common-centroid", moved))
    report = check.check(path)
    found = failures(report, "more than one grid step")
    # A moves from a centroid of 1.5 to 2 pitches in x, half a pitch of 17.64 um
    assert report.worst[0] == pytest.approx(8820, abs=1)
    assert len(found) == 1


@pytest.mark.parametrize("turn", ["first", "last"])
def test_turned_unit_fails(tmp_path, monkeypatch, turn):
    pattern = structures.MIRRORS["cc"][4]()
    names = [f"{label}{row}_{column}" for label, column, row in pattern.units() if label != place.DUMMY]
    target = names[0] if turn == "first" else names[-1]
    original = mirror.mos

    def mos(*args, **kwargs):
        unit = original(*args, **kwargs)
        if kwargs.get("name") == target:
            box = unit.bbox()
            # mirrored about its own vertical centre line: the source and drain strips change sides
            unit = unit.transformed(kdb.Trans(kdb.Trans.M90, box.left + box.right, 0))
        return unit

    monkeypatch.setattr(mirror, "mos", mos)
    _, _, path = mirror_gds(tmp_path, "cc")
    report = check.check(path)
    found = failures(report, "is turned the other way")
    assert len(found) == 1


def test_asymmetric_interdigitated_pattern_fails(tmp_path):
    # ABB mirrored is BBA, which falls on neither group
    _, _, path = mirror_gds(tmp_path, "id", place.interdigitated(1, 2))
    report = check.check(path, "mos", "interdigitated")
    found = failures(report, "falls on no group")
    assert len(found) == 2


def test_common_centroid_pattern_is_not_taken_for_interdigitated(tmp_path):
    # an interdigitated pair checked as common-centroid fails on its centroids
    _, _, path = mirror_gds(tmp_path, "id")
    report = check.check(path, "mos", "common-centroid")
    failures(report, "more than one grid step")


# DISTANCES AND LIMITS
def fake_groups(places):
    """Groups of one unit each at the given centres in database units, in the order given."""
    groups = {}
    for name, centre in places:
        groups[name] = [Unit(kdb.Box(), [Device("MIM", {}, 1.0, centre, None)], group=name)]
    return groups


def centroid_report(places, pattern="common-centroid"):
    report = Report("fake", "mim", pattern)
    check.check_centroids(fake_groups(places), pattern, 1.0, report)
    return report


def test_distance_is_the_same_in_both_orders():
    first, second = (1000.0, 2000.0), (4000.0, 6000.0)
    assert check.distance(first, second) == check.distance(second, first) == 5000.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pair_in_both_orders(order):
    places = [("A", (0.0, 0.0)), ("B", (3.0, 0.0)), ("C", (0.0, 9.0))][::order]
    report = centroid_report(places)
    assert report.worst == (pytest.approx(math.hypot(3, 9)), "B", "C")


@pytest.mark.parametrize("apart, passes", [(5.0, True), (5.01, False)])
def test_one_grid_step_is_the_limit(apart, passes):
    report = centroid_report([("A", (0.0, 0.0)), ("B", (0.0, apart))])
    assert report.passed is passes


def test_interdigitated_centroids_may_differ():
    assert centroid_report([("A", (0.0, 0.0)), ("B", (17640.0, 0.0))], "interdigitated").passed


@pytest.mark.parametrize("order", [1, -1])
def test_gradient_residual_by_hand(order):
    # 3 and 4 um apart at 2 ppm/um is 10 ppm along atan(4/3) = 53.13 degrees
    first, second = [(0.0, 0.0), (3000.0, 4000.0)][::order]
    ppm, angle = check.residual(first, second, 2.0)
    assert ppm == pytest.approx(10.0)
    assert angle == pytest.approx(53.130, abs=1e-3)


# BAD INPUT
def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        check.check(tmp_path / "none.gds")
    assert check.main([str(tmp_path / "none.gds")]) == 2


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02" + b"not a stream" * 8)
    with pytest.raises(CheckError, match="not read as GDS"):
        check.check(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(CheckError, match="not read as GDS"):
        check.check(path)


def test_gds_without_units_fails(tmp_path):
    drawn = Drawn()
    drawn.pin("A", "met1", drawn.add("met1", 0, 0, 1000, 1000))
    with pytest.raises(CheckError, match="holds no mos unit"):
        check.check(write(tmp_path, "bare", drawn, ["A"]))


@pytest.mark.parametrize("arguments, message", [
    (("nomos", "common-centroid", 1.0), "unknown unit kind"),
    (("mos", "abab", 1.0), "unknown pattern"),
    (("mos", "common-centroid", 0.0), "must be positive"),
    (("mos", "common-centroid", float("nan")), "must be positive"),
])
def test_bad_arguments_fail(tmp_path, arguments, message):
    with pytest.raises(CheckError, match=message):
        check.check(tmp_path / "none.gds", *arguments)


def test_failing_structure_exits_one(tmp_path):
    path = plates(tmp_path, [("XA", "VSS", 0, 0, 10, 10), ("XB", "VSS", 20, 0, 10, 10)])
    report_path = tmp_path / "report.txt"
    assert check.main([str(path), "--units", "mim", "--report", str(report_path)]) == 1
    assert report_path.read_text().endswith("CHECK FAIL\n")


def test_plates_outside_a_ring_fail(tmp_path):
    path = plates(tmp_path, [("XA", "VSS", 0, 0, 10, 10)], ring=False)
    report = check.check(path, "mim")
    assert any("MIM unit at (5.000, 5.000) um is not inside a closed p-tap ring" in line for line in report.failures)
