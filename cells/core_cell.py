import argparse
from pathlib import Path

from isoplate import core, layout

parser = argparse.ArgumentParser(description="core or buffer cell drawn from its subcircuit of the block schematic")
parser.add_argument("--schematic", default="cells/xosc.spice")
parser.add_argument("name", choices=sorted(core.FLOORPLANS))
parser.add_argument("gds")
args = parser.parse_args()

drawn, ports = core.draw(Path(args.schematic).read_text(), core.FLOORPLANS[args.name])
layout.write_gds(args.gds, args.name, drawn, ports)
