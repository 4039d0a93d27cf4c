import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from isoplate import tech
from isoplate.measure import MeasureError
from isoplate.measure import netstats

from printed import figures

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "netstats"


def write_gds(description, path):
    """The GDS of a case's layout.txt: boxes and labels in um, in one top cell named flat."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("flat")
    for line in description.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "box":
            layer = layout.layer(*tech.LAYERS[words[1]])
            top.shapes(layer).insert(db.DBox(*map(float, words[2:6])))
        else:
            layer = layout.layer(*tech.LABELS[words[1]])
            top.shapes(layer).insert(db.DText(words[2], db.DTrans(float(words[3]), float(words[4]))))
    layout.write(str(path))


@pytest.fixture
def case(tmp_path):
    """The case copied to a folder of its own, with the GDS that Magic would have read."""
    shutil.copytree(CASE, tmp_path / "case")
    magic = tmp_path / "case" / "magic"
    write_gds(magic / "layout.txt", magic / "flat.gds")
    return tmp_path / "case"


def report(case, capsys, netlist=None):
    netstats.main([str(netlist or case / "rc.spice"), "--magic", str(case / "magic")])
    return capsys.readouterr().out


def rows(text):
    """{net: [numbers]} of the table."""
    found = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("| ") and cells[1].isdigit():
            found[cells[0]] = [int(cell) for cell in cells[1:]]
    return found


# COUNTS
def test_case_counts(case, capsys):
    text = report(case, capsys)
    found = figures(text)
    assert found["resistors"] == 14
    assert found["resistors_above_10k"] == 4
    assert (found["metal_resistors"], found["well_substrate_resistors"], found["diffusion_poly_resistors"],
            found["unclassified_resistors"]) == (3, 4, 6, 1)
    assert found["nodes"] == 18
    assert (found["metal_nodes"], found["well_substrate_nodes"], found["diffusion_poly_nodes"],
            found["unclassified_nodes"]) == (7, 4, 6, 1)
    assert found["magic_resistors"] == 5
    assert found["magic_largest_ohm"] == 1850.5
    assert found["devices"] == 2
    assert found["shorted_dummies"] == 1

    table = rows(text)
    # resistors, above 10k, then metal, well, diffusion or poly and unclassified each with above 10k, then nodes
    assert table["VSS"] == [8, 4, 2, 1, 3, 2, 3, 1, 0, 0, 9, 3, 3, 3, 0]
    assert table["A"] == [3, 0, 1, 0, 0, 0, 1, 0, 1, 0, 4, 2, 0, 1, 1]
    assert table["G"] == [2, 0, 0, 0, 0, 0, 2, 0, 0, 0, 3, 1, 0, 2, 0]
    assert table["NW"] == [1, 0, 0, 0, 1, 0, 0, 0, 0, 0, 2, 1, 1, 0, 0]
    assert table["total"] == [14, 4, 3, 1, 4, 2, 6, 1, 1, 0, 18, 7, 4, 6, 1]
    assert list(table)[:-1] == ["VSS", "A", "G", "NW"]


def test_unclassified_are_printed(case, capsys):
    text = report(case, capsys)
    assert "unclassified node A__label0xn9" in text
    assert "unclassified resistor Rw2" in text
    assert "left out, to untied_substrate or ground: Rfloat0" in text


def test_only_the_dummy_counts_as_shorted(case, capsys):
    text = report(case, capsys)
    assert "shorted dummies: 1 of 2 devices" in text
    assert "  1 sky130_fd_pr__nfet_01v8 on VSS" in text


def test_node_under_another_net_metal_is_not_metal(case):
    netlist = netstats.parse((case / "rc.spice").read_text())
    classes, wires, _ = netstats.classify(netlist, case / "magic")
    # VSS__label2xn2 lies under A's met1 and over the substrate only
    assert classes["VSS__label2xn2"] == netstats.WELL
    assert classes["VSS__label2xn1"] == netstats.METAL
    assert classes["NW__label3xn0"] == netstats.WELL
    assert classes["G__label1xn0"] == netstats.DEVICE
    assert wires["Rw5"] == netstats.WELL


def test_limit_of_10k_is_exclusive():
    netlist = netstats.parse(".subckt t A\nRw0 A A__n1 10k\nRw1 A A__n2 10.001k\n.ends\n")
    assert [wire.ohm > netstats.HIGH for wire in netlist.resistors] == [False, True]


# BAD INPUT
@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("VSS__label2xn1 20k", "VSS__label2xn1 2O0k"), "has the value '2O0k'"),
    (lambda text: text.replace("Rw13 NW NW__label3xn0 950", "Rw13 NW NW__label3xn0"), "has not two nodes"),
    (lambda text: text.replace("Cw0 A__label0xn1 VSS 1f", "Q0 A__label0xn1 VSS G npn"), "not a device"),
    (lambda text: text.replace("Rw13 NW NW__label3xn0", "Rw13 NW A__label3xn0"), "joins the nets NW and A"),
    (lambda text: text.replace(".ends tiny", ""), "has no .ends"),
])
def test_garbled_netlist_fails(case, capsys, change, message):
    path = case / "rc.spice"
    path.write_text(change(path.read_text()))
    with pytest.raises(MeasureError, match=message):
        report(case, capsys)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('rnode "label2x.n0" 0 0 7600 200 0', 'rnode "label2x.n0" 0 0 7600.5 200 0'),
     "is not 'rnode NAME R C X Y TYPE'"),
    (lambda text: text.replace("scale 1000 1 500000\n", ""), "no scale line"),
    (lambda text: text.replace('"label2x.n1" 1850.5', '"label2x.n1" 1,850.5'), "is not 'resist NAME NAME OHM'"),
    # a unit ten times too large puts every label off its node
    (lambda text: text.replace("scale 1000 1 500000", "scale 1000 1 5000000"), "label label0x"),
])
def test_garbled_res_ext_fails(case, capsys, change, message):
    path = case / "magic" / "flat.res.ext"
    path.write_text(change(path.read_text()))
    with pytest.raises(MeasureError, match=message):
        report(case, capsys)


@pytest.mark.parametrize("name, message", [
    ("rc.spice", "netlist .* not read"),
    ("magic/flat.res.ext", "flat.res.ext not read"),
    ("magic/flat.gds", "flat.gds not read"),
])
def test_missing_file_fails(case, capsys, name, message):
    (case / name).unlink()
    with pytest.raises(MeasureError, match=message):
        report(case, capsys)


def test_missing_netlist_exits_with_an_error(tmp_path):
    result = subprocess.run([sys.executable, "-m", "isoplate.measure.netstats", str(tmp_path / "bank.spice"),
                             "--magic", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "not read" in result.stderr


def test_no_magic_files_of_the_cell_fails(case, tmp_path):
    with pytest.raises(MeasureError, match="no Magic rc files of tiny"):
        netstats.find_magic("tiny", tmp_path / "signoff")


# OWN NET
UNDER = {"S__n1": {"met1": 7, "nwell": 3}, "S__n2": {"li1": 7, "met2": 9}, "S__n3": {"met2": 9, "met1": 7},
         "B__n1": {"nwell": 3}, "B__n2": {"ntap": 3, "nwell": 3}}


@pytest.mark.parametrize("order", [1, -1])
def test_own_net_is_the_one_under_most_nodes_in_either_order(order):
    under = dict(list(UNDER.items())[::order])
    # the well under S's nodes does not count for S, and B has only well
    assert netstats.own_nets(under) == {"S": 7, "B": 3}


@pytest.mark.parametrize("order", [1, -1])
def test_own_net_tie_is_undecided(order):
    under = dict(list({"S__n1": {"met1": 7}, "S__n2": {"met1": 9}}.items())[::order])
    assert netstats.own_nets(under) == {"S": None}
