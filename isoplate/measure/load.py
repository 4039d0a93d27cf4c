import argparse
import math
import re
from pathlib import Path

from isoplate.measure import MeasureError, run, run_folder, table_lines

HEADER = ["code", "c1_pf", "c2_pf"]
CODES = range(32)


def read_bank(path):
    """C1 and C2 in pF of the load bench's table, each as a list indexed by trim code."""
    lines = table_lines(path)
    number, header = lines[0]
    if header != HEADER:
        raise MeasureError(f"table {path}, line {number}: starts with {' '.join(header)!r}, not {' '.join(HEADER)!r}")

    rows = {}
    for number, row in lines[1:]:
        where = f"table {path}, line {number}"
        if len(row) != len(HEADER):
            raise MeasureError(f"{where}: {' '.join(row)!r} is not a code and two C values")
        if not re.fullmatch(r"[+-]?[0-9]+", row[0]):
            raise MeasureError(f"{where}: code {row[0]!r} is not a whole number")
        code = int(row[0])
        if code not in CODES:
            raise MeasureError(f"{where}: code {code} is outside {CODES[0]} to {CODES[-1]}")
        if code in rows:
            raise MeasureError(f"{where}: code {code} twice")
        values = []
        for column, text_value in zip(HEADER[1:], row[1:]):
            try:
                value = float(text_value)
            except ValueError:
                raise MeasureError(f"{where}: {column} {text_value!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{where}: {column} is {text_value}")
            if value <= 0:
                raise MeasureError(f"{where}: {column} is {text_value} pF, not positive")
            values.append(value)
        rows[code] = values

    if not rows:
        raise MeasureError(f"table {path} has a header and no rows")
    missing = [str(code) for code in CODES if code not in rows]
    if missing:
        raise MeasureError(f"table {path} has no row for code {', '.join(missing)}")
    return [rows[code][0] for code in CODES], [rows[code][1] for code in CODES]


# FIGURES
def c_low(c1, c2):
    return max(c1[0], c2[0])


def c_high(c1, c2):
    return min(c1[-1], c2[-1])


def rising(values):
    return all(later > earlier for earlier, later in zip(values, values[1:]))


def monotonic(c1, c2):
    """1 when both sides rise strictly at every step of the code, else 0."""
    return int(rising(c1) and rising(c2))


def lsb(values, side):
    """One code step of a side, from its end points."""
    if values[-1] <= values[0]:
        raise MeasureError(f"side {side} does not rise from code 0 to code {len(values) - 1} "
                           f"({values[0]:g} to {values[-1]:g} pF), so it has no LSB")
    return (values[-1] - values[0]) / (len(values) - 1)


def dnl(values, side):
    """DNL in LSB of the step into each code k = 1 to 31, as {k: DNL}."""
    step = lsb(values, side)
    return {code: (values[code] - values[code - 1]) / step - 1 for code in range(1, len(values))}


def dnl_worst(c1, c2):
    """Worst |DNL| over both sides and the code of its step. On a tie the first found is kept."""
    worst, worst_code = -1.0, None
    for side, values in ((1, c1), (2, c2)):
        for code, value in dnl(values, side).items():
            if abs(value) > worst:
                worst, worst_code = abs(value), code
    return worst, worst_code


def c1c2_worst(c1, c2):
    """Worst |C1 - C2| over their mean, in percent, over every code."""
    return max(abs(first - second) / ((first + second) / 2) * 100 for first, second in zip(c1, c2))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Range, DNL and C1/C2 match of the load bank from its bench's table")
    parser.add_argument("--table", type=Path, help="table to read instead of load.txt in $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    path = args.table if args.table else run_folder() / "load.txt"
    c1, c2 = read_bank(path)
    lsb1, lsb2 = lsb(c1, 1), lsb(c2, 2)
    worst, worst_code = dnl_worst(c1, c2)

    print(f"c_low_pf = {c_low(c1, c2):.5f}")
    print(f"c_high_pf = {c_high(c1, c2):.5f}")
    print(f"monotonic = {monotonic(c1, c2)}")
    print(f"dnl_worst_lsb = {worst:.5f}")
    print(f"dnl_worst_code = {worst_code}")
    print(f"c1c2_worst_pct = {c1c2_worst(c1, c2):.5f}")
    print(f"lsb1_ff = {lsb1 * 1000:.4f}")
    print(f"lsb2_ff = {lsb2 * 1000:.4f}")


if __name__ == "__main__":
    run(main)
