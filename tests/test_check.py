import math
from types import SimpleNamespace

import klayout.db as kdb
import pytest

from isoplate import bank, check, guard, mirror, place, res, structures, tech
from isoplate.check import CheckError, Device, Opening, Report, Unit
from isoplate.layout import Drawn, write_gds
from isoplate.mos import mos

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


# OWN RINGS
RINGS = {"ptap": guard.ptap_ring, "nwell": guard.nwell_ring}
RING_TAP = ("tap", "psdm", "nsdm", "nwell")


def outer_ring(drawn, kind):
    """One more ring around the whole drawing, as a block's ring around its cells."""
    return drawn.merge(RINGS[kind](drawn.bbox(), clearance=1.0, net="OUTER"))


def dropped(drawn, shapes):
    gone = set(shapes)
    return Drawn([shape for shape in drawn.shapes if shape not in gone], dict(drawn.pins), drawn.spice)


def copied(drawn):
    return Drawn(list(drawn.shapes), dict(drawn.pins), drawn.spice)


@pytest.fixture(scope="module")
def bias_mirror():
    """mirror_bias_24x3 with the shapes of its n-well ring and of its tap strips."""
    made = {"ring": [], "strips": []}

    def recording(name, function):
        def wrapped(*args, **kwargs):
            drawn = function(*args, **kwargs)
            made[name].extend(drawn.shapes)
            return drawn
        return wrapped

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(guard, "nwell_ring", recording("ring", guard.nwell_ring))
        patch.setattr(guard, "tap_strip", recording("strips", guard.tap_strip))
        cell, ports, placed, _ = structures.mirror_structure("bias_24x3")
    return cell, ports, placed, made


@pytest.mark.parametrize("kind", ["ptap", "nwell"])
def test_mirror_inside_an_outer_ring_passes(tmp_path, bias_mirror, kind):
    cell, ports, _, _ = bias_mirror
    report = check.check(write(tmp_path, "outer", outer_ring(copied(cell), kind), ports + ["OUTER"]))
    assert report.passed, report.failures
    assert set(report.centroids) == MIRROR_GROUPS


@pytest.mark.parametrize("kind, message", [("nwell", "has no ring of its own"),
                                           ("ptap", "is not inside a closed n-tap ring")])
def test_mirror_ring_deleted_inside_an_outer_ring_fails(tmp_path, bias_mirror, kind, message):
    # The tap strips between the rows stay, and inside an outer n-well ring they are tap in its opening.
    cell, ports, _, made = bias_mirror
    drawn = outer_ring(dropped(cell, made["ring"]), kind)
    report = check.check(write(tmp_path, "no_ring", drawn, ports + ["OUTER"]))
    found = failures(report, message)
    assert len(found) == 294
    assert found[0].startswith("PMOS gate at (")


@pytest.mark.xfail(strict=False, reason="without its tap strips the mirror in an outer n-well ring is drawn as a "
                                        "mirror in one wider ring of its own, and the check has no latch-up reach")
def test_mirror_ring_and_strips_deleted_inside_an_outer_ring_fails(tmp_path, bias_mirror):
    cell, ports, _, made = bias_mirror
    drawn = outer_ring(dropped(cell, made["ring"] + made["strips"]), "nwell")
    assert not check.check(write(tmp_path, "no_ring", drawn, ports + ["OUTER"])).passed


def bank_drawn(monkeypatch, spoil=None):
    """The bank with the tap and implant of one ring left out, which deletes the ring for the check.

    spoil is "switch" for the switch ring of the first region drawn, or "bank" for the ring around the whole
    bank, as in the planted fault of the block.
    """
    made = []
    ring, region = guard.ptap_ring, bank.region
    state = {"regions": 0, "inside": False}

    def ptap_ring(*args, **kwargs):
        drawn = ring(*args, **kwargs)
        if spoil == "switch" and state["inside"] and state["regions"] == 1:
            drawn.shapes = [(layer, box) for layer, box in drawn.shapes if layer not in ("tap", "psdm")]
        made.append(drawn)
        return drawn

    def counted(*args, **kwargs):
        state["regions"] += 1
        state["inside"] = True
        try:
            return region(*args, **kwargs)
        finally:
            state["inside"] = False

    monkeypatch.setattr(guard, "ptap_ring", ptap_ring)
    monkeypatch.setattr(bank, "region", counted)
    # the region's latch-up check needs the contacts of the ring that is left out
    monkeypatch.setattr(guard, "check_taps", lambda drawn, rule_name: None)
    drawn, ports, _ = bank.bank()
    if spoil == "bank":
        around = made[-1]
        assert all(around.marks["inner"].contains(other.marks["outer"].p1) for other in made[:-1])
        drawn = dropped(drawn, [(layer, box) for layer, box in around.shapes if layer in ("tap", "psdm")])
    return drawn, ports


