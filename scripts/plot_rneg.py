import argparse
from pathlib import Path

import klayout.db as kdb

from isoplate.measure import read_table
from isoplate.plot import save_png

# plot frame in database units of 1 nm: 32 codes across, 0 to 800 Ohm up
WIDTH, HEIGHT = 64000, 40000
TOP_OHM = 800
COLOURS = {(1, 0): 0x000000, (2, 0): 0x3333ff, (3, 0): 0xdd3333, (4, 0): 0x999999}

parser = argparse.ArgumentParser(description="PNG of Rneg against the trim code from rneg bench runs")
parser.add_argument("png")
parser.add_argument("tables", nargs="+", help="LABEL=rneg.txt of one run")
args = parser.parse_args()

layout = kdb.Layout()
layout.dbu = 0.001
top = layout.create_cell("plot")
frame, text, limit = layout.layer(1, 0), layout.layer(1, 0), layout.layer(4, 0)


def label(words, x, y):
    top.shapes(text).insert(kdb.Text(words, kdb.Trans(kdb.Point(x, y)), 1500, 0))


def point(code, ohm):
    return kdb.Point(round(code / 31 * WIDTH), round(ohm / TOP_OHM * HEIGHT))


# AXES
top.shapes(frame).insert(kdb.Path([kdb.Point(0, HEIGHT), kdb.Point(0, 0), kdb.Point(WIDTH, 0)], 150))
top.shapes(limit).insert(kdb.Path([point(0, 300), point(31, 300)], 100))
for code in range(0, 32, 4):
    top.shapes(frame).insert(kdb.Path([point(code, 0), kdb.Point(point(code, 0).x, -800)], 100))
    label(str(code), point(code, 0).x - 400, -3000)
for ohm in range(0, TOP_OHM + 1, 200):
    top.shapes(frame).insert(kdb.Path([point(0, ohm), kdb.Point(-800, point(0, ohm).y)], 100))
    label(str(ohm), -5000, point(0, ohm).y - 700)
label("trim code", WIDTH // 2 - 3000, -6000)
label("Rneg (Ohm) at ss, row limit 300 Ohm in grey", 0, HEIGHT + 2000)

# CURVES
for index, entry in enumerate(args.tables):
    name, path = entry.split("=", 1)
    rneg = read_table(Path(path), "rneg_ohm", key="code")
    layer = layout.layer(2 + index, 0)
    points = [point(int(code), rneg[code]) for code in sorted(rneg, key=int)]
    top.shapes(layer).insert(kdb.Path(points, 250))
    top.shapes(layer).insert(kdb.Text(name, kdb.Trans(kdb.Point(WIDTH + 1000, points[-1].y - 700)), 1500, 0))

gds = Path(args.png).with_suffix(".gds")
layout.write(str(gds))
save_png(gds, args.png, COLOURS)
