import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from isoplate import layout, models, res, spice, tech
from isoplate.measure import res as res_post
from isoplate.measure import run, worst_error
from isoplate.structures import res_structure

from benchrun import run_deck, typical
from printed import figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
RUNS = ROOT / "build" / "signoff" / "primitives" / "spec" / "res"

# cell, segment length, segments, as the Makefile draws them
CELLS = [("res_0p51", 0.51, 1), ("res_250k", 6.805, 5), ("res_2meg", 13.585, 20)]


def row(name):
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    return next(spec for spec in config["spec"] if spec["name"] == name)


# SIZES
def test_least_segment_is_accepted_and_one_grid_step_below_is_refused():
    assert len(res.resistor(0.51, 1).spice.splitlines()) == 1
    with pytest.raises(ValueError, match=r"segment length = 0.505 um is below the least of "
                                         r"sky130_fd_pr__res_xhigh_po_0p35 \(0.51 um\)"):
        res.resistor(0.505, 1)


@pytest.mark.parametrize("length, segments", [(0.51, 1), (6.805, 5), (13.585, 20), (13.585, 7), (40.0, 2)])
def test_segments_round_trip_from_a_count(length, segments):
    assert res.segments_for(res.nominal(length, segments), length) == segments


@pytest.mark.parametrize("r_ohm, length", [(250e3, 6.805), (2e6, 13.585), (1e6, 13.585), (5e5, 2.0), (3600, 0.51)])
def test_segments_round_trip_from_a_resistance(r_ohm, length):
    segments = res.segments_for(r_ohm, length)
    assert abs(res.nominal(length, segments) - r_ohm) <= res.nominal(length, 1) / 2


def test_resistance_of_one_segment_is_accepted_and_just_below_refused():
    one = res.nominal(13.585, 1)
    assert res.segments_for(one, 13.585) == 1
    with pytest.raises(ValueError, match=r"r = 99889.3 Ohm is below one segment of 13.585 um \(99989.3 Ohm\)"):
        res.segments_for(one * 0.999, 13.585)


@pytest.mark.parametrize("call, message", [
    (lambda: res.resistor(5.0, 2, width=0.69), r"width = 0.69 um: sky130_fd_pr__res_xhigh_po_0p35 is 0.35 um wide"),
    (lambda: res.resistor(5.002, 2), r"segment length = 5.002 um is off the 5 nm grid"),
    (lambda: res.resistor(-1.0, 2), r"segment length = -1.0 um is below the least"),
    (lambda: res.resistor(5.0, 0), r"segments = 0: the number of segments must be a whole number of at least 1"),
    (lambda: res.resistor(5.0, 2.0), r"segments = 2.0: the number"),
    (lambda: res.resistor(5.0, True), r"segments = True: the number"),
    (lambda: res.resistor(5.0, 2, kit="nokit"), r"unknown kit 'nokit'"),
    (lambda: res.resistor("5", 2), r"segment length = '5': a length in um is needed"),
    (lambda: res.resistor(None, 2), r"segment length = None: a length in um is needed"),
    (lambda: res.resistor(float("nan"), 2), r"segment length = nan: a length in um is needed"),
    (lambda: res.segments_for(None, 5.0), r"r = None: a resistance in Ohm is needed"),
    (lambda: res.segments_for("2meg", 5.0), r"r = '2meg': a resistance in Ohm is needed"),
    (lambda: res.segments_for(float("inf"), 5.0), r"r = inf: a resistance in Ohm is needed"),
    (lambda: res.segments_for(-1.0, 5.0), r"r = -1 Ohm is below one segment of 5.0 um"),
    (lambda: res.segments_for(1e6, 0.3), r"segment length = 0.3 um is below the least"),
])
def test_refusals_say_which(call, message):
    with pytest.raises(ValueError, match=message):
        call()


