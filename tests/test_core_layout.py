import subprocess
import sys
from pathlib import Path

import pytest

from isoplate import core, guard, layout

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = (ROOT / "cells" / "xosc.spice").read_text()


def check(gds, tmp_path):
    return subprocess.run([sys.executable, "-m", "isoplate.check", str(gds), "--units", "mos", "--pattern",
                           "common-centroid", "--select", "pfet_24x3", "--report", str(tmp_path / "check.txt")],
                          capture_output=True, text=True, cwd=ROOT)


def outer_ring(drawn):
    """The cell inside one more p-tap ring, as the block will draw it."""
    return drawn.merge(guard.ptap_ring(guard.outline(drawn), clearance=2.0, net="VSS_OUTER"))


# SCHEMATIC LINES
def test_every_device_of_core_and_buffer_is_drawn():
    for plan in core.FLOORPLANS.values():
        _, instances = core.read(SCHEMATIC, plan.cell)
        drawn = {name for row in plan.rows for group in row for name in group.names}
        assert drawn == set(instances)


@pytest.mark.parametrize("old, new, message", [
    ("XMB VB VB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1", "XMB VB VB VSS VSS sky130_fd_pr__nfet_01v8 w=8.001 l=1 nf=1",
     "XMB VB VB VSS VSS .* w=8.001"),
    ("XRB3 rb2 rb3 VSS", "XRB3 rb9 rb3 VSS", "XRB3 rb9 rb3 VSS"),
    ("XSW PG SU VSS VSS", "XSW PG SU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1\nXEX PG SU VSS VSS", "XEX PG SU VSS VSS"),
    ("XP3 VB PG VDDA VDDA", "XP3 VB PG VDDA P2D", "mixes bodies"),
])
def test_a_line_that_cannot_be_drawn_is_named(old, new, message):
    with pytest.raises(core.LayoutError, match=message):
        core.draw(SCHEMATIC.replace(old, new), core.CORE)


# RINGS
def test_core_passes_the_check_inside_one_more_ring(tmp_path):
    drawn, ports = core.draw(SCHEMATIC, core.CORE)
    gds = tmp_path / "core.gds"
    layout.write_gds(gds, "core", outer_ring(drawn), ports)
    result = check(gds, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr


def test_core_with_the_first_ring_deleted_fails_inside_one_more_ring(tmp_path, monkeypatch):
    # The first p-tap ring of the floorplan, around the XRD chain, is drawn without shapes; its pin stays for the
    # router.
    real = guard.ptap_ring
    calls = []

    def without_first(box, *args, **options):
        ring = real(box, *args, **options)
        calls.append(box)
        if len(calls) == 1:
            ring.shapes = []
        return ring

    monkeypatch.setattr(core.guard, "ptap_ring", without_first)
    monkeypatch.setattr(core.guard, "check_taps", lambda drawn, rule_name: None)
    drawn, ports = core.draw(SCHEMATIC, core.CORE)
    monkeypatch.setattr(core.guard, "ptap_ring", real)
    gds = tmp_path / "core.gds"
    layout.write_gds(gds, "core", outer_ring(drawn), ports)
    result = check(gds, tmp_path)
    assert result.returncode != 0
    assert "no ring of its own" in result.stdout + result.stderr or "not inside a closed" in result.stdout + result.stderr