def test_bank_inside_an_outer_ring_passes(tmp_path, monkeypatch):
    drawn, ports = bank_drawn(monkeypatch)
    report = check.check(write(tmp_path, "bank", outer_ring(drawn, "ptap"), ports + ["OUTER"]), "mim")
    assert report.passed, report.failures
    assert report.worst[0] <= tech.GRID


def test_bank_switch_ring_deleted_inside_an_outer_ring_fails(tmp_path, monkeypatch):
    drawn, ports = bank_drawn(monkeypatch, "switch")
    report = check.check(write(tmp_path, "bank", outer_ring(drawn, "ptap"), ports + ["OUTER"]), "mim")
    found = failures(report, "has no ring of its own")
    assert found and all(line.startswith("NMOS gate at (") for line in found)


def test_bank_ring_deleted_fails(tmp_path, monkeypatch):
    drawn, ports = bank_drawn(monkeypatch, "bank")
    report = check.check(write(tmp_path, "bank", drawn, ports), "mim")
    assert len(failures(report, "is not inside a closed p-tap ring")) == 140
    assert report.failures[0].startswith("MIM unit at (")


@pytest.mark.xfail(strict=False, reason="a ring around the bank alone holds the same plates and switch rings as the "
                                        "bank's own, so it stands in for it; the check has no reach by distance")
def test_bank_ring_deleted_inside_an_outer_ring_fails(tmp_path, monkeypatch):
    drawn, ports = bank_drawn(monkeypatch, "bank")
    assert not check.check(write(tmp_path, "bank", outer_ring(drawn, "ptap"), ports + ["OUTER"]), "mim").passed


def bank_block(tmp_path, monkeypatch, spoil, other):
    """The bank beside another ringed group inside one outer p-tap ring, as the bank sits in the block."""
    drawn, _ = bank_drawn(monkeypatch, spoil)
    return check.check(groups(tmp_path, [drawn, other], "ptap", "block"), "mim", rings_only=True)


@pytest.mark.parametrize("other", ["nfet", "resistor"])
def test_bank_beside_another_group_in_a_block_ring_passes(tmp_path, monkeypatch, other):
    group = mos_group(NFET, "ptap", 0) if other == "nfet" else res_group("ptap", 0)
    report = bank_block(tmp_path, monkeypatch, None, group)
    assert report.passed, report.failures


@pytest.mark.parametrize("other, first", [("nfet", "the p-tap ring ("), ("resistor", "a resistor body at (")])
def test_bank_ring_deleted_beside_another_group_in_a_block_ring_fails(tmp_path, monkeypatch, other, first):
    group = mos_group(NFET, "ptap", 0) if other == "nfet" else res_group("ptap", 0)
    found = failures(bank_block(tmp_path, monkeypatch, "bank", group), "off its plates' circuit")
    assert len(found) == 140 and all(line.startswith("MIM unit at (") for line in found)
    assert f"the first {first}" in found[0]


def fake_plates(plates, inner, tied, resistors=()):
    """strangers() of one large opening that holds MIM plates and one inner ring with the given MOS devices."""
    def device(kind, nets, box):
        found = Device(kind, nets, box.area(), (box.center().x, box.center().y), kdb.Region(box))
        found.sources = {net: [] for name, net in nets.items() if name in ("S", "D")}
        return found

    devices = [device("MIM", {"A": top, "B": bottom}, kdb.Box(0, 0, 1000, 1000)) for top, bottom in plates]
    devices += [device("NMOS", {"S": source, "G": "G", "D": drain}, kdb.Box(2100, 100 + 200 * index, 2900,
                                                                             200 + 200 * index))
                for index, (source, drain) in enumerate(inner)]
    bodies = [Device("RES", {}, 100, (5000, 500), kdb.Region(kdb.Box(4950, 450, 5050, 550))) for _ in resistors]
    big = Opening("p-tap", tap_frame(kdb.Box(-500, -500, 6000, 2000), 300),
                  kdb.Region(kdb.Box(-500, -500, 6000, 2000)), 6500 * 2500, kdb.Region())
    ring = tap_frame(kdb.Box(2000, 0, 3000, 1500), 300)
    small = Opening("p-tap", ring, kdb.Region(kdb.Box(2000, 0, 3000, 1500)), 1000 * 1500, kdb.Region())
    extraction = SimpleNamespace(devices=devices, resistors=bodies, tied=set(tied))
    return check.strangers(extraction, big, [big, small])


