import os
import re
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from isoplate import layout, mim, models, tech

ROOT = Path(__file__).resolve().parents[1]


def boxes(drawn, layer):
    return [box for name, box in drawn.shapes if name == layer]


def capm_area(drawn, net=None):
    """Area in um2 of the devices on the spice lines, optionally of those whose top plate is on a net."""
    total = 0.0
    for line in drawn.spice.splitlines():
        words = line.split()
        sizes = dict(word.split("=") for word in words[4:])
        if net is None or words[1] == net:
            total += float(sizes["w"]) * float(sizes["l"])
    return total


# FORMULA
def test_coefficients_are_the_kit_values():
    assert mim.coefficients("tt") == pytest.approx((2.0, 0.15))
    assert mim.coefficients("high") == pytest.approx((2.23, 0.245))
    assert mim.coefficients("low") == pytest.approx((1.78, 0.055))


def test_formula_by_hand():
    # 2.0 x 100 + (2.0 x 0.15 / 2) x 40 + 2.0 x 0.15^2
    assert mim.formula(10, 10) == pytest.approx(206.045, abs=1e-9)
    # cap high: 2.23 x (14.3 + 0.245)^2
    assert mim.formula(14.3, 14.3, "high") == pytest.approx(2.23 * 14.545**2, rel=1e-12)


def test_formula_sides_in_both_orders():
    assert mim.formula(3, 7, "low") == pytest.approx(mim.formula(7, 3, "low"), rel=1e-12)
    assert mim.formula(3, 7, "low") == pytest.approx(1.78 * 3.055 * 7.055, rel=1e-12)


def test_formula_refuses_unknown_corner_and_empty_plate():
    with pytest.raises(ValueError, match="unknown cap corner 'typ'"):
        mim.formula(10, 10, "typ")
    with pytest.raises(ValueError, match="empty"):
        mim.formula(0, 10)


def fake_kit(tmp_path, parameters, library=None):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    if parameters is not None:
        (combined / "continuous" / "parameters_cap_nom.spice").write_text(parameters)
    default = ".lib tt\n.param corner_factor=1\n.include continuous/parameters_cap_nom.spice\n.endl tt\n"
    (combined / "sky130.lib.spice").write_text(default if library is None else library)
    return tmp_path


@pytest.fixture
def uncached():
    mim.coefficients.cache_clear()
    yield
    mim.coefficients.cache_clear()


def test_missing_parameter_file_fails(tmp_path, monkeypatch, uncached):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, None)))
    with pytest.raises(RuntimeError, match="kit capacitor parameters missing"):
        mim.coefficients("tt")


def test_garbled_parameter_fails(tmp_path, monkeypatch, uncached):
    text = ".param sw_cap_mim_ca = {2e-15+corner_factor*0}\n.param sw_cap_mim_dw = 1.5e-07\n"
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, text)))
    with pytest.raises(RuntimeError, match="sw_cap_mim_dw not read"):
        mim.coefficients("tt")


def test_missing_corner_factor_fails(tmp_path, monkeypatch, uncached):
    text = ".param sw_cap_mim_ca = {2e-15+corner_factor*0}\n.param sw_cap_mim_dw = {1.5e-07+corner_factor*0}\n"
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, text, library=".lib tt\n.endl tt\n")))
    with pytest.raises(RuntimeError, match="corner_factor"):
        mim.coefficients("tt")


def test_corner_factor_scales_the_offset(tmp_path, monkeypatch, uncached):
    text = ".param sw_cap_mim_ca = {2e-15+corner_factor*1e-16}\n.param sw_cap_mim_dw = {1.5e-07+corner_factor*-5e-08}\n"
    library = ".lib tt\n.param corner_factor=2\n.include continuous/parameters_cap_nom.spice\n.endl tt\n"
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, text, library)))
    assert mim.coefficients("tt") == pytest.approx((2.2, 0.05))


