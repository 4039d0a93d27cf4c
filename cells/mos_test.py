import argparse

from isoplate import guard, layout
from isoplate.mos import mos

parser = argparse.ArgumentParser(description="MOS test structure in its guard ring")
parser.add_argument("kind", choices=["nfet_01v8", "pfet_01v8"])
parser.add_argument("w", type=float)
parser.add_argument("l", type=float)
parser.add_argument("nf", type=int)
parser.add_argument("name")
parser.add_argument("gds")
args = parser.parse_args()

device = mos(args.kind, args.w, args.l, args.nf)
ring = guard.nwell_ring if args.kind.startswith("p") else guard.ptap_ring
cell = device.merge(ring(guard.outline(device), net="B"))
layout.write_gds(args.gds, args.name, cell, ["D", "G", "S", "B"])
