import argparse
import math
from bisect import bisect_left, bisect_right
from pathlib import Path

from isoplate.measure import MeasureError, run
from isoplate.measure.duty import Wave, periods, read_wave, settled

WINDOW = 2e-6  # s, the table that the duty bench writes at the end of its record
START = 1e-12  # s, latest first sample of a table that starts at t = 0
STEP = 0.25e-6  # s between the record lengths tried
MARGIN = 1.25  # record taken over the shortest that settles
ROUND = 0.5e-6  # s


def window(wave, end):
    """The samples of wave from end - WINDOW to end, as the duty bench's table of a record ending there."""
    times = wave.columns["time"]
    first, last = bisect_left(times, end - WINDOW), bisect_right(times, end)
    columns = {name: values[first:last] for name, values in wave.columns.items()}
    return Wave(wave.path, columns, wave.lines[first:last])


def settles(wave, end):
    part = window(wave, end)
    try:
        settled(part, periods(part.columns["time"], part.columns["xi"]))
    except MeasureError:
        return False
    return True


def shortest(wave):
    """The least record length on the STEP grid from which every longer record in the table settles."""
    times = wave.columns["time"]
    if times[0] > START:
        raise MeasureError(f"{wave.where(0, 0)}: the table starts at {times[0] * 1e6:g} us, not at 0")
    count = math.floor((times[-1] - times[0] - WINDOW) / STEP + 1e-9)
    if count < 1:
        raise MeasureError(f"{wave.where(0, -1)}: {(times[-1] - times[0]) * 1e6:.3f} us, shorter than a "
                           f"record of {(WINDOW + STEP) * 1e6:g} us")
    ends = [times[-1] - number * STEP for number in range(count + 1)]
    found = None
    for end in ends:
        if not settles(wave, end):
            break
        found = end
    if found is None:
        raise MeasureError(f"{wave.where(0, -1)}: XI does not settle by the end of the table")
    return found


def proposal(lengths):
    """The record length taken: MARGIN times the longest of the shortest records, rounded up to ROUND."""
    if not lengths:
        raise MeasureError("no table given")
    return math.ceil(max(lengths) * MARGIN / ROUND - 1e-9) * ROUND


def main(argv=None):
    parser = argparse.ArgumentParser(description="shortest duty record that settles, from the long records of "
                                                 "benches/duty_record.sp")
    parser.add_argument("tables", type=Path, nargs="+")
    args = parser.parse_args(argv)

    lengths = []
    print("table  shortest_us")
    for path in args.tables:
        length = shortest(read_wave(path, ["time", "xi"], lambda name: False))
        lengths.append(length)
        print(f"{path}  {length * 1e6:.2f}")
    print(f"record_us = {proposal(lengths) * 1e6:g}")


if __name__ == "__main__":
    run(main)
