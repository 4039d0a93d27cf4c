import argparse

from isoplate import layout
from isoplate.structures import res_structure

parser = argparse.ArgumentParser(description="poly resistor chain in its guard ring")
parser.add_argument("length", type=float, help="length of each segment, um")
parser.add_argument("segments", type=int)
parser.add_argument("name")
parser.add_argument("gds")
args = parser.parse_args()

layout.write_gds(args.gds, args.name, *res_structure(args.length, args.segments))
