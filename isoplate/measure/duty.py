import argparse
import math
from bisect import bisect_left, bisect_right
from dataclasses import dataclass
from pathlib import Path

from isoplate import crystal
from isoplate.measure import MeasureError, run, run_folder, table_lines

COLUMNS = ["time", "clkout", "xi", "xo", "vrm"]
FLOOR = "floor_"
CASE = "tests/cases/crystal/xtal16.spice"
SETTLED = 16  # periods at the end of the record that must hold their amplitude
FRACTION = 0.005  # largest departure of their amplitudes from the last one's
CLOCK_PERIODS = 8  # least whole CLKOUT periods in the window


@dataclass
class Wave:
    """Columns of a wrdata table by name, and the file line of every sample."""

    path: Path
    columns: dict
    lines: list

    def where(self, first, last):
        """The file and lines of samples first to last, for a message."""
        return f"table {self.path}, lines {self.lines[first]} to {self.lines[last]}"


@dataclass
class Period:
    """One period of XI between two upward crossings of its mid level, with its samples first to stop - 1."""

    start: float
    end: float
    first: int
    stop: int
    amplitude: float


# TABLE
def floor_column(name):
    return name.startswith(FLOOR) and len(name) > len(FLOOR)


def read_wave(path, needed, known):
    """A table written by wrdata under wr_singlescale and wr_vecnames. Columns beyond needed must pass known."""
    lines = table_lines(path)

    number, names = lines[0]
    where = f"table {path}, line {number}"
    for name in needed:
        if name not in names:
            raise MeasureError(f"{where}: no column {name} among {' '.join(names)}")
    for name in names:
        if names.count(name) > 1:
            raise MeasureError(f"{where}: column {name} twice")
        if name not in needed and not known(name):
            raise MeasureError(f"{where}: unknown column {name}")

    columns = {name: [] for name in names}
    numbers = []
    for number, row in lines[1:]:
        where = f"table {path}, line {number}"
        if len(row) != len(names):
            raise MeasureError(f"{where}: {len(row)} values, not {len(names)}")
        for name, text_value in zip(names, row):
            try:
                value = float(text_value)
            except ValueError:
                raise MeasureError(f"{where}: {name} {text_value!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{where}: {name} is {text_value}")
            columns[name].append(value)
        times = columns["time"]
        if len(times) > 1 and times[-1] <= times[-2]:
            raise MeasureError(f"{where}: time {times[-1]:g} s does not rise from {times[-2]:g} s")
        numbers.append(number)

    if not numbers:
        raise MeasureError(f"table {path} has a header and no rows")
    return Wave(path, columns, numbers)


# WAVEFORM
def crossings(times, values, level):
    """Every crossing of level as (time, rising, index), interpolated between samples. Sample index is the
    first after it. Crossings alternate in direction."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) != (after < 0):
            time = times[index - 1] + (times[index] - times[index - 1]) * before / (before - after)
            found.append((time, after >= 0, index))
    return found


def periods(times, values):
    """The periods of a wave between its upward crossings of the mid level of the last half of the record."""
    half = bisect_left(times, (times[0] + times[-1]) / 2)
    mid = (max(values[half:]) + min(values[half:])) / 2
    upward = [(time, index) for time, rising, index in crossings(times, values, mid) if rising]
    found = []
    for (start, first), (end, stop) in zip(upward, upward[1:]):
        inside = values[first:stop]
        found.append(Period(start, end, first, stop, (max(inside) - min(inside)) / 2))
    return found


def settled(wave, found):
    """The last SETTLED periods, once each is shown to lie within FRACTION of the last one's amplitude."""
    if len(found) < SETTLED + 1:
        raise MeasureError(f"{wave.where(0, -1)}: record too short, {len(found)} whole periods of XI "
                           f"where {SETTLED + 1} are needed")
    last = found[-1].amplitude
    change, number = max((abs(found[number].amplitude - last) / last, number)
                         for number in range(len(found) - SETTLED, len(found)))
    if change >= FRACTION:
        period = found[number]
        raise MeasureError(f"{wave.where(period.first, period.stop - 1)}: XI unsettled, the amplitude of period "
                           f"{number + 1} of {len(found)} lies {change * 100:.3f}% from the last one's, "
                           f"{FRACTION * 100:g}% at most over the last {SETTLED}")
    return found[-SETTLED:]


