import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from isoplate import gmid, loopcost
from isoplate.gmid import GmidError
from isoplate.measure import rneg as rneg_post
from isoplate.measure import run

from benchrun import run_deck, typical
from printed import figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
LOOP_CASES = ROOT / "tests" / "cases" / "loop"


def table(folder, values):
    rows = ["code rneg_ohm"] + [f"{code} {value!r}" for code, value in values.items()]
    (folder / "rneg.txt").write_text("\n".join(rows) + "\n")


def post(capsys):
    run(rneg_post.main, [])
    return figures(capsys.readouterr().out)


def lossless(gm, c1, c2, c0, frequency=16e6):
    omega = 2 * math.pi * frequency
    return gm * c1 * c2 / (omega ** 2 * (c1 * c2 + c0 * (c1 + c2)) ** 2)


def exact(gm, c1, c2, c0, frequency=16e6):
    """The same network without dropping the term (w C0 R)^2, where R = gm / (w^2 C1 C2)."""
    omega = 2 * math.pi * frequency
    r = gm / (omega ** 2 * c1 * c2)
    series = c1 * c2 / (c1 + c2)
    return r / ((1 + c0 / series) ** 2 + (omega * c0 * r) ** 2)


# POST SCRIPT
def test_least_over_the_codes_in_both_orders(folder, capsys):
    falling = {str(code): 700.0 - 10 * code for code in range(32)}
    table(folder, falling)
    first = post(capsys)
    rising = {str(code): 390.0 + 10 * code for code in range(32)}
    table(folder, rising)
    second = post(capsys)
    assert (first["rneg_min_ohm"], first["rneg_min_code"]) == (390.0, 31)
    assert (second["rneg_min_ohm"], second["rneg_min_code"]) == (390.0, 0)
    assert (first["rneg_code0_ohm"], first["rneg_code31_ohm"]) == (700.0, 390.0)


def test_least_inside_the_range(folder, capsys):
    values = {str(code): 500.0 for code in range(32)}
    values["17"] = 299.99
    table(folder, values)
    assert post(capsys)["rneg_min_ohm"] == 299.99
    assert rneg_post.least({"3": 5.0, "1": 5.0}) == (5.0, 1)


def test_negative_rneg_is_printed_as_it_is(folder, capsys):
    values = {str(code): 400.0 for code in range(32)}
    values["0"] = -12.5
    table(folder, values)
    assert post(capsys)["rneg_min_ohm"] == -12.5


@pytest.mark.parametrize("text, message", [
    (None, "rneg.txt not read"),
    ("", "is empty"),
    ("code rneg_ohm\n", "header and no rows"),
    ("code rneg\n0 1\n", "not 'code rneg_ohm'"),
    ("code rneg_ohm\n" + "".join(f"{code} 400\n" for code in range(31)), "not 0 to 31"),
    ("code rneg_ohm\n" + "".join(f"{code} 400\n" for code in range(33)), "not 0 to 31"),
    ("code rneg_ohm\n" + "".join(f"{code} 400\n" for code in range(31)) + "31 4OO\n", "not a number"),
    ("code rneg_ohm\n" + "".join(f"{code} 400\n" for code in range(31)) + "31 nan\n", "31 is nan"),
])
def test_bad_table_fails(folder, capsys, text, message):
    if text is not None:
        (folder / "rneg.txt").write_text(text)
    with pytest.raises(SystemExit) as stop:
        post(capsys)
    assert stop.value.code == 1
    assert message in capsys.readouterr().err