def test_plates_own_switch_ring_is_no_stranger():
    assert fake_plates([("XI", "BI")], [("VSS", "BI")], {"VSS"}) == []
    # a divider beside a switch in the same ring goes with it, in either order
    assert fake_plates([("XI", "BI")], [("VSS", "BI"), ("VDDA", "MID")], {"VSS", "VDDA"}) == []
    assert fake_plates([("XI", "BI")], [("VDDA", "MID"), ("VSS", "BI")], {"VSS", "VDDA"}) == []


def test_ring_on_a_supply_alone_is_a_stranger():
    # a fixed unit's bottom plate is on VSS, and an nfet with its source on VSS is not the plates' for that
    found = fake_plates([("XI", "VSS")], [("VSS", "OUT")], {"VSS"})
    assert len(found) == 1 and found[0].startswith("the p-tap ring (") and found[0].endswith("of 1 MOS device(s)")
    # the same ring counts as the plates' when VSS is not known as a supply, so the supply rule is what finds it
    assert fake_plates([("XI", "VSS")], [("VSS", "OUT")], set()) == []


def test_resistor_in_a_plates_ring_is_a_stranger():
    found = fake_plates([("XI", "BI")], [("VSS", "BI")], {"VSS"}, resistors=[1])
    assert found == ["a resistor body at (5.000, 0.500) um"]


def test_resistor_heads_are_two_nets(tmp_path):
    drawn = res.resistor(6.805, 2, name="0")
    layout, top = check.read_layout(write(tmp_path, "chain", drawn, list(drawn.pins)))
    extraction = check.Extraction(layout, top)
    names = {net.expanded_name() for net in extraction.l2n.netlist().circuit_by_name(top.name).each_net()}
    assert {"P", "N"} <= names, names


# GROUPS IN RINGS OF THEIR OWN
NFET = ("nfet_01v8", 4, 0.5, 2)
PFET = ("pfet_01v8", 4, 0.5, 2)


def ringed(device, kind, index, clearance=0.4):
    """A device with its pins suffixed by index, in a ring of kind (or none)."""
    drawn = device.renamed({pin: f"{pin}{index}" for pin in device.pins})
    if kind:
        drawn.merge(RINGS[kind](guard.outline(device), clearance=clearance, net=f"B{index}"))
    return drawn


def groups(tmp_path, parts, outer=None, name="groups"):
    """A GDS of drawings placed left to right 5 um apart, optionally inside an outer ring."""
    cell = Drawn()
    right = 0
    for part in parts:
        moved = part.moved(right - part.bbox().left, -part.bbox().bottom)
        cell.merge(moved)
        right = moved.bbox().right + tech.dbu(5.0)
    if outer:
        outer_ring(cell, outer)
    return write(tmp_path, name, cell, [])


def mos_group(device, kind, index):
    return ringed(mos(*device, name=str(index)), kind, index)


def res_group(kind, index):
    # 1 um keeps the tap clear of the urpm, as in the resistor cells
    return ringed(res.resistor(6.805, 5, name=str(index)), kind, index, clearance=1.0)


def rings_report(path):
    return check.check(path, rings_only=True)


@pytest.mark.parametrize("outer", [None, "ptap"])
def test_groups_in_their_own_rings_pass(tmp_path, outer):
    path = groups(tmp_path, [mos_group(NFET, "ptap", 0), mos_group(PFET, "nwell", 1), res_group("ptap", 2)], outer)
    report = rings_report(path)
    assert report.passed, report.failures
    assert report.lines[-1] == "rings: 4 MOS gate(s), 5 resistor body(ies) and 0 MIM plate(s) need a ring"
    assert report.text().endswith("CHECK PASS\n")


@pytest.mark.parametrize("deleted, message, count", [
    (0, "NMOS gate at", 2), (1, "PMOS gate at", 2), (2, "resistor body at", 5)])
