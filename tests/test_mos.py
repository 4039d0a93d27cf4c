from pathlib import Path

import klayout.db as kdb
import pytest

from isoplate import spice
from isoplate.mos import mos

ROOT = Path(__file__).resolve().parents[1]

# as in the Makefile
MOS_CELLS = {
    "nfet_0p42x0p15": ("nfet_01v8", 0.42, 0.15, 1),
    "nfet_2x0p15_nf4": ("nfet_01v8", 2, 0.15, 4),
    "nfet_1x8": ("nfet_01v8", 1, 8, 1),
    "pfet_0p42x0p15": ("pfet_01v8", 0.42, 0.15, 1),
    "pfet_2x0p15_nf4": ("pfet_01v8", 2, 0.15, 4),
    "pfet_1p2x8": ("pfet_01v8", 1.2, 8, 1),
    "nfet_80x0p5_nf16": ("nfet_01v8", 80, 0.5, 16),
    "pfet_16x4_nf4": ("pfet_01v8", 16, 4, 4),
    "nfet_548p9x2_nf20": ("nfet_01v8", 548.9, 2, 20),
    "pfet_548p9x2_nf20": ("pfet_01v8", 548.9, 2, 20),
}


def region(drawn, layer):
    return kdb.Region([box for name, box in drawn.shapes if name == layer])


def device(text):
    (circuit,) = spice.parse(text).values()
    (instance,) = circuit.instances
    return instance


# BAD INPUTS
@pytest.mark.parametrize(
    "kind, w, l, nf, match",
    [
        pytest.param("nfet_01v8", 0.415, 0.15, 1, r"difftap\.2", id="finger-below-difftap.2"),
        pytest.param("nfet_01v8", 0.83, 0.15, 2, r"difftap\.2", id="split-finger-below-difftap.2"),
        pytest.param("nfet_01v8", 0.42, 0.145, 1, r"poly\.1a", id="l-below-poly.1a"),
        pytest.param("nfet_01v8", -1, 0.15, 1, "negative", id="negative-w"),
        pytest.param("nfet_01v8", 1, -0.15, 1, "negative", id="negative-l"),
        pytest.param("nfet_01v8", 0.4201, 0.15, 1, "grid", id="off-grid-w"),
        pytest.param("nfet_01v8", 0.42, 0.1501, 1, "grid", id="off-grid-l"),
        pytest.param("nfet_01v8", 1, 0.15, 3, "grid", id="off-grid-finger"),
        pytest.param("nfet_01v8", 1, 0.15, 0, "fingers", id="nf-zero"),
        pytest.param("nfet_01v8", 1, 0.15, 1.5, "fingers", id="nf-fraction"),
        pytest.param("nfet_03v3", 1, 0.15, 1, "unknown device", id="wrong-device"),
        pytest.param("nfet_01v8", 0.42, 19, 1, "model check at ss", id="l-19-aborts-at-ss"),
        pytest.param("pfet_01v8", 0.42, 20, 1, "model check at ss", id="pfet-l-20-aborts-at-ss"),
        pytest.param("nfet_01v8", 0.42, 20.5, 1, "no model bin", id="l-outside-bins"),
        pytest.param("nfet_01v8", 1, 20.2, 1, "no model bin", id="l-on-top-edge"),
        pytest.param("nfet_01v8", 2.1, 0.15, 5, "no model bin", id="finger-rounds-below-wmin"),
        pytest.param("nfet_01v8", 15, 1, 5, "different models", id="views-split-at-3-um"),
    ],
)
def test_rejects(kind, w, l, nf, match):
    with pytest.raises(ValueError, match=match):
        mos(kind, w, l, nf)


def test_accepts_long_pfet_that_runs_at_every_corner():
    assert mos("pfet_01v8", 0.42, 19, 1).spice.endswith("w=0.42 l=19 nf=1")


def test_rejects_other_kit():
    with pytest.raises(ValueError, match="nokit"):
        mos("nfet_01v8", 1, 0.15, 1, kit="nokit")


# ngspice stops on these at ff with "Pclm = ... is not positive", though they lie inside the model bins
@pytest.mark.parametrize("w, l", [(0.52, 8), (0.545, 8), (0.545, 7)])
def test_rejects_pfet_size_that_aborts_ngspice_at_ff(w, l):
    with pytest.raises(ValueError, match="model check at ff"):
        mos("pfet_01v8", w, l, 1)


# On a lower bin edge, which ngspice under signoff's set-up counts in the upper bin, where these run.
@pytest.mark.parametrize("w, l", [(0.55, 8), (0.55, 7), (7, 8)])
def test_accepts_pfet_size_on_a_lower_bin_edge(w, l):
    assert mos("pfet_01v8", w, l, 1)


# TEST CELLS
@pytest.mark.parametrize("cell", sorted(MOS_CELLS))
def test_spice_line_matches_cell(cell):
    drawn = device(f".subckt {cell} D G S B\n{mos(*MOS_CELLS[cell]).spice}\n.ends\n")
    written = device((ROOT / "cells" / f"{cell}.spice").read_text())
    assert drawn.model == written.model
    assert drawn.nets == written.nets
    for key in ("w", "l", "nf"):
        assert drawn.params[key] == pytest.approx(written.params[key])


@pytest.mark.parametrize("cell", sorted(MOS_CELLS))
def test_pins_on_met1(cell):
    drawn = mos(*MOS_CELLS[cell])
    met1 = region(drawn, "met1")
    for name in ("D", "G", "S"):
        pin = drawn.pins[name]
        assert pin.layer == "met1"
        assert (kdb.Region(pin.box) - met1).is_empty()


# HAND CALCULATION
def test_gate_area_by_hand():
    drawn = mos("nfet_01v8", 2, 0.15, 4)
    gate = region(drawn, "poly") & region(drawn, "diff")

    # W x L = 2 um x 0.15 um = 0.3 um2 = 300000 nm2, in four gates of 0.5 um x 0.15 um
    assert gate.area() == 300000
    assert gate.count() == 4


def test_diffusion_length_by_hand():
    drawn = mos("nfet_01v8", 2, 0.15, 4)
    diff = region(drawn, "diff").bbox()

    # sd = 0.17 + 2 x max(0.055, 0.06) = 0.29 um; 4 x (0.29 + 0.15) + 0.29 = 2.05 um
    assert diff.width() == 2050
    assert diff.height() == 500
