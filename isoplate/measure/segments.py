import argparse
from pathlib import Path

from isoplate.measure import MeasureError, expect_cells, read_table, run, run_folder
from isoplate.measure.mim import active_plates


def falling(values):
    """1 when every value is below the one before it, else 0."""
    return int(all(later < earlier for earlier, later in zip(values, values[1:])))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rs trend from the segments bench's table")
    parser.add_argument("--cells", nargs="+", required=True, help="the splits, in rising segment count")
    parser.add_argument("--schematics", default="cells", help="folder of the cells' schematics")
    args = parser.parse_args(argv)

    if len(args.cells) < 2:
        raise MeasureError("a trend needs two splits or more")
    path = run_folder() / "rs.txt"
    values = read_table(path, "rs_ohm")
    expect_cells(values, args.cells, path)

    counts = [len(active_plates(Path(args.schematics) / f"{cell}.spice")) for cell in args.cells]
    if any(later <= earlier for earlier, later in zip(counts, counts[1:])):
        raise MeasureError(f"segment counts {counts} of {', '.join(args.cells)} do not rise")
    series = []
    for cell, count in zip(args.cells, counts):
        if values[cell] <= 0:
            raise MeasureError(f"table {path}: {cell} has Rs of {values[cell]:g} Ohm")
        series.append(values[cell])
        print(f"rs{count}_ohm = {values[cell]:.5f}")
    print(f"rs_falling = {falling(series)}")
    print(f"rs{counts[0]}_over_rs{counts[-1]} = {series[0] / series[-1]:.4f}")


if __name__ == "__main__":
    run(main)
