import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import routed_digests  # noqa: E402

# Regenerate with .venv/bin/python scripts/routed_digests.py after a change meant to move routed metal.
REGENERATE = "regenerate with .venv/bin/python scripts/routed_digests.py if the change is meant"


@pytest.fixture(scope="module")
def committed():
    path = routed_digests.DIGESTS
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing: {REGENERATE}"
    return routed_digests.parse(path.read_text())


def test_digest_file_names_every_layout(committed):
    missing = sorted(set(routed_digests.LAYOUTS) - set(committed))
    extra = sorted(set(committed) - set(routed_digests.LAYOUTS))
    assert (missing, extra) == ([], []), REGENERATE


def test_every_routed_cell_of_the_makefile_is_digested():
    text = (ROOT / "Makefile").read_text()
    groups = dict(re.findall(r"^(ROUTE_CELLS|MIRROR_CELLS|CORE_CELLS) := (.+)$", text, re.M))
    cells = groups["ROUTE_CELLS"].split() + groups["MIRROR_CELLS"].split() + groups["CORE_CELLS"].split() + ["bank"]
    assert sorted(set(cells) - set(routed_digests.LAYOUTS)) == []


@pytest.mark.parametrize("name", list(routed_digests.LAYOUTS))
def test_routed_gds_unchanged(committed, name, tmp_path):
    assert name in committed, f"no digest of {name}: {REGENERATE}"
    assert routed_digests.digest(name, tmp_path) == committed[name], REGENERATE


# THE FILE'S FORMAT
HEADER = "# written by scripts/routed_digests.py from the tree at abc1234\n"
ENTRY = "0" * 64 + "  route_mos  nets=3 vias=12 length=18.9000 tear_ups=0\n"


def test_parse_reads_entries():
    two = ENTRY.replace("tear_ups=0\n", "tear_ups=0; nets=1 vias=0 length=6.3000 tear_ups=2\n")
    assert routed_digests.parse(HEADER + two) == {
        "route_mos": ("0" * 64, "nets=3 vias=12 length=18.9000 tear_ups=0; nets=1 vias=0 length=6.3000 tear_ups=2")}


@pytest.mark.parametrize("text, message", [
    ("", "first line"),
    (ENTRY, "first line"),
    (HEADER + ENTRY.replace("  route_mos", " route_mos"), "line 2 does not parse"),
    (HEADER + ENTRY.replace("0" * 64, "0" * 63), "line 2 does not parse"),
    (HEADER + ENTRY.replace("tear_ups=0", "tear_ups=0 extra"), "line 2 does not parse"),
    (HEADER + ENTRY + "\n", "line 3 does not parse"),
    (HEADER + ENTRY + ENTRY, "line 3: route_mos is given twice"),
])
def test_parse_refuses(text, message):
    with pytest.raises(ValueError, match=message):
        routed_digests.parse(text)


def test_digest_sees_every_route(tmp_path, monkeypatch):
    def twice(path):
        routed_digests.LAYOUTS["case_walled_b"](path)
        routed_digests.LAYOUTS["route_mos"](tmp_path / "other.gds")

    monkeypatch.setitem(routed_digests.LAYOUTS, "twice", twice)
    _, figures = routed_digests.digest("twice", tmp_path)
    assert figures == committed_figures("case_walled_b") + "; " + committed_figures("route_mos")


def committed_figures(name):
    return routed_digests.parse(routed_digests.DIGESTS.read_text())[name][1]


def test_digest_refuses_a_layout_that_never_routes(tmp_path, monkeypatch):
    monkeypatch.setitem(routed_digests.LAYOUTS, "unrouted", lambda path: path.write_bytes(b""))
    with pytest.raises(RuntimeError, match="unrouted: its build never called the router"):
        routed_digests.digest("unrouted", tmp_path)
