import argparse

from isoplate import layout, structures

parser = argparse.ArgumentParser(description="current mirror test cell")
parser.add_argument("kind", choices=sorted(structures.MIRRORS))
parser.add_argument("name")
parser.add_argument("gds")
args = parser.parse_args()

cell, ports, _, _ = structures.mirror_structure(args.kind)
layout.write_gds(args.gds, args.name, cell, ports)
