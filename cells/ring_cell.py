import argparse

from isoplate import layout
from isoplate.structures import ring_structure

parser = argparse.ArgumentParser(description="lone guard ring around an empty box")
parser.add_argument("kind", choices=["ptap", "nwell"])
parser.add_argument("size", type=float, help="side of the empty box inside, um")
parser.add_argument("name")
parser.add_argument("gds")
args = parser.parse_args()

layout.write_gds(args.gds, args.name, *ring_structure(args.kind, args.size))
