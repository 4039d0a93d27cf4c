import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from isoplate import layout, mim
from isoplate.measure import MeasureError, read_table, run
from isoplate.measure import mim as mim_post
from isoplate.measure import pair, segments

from benchrun import run_deck, typical
from printed import figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
LIMITS = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())


def limit(name, key):
    return next(row[key] for row in LIMITS["spec"] if row["name"] == name)


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A run folder of the mim bench at tt, with the schematics and one layout of tests/cases/measure."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CAP", "typ")
    gds = tmp_path / "gds"
    gds.mkdir()
    layout.write_gds(gds / "unit_b.gds", "unit_b", mim.mim_array(100, 1, 10, dummies=None), ["TOP", "BOT"])
    return tmp_path


def caps(folder, values):
    rows = ["cell c_farad"] + [f"{cell} {value * 1e-15!r}" for cell, value in values.items()]
    (folder / "caps.txt").write_text("\n".join(rows) + "\n")


def mim_run(folder, capsys, cells=("unit_a", "unit_b")):
    run(mim_post.main, ["--cells", *cells, "--density", "unit_b", "--schematics", str(CASES),
                        "--layouts", str(folder / "gds")])
    return figures(capsys.readouterr().out)


# TABLE
@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("cell c_farad\n", "header and no rows"),
    ("cell c\nunit_a 1e-13\n", "not 'cell c_farad'"),
    ("cell c_farad\nunit_a 2.06E-13 9\n", "not a cell and a value"),
    ("cell c_farad\nunit_a 2.06F-13\n", "not a number"),
    ("cell c_farad\nunit_a nan\n", "unit_a is nan"),
    ("cell c_farad\nunit_a 1e-13\nunit_a 2e-13\n", "unit_a twice"),
])
def test_garbled_table_fails(tmp_path, text, message):
    (tmp_path / "caps.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_table(tmp_path / "caps.txt", "c_farad")


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="not read"):
        read_table(tmp_path / "caps.txt", "c_farad")


# FORMULA ERROR
def test_error_just_past_the_limit_fails_and_just_inside_passes(bench, capsys):
    bar = limit("mim_formula", "max")
    formula = mim.formula(10, 10)
    for factor, passes in ((1.0301, False), (1.0299, True), (0.9699, False), (0.9701, True)):
        caps(bench, {"unit_a": formula * factor, "unit_b": formula})
        worst = mim_run(bench, capsys)["formula_error_pct"]
        assert (worst <= bar) is passes, (factor, worst)
        assert worst == pytest.approx(abs(factor - 1) * 100, rel=1e-3)


def test_worst_is_the_same_in_both_orders(bench, capsys):
    formula = mim.formula(10, 10)
    caps(bench, {"unit_a": formula * 1.02, "unit_b": formula * 1.01})
    first = mim_run(bench, capsys)
    caps(bench, {"unit_a": formula * 1.01, "unit_b": formula * 1.02})
    second = mim_run(bench, capsys)
    assert first["formula_error_pct"] == second["formula_error_pct"] == pytest.approx(2.0, rel=1e-6)
    assert first["error_pct_unit_a"] == second["error_pct_unit_b"]