# SECOND SIMULATION
@pytest.mark.parametrize("corner, section", [("tt", "tt"), ("high", "hh"), ("low", "ll")])
def test_formula_against_ngspice(tmp_path, corner, section):
    """The kit device alone in an .ac at 16 MHz, under signoff's .spiceinit."""
    (tmp_path / ".spiceinit").write_text(models.spiceinit())
    deck = [f"* cap_mim_m3_1 of 10 x 10 um at {section}", f".lib {models.library()} {section}",
            f"X1 top 0 {mim.DEVICE} w=10 l=10", "V1 top 0 dc 0 ac 1", ".control", "ac lin 1 16meg 16meg",
            "let c = imag(-i(v1))/(2*pi*16e6)", 'echo "cap $&c"', ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    found = re.search(r"^cap (\S+)$", run.stdout, flags=re.M)
    assert found, run.stdout + run.stderr
    simulated = float(found.group(1)) * 1e15
    assert simulated == pytest.approx(mim.formula(10, 10, corner), rel=1e-3)
    if corner == "tt":
        assert simulated == pytest.approx(206.05, rel=1e-3)
        # The xschem symbol's estimate, 2 fF/um2 and 0.19 fF/um, gives 207.6 fF, which is 0.75% high.
        symbol = 2.0 * 100 + 0.19 * 40
        assert symbol == pytest.approx(207.6)
        assert symbol / simulated - 1 > 0.007


# ARRAY
def test_single_unit():
    drawn = mim.mim_array(100, 1, 10, dummies=None)
    assert drawn.spice == f"XC1 TOP BOT {mim.DEVICE} w=10 l=10"
    assert [tech.um(box.width()) for box in boxes(drawn, "capm")] == [10]
    assert drawn.pins["TOP"].layer == "met4" and drawn.pins["BOT"].layer == "met3"
    assert "VSS" not in drawn.pins


@pytest.mark.parametrize("count, length", [(5, "33.33"), (10, "16.665"), (15, "11.11")])
def test_split_keeps_the_area(count, length):
    drawn = mim.mim_array(1099.89, count, 6.6)
    lines = drawn.spice.splitlines()
    assert len(lines) == count + 2
    assert all(line.startswith("XC") and f"w=6.6 l={length}" in line for line in lines[:count])
    assert all(line.split()[1:3] == ["VSS", "VSS"] for line in lines[count:])
    assert capm_area(drawn, "TOP") == pytest.approx(1099.89, abs=1e-6)
    assert len(boxes(drawn, "capm")) == count + 2


def test_top_plate_first_on_every_line():
    for line in mim.mim_array(1840.41, 9, 14.3, rows=3, dummies="ring").spice.splitlines():
        words = line.split()
        assert words[1:3] in (["TOP", "BOT"], ["VSS", "VSS"])


def test_ring_surrounds_every_unit():
    drawn = mim.mim_array(1840.41, 9, 14.3, rows=3, dummies="ring")
    plates = boxes(drawn, "capm")
    assert len(plates) == 25
    # active segments are drawn first
    units = plates[:9]
    for unit in units:
        for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            probe = unit.moved(dx * (unit.width() + 2000), dy * (unit.height() + 2000))
            assert any(probe.overlaps(other) for other in plates), f"no neighbour of {unit} towards {dx}, {dy}"


def test_strap_count_sets_the_via3_columns():
    for width, straps in ((10, 1), (10, 2), (20, 4)):
        drawn = mim.mim_array(width * 10, 1, width, dummies=None, straps=straps)
        assert len({box.left for box in boxes(drawn, "via3")}) == straps


def test_plate_covers_the_capm():
    # mim_array refuses the whole plate, and the coverage study draws it without the size limits
    drawn = mim._array(100, 1, 10, 1, 1.48, None, "plate", 1.0, 1.0)
    capm = kdb.Region(boxes(drawn, "capm"))
    met4 = kdb.Region(boxes(drawn, "met4"))
    assert (capm & met4).area() / capm.area() > 0.9


# SIZE LIMITS OF THE FORMULA ROW
REFUSED = r"mim_formula row \(3% of the formula"


def test_least_square_unit():
    mim.mim_array(25, 1, 5)
    with pytest.raises(ValueError, match=rf"width 4.995 um is below 1 x 5 um, the least of 5 um per strap.*{REFUSED}"):
        mim.mim_array(4.995 * 4.995, 1, 4.995)


def test_least_length():
    mim.mim_array(25, 1, 5)
    with pytest.raises(ValueError, match=rf"length 4.995 um is below the least of 5 um.*{REFUSED}"):
        mim.mim_array(5 * 4.995, 1, 5)
    mim.mim_array(5 * 5 * 4, 4, 5, rows=2)
    with pytest.raises(ValueError, match=rf"length 4.995 um.*{REFUSED}"):
        mim.mim_array(5 * 4.995 * 4, 4, 5, rows=2)


def test_least_width_per_strap():
    mim.mim_array(100, 1, 10, straps=2)
    with pytest.raises(ValueError, match=rf"9.995 um is below 2 x 5 um.*{REFUSED}"):
        mim.mim_array(99.95, 1, 9.995, straps=2)
    with pytest.raises(ValueError, match=REFUSED):
        mim.mim_array(100, 1, 10, straps=16)


def test_most_space():
    mim.mim_array(100, 4, 5, rows=2, space=2.5)
    with pytest.raises(ValueError, match=rf"space = 2.505 um is above the most of 2.5 um.*{REFUSED}"):
        mim.mim_array(100, 4, 5, rows=2, space=2.505)


def test_plate_is_refused():
    with pytest.raises(ValueError, match=rf"whole capm.*{REFUSED}"):
        mim.mim_array(900, 1, 30, straps="plate")


def test_planned_and_signed_sizes_are_accepted():
    mim.mim_array(14.3 * 14.3, 1, 14.3)
    mim.mim_array(7.15 * 14.3 * 2, 2, 7.15)
    mim.mim_array(1840.41, 9, 14.3, rows=3, dummies="ring")
    mim.mim_array(100, 1, 10, dummies=None)
    for count in (5, 10, 15):
        mim.mim_array(1099.89, count, 6.6, bus=16, bar=4)


def test_share_of_met4_over_capm_by_hand(tmp_path):
    # 5 x 5 um: between the 0.14 um capm.4 margins 4.72 um hold 12 via3 of 0.2 um at a 0.4 um pitch,
    # which span 4.6 um and sit 0.2 um from each end. The strap of 0.2 + 2 x 0.065 = 0.33 um starts
    # 0.065 um below the first via and leaves over the far end, so it covers 0.33 x (5 - 0.135) um2.
    by_hand = 0.33 * (5 - 0.2 + 0.065) / 25
    assert by_hand == pytest.approx(0.0642, abs=1e-4)
    gds = tmp_path / "mim_5x5.gds"
    layout.write_gds(gds, "mim_5x5", mim.mim_array(25, 1, 5), ["TOP", "BOT", "VSS"])
    read = kdb.Layout()
    read.read(str(gds))
    top = read.top_cells()[0]
    capm = kdb.Region(top.begin_shapes_rec(read.layer(*tech.LAYERS["capm"])))
    met4 = kdb.Region(top.begin_shapes_rec(read.layer(*tech.LAYERS["met4"])))
    plates = sorted(capm.each(), key=lambda polygon: polygon.bbox().left)
    assert len(plates) == 3
    unit = kdb.Region(plates[1])  # the active unit sits between its two end dummies
    assert unit.bbox().width() == unit.bbox().height() == 5000
    measured = (unit & met4).area() / unit.area()
    assert measured == pytest.approx(by_hand, rel=0.1)


def test_refusals():
    with pytest.raises(ValueError, match="m4.2"):
        mim.strap_columns(10000, 16)
    with pytest.raises(ValueError, match="count of one or more"):
        mim.mim_array(100, 1, 10, dummies=None, straps=0)
    with pytest.raises(ValueError, match="count of one or more"):
        mim.mim_array(100, 1, 10, dummies=None, straps="two")
    with pytest.raises(ValueError, match="capm.2b"):
        mim.mim_array(100, 2, 5, space=1.475)
    mim.mim_array(100, 2, 5, space=1.48)
    with pytest.raises(ValueError, match="capm.1"):
        mim._array(1.9, 2, 0.995, 1, 1.48, "ends", 1, 1.0, 1.0)
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        mim.mim_array(100, 1, 10.002)
    with pytest.raises(ValueError, match="do not fill 2 rows"):
        mim.mim_array(100, 3, 5, rows=2)
    with pytest.raises(ValueError, match="m4.1"):
        mim.mim_array(100, 1, 10, bus=0.295)
    with pytest.raises(ValueError, match="m3.1"):
        mim.mim_array(100, 1, 10, bar=0.295)
    with pytest.raises(ValueError, match="dummies"):
        mim.mim_array(100, 1, 10, dummies="edge")
    with pytest.raises(TypeError):
        mim.mim_array(100, 1, None)
    with pytest.raises(TypeError):
        mim.mim_array(100, 1, 10, space="wide")


def test_same_input_same_shapes():
    first = mim.mim_array(1099.89, 15, 6.6, bus=16, bar=4)
    second = mim.mim_array(1099.89, 15, 6.6, bus=16, bar=4)
    assert [(layer, str(box)) for layer, box in first.shapes] == [(layer, str(box)) for layer, box in second.shapes]
