import argparse
from pathlib import Path

from isoplate import bank, layout

parser = argparse.ArgumentParser(description="load bank of both crystal nodes, layout and schematic")
parser.add_argument("--schematic", help="also write the schematic here")
parser.add_argument("name")
parser.add_argument("gds")
args = parser.parse_args()

drawn, ports, spice = bank.bank()
layout.write_gds(args.gds, args.name, drawn, ports)
if args.schematic:
    Path(args.schematic).write_text(bank.header() + spice + "\n")