def test_cap_corner_picks_the_coefficients(bench, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CAP", "high")
    caps(bench, {"unit_a": mim.formula(10, 10, "high"), "unit_b": mim.formula(10, 10, "high")})
    assert mim_run(bench, capsys)["formula_error_pct"] == pytest.approx(0, abs=1e-3)


def test_dummies_are_left_out_of_the_formula():
    assert mim_post.active_plates(CASES / "unit_a.spice") == [(10, 10)]


def test_density_by_hand(bench, capsys):
    caps(bench, {"unit_a": 200, "unit_b": 200})
    drawn = mim.mim_array(100, 1, 10, dummies=None)
    area = drawn.bbox().width() * drawn.bbox().height() * 1e-6
    assert mim_run(bench, capsys)["density_ff_um2"] == pytest.approx(200 / area, rel=1e-4)


@pytest.mark.parametrize("change, message", [
    ({"SIGNOFF_CAP": "nokit"}, "SIGNOFF_CAP is 'nokit'"),
    ({"SIGNOFF_DIR": None}, "SIGNOFF_DIR is not set"),
])
def test_missing_corner_or_folder_fails(bench, capsys, monkeypatch, change, message):
    caps(bench, {"unit_a": 200, "unit_b": 200})
    for key, value in change.items():
        if value is None:
            monkeypatch.delenv(key)
        else:
            monkeypatch.setenv(key, value)
    with pytest.raises(SystemExit) as stop:
        mim_run(bench, capsys)
    assert stop.value.code == 1
    assert message in capsys.readouterr().err


def test_missing_or_extra_cell_fails(bench, capsys):
    caps(bench, {"unit_a": 200})
    with pytest.raises(SystemExit):
        mim_run(bench, capsys)
    assert "no row for unit_b" in capsys.readouterr().err
    caps(bench, {"unit_a": 200, "unit_b": 200, "unit_c": 200})
    with pytest.raises(SystemExit):
        mim_run(bench, capsys)
    assert "not asked for: unit_c" in capsys.readouterr().err


def test_missing_layout_fails(bench, capsys):
    caps(bench, {"unit_a": 200, "unit_b": 200})
    (bench / "gds" / "unit_b.gds").unlink()
    with pytest.raises(SystemExit):
        mim_run(bench, capsys)
    assert "unit_b.gds missing" in capsys.readouterr().err


def test_command_line_fails_without_a_table(tmp_path):
    command = [sys.executable, "-m", "isoplate.measure.mim", "--cells", "unit_a", "--density", "unit_a",
               "--schematics", str(CASES)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CAP": "typ"})
    assert result.returncode == 1
    assert "caps.txt not read" in result.stderr


# RS TREND
def test_falling():
    assert segments.falling([0.5, 0.2, 0.1]) == 1
    assert segments.falling([0.5, 0.2, 0.2]) == 0
    assert segments.falling([0.2, 0.2, 0.1]) == 0
    assert segments.falling([0.5, 0.1, 0.2]) == 0
    assert segments.falling([0.1, 0.2, 0.5]) == 0


def rs_run(folder, capsys, values, cells=("split2", "split3", "split4")):
    rows = ["cell rs_ohm"] + [f"{cell} {value!r}" for cell, value in values.items()]
    (folder / "rs.txt").write_text("\n".join(rows) + "\n")
    run(segments.main, ["--cells", *cells, "--schematics", str(CASES)])
    return figures(capsys.readouterr().out)


def test_trend_figures(bench, capsys):
    found = rs_run(bench, capsys, {"split2": 0.8, "split3": 0.4, "split4": 0.2})
    assert found["rs_falling"] == 1
    assert found["rs2_over_rs4"] == pytest.approx(4.0)
    assert found["rs3_ohm"] == pytest.approx(0.4)


def test_equal_rs_is_not_falling(bench, capsys):
    assert rs_run(bench, capsys, {"split2": 0.8, "split3": 0.4, "split4": 0.4})["rs_falling"] == 0
    assert rs_run(bench, capsys, {"split2": 0.4, "split3": 0.4, "split4": 0.2})["rs_falling"] == 0


def test_counts_must_rise(bench, capsys):
    with pytest.raises(SystemExit):
        rs_run(bench, capsys, {"split2": 0.8, "split3": 0.4, "split4": 0.2}, cells=("split3", "split2", "split4"))
    assert "do not rise" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("cell rs_ohm\nsplit2 0.8\nsplit3 0.4\n", "no row for split4"),
    ("cell rs_ohm\nsplit2 0.8\nsplit3 0.4\nsplit4 -0.1\n", "Rs of -0.1"),
    ("cell rs_ohm\nsplit2 0.8\nsplit3 0.4\nsplit4 inf\n", "split4 is inf"),
    ("", "is empty"),
])
def test_bad_rs_table_fails(bench, capsys, text, message):
    (bench / "rs.txt").write_text(text)
    with pytest.raises(SystemExit):
        run(segments.main, ["--cells", "split2", "split3", "split4", "--schematics", str(CASES)])
    assert message in capsys.readouterr().err


# PAIR MISMATCH
PAIR_BAR = 0.1  # stretch row pair_mismatch, in %


@pytest.fixture
def pair_bench(folder):
    return folder


def pair_table(folder, values):
    rows = ["net c_farad"] + [f"{net} {value * 1e-15!r}" for net, value in values.items()]
    (folder / "caps.txt").write_text("\n".join(rows) + "\n")


def pair_run(folder, capsys, values=None):
    if values is not None:
        pair_table(folder, values)
    run(pair.main, [])
    return figures(capsys.readouterr().out)


def test_mismatch_is_the_same_in_both_orders(pair_bench, capsys):
    first = pair_run(pair_bench, capsys, {"A": 206.3, "B": 206.1})
    swapped = pair_run(pair_bench, capsys, {"A": 206.1, "B": 206.3})
    b_above_a = pair_run(pair_bench, capsys, {"B": 206.1, "A": 206.3})
    assert first["mismatch_pct"] == swapped["mismatch_pct"] == b_above_a["mismatch_pct"]
    assert first["mismatch_pct"] == pytest.approx(0.2 / 206.2 * 100, rel=1e-4)
    assert (first["c_a_ff"], first["c_b_ff"]) == (b_above_a["c_a_ff"], b_above_a["c_b_ff"]) == (206.3, 206.1)
    assert (swapped["c_a_ff"], swapped["c_b_ff"]) == (206.1, 206.3)


