import statistics
import tempfile
import time
from pathlib import Path

from isoplate import guard, layout, tech
from isoplate.mos import mos
from isoplate.via import via_stack

REPEATS = 20


# CELL BUILDS
def mos_cell(kind, w, l, nf):
    device = mos(kind, w, l, nf)
    ring = guard.nwell_ring if kind.startswith("p") else guard.ptap_ring
    return device.merge(ring(guard.outline(device), net="B")), ["D", "G", "S", "B"]


def via_cell(bottom, top, size):
    device = mos("nfet_01v8", 0.42, 0.15, 1)
    drain = device.pins["D"].box
    space = tech.dbu(tech.rule("m3.2"))
    stack = via_stack(bottom, top, size, size).moved(device.bbox().right + space, drain.bottom)
    device.add("met1", drain.left, drain.bottom, stack.pins["met1"].box.left, drain.top)
    cell = device.merge(stack)
    cell.pin("D", top, stack.pins[top].box)
    cell.merge(guard.ptap_ring(guard.outline(cell), net="B"))
    return cell, ["D", "G", "S", "B"]


def ring_cell(kind, size):
    ring = guard.ptap_ring if kind == "ptap" else guard.nwell_ring
    return ring((0, 0, size, size), net="B"), ["B"]


# the primitive test cells, with the arguments that the Makefile passes
CELLS = [
    ("nfet_0p42x0p15", mos_cell, ("nfet_01v8", 0.42, 0.15, 1)),
    ("nfet_2x0p15_nf4", mos_cell, ("nfet_01v8", 2, 0.15, 4)),
    ("nfet_1x8", mos_cell, ("nfet_01v8", 1, 8, 1)),
    ("pfet_0p42x0p15", mos_cell, ("pfet_01v8", 0.42, 0.15, 1)),
    ("pfet_2x0p15_nf4", mos_cell, ("pfet_01v8", 2, 0.15, 4)),
    ("pfet_1x8", mos_cell, ("pfet_01v8", 1, 8, 1)),
    ("via_li1_met4", via_cell, ("li1", "met4", 1)),
    ("ptap_ring", ring_cell, ("ptap", 2)),
    ("nwell_ring", ring_cell, ("nwell", 2)),
]


def main():
    rows = []
    with tempfile.TemporaryDirectory() as folder:
        for name, build, arguments in CELLS:
            gds = Path(folder) / f"{name}.gds"
            times = []
            for _ in range(REPEATS):
                start = time.perf_counter()
                cell, ports = build(*arguments)
                layout.write_gds(gds, name, cell, ports)
                times.append(time.perf_counter() - start)
            # The first MOS build also reads the kit's model file for its bins, so the median is reported.
            rows.append((name, len(cell.shapes), 1000 * statistics.median(times)))

    # TABLE
    width = max(len(name) for name, _, _ in rows)
    print(f"{'cell':<{width}}  {'shapes':>6}  {'median ms':>9}")
    for name, shapes, ms in rows:
        print(f"{name:<{width}}  {shapes:>6}  {ms:>9.2f}")
    total_shapes = sum(shapes for _, shapes, _ in rows)
    total_ms = sum(ms for _, _, ms in rows)
    print(f"{'total':<{width}}  {total_shapes:>6}  {total_ms:>9.2f}")
    print(f"median of {REPEATS} builds per cell, each including its GDS write")


if __name__ == "__main__":
    main()