def test_each_ring_deleted_inside_an_outer_ring_fails(tmp_path, deleted, message, count):
    kinds = ["ptap", "nwell", "ptap"]
    kinds[deleted] = None
    parts = [mos_group(NFET, kinds[0], 0), mos_group(PFET, kinds[1], 1), res_group(kinds[2], 2)]
    report = rings_report(groups(tmp_path, parts, "ptap"))
    # the outer ring is p-tap, so a pfet finds no n-tap ring at all
    expected = "is not inside a closed n-tap ring" if deleted == 1 else "has no ring of its own"
    found = failures(report, expected)
    assert len(found) == count and all(line.startswith(message) for line in found)
    assert "also holds tap at (" in found[0] or deleted == 1


@pytest.mark.parametrize("deleted", [0, 1])
def test_each_pfet_ring_deleted_inside_an_outer_well_ring_fails(tmp_path, deleted):
    kinds = ["nwell", "nwell"]
    kinds[deleted] = None
    path = groups(tmp_path, [mos_group(PFET, kinds[0], 0), mos_group(PFET, kinds[1], 1)], "nwell")
    found = failures(rings_report(path), "has no ring of its own")
    assert len(found) == 2 and all(line.startswith("PMOS gate at") for line in found)


def test_pfets_in_their_own_rings_inside_an_outer_well_ring_pass(tmp_path):
    path = groups(tmp_path, [mos_group(PFET, "nwell", 0), mos_group(PFET, "nwell", 1)], "nwell")
    assert rings_report(path).passed


@pytest.mark.parametrize("outer", [None, "ptap"])
def test_pfet_in_a_ptap_ring_fails(tmp_path, outer):
    path = groups(tmp_path, [mos_group(PFET, "ptap", 0)], outer)
    assert len(failures(rings_report(path), "PMOS gate at")) == 2
    assert all("is not inside a closed n-tap ring" in line for line in rings_report(path).failures)


def test_resistor_chain_in_its_ring_passes_and_without_it_fails(tmp_path):
    assert rings_report(groups(tmp_path, [res_group("ptap", 0)])).passed
    found = failures(rings_report(groups(tmp_path, [res_group(None, 0)])), "is not inside a closed p-tap ring")
    assert len(found) == 5 and found[0].startswith("resistor body at (")


def opened(drawn, gap):
    """The ring's bottom side cut across by a gap of gap database units at its middle."""
    tap = [box for layer, box in drawn.shapes if layer == "tap"]
    bottom = min(box.bottom for box in tap)
    side = next(box for box in tap if box.bottom == bottom)
    middle = tech.snap(side.center().x)
    shapes = [shape for shape in drawn.shapes if shape != ("tap", side)]
    shapes += [("tap", kdb.Box(side.left, side.bottom, middle, side.top)),
               ("tap", kdb.Box(middle + gap, side.bottom, side.right, side.top))]
    return Drawn(shapes, dict(drawn.pins))


@pytest.mark.parametrize("gap, outer, message", [
    (0, "ptap", None), (tech.GRID, None, "is not inside a closed p-tap ring"),
    (tech.GRID, "ptap", "has no ring of its own")])
def test_ring_opened_by_one_grid_step_fails(tmp_path, gap, outer, message):
    path = groups(tmp_path, [opened(mos_group(NFET, "ptap", 0), gap), mos_group(PFET, "nwell", 1)], outer)
    report = rings_report(path)
    if message is None:
        assert report.passed, report.failures
    else:
        assert len(failures(report, message)) == 2


def test_pfet_ring_on_another_well_fails(tmp_path):
    # The n-tap ring sits in a well of its own that stops short of the pfet's well, so the pfet's well floats.
    device = mos(*PFET)
    ring = guard.ring(guard.outline(device), 2.0, None, "B", "nsdm", "sky130")
    inner, outer = ring.marks["inner"], ring.marks["outer"]
    well = tech.dbu(tech.rule("difftap.10"))
    frame = kdb.Region(outer.enlarged(well, well)) - kdb.Region(inner.enlarged(-well, -well))
    for polygon in frame.decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        ring.add("nwell", box.left, box.bottom, box.right, box.top)
    path = groups(tmp_path, [device.merge(ring)])
    found = failures(rings_report(path), "lies in an n-well that its n-tap ring")
    assert len(found) == 2


def tap_frame(inner, width):
    return kdb.Region(inner.enlarged(width, width)) - kdb.Region(inner)


