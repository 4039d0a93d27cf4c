import argparse
from pathlib import Path

from isoplate import block, layout

parser = argparse.ArgumentParser(description="oscillator block drawn from the bank's description and the block schematic")
parser.add_argument("--schematic", default="cells/xosc.spice")
parser.add_argument("--twin", help="also write the same drawing under the top cell xosc_tr here")
parser.add_argument("gds")
args = parser.parse_args()

drawn, ports, labels = block.draw(Path(args.schematic).read_text())
layout.write_gds(args.gds, "xosc", drawn, ports, labels)
if args.twin:
    layout.write_gds(args.twin, "xosc_tr", drawn, ports, labels)
