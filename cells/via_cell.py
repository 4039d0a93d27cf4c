import argparse

from isoplate import layout
from isoplate.structures import via_structure

parser = argparse.ArgumentParser(description="via stack on the drain of a small nfet in its ring")
parser.add_argument("bottom")
parser.add_argument("top")
parser.add_argument("size", type=float, help="side of the stack, um")
parser.add_argument("name")
parser.add_argument("gds")
args = parser.parse_args()

layout.write_gds(args.gds, args.name, *via_structure(args.bottom, args.top, args.size))
