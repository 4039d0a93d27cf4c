import argparse

from isoplate import guard, layout, tech
from isoplate.mos import mos
from isoplate.via import via_stack

parser = argparse.ArgumentParser(description="via stack on the drain of a small nfet in its ring")
parser.add_argument("bottom")
parser.add_argument("top")
parser.add_argument("size", type=float, help="side of the stack, um")
parser.add_argument("name")
parser.add_argument("gds")
args = parser.parse_args()

device = mos("nfet_01v8", 0.42, 0.15, 1)
drain = device.pins["D"].box
space = tech.dbu(tech.rule("m3.2"))
stack = via_stack(args.bottom, args.top, args.size, args.size).moved(device.bbox().right + space, drain.bottom)

# met1 bridge from the drain rail to the stack
device.add("met1", drain.left, drain.bottom, stack.pins["met1"].box.left, drain.top)
cell = device.merge(stack)
cell.pin("D", args.top, stack.pins[args.top].box)
cell.merge(guard.ptap_ring(guard.outline(cell), net="B"))
layout.write_gds(args.gds, args.name, cell, ["D", "G", "S", "B"])