def test_mismatch_just_past_the_bar_fails_and_just_inside_passes(pair_bench, capsys):
    for spread, passes in ((0.1001, False), (0.0999, True)):
        for sign in (1, -1):
            half = 200 * spread / 100 / 2 * sign
            found = pair_run(pair_bench, capsys, {"A": 200 + half, "B": 200 - half})["mismatch_pct"]
            assert (found <= PAIR_BAR) is passes, (spread, sign, found)
            assert found == pytest.approx(spread, rel=1e-4)


def test_equal_pair_gives_zero(pair_bench, capsys):
    assert pair_run(pair_bench, capsys, {"A": 206.05, "B": 206.05})["mismatch_pct"] == 0


@pytest.mark.parametrize("text, message", [
    (None, "caps.txt not read"),
    ("", "is empty"),
    ("net c_farad\n", "header and no rows"),
    ("cell c_farad\nA 2.06e-13\nB 2.06e-13\n", "not 'net c_farad'"),
    ("net c_farad\nA 2.06e-13\n", "no row for B"),
    ("net c_farad\nA 2.06e-13\nB 2.06e-13\nC 2.06e-13\n", "not asked for: C"),
    ("net c_farad\nA 0\nB 2.06e-13\n", "A has C of 0 fF"),
    ("net c_farad\nA 2.06e-13\nB -2.06e-13\n", "B has C of -206 fF"),
    ("net c_farad\nA 2.06e-13\nB 2.06F-13\n", "not a number"),
    ("net c_farad\nA 2.06e-13 1\nB 2.06e-13\n", "not a net and a value"),
    ("net c_farad\nA inf\nB 2.06e-13\n", "A is inf"),
])
def test_bad_pair_table_fails(pair_bench, capsys, text, message):
    if text is not None:
        (pair_bench / "caps.txt").write_text(text)
    with pytest.raises(SystemExit) as stop:
        pair_run(pair_bench, capsys)
    assert stop.value.code == 1
    assert message in capsys.readouterr().err


def test_pair_command_line_fails_without_a_table(tmp_path):
    result = subprocess.run([sys.executable, "-m", "isoplate.measure.pair"], cwd=ROOT, capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 1
    assert "caps.txt not read" in result.stderr


def test_pair_bench_against_ngspice(tmp_path):
    """benches/pair.sp at tt on a stand-in of two kit units with 2 fF more on A, under signoff's .spiceinit."""
    simulated = run_deck(tmp_path, "pair", [*typical(), f".include {CASES / 'route_mirror.spice'}"])
    assert simulated.returncode == 0, simulated.stdout + simulated.stderr
    assert "error" not in simulated.stdout.lower(), simulated.stdout

    post = subprocess.run([sys.executable, "-m", "isoplate.measure.pair"], cwd=ROOT, capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert post.returncode == 0, post.stderr
    found = figures(post.stdout)
    unit = mim.formula(10, 10, "tt")
    assert unit == pytest.approx(206.05, abs=0.01)
    assert found["c_a_ff"] == pytest.approx(unit + 2, rel=1e-3)
    assert found["c_b_ff"] == pytest.approx(unit, rel=1e-3)
    assert found["mismatch_pct"] == pytest.approx(2 / (unit + 1) * 100, rel=0.01)


# MIRROR BENCH
def test_mirror_bench_against_ngspice(tmp_path):
    """benches/mirror.sp at tt on stand-ins whose outputs lie 1% over, 2% under, 2% over and 2% under their drawn ratios."""
    simulated = run_deck(tmp_path, "mirror", [*typical(), ".param vdd=1.8", f".include {CASES / 'mirrors.spice'}"])
    assert simulated.returncode == 0, simulated.stdout + simulated.stderr
    # the title says "error", so only lines that start with it count
    assert not [line for line in simulated.stdout.lower().splitlines() if line.startswith("error")], simulated.stdout
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", simulated.stdout, re.M)}
    assert found["cc_error_pct"] == pytest.approx(1.0, abs=1e-6)
    assert found["id_error_pct"] == pytest.approx(-2.0, abs=1e-6)
    assert found["bias_error_pct"] == pytest.approx(2.0, abs=1e-6)
    assert found["bias_24x3_error_pct"] == pytest.approx(-2.0, abs=1e-6)
    # the drain of the diode-connected Pierce nfet at 220 uA
    assert 0.5 < found["bias_out_v"] < 0.9