# SECOND SIMULATION
def test_rneg_bench_against_the_lossless_formula(tmp_path):
    """benches/rneg.sp at tt on an ideal Pierce network, against gm C1 C2 / (w^2 (C1 C2 + C0 (C1 + C2))^2)."""
    simulated = run_deck(tmp_path, "rneg", [*typical(), ".param vdd=1.8", ".param iref=10u",
                                            f".include {CASES / 'core_lossless.spice'}"])
    assert simulated.returncode == 0, simulated.stdout + simulated.stderr

    post_run = subprocess.run([sys.executable, "-m", "isoplate.measure.rneg"], cwd=ROOT, capture_output=True, text=True,
                              env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert post_run.returncode == 0, post_run.stderr
    found = figures(post_run.stdout)
    # The formula drops a term of (w C0 R)^2, 0.3% at 1 mS, so the network is held to both.
    expected = lossless(1e-3, 20e-12, 20e-12, 3e-12)
    assert expected == pytest.approx(146.37, rel=1e-3)
    assert found["rneg_min_ohm"] == pytest.approx(expected, rel=0.01)
    assert found["rneg_min_ohm"] == pytest.approx(exact(1e-3, 20e-12, 20e-12, 3e-12), rel=1e-3)
    assert found["rneg_code0_ohm"] == found["rneg_code31_ohm"]


# LOOP COST
BLOCK = """* block
.subckt xosc VDDA VSS XI XO IREF
* PIERCE AMPLIFIER
XMN XO XI VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16

* AMPLITUDE LOOP
* the loop
XMD DS DG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
XMR RK VB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
XMDK DD IREF DS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
XMRK IREF IREF RK VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
XPD DD DD VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XPC IREF DD VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XCF VDDA DD VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=16 nf=1
XCC DG XI sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCD DG VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XRD1 VB DG VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585

* LOAD BANK
Xbank XI XO VDDA VSS bank
.ends
"""


def test_variant_drops_the_whole_loop_and_nothing_else():
    variant = loopcost.without_loop(BLOCK)
    for name in ("XMD", "XMR", "XMDK", "XMRK", "XPD", "XPC", "XCF", "XCC", "XCD", "XRD1", "AMPLITUDE LOOP"):
        assert name not in variant
    for name in ("XMN", "Xbank", "LOAD BANK", ".ends"):
        assert name in variant


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("* AMPLITUDE LOOP", "* LOOP"), "no AMPLITUDE LOOP section"),
    (lambda text: text.replace("XCD DG VSS", "XCD DG VSS").replace("XCD", "XCX"), "not the detector"),
    (lambda text: text.replace("XRD1 VB DG VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585\n", ""), "not the detector"),
    (lambda text: text.replace("XMRK IREF IREF RK VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1\n", ""), "not the detector"),
    (lambda text: text.replace("Xbank XI XO", "Xbank DG XO"), "Xbank outside the loop section is on a loop net"),
    (lambda text: text.replace("Xbank XI XO", "Xbank RK XO"), "Xbank outside the loop section is on a loop net"),
])
def test_variant_refuses_a_loop_it_cannot_remove_whole(change, message):
    with pytest.raises(loopcost.LoopError, match=message):
        loopcost.without_loop(change(BLOCK))


def test_variant_of_a_split_schematic_keeps_every_subcircuit():
    text = (LOOP_CASES / "split.spice").read_text()
    variant = loopcost.without_loop(text)
    for name in ("XMD", "XMR", "XMDK", "XMRK", "XPD", "XPC", "XCF", "XCC", "XCD", "XRD1", "AMPLITUDE LOOP"):
        assert name not in variant
    lines = variant.splitlines()
    assert [line for line in lines if line.startswith(".")] == [
        ".subckt core VDDA VSS XI XO IREF", ".ends", ".subckt buffer VDD VSS XI CLKOUT", ".ends",
        ".subckt xosc VDDA VSS XI XO IREF VDD CLKOUT", ".ends"]
    assert lines[lines.index(".subckt core VDDA VSS XI XO IREF") + 4] == ".ends"
    # the buffer's own DG is no loop net
    assert "XN1 CLKOUT DG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1" in lines


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("XMN XO XI VSS", "XMN XO DG VSS"), "XMN outside the loop section is on a loop net"),
    (lambda text: text.replace(".subckt core VDDA VSS XI XO IREF", ".subckt core VDDA VSS XI XO IREF DG"),
     "a loop net among its ports"),
    (lambda text: text.replace("XRD1 VB DG VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585\n.ends\n", ".ends\n"
                               "XRD1 VB DG VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585\n"), "not the detector"),
])
def test_variant_of_a_split_schematic_refuses_a_loop_it_cannot_remove_whole(change, message):
    text = (LOOP_CASES / "split.spice").read_text()
    changed = change(text)
    assert changed != text
    with pytest.raises(loopcost.LoopError, match=message):
        loopcost.without_loop(changed)


def values(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row}\n" for row in rows))
    return path


def test_cost_just_past_the_budget_and_in_both_orders(tmp_path):
    reference = {"9.5u": 400.0, "10.5u": 420.0}
    inside = loopcost.cost({"9.5u": 392.04, "10.5u": 420.0}, reference)
    past = loopcost.cost({"9.5u": 391.96, "10.5u": 420.0}, reference)
    assert max(inside.values()) <= loopcost.LIMIT < max(past.values())
    swapped = loopcost.cost({"9.5u": 400.0, "10.5u": 411.6}, reference)
    assert swapped["10.5u"] == pytest.approx(2.0) and swapped["9.5u"] == 0
    assert loopcost.cost({"9.5u": 404.0, "10.5u": 420.0}, reference)["9.5u"] == pytest.approx(-1.0)


def test_cost_of_unequal_iref_values_fails():
    with pytest.raises(loopcost.LoopError, match="IREF"):
        loopcost.cost({"9.5u": 400.0}, {"9.5u": 400.0, "10.5u": 420.0})


