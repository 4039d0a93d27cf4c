import argparse

from isoplate import layout
from isoplate.structures import mos_structure

parser = argparse.ArgumentParser(description="MOS test structure in its guard ring")
parser.add_argument("kind", choices=["nfet_01v8", "pfet_01v8"])
parser.add_argument("w", type=float)
parser.add_argument("l", type=float)
parser.add_argument("nf", type=int)
parser.add_argument("name")
parser.add_argument("gds")
args = parser.parse_args()

layout.write_gds(args.gds, args.name, *mos_structure(args.kind, args.w, args.l, args.nf))
