import math
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


def table_lines(path):
    """The lines of a bench's table that hold anything, as (line number, words). An unread or empty table fails."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"table {path} not read: {error.strerror}") from error
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"table {path} is empty")
    return lines


def read_table(path, column, key="cell"):
    """A two-column table written by a bench deck, as {key: value}. Anything else in it is an error."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"table {path} not read: {error.strerror}") from error
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise MeasureError(f"table {path} is empty")
    if rows[0] != [key, column]:
        raise MeasureError(f"table {path} starts with {' '.join(rows[0])!r}, not '{key} {column}'")
    values = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 2:
            raise MeasureError(f"table {path}, line {number}: {' '.join(row)!r} is not a {key} and a value")
        cell, text_value = row
        try:
            value = float(text_value)
        except ValueError:
            raise MeasureError(f"table {path}, line {number}: {text_value!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"table {path}, line {number}: {cell} is {text_value}")
        if cell in values:
            raise MeasureError(f"table {path}, line {number}: {cell} twice")
        values[cell] = value
    if not values:
        raise MeasureError(f"table {path} has a header and no rows")
    return values


def run_folder():
    """The folder of signoff's run, where the bench deck wrote its table."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def expect_cells(values, cells, path):
    missing = [cell for cell in cells if cell not in values]
    extra = [cell for cell in values if cell not in cells]
    if missing:
        raise MeasureError(f"table {path} has no row for {', '.join(missing)}")
    if extra:
        raise MeasureError(f"table {path} has rows for cells not asked for: {', '.join(extra)}")


def worst_error(measured, reference):
    """Worst |measured - reference| / reference in percent over the cells of reference, and its cell."""
    errors = {cell: abs(measured[cell] - reference[cell]) / reference[cell] * 100 for cell in reference}
    worst = max(errors, key=lambda cell: (errors[cell], cell))
    return errors[worst], worst


def run(main, argv=None):
    try:
        main(argv)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