def test_missing_argument_fails():
    with pytest.raises(TypeError):
        res.resistor(5.0)
    with pytest.raises(TypeError):
        res.segments_for(1e6)


# DRAWING
def merged(drawn, layer):
    return kdb.Region([box for name, box in drawn.shapes if name == layer]).merged()


@pytest.mark.parametrize("segments", [1, 2, 3, 6])
def test_chain_is_joined_head_to_head(segments):
    drawn = res.resistor(2.0, segments)
    li1 = list(merged(drawn, "li1").each())
    # the two free heads and one link between each pair of neighbours
    assert len(li1) == segments + 1
    heads = kdb.Region([box for name, box in drawn.shapes if name == "licon"])
    for piece in li1:
        touched = (heads & kdb.Region(piece)).count()
        free = piece.bbox().contains(drawn.pins["P"].box.center()) or piece.bbox().contains(
            drawn.pins["N"].box.center())
        assert touched == (1 if free else 2)


@pytest.mark.parametrize("segments, bottom", [(1, False), (2, True), (5, False), (20, True)])
def test_n_is_on_the_free_head_of_the_last_segment(segments, bottom):
    drawn = res.resistor(2.0, segments)
    pin_p, pin_n = drawn.pins["P"].box, drawn.pins["N"].box
    assert pin_p.bottom < 0
    assert (pin_n.bottom < 0) is bottom
    assert pin_n.left == max(box.left for name, box in drawn.shapes if name == "poly")


def test_marker_runs_between_the_slot_front_edges():
    drawn = res.resistor(6.805, 5)
    markers = [box for name, box in drawn.shapes if name == "polyres"]
    slots = [box for name, box in drawn.shapes if name == "licon"]
    assert len(markers) == 5
    for marker in markers:
        assert marker.height() == tech.dbu(6.805)
        assert marker.width() == tech.dbu(res.WIDTH)
        ends = [slot for slot in slots if slot.left > marker.left and slot.right < marker.right]
        assert sorted((slot.top, slot.bottom) for slot in ends) == [(marker.bottom, marker.bottom - 2000),
                                                                     (marker.top + 2000, marker.top)]


def test_lone_segment_urpm_is_wide_enough():
    urpm = next(box for name, box in res.resistor(0.51, 1).shapes if name == "urpm")
    assert urpm.width() >= tech.dbu(tech.rule("rpm.1a"))


def test_same_call_gives_the_same_gds_bytes(tmp_path):
    for name in ("first", "second"):
        layout.write_gds(tmp_path / f"{name}.gds", "res_250k", *res_structure(6.805, 5))
    assert (tmp_path / "first.gds").read_bytes() == (tmp_path / "second.gds").read_bytes()


# SCHEMATICS AND BENCH
@pytest.mark.parametrize("cell, length, segments", CELLS)
def test_cell_schematic_is_the_generator_line(cell, length, segments):
    circuit = spice.parse((ROOT / "cells" / f"{cell}.spice").read_text())[cell]
    assert circuit.ports == ["P", "N", "B"]
    written = [line for line in spice.lines((ROOT / "cells" / f"{cell}.spice").read_text())
               if line.startswith("XR")]
    assert written == res.resistor(length, segments).spice.splitlines()


def test_bench_reference_chains_are_the_generator_lines():
    deck = (ROOT / "benches" / "res.sp").read_text()
    for index, (cell, length, segments) in enumerate(CELLS, start=1):
        chain = res.resistor(length, segments, name=f"m{index}").spice
        chain = chain.replace(" P ", f" q{index} ").replace(" N ", f" z{index} ").replace(" B ", " 0 ")
        for line in chain.splitlines():
            assert line in deck.splitlines(), line
        assert f"X{index} p{index} n{index} 0 {cell}" in deck


