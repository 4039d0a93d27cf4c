import argparse
from bisect import bisect_left, bisect_right
from pathlib import Path

import klayout.db as kdb

from isoplate.measure.duty import COLUMNS, floor_column, periods, read_wave
from isoplate.plot import save_png

# plot frame in database units of 1 nm: the last PERIODS periods of XI across, -0.5 to 2 V up
WIDTH, HEIGHT = 64000, 40000
PERIODS = 4
LOW, HIGH = -0.5, 2.0
TRACES = {"xi": (2, 0x3333ff), "xo": (3, 0xdd3333), "clkout": (4, 0x22aa22)}
COLOURS = {(1, 0): 0x000000, (5, 0): 0x999999, **{(layer, 0): colour for layer, colour in TRACES.values()}}

parser = argparse.ArgumentParser(description="PNG of XI, XO and CLKOUT over the last periods of a duty table")
parser.add_argument("png")
parser.add_argument("table", type=Path, help="duty_code<N>.txt of one run")
parser.add_argument("--title", default="")
args = parser.parse_args()

wave = read_wave(args.table, COLUMNS, floor_column)
times = wave.columns["time"]
found = periods(times, wave.columns["xi"])
if len(found) < PERIODS:
    parser.error(f"{args.table} holds {len(found)} whole periods of XI, not {PERIODS}")
start = found[-PERIODS].start
period = (found[-1].end - start) / PERIODS
first = bisect_left(times, start)
last = bisect_right(times, found[-1].end)

layout = kdb.Layout()
layout.dbu = 0.001
top = layout.create_cell("plot")
frame, zero = layout.layer(1, 0), layout.layer(5, 0)


def label(words, x, y, layer=frame):
    top.shapes(layer).insert(kdb.Text(words, kdb.Trans(kdb.Point(x, y)), 1500, 0))


def point(time, volt):
    return kdb.Point(round((time - start) / (PERIODS * period) * WIDTH), round((volt - LOW) / (HIGH - LOW) * HEIGHT))


# AXES
top.shapes(frame).insert(kdb.Path([kdb.Point(0, HEIGHT), kdb.Point(0, 0), kdb.Point(WIDTH, 0)], 150))
top.shapes(zero).insert(kdb.Path([point(start, 0), point(start + PERIODS * period, 0)], 100))
for volt in (-0.5, 0, 0.5, 1.0, 1.5, 2.0):
    top.shapes(frame).insert(kdb.Path([point(start, volt), kdb.Point(-800, point(start, volt).y)], 100))
    label(f"{volt:g}", -5000, point(start, volt).y - 700)
for number in range(PERIODS + 1):
    x = point(start + number * period, LOW).x
    top.shapes(frame).insert(kdb.Path([kdb.Point(x, 0), kdb.Point(x, -800)], 100))
    label(f"{number * period * 1e9:.1f}", x - 1200, -3000)
label("ns from the start of the last four periods of XI", WIDTH // 2 - 14000, -6000)
label(f"V {args.title}", 0, HEIGHT + 2000)

# TRACES
for name, (layer_number, _) in TRACES.items():
    layer = layout.layer(layer_number, 0)
    points = [point(time, volt) for time, volt in zip(times[first:last], wave.columns[name][first:last])]
    top.shapes(layer).insert(kdb.Path(points, 200))
    label(name.upper(), WIDTH + 1000, points[-1].y - 700, layer)

gds = Path(args.png).with_suffix(".gds")
layout.write(str(gds))
save_png(gds, args.png, COLOURS)
