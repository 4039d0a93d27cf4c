import klayout.db as kdb
import pytest

from isoplate import guard, mirror, place, structures, tech
from isoplate.layout import Drawn
from isoplate.mos import mos


@pytest.fixture(scope="module", params=sorted(structures.MIRRORS))
def built(request):
    kind = request.param
    cell, ports, placed, routed = structures.mirror_structure(kind)
    return kind, cell, ports, placed, routed


def centroid(boxes):
    return (sum(box.center().x for box in boxes) / len(boxes), sum(box.center().y for box in boxes) / len(boxes))


def met1_polygon(cell, box):
    """The merged met1 polygon under the centre of a box."""
    region = kdb.Region([shape for layer, shape in cell.shapes if layer == "met1"])
    region.merge()
    probe = kdb.Region(kdb.Box(box.center(), box.center()).enlarged(1, 1))
    found = list(region.interacting(probe).each())
    assert len(found) == 1
    return found[0]


# RUNS OF ACTIVE UNITS
@pytest.mark.parametrize("row, expected", [("-AB-", [(1, 2)]), ("-A-BA-", [(1, 1), (3, 4)]), ("----", []),
                                           ("AB", [(0, 1)])])
def test_runs_by_hand(row, expected):
    assert mirror.runs(row) == expected


# PLACEMENT
def test_units_follow_the_pattern(built):
    kind, cell, ports, placed, routed = built
    pattern = structures.MIRRORS[kind][4]()
    assert [label for label, _ in placed] == [label for label, _, _ in pattern.units()]
    assert len({(box.width(), box.height()) for _, box in placed}) == 1


def test_centroids(built):
    kind, cell, ports, placed, routed = built
    a = centroid([box for label, box in placed if label == "A"])
    b = centroid([box for label, box in placed if label == "B"])
    if kind == "id":
        pitch = sorted({box.left for _, box in placed})[1] - sorted({box.left for _, box in placed})[0]
        assert (b[0] - a[0], b[1] - a[1]) == (pitch, 0)
    else:
        assert a == b


def test_ports_on_metal(built):
    kind, cell, ports, placed, routed = built
    assert ports == ["IN", "OUT", "S", "B"]
    assert all(cell.pins[port].layer in tech.LABELS for port in ports)


def test_every_unit_within_latch_up_reach(built):
    kind, cell, ports, placed, routed = built
    rule_name = "LU.3" if kind.startswith("bias") else "LU.2"
    assert guard.uncovered(cell, rule_name).is_empty()


# DUMMY TIES
def test_dummies_tied_and_actives_not(built):
    kind, cell, ports, placed, routed = built
    device, w, l, nf, _ = structures.MIRRORS[kind]
    proto = mos(device, w, l, nf)
    outline = guard.outline(proto)
    for label, box in placed:
        unit = proto.moved(box.left - outline.left, box.bottom - outline.bottom)
        gate = met1_polygon(cell, unit.pins["G"].box)
        source = met1_polygon(cell, unit.pins["S"].box)
        drain = met1_polygon(cell, unit.pins["D"].box)
        if label == place.DUMMY:
            assert gate == source == drain
        else:
            assert gate != source and drain != source
        if label == "B":
            assert gate != drain


# TAP REACH
def tap_case(*diffusion_edges):
    """One tap contact at the origin and a diffusion box from 1 um up to each far edge (um) to its right."""
    drawn = Drawn()
    drawn.add("tap", -100, -100, 270, 270)
    drawn.add("licon", 0, 0, 170, 170)
    for edge in diffusion_edges:
        drawn.add("diff", 1000, 0, tech.dbu(edge), 420)
    return drawn


def test_reach_just_inside():
    # the far edge is 14.995 um from the contact's centre line at 0.085 um
    guard.check_taps(tap_case(15.08), "LU.2")


def test_reach_just_past():
    with pytest.raises(ValueError, match="LU.2"):
        guard.check_taps(tap_case(15.085), "LU.2")


@pytest.mark.parametrize("edges", [(5.0, 16.0), (16.0, 5.0)])
def test_reach_finds_the_far_box_in_either_order(edges):
    with pytest.raises(ValueError, match="LU.3"):
        guard.check_taps(tap_case(*edges), "LU.3")


def test_reach_without_contacts_fails():
    drawn = Drawn()
    drawn.add("diff", 0, 0, 420, 420)
    with pytest.raises(ValueError, match="no tap contact"):
        guard.check_taps(drawn, "LU.2")


def test_reach_without_diffusion_fails():
    drawn = Drawn()
    drawn.add("tap", -100, -100, 270, 270)
    drawn.add("licon", 0, 0, 170, 170)
    with pytest.raises(ValueError, match="no diffusion"):
        guard.check_taps(drawn, "LU.2")


def test_reach_ignores_licon_off_tap():
    drawn = tap_case(5.0)
    drawn.shapes = [(layer, box) for layer, box in drawn.shapes if layer != "tap"]
    with pytest.raises(ValueError, match="no tap contact"):
        guard.check_taps(drawn, "LU.2")


def test_strip_needs_a_ring():
    with pytest.raises(ValueError, match="needs a ring"):
        guard.tap_strip(Drawn(), 0)


def test_strip_joins_its_ring():
    ring = guard.ptap_ring((0, 0, 20, 20))
    strip = guard.tap_strip(ring, tech.dbu(10))
    taps = kdb.Region([box for layer, box in ring.shapes + strip.shapes if layer == "tap"]).merged()
    li1 = kdb.Region([box for layer, box in ring.shapes + strip.shapes if layer == "li1"]).merged()
    assert taps.count() == 1 and li1.count() == 1


# REFUSALS
def test_mirror_needs_a_and_b():
    pattern = place.Pattern("interdigitated", ("---", "-A-", "---"))
    with pytest.raises(ValueError, match="units A and B"):
        mirror.mirror("nfet_01v8", 2, 16, 1, pattern)


def test_mirror_needs_a_pattern():
    with pytest.raises(ValueError, match="pattern"):
        mirror.mirror("nfet_01v8", 2, 16, 1, "ABAB")


def test_mirror_refuses_other_devices():
    with pytest.raises(ValueError, match="unknown device"):
        mirror.mirror("nokit__nfet_01v8", 2, 16, 1, place.interdigitated(2, 2))


# THE BLOCK'S FINGER COUNT
def test_one_finger_bias_mirror_within_latch_up_reach():
    """The block draws P1 and each P2 copy as one 24 um finger in the pattern of mirror_bias_24x3."""
    cell, ports, placed, routed = mirror.mirror("pfet_01v8", 24, 3, 1, place.common_centroid(1, 22))
    assert len(placed) == len(list(place.common_centroid(1, 22).units()))
    assert guard.uncovered(cell, "LU.3").is_empty()