def test_model_parameters_are_the_kits():
    """The typical-corner terms of res.nominal, read from the combined library that the sign-off simulates."""
    folder = models.pdk_root() / "libs.tech" / "combined" / "continuous"
    model = (folder / "models_resistors.spice").read_text()
    start = model.index(".subckt  sky130_fd_pr__res_xhigh_po ")
    body = model[start:model.index(".ends sky130_fd_pr__res_xhigh_po", start)]
    compact = body.replace(" ", "")
    assert "leff={l-0.0592}" in compact
    assert "weff={w-0.056+2*sw_polycd}" in compact
    assert "rhead0={188.2/(weff-0.0672*max(0.69-w,0)+1.41)}" in compact
    assert "rbody0={sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}" in compact
    assert "rend1" in body and "rend2" in body
    nominal = (folder / "parameters_res_nom.spice").read_text()
    assert re.search(r"sw_sky130_fd_pr__res_xhigh_po_rs = \{2000\.0\+corner_factor\*0\.0\}", nominal)
    assert res.RSHEET == 2000.0
    assert res.effective_width() == pytest.approx(0.271152)


def test_hand_calculation_of_the_2meg_chain_against_the_bench():
    """Sheet resistance times the squares of the 20 segments, plus 40 heads, against the res bench at tt."""
    length, segments = 13.585, 20
    squares = segments * (length - 0.0592) / (0.35 - 0.056 - 0.0672 * (0.69 - 0.35))
    hand = 2000 * squares + segments * 2 * 188.2 / (0.271152 + 1.41)
    assert hand == pytest.approx(res.nominal(length, segments), rel=1e-9)

    printed = figures((RUNS / "tt" / "post.log").read_text())
    bench = printed["res_2meg_kohm"] * 1e3
    assert abs(hand - bench) / bench < 0.05
    # a chain with one segment less, or half the squares, would fall outside
    assert abs(res.nominal(length, segments - 1) - bench) / bench > 0.05
    assert abs(hand / 2 - bench) / bench > 0.05


def test_bench_ran_at_every_corner():
    config = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())
    for corner in config["corner"]:
        printed = figures((RUNS / corner["name"] / "post.log").read_text())
        for cell, _, _ in CELLS:
            assert printed[f"{cell}_kohm"] > 0


# POST SCRIPT
def tables(folder, extracted, model):
    for name, column, values in (("extracted", "extracted_ohm", extracted), ("model", "model_ohm", model)):
        rows = [f"cell {column}"] + [f"{cell} {value!r}" for cell, value in values.items()]
        (folder / f"{name}.txt").write_text("\n".join(rows) + "\n")


def post(capsys, cells=("res_a", "res_b")):
    run(res_post.main, ["--cells", *cells])
    return figures(capsys.readouterr().out)


def test_error_just_past_the_bar_fails_and_just_inside_passes(folder, capsys):
    bar = row("res_model")["max"]
    for factor, passes in ((1.0201, False), (1.0199, True), (0.9799, False), (0.9801, True)):
        tables(folder, {"res_a": 1e5 * factor, "res_b": 2e6}, {"res_a": 1e5, "res_b": 2e6})
        found = post(capsys)["model_error_pct"]
        assert (found <= bar) is passes, (factor, found)
        assert found == pytest.approx(abs(factor - 1) * 100, rel=1e-3)


def test_worst_is_the_same_in_both_orders(folder, capsys):
    model = {"res_a": 1e5, "res_b": 2e6}
    tables(folder, {"res_a": 1.01e5, "res_b": 2.03e6}, model)
    first = post(capsys)
    tables(folder, {"res_a": 1.03e5, "res_b": 2.02e6}, model)
    second = post(capsys)
    assert first["model_error_pct"] == pytest.approx(1.5, rel=1e-6)
    assert second["model_error_pct"] == pytest.approx(3.0, rel=1e-6)
    assert worst_error({"a": 101.0, "b": 98.0}, {"a": 100.0, "b": 100.0}) == (pytest.approx(2.0), "b")
    assert worst_error({"a": 98.0, "b": 101.0}, {"a": 100.0, "b": 100.0}) == (pytest.approx(2.0), "a")


