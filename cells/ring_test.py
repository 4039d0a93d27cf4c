import argparse

from isoplate import guard, layout

parser = argparse.ArgumentParser(description="lone guard ring around an empty box")
parser.add_argument("kind", choices=["ptap", "nwell"])
parser.add_argument("size", type=float, help="side of the empty box inside, um")
parser.add_argument("name")
parser.add_argument("gds")
args = parser.parse_args()

ring = guard.ptap_ring if args.kind == "ptap" else guard.nwell_ring
layout.write_gds(args.gds, args.name, ring((0, 0, args.size, args.size), net="B"), ["B"])