def value_at(times, values, time):
    index = bisect_left(times, time)
    if times[index] == time:
        return values[index]
    share = (time - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + (values[index] - values[index - 1]) * share


def mean_over(times, values, start, end):
    """Trapezoidal mean from start to end, with the values at both ends interpolated."""
    first, last = bisect_right(times, start), bisect_left(times, end)
    points = [(start, value_at(times, values, start)), *zip(times[first:last], values[first:last]),
              (end, value_at(times, values, end))]
    area = sum((later - earlier) * (low + high) / 2 for (earlier, low), (later, high) in zip(points, points[1:]))
    return area / (end - start)


# FIGURES
def duty_pct(wave, start, end):
    """High time of CLKOUT over its whole clock periods from start to end, in percent."""
    times, clock = wave.columns["time"], wave.columns["clkout"]
    first, last = bisect_left(times, start), bisect_right(times, end)
    threshold = (max(clock[first:last]) + min(clock[first:last])) / 2
    edges = [(time, rising) for time, rising, _ in crossings(times, clock, threshold) if start <= time <= end]
    risings = [number for number, (_, rising) in enumerate(edges) if rising]
    if len(risings) < CLOCK_PERIODS + 1:
        raise MeasureError(f"{wave.where(first, last - 1)}: CLKOUT does not toggle, {max(len(risings) - 1, 0)} "
                           f"whole clock periods in the window where {CLOCK_PERIODS} are needed")
    edges = edges[risings[0]:risings[-1] + 1]
    high = sum(fall - rise for (rise, _), (fall, _) in zip(edges[::2], edges[1::2]))
    return high / (edges[-1][0] - edges[0][0]) * 100


def floor(wave, first, last):
    """Least voltage on XI, XO and the floor columns over samples first to last - 1, and its column."""
    names = ["xi", "xo", *[name for name in wave.columns if floor_column(name)]]
    least = {name: min(wave.columns[name][first:last]) for name in names}
    name = min(names, key=lambda name: least[name])
    return least[name], name


def motional_resistance(case, name):
    try:
        crystals = crystal.read(case)
    except ValueError as error:
        raise MeasureError(str(error)) from None
    if name not in crystals:
        raise MeasureError(f"crystal case {case} holds no {name}, only {', '.join(crystals)}")
    return crystals[name].rm


def figures(wave, rm):
    """Figures of one code's table over its settled window, and the column that holds the floor."""
    times, xi, xo = wave.columns["time"], wave.columns["xi"], wave.columns["xo"]
    window = settled(wave, periods(times, xi))
    start, end = window[0].start, window[-1].end
    first, last = bisect_left(times, start), bisect_right(times, end)

    least, column = floor(wave, first, last)
    power = [voltage ** 2 / rm for voltage in wave.columns["vrm"]]
    found = {
        "xi_amplitude_v": f"{sum(period.amplitude for period in window) / len(window):.5f}",
        "frequency_mhz": f"{len(window) / (end - start) / 1e6:.6f}",
        "duty_pct": f"{duty_pct(wave, start, end):.3f}",
        "vdg_peak_v": f"{max(abs(drain - gate) for drain, gate in zip(xo[first:last], xi[first:last])):.5f}",
        "v_floor_v": f"{least:.5f}",
        "drive_uw": f"{mean_over(times, power, start, end) * 1e6:.4f}",
    }
    return found, column


def main(argv=None):
    parser = argparse.ArgumentParser(description="duty cycle, swing, node floor and drive level from the duty "
                                                 "bench's transients, one table a trim code")
    parser.add_argument("--codes", type=int, nargs="+", default=[0, 31], help="trim codes the bench ran")
    parser.add_argument("--crystal", default="xtal16_low_q", help="subcircuit of the crystal case the bench ran")
    parser.add_argument("--case", type=Path, default=Path(CASE), help="crystal case file")
    args = parser.parse_args(argv)

    rm = motional_resistance(args.case, args.crystal)
    results = [(code, *figures(read_wave(run_folder() / f"duty_code{code}.txt", COLUMNS, floor_column), rm))
               for code in args.codes]

    # every code's figures go under the same names, so each is judged
    print(f"Rm {rm:g} Ohm of {args.crystal}")
    for code, found, column in results:
        print(f"code {code}, floor on {column}")
        for name, value in found.items():
            print(f"{name} = {value}")


if __name__ == "__main__":
    run(main)