def fake_rings(devices, taps, implant="psdm"):
    drawn = {name: kdb.Region() for name in tech.LAYERS}
    drawn["tap"] = taps
    drawn[implant] = taps.dup()
    report = Report("fake", "mos", "rings")
    check.check_rings(SimpleNamespace(drawn=drawn, devices=devices, resistors=[]), "mos", report)
    return report


def fake_gate(box):
    return Device("NMOS", {}, box.area(), (box.center().x, box.center().y), kdb.Region(box))


@pytest.mark.parametrize("right, passes", [(1000, True), (1000 + tech.GRID, False)])
def test_gate_one_grid_step_into_its_ring_fails(right, passes):
    report = fake_rings([fake_gate(kdb.Box(0, 0, right, 1000))], tap_frame(kdb.Box(0, 0, 1000, 1000), 500))
    assert report.passed is passes
    if not passes:
        assert failures(report, "is not inside a closed p-tap ring")


def test_nested_rings_the_inner_one_is_the_own_ring():
    inner = tap_frame(kdb.Box(0, 0, 1000, 1000), 300)
    outer = tap_frame(kdb.Box(-2000, -2000, 3000, 3000), 300)
    assert fake_rings([fake_gate(kdb.Box(100, 100, 900, 900))], inner + outer).passed
    # a gate beside the inner ring has only the outer one, which also holds the inner ring
    report = fake_rings([fake_gate(kdb.Box(1500, 100, 2500, 900))], inner + outer)
    assert failures(report, "has no ring of its own")


@pytest.mark.parametrize("order", [1, -1])
def test_innermost_opening_in_both_orders(order):
    small = Opening("p-tap", kdb.Region(), kdb.Region(kdb.Box(0, 0, 10, 10)), 100, kdb.Region())
    large = Opening("p-tap", kdb.Region(), kdb.Region(kdb.Box(-10, -10, 20, 20)), 900, kdb.Region())
    assert check.innermost([small, large][::order]) is small
    assert check.innermost([]) is None


# WHOLE CELL WITH ONE MATCHED STRUCTURE
def whole_cell(tmp_path, bias_mirror, drop=(), nfet_ring="ptap"):
    """mirror_bias_24x3 beside an nfet group, a pfet group and a resistor chain, in an outer p-tap ring."""
    cell, ports, _, _ = bias_mirror
    parts = [dropped(cell, drop), mos_group(NFET, nfet_ring, 0), mos_group(PFET, "nwell", 1),
             res_group("ptap", 2)]
    placed = Drawn()
    right = 0
    for part in parts:
        moved = part.moved(right - part.bbox().left, 0)
        placed.merge(moved)
        right = moved.bbox().right + tech.dbu(5.0)
    outer_ring(placed, "ptap")
    return write(tmp_path, "whole", placed, ports + ["OUTER"])


def test_whole_cell_with_a_selected_structure_passes(tmp_path, bias_mirror):
    report = check.check(whole_cell(tmp_path, bias_mirror), "mos", "common-centroid", select="pfet_24x3")
    assert report.passed, report.failures
    assert set(report.centroids) == MIRROR_GROUPS
    assert report.worst[0] <= tech.GRID
    assert sum(", the own ring of " in line for line in report.lines) == 4
    assert any("so it is the own ring of no MOS device or resistor" in line for line in report.lines)


def test_whole_cell_without_a_selection_fails(tmp_path, bias_mirror):
    report = check.check(whole_cell(tmp_path, bias_mirror))
    assert any("no one net is shared" in line for line in report.failures)


def test_whole_cell_with_a_ring_deleted_fails(tmp_path, bias_mirror):
    path = whole_cell(tmp_path, bias_mirror, nfet_ring=None)
    found = failures(check.check(path, select="pfet_24x3"), "has no ring of its own")
    assert len(found) == 2 and all(line.startswith("NMOS gate at") for line in found)


def test_whole_cell_with_a_dummy_removed_fails(tmp_path, bias_mirror):
    cell, _, placed, _ = bias_mirror
    pattern = structures.MIRRORS["bias_24x3"][4]()
    row, column = next((r, c) for r, text in enumerate(pattern.rows) for c in range(len(text) - 1)
                       if text[c] == place.DUMMY and text[c + 1] != place.DUMMY)
    label, outline = placed[row * pattern.columns + column]
    assert label == place.DUMMY
    drop = [(layer, box) for layer, box in cell.shapes if layer in DEVICE_LAYERS and box.inside(outline)]
    report = check.check(whole_cell(tmp_path, bias_mirror, drop), select="pfet_24x3")
    found = failures(report, "has no unit or dummy")
    assert len(found) == 1 and found[0].endswith("has no unit or dummy left")


