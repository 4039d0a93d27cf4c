import os
import re
import subprocess
from pathlib import Path

import pytest

from isoplate import gmid, models
from isoplate.gmid import GmidError

VALUES = "row,where,value,unit,netlist\nrneg,ss iref=9.5u,353.69,ohm,schematic\nrneg,ss iref=10.5u,380.2,ohm,schematic\n"


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """The tt header of signoff's own set-up, from one supply run."""
    return gmid.setup(tmp_path_factory.mktemp("setup"), ("tt",))["tt"]


def synthetic():
    """181 points on the vgs grid with gm/ID flat at 20 1/V up to 1e-7 A/um, then falling 0.1 1/V a step."""
    rows = []
    for step in range(gmid.VGS_STEPS + 1):
        ratio = 20 if step <= 40 else 20 - 0.1 * (step - 40)
        rows.append([step * gmid.VGS_STEP, 1e-9 * 10 ** (step / 20), ratio, 0.5, 1e-15])
    return rows


# LOOKUP TABLES
def test_table_point_matches_an_op_run(typical, tmp_path):
    rows = gmid.sweep(tmp_path / "sweep", typical, 0.15)
    gmid.write_table(tmp_path / "tt_l0p15.csv", rows)
    table = gmid.read_table(tmp_path / "tt_l0p15.csv")

    device = "@m.xm1.msky130_fd_pr__nfet_01v8"
    printed = " ".join(f"{device}[{name}]" for name in ("id", "gm", "gds", "cgg"))
    deck = typical + "\n".join([
        "XM1 d g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2", "Vd d 0 0.7", "Vg g 0 0.45",
        ".control", "op", f"print {printed}", "alter vg dc=1.2", "op", f"print {printed}", ".endc", ".end"]) + "\n"
    folder = tmp_path / "op"
    folder.mkdir()
    (folder / ".spiceinit").write_text(models.spiceinit())
    (folder / "op.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.findall(r"^@m\.xm1\.msky130_fd_pr__nfet_01v8\[(\w+)\] = (\S+)$", result.stdout, re.M)
    assert len(found) == 8, result.stdout

    for index, vgs in enumerate((0.45, 1.2)):
        op = {name: float(value) for name, value in found[4 * index:4 * index + 4]}
        point = table[round(vgs / gmid.VGS_STEP)]
        assert point[0] == pytest.approx(vgs)
        expected = [op["id"] / 10, op["gm"] / op["id"], op["gds"] / op["id"], op["cgg"] / 10]
        assert point[1:] == pytest.approx(expected, rel=0.02)


def test_missing_table_fails(tmp_path):
    with pytest.raises(GmidError, match="not read"):
        gmid.read_table(tmp_path / "ss_l0p15.csv")


def field(index, value):
    def change(lines):
        words = lines[3].split(",")
        words[index] = value
        lines[3] = ",".join(words)
    return change


@pytest.mark.parametrize("change, message", [
    (field(1, "1.2F-9"), "'1.2F-9' is not a number"),
    (lambda lines: lines.__setitem__(3, lines[3].rsplit(",", 1)[0]), "4 columns, not 5"),
    (lambda lines: lines.__setitem__(0, "vgs,id,gm_over_id,gds_over_id,cgg_per_w"), "not \\['vgs', 'id_per_w'"),
    (lambda lines: lines.pop(), "180 points, not 181"),
    (field(0, "0.5"), "point 3 is at vgs = 0.5"),
])
def test_garbled_table_fails(tmp_path, change, message):
    path = tmp_path / "ss_l0p15.csv"
    gmid.write_table(path, synthetic())
    lines = path.read_text().splitlines()
    change(lines)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(GmidError, match=message):
        gmid.read_table(path)


# SIZES
def on_grid(value):
    return abs(value / gmid.GRID - round(value / gmid.GRID)) < 1e-6


def test_ladder_of_a_synthetic_table():
    # gm/ID falls to 18 1/V at step 60, where id_per_w is 1e-6 A/um, so 209 uA needs 209 um, or 42 fingers
    sizes = gmid.ladder(synthetic(), 0.15)
    assert sizes[0] == (210, 42)
    assert sizes[-1] == (5, 1)
    assert all(w == pytest.approx(nf * gmid.FINGER) and on_grid(w / nf) for w, nf in sizes)
    counts = [nf for _, nf in sizes]
    assert counts == sorted(set(counts), reverse=True)
    # a quarter octave a step until rounding to whole fingers merges steps
    assert counts[:5] == [42, 35, 30, 25, 21]


def test_ladder_of_a_kit_refused_size_fails():
    with pytest.raises(GmidError, match="fingers"):
        gmid.ladder(synthetic(), 0.1)


def test_third_keeps_the_fingers():
    w, nf = gmid.third(440, 0.25, 88)
    assert (w, nf) == (pytest.approx(146.52), 88)
    assert on_grid(w / nf)


def test_variant_changes_only_the_pierce_nfet():
    core = gmid.CORE.read_text().splitlines()
    changed = gmid.variant(gmid.CORE.read_text(), 40, 0.5, 8).splitlines()
    differing = [(old, new) for old, new in zip(core, changed) if old != new]
    assert len(core) == len(changed)
    assert differing == [(next(line for line in core if line.startswith("XMN ")),
                          "XMN XO XI VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8")]


# NEGATIVE RESISTANCE
def test_least_of_the_two_iref_values():
    assert gmid.least_rneg(VALUES, "values.csv") == 353.69


def test_values_of_another_corner_are_passed_over():
    text = VALUES + "rneg,tt iref=9.5u,300.1,ohm,schematic\n"
    assert gmid.rneg_values(text, "values.csv") == {"9.5u": 353.69, "10.5u": 380.2}
    assert gmid.least_rneg(text, "values.csv") == 353.69


@pytest.mark.parametrize("text, message", [
    (VALUES.replace("rneg,ss iref=10.5u,380.2,ohm,schematic\n", ""), "no rneg at ss iref=10.5u"),
    (VALUES + "rneg,ss iref=11u,390.0,ohm,schematic\n", "'ss iref=11u' is not one of"),
    (VALUES + "rneg,ss iref=9.5u,353.69,ohm,schematic\n", "comes twice"),
    (VALUES.replace("380.2,ohm,schematic", "380.2,ohm,extracted"), "on the extracted"),
    ("row,where,value,unit,netlist\n", "no rneg at ss iref=9.5u, ss iref=10.5u"),
    (VALUES.replace("380.2", "n/a"), "'n/a' is not a number"),
    (VALUES.replace("380.2,ohm,", "380.2,"), "has not 5 columns"),
    (VALUES.replace("row,where", "row,at"), "has the columns"),
])
def test_garbled_values_fail(text, message):
    with pytest.raises(GmidError, match=message):
        gmid.least_rneg(text, "values.csv")


# CHOICE
CANDIDATES = [{"l": 0.15, "rneg": 376.85}, {"l": 0.25, "rneg": 395.66}, {"l": 0.5, "rneg": 319.94}]


@pytest.mark.parametrize("candidates", [CANDIDATES, CANDIDATES[::-1]])
def test_choice_is_the_largest_rneg_in_either_order(candidates):
    assert gmid.choose(candidates)["l"] == 0.25


LADDER = [{"w": 440, "rneg": 415.75}, {"w": 370, "rneg": 415.74}, {"w": 525, "rneg": 415.23},
          {"w": 300, "rneg": 414.70}]


@pytest.mark.parametrize("runs", [LADDER, LADDER[::-1]])
def test_proposal_is_the_largest_rneg_in_either_order(runs):
    assert gmid.proposal(runs)["w"] == 440


@pytest.mark.parametrize("runs", [LADDER, LADDER[::-1]])
def test_tie_on_the_ladder_takes_the_narrower(runs):
    tied = [dict(run, rneg=415.75) if run["w"] == 370 else run for run in runs]
    assert gmid.proposal(tied)["w"] == 370


@pytest.mark.parametrize("end", [300, 525])
def test_proposal_at_an_end_of_the_ladder_fails(end):
    runs = [dict(run, rneg=416.0) if run["w"] == end else run for run in LADDER]
    with pytest.raises(GmidError, match="end of the ladder"):
        gmid.proposal(runs)


def test_tie_is_undecided():
    with pytest.raises(GmidError, match="2 candidates share"):
        gmid.choose(CANDIDATES + [{"l": 1, "rneg": 395.66}])
