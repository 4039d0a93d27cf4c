import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from isoplate import guard, tech

ROOT = Path(__file__).resolve().parents[1]
RINGS = [guard.ptap_ring, guard.nwell_ring]
CONDUCTORS = ["tap", "licon", "li1", "mcon", "met1"]


def region(drawn, layer):
    return kdb.Region([box for name, box in drawn.shapes if name == layer])


def layer_region(layout, layer):
    merged = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*tech.LAYERS[layer])))
    merged.merge()
    return merged


def trace(layout):
    """Extractor and layers of the top cell with tap, licon, li1, mcon and met1 connected and met1 labels attached."""
    top = layout.top_cell()
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.layer(*tech.LAYERS[name]), name) for name in CONDUCTORS}
    labels = extractor.make_text_layer(layout.layer(*tech.LABELS["met1"]), "met1_label")
    for name in CONDUCTORS:
        extractor.connect(layers[name])
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        extractor.connect(layers[lower], layers[upper])
    extractor.connect(layers["met1"], labels)
    extractor.extract_netlist()
    return extractor, layers


def nets(extractor):
    # The nets belong to the extractor, which must outlive them.
    return list(extractor.netlist().top_circuit().each_net())


def build(kind, directory):
    """A lone ring cell built as the Makefile builds it."""
    name = f"{kind}_ring"
    path = directory / f"{name}.gds"
    subprocess.run([sys.executable, "cells/ring_cell.py", kind, "2", name, str(path)], cwd=ROOT, check=True)
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


@pytest.fixture(scope="module", params=["ptap", "nwell"])
def ring_gds(request, tmp_path_factory):
    return build(request.param, tmp_path_factory.mktemp(request.param))


# BAD INPUTS
@pytest.mark.parametrize("ring", RINGS)
def test_rejects_negative_clearance(ring):
    with pytest.raises(ValueError, match="negative"):
        ring((0, 0, 2, 2), clearance=-0.4)


@pytest.mark.parametrize("ring", RINGS)
def test_rejects_clearance_below_diffusion_spacing(ring):
    assert ring((0, 0, 2, 2), clearance=0.27)
    with pytest.raises(ValueError, match=r"difftap\.3"):
        ring((0, 0, 2, 2), clearance=0.265)


@pytest.mark.parametrize("ring", RINGS)
def test_rejects_off_grid_clearance(ring):
    with pytest.raises(ValueError, match="grid"):
        ring((0, 0, 2, 2), clearance=0.401)


@pytest.mark.parametrize("ring", RINGS)
def test_rejects_width_below_licon_with_enclosure(ring):
    with pytest.raises(ValueError, match=r"licon\.1"):
        ring((0, 0, 2, 2), width=0.405)


@pytest.mark.parametrize("ring", RINGS)
def test_rejects_empty_box(ring):
    with pytest.raises(ValueError, match="area"):
        ring((0, 0, 0, 2))


@pytest.mark.parametrize("ring", RINGS)
def test_rejects_other_kit(ring):
    with pytest.raises(ValueError, match="nokit"):
        ring((0, 0, 2, 2), kit="nokit")


# HAND CALCULATION
@pytest.mark.parametrize("ring", RINGS)
def test_edges_by_hand(ring):
    drawn = ring((0, 0, 2, 2), clearance=0.4)

    # inner edge 0.4 um outside the box, outer edge 0.17 + 2 x 0.12 = 0.41 um further
    assert drawn.marks["inner"] == kdb.Box(-400, -400, 2400, 2400)
    assert drawn.marks["outer"] == kdb.Box(-810, -810, 2810, 2810)


@pytest.mark.parametrize("ring", RINGS)
def test_tap_by_hand(ring):
    tap = region(ring((0, 0, 2, 2), clearance=0.4), "tap")
    tap.merge()

    (polygon,) = list(tap.each())
    assert polygon.bbox() == kdb.Box(-810, -810, 2810, 2810)
    assert polygon.holes() == 1
    assert tap.holes().bbox() == kdb.Box(-400, -400, 2400, 2400)


def test_nwell_covers_inner_box():
    drawn = guard.nwell_ring((0, 0, 2, 2))
    assert (kdb.Region(drawn.marks["inner"]) - region(drawn, "nwell")).is_empty()


# CONNECTIVITY
# signoff's LVS refuses a schematic without devices, so the lone rings are traced here instead.
def test_ring_is_one_net(ring_gds):
    extractor, _ = trace(ring_gds)
    assert len(nets(extractor)) == 1


def test_ring_net_labelled_b(ring_gds):
    extractor, _ = trace(ring_gds)
    assert [net.name for net in nets(extractor)] == ["B"]


def test_ring_net_holds_every_conductor(ring_gds):
    extractor, layers = trace(ring_gds)
    (net,) = nets(extractor)
    for name in CONDUCTORS:
        assert layers[name].area() > 0
        assert extractor.shapes_of_net(net, layers[name], True).area() == layers[name].area()


@pytest.mark.parametrize("layer", ["tap", "li1", "met1"])
def test_ring_closed(ring_gds, layer):
    (polygon,) = list(layer_region(ring_gds, layer).each())
    assert polygon.holes() == 1


def test_nwell_ring_gds_covers_inside(tmp_path):
    layout = build("nwell", tmp_path)
    inside = layer_region(layout, "tap").holes()
    assert not inside.is_empty()
    assert (inside - layer_region(layout, "nwell")).is_empty()


def test_trace_counts_stray_metal_as_second_net(ring_gds):
    stray = ring_gds.dup()
    stray.top_cell().shapes(stray.layer(*tech.LAYERS["met1"])).insert(kdb.Box(5000, 5000, 6000, 6000))
    extractor, _ = trace(stray)
    assert len(nets(extractor)) == 2