@pytest.mark.parametrize("size", ["pfet_24p005x3", "pfet_23p995x3", "pfet_24x3p005", "nfet_24x3"])
def test_selection_one_grid_step_off_finds_no_unit(tmp_path, bias_mirror, size):
    with pytest.raises(CheckError, match=f"no MOS unit of {size} in the layout; its units are .*pfet_24x3 \\(49\\)"):
        check.check(whole_cell(tmp_path, bias_mirror), select=size)


@pytest.mark.parametrize("size", ["pfet24x3", "pfet_24", "pmos_24x3", "pfet_24x3x1", "pfet_0x3", "pfet_24.5x3",
                                  "", "pfet_24x3,", "pfet_24x3;pfet_1x1"])
def test_garbled_selection_fails(tmp_path, size):
    with pytest.raises(CheckError, match="unit size"):
        check.check(tmp_path / "none.gds", select=size)
    assert check.main([str(tmp_path / "none.gds"), "--select", size]) == 2


def test_selection_sizes_by_hand():
    assert check.parse_size("nfet_0p42x0p15") == ("NMOS", 0.42, 0.15)
    assert check.parse_size("pfet_24x3") == ("PMOS", 24.0, 3.0)
    assert check.parse_size("mim_14p3x14p3") == ("MIM", 14.3, 14.3)
    assert check.size_name("NMOS", 0.42, 0.15) == "nfet_0p42x0p15"
    assert check.size_name("MIM", 7.15, 14.3) == "mim_7p15x14p3"


def test_mim_selection_keeps_the_units_of_each_size(tmp_path):
    drawn, ports, _ = bank.bank()
    path = write(tmp_path, "bank", drawn, ports)
    both = check.check(path, "mim", select="mim_14p3x14p3,mim_7p15x14p3")
    assert both.passed, both.failures
    assert any(line.startswith("units: 140 (92 active, 48 dummies)") for line in both.lines)
    # the whole units alone leave the half units' places empty, so their neighbours miss a side
    whole = check.check(path, "mim", select="mim_14p3x14p3")
    assert any(line.startswith("units: 136 ") for line in whole.lines)
    assert failures(whole, "has no unit or dummy")
    with pytest.raises(CheckError, match=r"no MIM unit of mim_14p305x14p3 in the layout; its units are "
                                         r"mim_7p15x14p3 \(4\), mim_14p3x14p3 \(136\)"):
        check.check(path, "mim", select="mim_14p305x14p3")


def test_selection_needs_a_matched_mos_structure(tmp_path):
    with pytest.raises(CheckError, match="check of the rings alone has none"):
        check.check(tmp_path / "none.gds", select="pfet_24x3", rings_only=True)
    with pytest.raises(CheckError, match="selects MOS units, not mim units"):
        check.check(tmp_path / "none.gds", "mim", select="pfet_24x3")
    with pytest.raises(CheckError, match="unit size mim_14p3x14p3 selects MIM units, not mos units"):
        check.check(tmp_path / "none.gds", "mos", select="pfet_24x3,mim_14p3x14p3")
    with pytest.raises(SystemExit):
        check.main([str(tmp_path / "none.gds"), "--select", "pfet_24x3", "--rings-only"])


def test_rings_only_without_devices_fails(tmp_path):
    drawn = Drawn()
    drawn.pin("A", "met1", drawn.add("met1", 0, 0, 1000, 1000))
    with pytest.raises(CheckError, match="holds no device that needs a ring"):
        rings_report(write(tmp_path, "bare", drawn, ["A"]))
    with pytest.raises(CheckError, match="no such file"):
        rings_report(tmp_path / "none.gds")


def test_rings_only_exit_codes(tmp_path):
    report_path = tmp_path / "rings.txt"
    assert check.main([groups(tmp_path, [res_group("ptap", 0)]).as_posix(), "--rings-only"]) == 0
    assert check.main([groups(tmp_path, [res_group(None, 0)]).as_posix(), "--rings-only", "--report",
                       str(report_path)]) == 1
    assert report_path.read_text().endswith("CHECK FAIL\n")
