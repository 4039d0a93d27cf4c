import klayout.db as kdb
import pytest

from isoplate import guard
from isoplate.layout import Drawn
from isoplate.structures import mos_structure, via_structure

KINDS = [("nfet_01v8", r"LU\.2"), ("pfet_01v8", r"LU\.3")]


def diffusion(*boxes):
    drawn = Drawn()
    for box in boxes:
        drawn.add("diff", *box)
    return drawn


# LATCH-UP LIMIT
@pytest.mark.parametrize("kind, rule", KINDS)
def test_widest_finger_inside_limit(kind, rule):
    # 20 fingers of 27.445 um put the middle of the diffusion 14.9 um from the ring's contacts
    drawn, ports = mos_structure(kind, 548.9, 2, 20)
    assert ports == ["D", "G", "S", "B"]


@pytest.mark.parametrize("kind, rule", KINDS)
def test_finger_just_past_limit(kind, rule):
    with pytest.raises(ValueError, match=rf"15\.015 um .* not below {rule}"):
        mos_structure(kind, 549, 2, 20)


def test_forty_micron_fingers_refused():
    with pytest.raises(ValueError, match=r"LU\.3"):
        mos_structure("pfet_01v8", 2800, 0.15, 70)


def test_reach_by_hand():
    drawn = diffusion((0, 0, 10000, 40000))
    ring = guard.ptap_ring(kdb.Box(0, 0, 10000, 40000))

    # contact centres 0.4 + 0.12 + 0.085 = 0.605 um outside the box; the middle of the 10 um side is 5.605 um in
    assert ring.marks["contacts"] == kdb.Box(-605, -605, 10605, 40605)
    assert guard.reach(drawn, ring) == 5605


def test_reach_takes_the_deepest_diffusion_in_either_order():
    ring = guard.ptap_ring(kdb.Box(0, 0, 40000, 40000))
    shallow, deep = (0, 0, 2000, 2000), (10000, 10000, 12000, 12000)

    # deep: the corner at (12, 12) um is 12.605 um from the bottom and left rows
    assert guard.reach(diffusion(shallow, deep), ring) == 12605
    assert guard.reach(diffusion(deep, shallow), ring) == 12605


def test_reach_without_diffusion_fails():
    ring = guard.ptap_ring(kdb.Box(0, 0, 1000, 1000))
    with pytest.raises(ValueError, match="no diffusion"):
        guard.reach(Drawn(), ring)


def test_reach_without_contact_rows_fails():
    with pytest.raises(ValueError, match="no contact rows"):
        guard.reach(diffusion((0, 0, 1000, 1000)), Drawn())


def test_reach_of_diffusion_outside_ring_fails():
    ring = guard.ptap_ring(kdb.Box(0, 0, 1000, 1000))
    with pytest.raises(ValueError, match="outside"):
        guard.reach(diffusion((0, 0, 5000, 1000)), ring)


# VIA STRUCTURE
@pytest.mark.parametrize("bottom, top", [("met2", "met4"), ("met0", "met4")])
def test_via_structure_rejects_stack_off_the_drain_rail(bottom, top):
    with pytest.raises(ValueError, match="li1 or met1"):
        via_structure(bottom, top, 1)


def test_via_structure_rejects_unknown_top_metal():
    with pytest.raises(ValueError, match="met5"):
        via_structure("li1", "met5", 1)
