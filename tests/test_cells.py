import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from isoplate import spice, tech

ROOT = Path(__file__).resolve().parents[1]
CELLS = [cell for name in ("primitives", "matched")
         for cell in tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())["library"]["cells"]]


def make_commands():
    """Script and arguments of each layout, read from the Makefile recipes."""
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    groups = {name: cells.split() for name, cells in re.findall(r"^(\w+_CELLS) := (.+)$", text, re.M)}
    scripts = {}
    rules = re.findall(r"^\$\((\w+_CELLS):%=\$\(GDS\)/%\.gds\):.*\n(?:\t.*\n)*?\t\$\(RUN\) (cells/\w+\.py) \$\(ARGS\) \$\* \$@$",
                       text, re.M)
    for group, script in rules:
        for cell in groups[group]:
            scripts[cell] = script
    commands = {}
    for cell, args in re.findall(r"^\$\(GDS\)/(\w+)\.gds: ARGS := (.+)$", text, re.M):
        commands[cell] = [scripts[cell], *args.split(), cell]
    for script, args, cell in re.findall(r"^\t\$\(RUN\) (cells/\w+\.py) ([^$]+) (\w+) \$@$", text, re.M):
        commands[cell] = [script, *args.split(), cell]
    return commands


COMMANDS = make_commands()


@pytest.fixture(scope="module")
def labels(tmp_path_factory):
    """Label texts of every primitive, generated into a scratch directory."""
    directory = tmp_path_factory.mktemp("gds")
    found = {}
    for cell in CELLS:
        path = directory / f"{cell}.gds"
        subprocess.run([sys.executable, *COMMANDS[cell], str(path)], cwd=ROOT, check=True)
        layout = kdb.Layout()
        layout.read(str(path))
        texts = []
        for layer in tech.LABELS.values():
            shapes = layout.top_cell().shapes(layout.layer(*layer))
            texts += [shape.text_string for shape in shapes.each() if shape.is_text()]
        found[cell] = (layout.top_cell().name, sorted(texts))
    return found


def schematic(cell):
    return spice.parse((ROOT / "cells" / f"{cell}.spice").read_text())


def test_primitives_listed():
    assert CELLS


@pytest.mark.parametrize("cell", CELLS)
def test_makefile_builds_cell(cell):
    assert cell in COMMANDS


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_named_after_cell(cell):
    assert list(schematic(cell)) == [cell]


@pytest.mark.parametrize("cell", CELLS)
def test_gds_top_cell_named_after_cell(labels, cell):
    assert labels[cell][0] == cell


@pytest.mark.parametrize("cell", CELLS)
def test_ports_match_gds_labels(labels, cell):
    assert sorted(schematic(cell)[cell].ports) == labels[cell][1]
