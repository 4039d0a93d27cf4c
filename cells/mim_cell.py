import argparse

from isoplate import layout
from isoplate.mim import mim_array

parser = argparse.ArgumentParser(description="MIM test structure: one capm area split into equal segments")
parser.add_argument("area", type=float, help="total capm area, um2")
parser.add_argument("segments", type=int)
parser.add_argument("width", type=float, help="segment width, um")
parser.add_argument("--rows", type=int, default=1)
parser.add_argument("--dummies", choices=["none", "ends", "ring"], default="ends")
parser.add_argument("--straps", default="1", help="via3 columns with a met4 strap per segment")
parser.add_argument("--bus", type=float, default=1.0, help="width of the top-plate bus, um")
parser.add_argument("--bar", type=float, default=1.0, help="width of the bottom-plate bar, um")
parser.add_argument("name")
parser.add_argument("gds")
args = parser.parse_args()

straps = args.straps if args.straps == "plate" else int(args.straps)
dummies = None if args.dummies == "none" else args.dummies
drawn = mim_array(args.area, args.segments, args.width, rows=args.rows, dummies=dummies, straps=straps,
                  bus=args.bus, bar=args.bar)
layout.write_gds(args.gds, args.name, drawn, ["TOP", "BOT"] + (["VSS"] if dummies else []))