def test_figures_are_in_kohm(folder, capsys):
    tables(folder, {"res_a": 3581.29, "res_b": 2.00175e6}, {"res_a": 3548.32, "res_b": 1.99973e6})
    found = post(capsys)
    assert found["res_a_kohm"] == pytest.approx(3.58129)
    assert found["res_b_model_kohm"] == pytest.approx(1999.73)
    assert found["model_error_pct"] == pytest.approx((3581.29 - 3548.32) / 3548.32 * 100, rel=1e-4)


@pytest.mark.parametrize("extracted, model, message", [
    (None, "cell model_ohm\nres_a 1e5\nres_b 2e6\n", "extracted.txt not read"),
    ("cell extracted_ohm\nres_a 1e5\nres_b 2e6\n", None, "model.txt not read"),
    ("cell extracted_ohm\nres_a 1e5\n", "cell model_ohm\nres_a 1e5\nres_b 2e6\n", "no row for res_b"),
    ("cell extracted_ohm\nres_a 1e5\nres_b 2e6\nres_c 1\n", "cell model_ohm\nres_a 1e5\nres_b 2e6\n",
     "not asked for: res_c"),
    ("cell extracted_ohm\nres_a 0\nres_b 2e6\n", "cell model_ohm\nres_a 1e5\nres_b 2e6\n", "res_a has R of 0 Ohm"),
    ("cell extracted_ohm\nres_a 1e5\nres_b 2e6\n", "cell model_ohm\nres_a 1e5\nres_b -2e6\n",
     "res_b has R of -2e+06 Ohm"),
    ("cell extracted_ohm\nres_a 1e5\nres_b 2E+O6\n", "cell model_ohm\nres_a 1e5\nres_b 2e6\n", "not a number"),
    ("cell r\nres_a 1e5\nres_b 2e6\n", "cell model_ohm\nres_a 1e5\nres_b 2e6\n", "not 'cell extracted_ohm'"),
    ("", "cell model_ohm\nres_a 1e5\nres_b 2e6\n", "is empty"),
])
def test_bad_tables_fail(folder, capsys, extracted, model, message):
    for name, text in (("extracted", extracted), ("model", model)):
        if text is not None:
            (folder / f"{name}.txt").write_text(text)
    with pytest.raises(SystemExit) as stop:
        post(capsys)
    assert stop.value.code == 1
    assert message in capsys.readouterr().err


def test_command_line_fails_without_cells(folder):
    result = subprocess.run([sys.executable, "-m", "isoplate.measure.res"], cwd=ROOT, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(folder)})
    assert result.returncode == 2
    assert "--cells" in result.stderr


def test_res_bench_against_ngspice(tmp_path):
    """benches/res.sp at tt on stand-ins with 0.5%, none and 1.5% of ideal resistance in series, under signoff's .spiceinit."""
    simulated = run_deck(tmp_path, "res", [*typical(), f".include {CASES / 'resistors.spice'}"])
    assert simulated.returncode == 0, simulated.stdout + simulated.stderr
    assert "error" not in simulated.stdout.lower(), simulated.stdout

    cells = [cell for cell, _, _ in CELLS]
    post_run = subprocess.run([sys.executable, "-m", "isoplate.measure.res", "--cells", *cells], cwd=ROOT,
                              capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert post_run.returncode == 0, post_run.stderr
    found = figures(post_run.stdout)
    for (cell, length, segments), extra in zip(CELLS, (0.005, 0.0, 0.015)):
        model = found[f"{cell}_model_kohm"] * 1e3
        assert model == pytest.approx(res.nominal(length, segments), rel=0.01)
        assert found[f"{cell}_kohm"] * 1e3 == pytest.approx(model + extra * res.nominal(length, segments), rel=1e-3)
    assert found["model_error_pct"] == pytest.approx(1.5, rel=0.02)
