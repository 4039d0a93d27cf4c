import argparse
import os
from pathlib import Path

import klayout.db as kdb

from isoplate import mim, spice
from isoplate.measure import MeasureError, expect_cells, read_table, run, run_folder, worst_error

# signoff's names of the cap corners
CAP_CORNERS = {"typ": "tt", "high": "high", "low": "low"}


def active_plates(schematic):
    """(w, l) of every device of a MIM cell's schematic whose plates are on two nets."""
    try:
        circuits = spice.parse(Path(schematic).read_text())
    except OSError as error:
        raise MeasureError(f"schematic {schematic} not read: {error.strerror}") from error
    if len(circuits) != 1:
        raise MeasureError(f"schematic {schematic} holds {len(circuits)} subcircuits, not one")
    plates = []
    for instance in next(iter(circuits.values())).instances:
        if instance.model != mim.DEVICE:
            raise MeasureError(f"schematic {schematic}: {instance.name} is a {instance.model}, not a {mim.DEVICE}")
        if "w" not in instance.params or "l" not in instance.params:
            raise MeasureError(f"schematic {schematic}: {instance.name} has no w or l")
        if instance.nets[0] != instance.nets[1]:
            plates.append((instance.params["w"], instance.params["l"]))
    if not plates:
        raise MeasureError(f"schematic {schematic} has no device with its plates on two nets")
    return plates


def footprint(gds):
    """Area in um2 of the bounding box of a GDS file's top cell."""
    if not Path(gds).is_file():
        raise MeasureError(f"layout {gds} missing")
    layout = kdb.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasureError(f"layout {gds} has {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    if box.empty():
        raise MeasureError(f"layout {gds} is empty")
    return box.width() * box.height()


def main(argv=None):
    parser = argparse.ArgumentParser(description="formula error and density from the mim bench's table")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--density", required=True, help="the cell whose C over footprint is printed")
    parser.add_argument("--schematics", default="cells", help="folder of the cells' schematics")
    parser.add_argument("--layouts", default="build/gds", help="folder of the cells' GDS files")
    args = parser.parse_args(argv)

    cap = os.environ.get("SIGNOFF_CAP")
    if cap not in CAP_CORNERS:
        raise MeasureError(f"SIGNOFF_CAP is {cap!r}, not one of {', '.join(CAP_CORNERS)}")
    if args.density not in args.cells:
        raise MeasureError(f"density cell {args.density} is not among the cells")
    path = run_folder() / "caps.txt"
    measured = read_table(path, "c_farad")
    expect_cells(measured, args.cells, path)

    formulas = {}
    for cell in args.cells:
        measured[cell] *= 1e15
        if measured[cell] <= 0:
            raise MeasureError(f"table {path}: {cell} has C of {measured[cell]:g} fF")
        plates = active_plates(Path(args.schematics) / f"{cell}.spice")
        formulas[cell] = sum(mim.formula(w, l, CAP_CORNERS[cap]) for w, l in plates)
        error = (measured[cell] - formulas[cell]) / formulas[cell] * 100
        print(f"c_ff_{cell} = {measured[cell]:.3f}")
        print(f"formula_ff_{cell} = {formulas[cell]:.3f}")
        print(f"error_pct_{cell} = {error:.4f}")
    worst, cell = worst_error(measured, formulas)
    area = footprint(Path(args.layouts) / f"{args.density}.gds")
    print(f"worst formula error in {cell}")
    print(f"formula_error_pct = {worst:.4f}")
    print(f"density_ff_um2 = {measured[args.density] / area:.4f}")


if __name__ == "__main__":
    run(main)
