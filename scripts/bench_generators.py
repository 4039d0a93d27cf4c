import statistics
import tempfile
import time
from pathlib import Path

from isoplate import layout
from isoplate.structures import mos_structure as mos_cell
from isoplate.structures import ring_structure as ring_cell
from isoplate.structures import via_structure as via_cell

REPEATS = 20


# the primitive test cells, with the arguments that the Makefile passes
CELLS = [
    ("nfet_0p42x0p15", mos_cell, ("nfet_01v8", 0.42, 0.15, 1)),
    ("nfet_2x0p15_nf4", mos_cell, ("nfet_01v8", 2, 0.15, 4)),
    ("nfet_1x8", mos_cell, ("nfet_01v8", 1, 8, 1)),
    ("nfet_80x0p5_nf16", mos_cell, ("nfet_01v8", 80, 0.5, 16)),
    ("nfet_548p9x2_nf20", mos_cell, ("nfet_01v8", 548.9, 2, 20)),
    ("pfet_0p42x0p15", mos_cell, ("pfet_01v8", 0.42, 0.15, 1)),
    ("pfet_2x0p15_nf4", mos_cell, ("pfet_01v8", 2, 0.15, 4)),
    ("pfet_1p2x8", mos_cell, ("pfet_01v8", 1.2, 8, 1)),
    ("pfet_16x4_nf4", mos_cell, ("pfet_01v8", 16, 4, 4)),
    ("pfet_548p9x2_nf20", mos_cell, ("pfet_01v8", 548.9, 2, 20)),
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
