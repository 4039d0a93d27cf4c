"""SHA-256 of the GDS of every layout whose build calls the router, with the figures of each route.

Writes tests/cases/routed_gds.sha256 (or the file given), which tests/test_routed_gds.py compares with a rebuild
by the current code. Regenerate it, after a change that is meant to move routed metal, with

    .venv/bin/python scripts/routed_digests.py

The layouts are the cells of the Makefile that route (built as their cells/*.py scripts build them) and the
cases of tests/test_route.py, each written with write_gds in a temporary folder.
"""

import argparse
import hashlib
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# the tree's own sources, as in the Makefile's RUN, and the cases of tests/test_route.py
for folder in (ROOT, ROOT / "tests"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from isoplate import bank, core, layout, route, structures  # noqa: E402
import test_route  # noqa: E402

DIGESTS = ROOT / "tests" / "cases" / "routed_gds.sha256"
LINE = re.compile(r"^([0-9a-f]{64})  ([a-z0-9_]+)  (nets=\d+ vias=\d+ length=\d+\.\d{4} tear_ups=\d+"
                  r"(?:; nets=\d+ vias=\d+ length=\d+\.\d{4} tear_ups=\d+)*)$")
HEADER = re.compile(r"^# written by scripts/routed_digests\.py from .+$")


# LAYOUTS
def cell(build, name):
    """A cell of the Makefile: build returns the drawing and its ports first."""
    def write(path):
        drawn, ports = build()[:2]
        layout.write_gds(path, name, drawn, ports)
    return write


def case(build, **options):
    """A case of tests/test_route.py, written as its tests write it."""
    def write(path):
        built = build()
        built = built[0] if isinstance(built, tuple) else built
        test_route.write(path, built, built.route(**options))
    return write


LAYOUTS = {
    "route_mos": cell(structures.routed_mos_structure, "route_mos"),
    "route_dense": cell(structures.routed_dense_structure, "route_dense"),
    "route_mirror": cell(structures.routed_mirror_structure, "route_mirror"),
    **{f"mirror_{kind}": cell(lambda kind=kind: structures.mirror_structure(kind), f"mirror_{kind}")
       for kind in sorted(structures.MIRRORS)},
    "bank": cell(bank.bank, "bank"),
    **{name: cell(lambda plan=plan: core.draw((ROOT / "cells" / "xosc.spice").read_text(), plan), name)
       for name, plan in sorted(core.FLOORPLANS.items())},
    **{"case_" + re.sub(r"\W+", "_", name): case(build) for name, build in sorted(test_route.CASES.items())},
    **{f"case_wall_{layer}": case(lambda layer=layer: test_route.wall_case(layer, [layer]))
       for layer in test_route.METALS},
    "case_stacks_met1": case(lambda: test_route.stack_case(["met1"])),
    "case_stacks_met1_met2": case(lambda: test_route.stack_case(["met1", "met2"])),
    "case_stacks_3_pitch_0p64": case(lambda: test_route.stack_case(["met1"], count=3), pitch=0.64),
    "case_column": case(test_route.column_case),
    "case_caves_1": case(lambda: test_route.cave_case(1)),
    "case_caves_2": case(lambda: test_route.cave_case(2)),
    "case_capm": case(test_route.capm_case),
    "case_walled_b": case(lambda: test_route.walled_case("B")),
    **{f"case_obstacle_{layer}_{width}": case(lambda layer=layer, width=width: test_route.obstacle_case(layer, width))
       for layer in ("met3", "met4") for width in (3000, 3005, 3500)},
}


def figures(routes):
    return "; ".join(f"nets={routed.nets} vias={routed.vias} length={routed.length:.4f} tear_ups={routed.tear_ups}"
                     for routed in routes)


def digest(name, folder):
    """SHA-256 of the layout's GDS and the figures of each route its build made."""
    routes = []
    plain = route.route

    def recorded(*arguments, **options):
        routed = plain(*arguments, **options)
        routes.append(routed)
        return routed

    # Callers reach the router as route.route, so the figures of every call are seen.
    route.route = recorded
    try:
        path = Path(folder) / f"{name}.gds"
        LAYOUTS[name](path)
    finally:
        route.route = plain
    if not routes:
        raise RuntimeError(f"{name}: its build never called the router")
    return hashlib.sha256(path.read_bytes()).hexdigest(), figures(routes)


def digests(names=None):
    with tempfile.TemporaryDirectory() as folder:
        return {name: digest(name, folder) for name in (names or LAYOUTS)}


# FILE
def parse(text):
    """{name: (sha256, figures)} of a digest file; ValueError on a line that does not parse or a name given twice."""
    lines = text.splitlines()
    if not lines or not HEADER.match(lines[0]):
        raise ValueError("the first line does not say which script wrote the digests and from which tree")
    found = {}
    for number, line in enumerate(lines[1:], start=2):
        match = LINE.match(line)
        if not match:
            raise ValueError(f"line {number} does not parse: {line!r}")
        sha, name, routes = match.groups()
        if name in found:
            raise ValueError(f"line {number}: {name} is given twice")
        found[name] = (sha, routes)
    return found


def tree_state():
    described = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return f"the tree at {described.stdout.strip() or 'an unknown commit'}"


def main():
    parser = argparse.ArgumentParser(description="SHA-256 of the GDS of every routed layout")
    parser.add_argument("out", nargs="?", default=str(DIGESTS), help="digest file to write")
    parser.add_argument("--state", help="the tree state named in the first line (default: git describe)")
    arguments = parser.parse_args()
    lines = [f"# written by scripts/routed_digests.py from {arguments.state or tree_state()}"]
    lines += [f"{sha}  {name}  {routes}" for name, (sha, routes) in digests().items()]
    text = "\n".join(lines) + "\n"
    parse(text)
    Path(arguments.out).write_text(text)
    print(f"{len(lines) - 1} digests in {arguments.out}")


if __name__ == "__main__":
    main()
