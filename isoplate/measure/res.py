import argparse

from isoplate.measure import MeasureError, expect_cells, read_table, run, run_folder, worst_error


def main(argv=None):
    parser = argparse.ArgumentParser(description="extracted and model R of each resistor from the res bench's tables")
    parser.add_argument("--cells", nargs="+", required=True)
    args = parser.parse_args(argv)

    folder = run_folder()
    tables = {}
    for name, column in (("extracted", "extracted_ohm"), ("model", "model_ohm")):
        path = folder / f"{name}.txt"
        tables[name] = read_table(path, column)
        expect_cells(tables[name], args.cells, path)
        for cell, value in tables[name].items():
            if value <= 0:
                raise MeasureError(f"table {path}: {cell} has R of {value:g} Ohm")

    for cell in args.cells:
        print(f"{cell}_kohm = {tables['extracted'][cell] / 1e3:.5f}")
        print(f"{cell}_model_kohm = {tables['model'][cell] / 1e3:.5f}")
    error, worst = worst_error(tables["extracted"], tables["model"])
    print(f"worst model error in {worst}")
    print(f"model_error_pct = {error:.4f}")


if __name__ == "__main__":
    run(main)