def test_values_are_read_per_iref(tmp_path):
    path = values(tmp_path, ["rneg,ss iref=10.5u,384.57,ohm,schematic", "rneg,ss iref=9.5u,353.69,ohm,schematic",
                             "rneg,tt iref=9.5u,497.61,ohm,schematic", "supply,ss iref=9.5u,1,V,schematic"])
    assert gmid.rneg_values(gmid.read_values(path), path) == {"9.5u": 353.69, "10.5u": 384.57}


@pytest.mark.parametrize("rows, message", [
    (None, "not read"),
    (["rneg,ss iref=9.5u,353.69,ohm,schematic"], "no rneg at ss iref=10.5u"),
    (["rneg,ss iref=9.5u,3S3.69,ohm,schematic", "rneg,ss iref=10.5u,384.57,ohm,schematic"], "not a number"),
    (["rneg,tt iref=9.5u,353.69,ohm,schematic", "rneg,tt iref=10.5u,384.57,ohm,schematic"], "no rneg at ss"),
    (["rneg,ss iref=9.5u,353.69,ohm,schematic", "rneg,ss iref=10.5u,ohm,schematic"], "has not 5 columns"),
    ([], "no rneg at ss"),
])
def test_bad_values_fail(tmp_path, rows, message):
    path = tmp_path / "values.csv" if rows is None else values(tmp_path, rows)
    with pytest.raises(GmidError, match=message):
        gmid.rneg_values(gmid.read_values(path), path)


def runs(tmp_path, netlists, bench="rneg"):
    for name, text in netlists.items():
        folder = tmp_path / "spec" / bench / name
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "cells.spice").write_text(text)
    return tmp_path


def test_runs_on_the_variant_pass(tmp_path):
    core = LOOP_CASES / "split.spice"
    # as signoff writes it, without comments and with each .ends named
    body = "\n".join(line for line in core.read_text().splitlines() if not line.startswith("*"))
    held = "* The cells of bench rneg\n.subckt bank XI XO VDDA VSS\n.ends bank\n\n" + body.replace(".ends", ".ends x")
    gmid.check_runs(core, runs(tmp_path, {"ss_iref_9.5u": held, "ss_iref_10.5u": held}))


@pytest.mark.parametrize("netlists, message", [
    ({}, "no rneg runs at ss"),
    ({"ss_iref_9.5u": None}, "does not hold the schematic"),
    ({"ss_iref_9.5u": "variant", "ss_iref_10.5u": "block"}, "ss_iref_10.5u/cells.spice does not hold the schematic"),
    ({"ss_iref_9.5u": "block"}, "does not hold the schematic"),
])
def test_runs_not_on_the_variant_fail(tmp_path, netlists, message):
    core = LOOP_CASES / "split.spice"
    variant = loopcost.without_loop(core.read_text())
    texts = {"block": core.read_text(), "variant": variant, None: None}
    path = tmp_path / "variant.spice"
    path.write_text(variant)
    with pytest.raises(GmidError, match=message):
        gmid.check_runs(path, runs(tmp_path, {name: texts[text] for name, text in netlists.items()}))


def test_runs_with_subcircuits_in_another_order_pass(tmp_path):
    core = tmp_path / "two.spice"
    core.write_text(".subckt buffer A Y\nR1 A Y 1\n.ends\n\n.subckt core A B\nR1 A B 2\n.ends\n")
    held = ".subckt core A B\nR1 A B 2\n.ends core\n.subckt bank A\n.ends bank\n.subckt buffer A Y\nR1 A Y 1\n" \
        ".ends buffer\n"
    gmid.check_runs(core, runs(tmp_path / "runs", {"tt": held}, "rate"), "tt", "rate")


@pytest.mark.parametrize("held", [
    ".subckt core A B\nR1 A B 2\n.ends core\n",
    ".subckt core A B\nR1 A B 2\n.ends core\n.subckt buffer A Y\nR1 A Y 3\n.ends buffer\n",
])
def test_runs_without_one_subcircuit_fail(tmp_path, held):
    core = tmp_path / "two.spice"
    core.write_text(".subckt buffer A Y\nR1 A Y 1\n.ends\n\n.subckt core A B\nR1 A B 2\n.ends\n")
    with pytest.raises(GmidError, match="does not hold the schematic"):
        gmid.check_runs(core, runs(tmp_path / "runs", {"tt": held}, "rate"), "tt", "rate")


def test_schematic_with_open_subcircuit_fails(tmp_path):
    core = tmp_path / "open.spice"
    core.write_text(".subckt core A B\nR1 A B 2\n")
    with pytest.raises(GmidError, match="core has no .ends"):
        gmid.check_runs(core, runs(tmp_path / "runs", {"ss_iref_9.5u": ""}))
