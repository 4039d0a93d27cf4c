import argparse
import re
import sys
from pathlib import Path

from isoplate import gmid
from isoplate.gmid import GmidError

# devices of the loop besides the XRD chain, each with its numbered copies
LOOP = {"XMD", "XMR", "XMDK", "XMRK", "XPD", "XPC", "XCF", "XCC", "XCD"}
LOOP_NETS = {"DD", "DG", "DS", "RK", "RK2"}
LIMIT = 2.0  # % of Rneg at rest


class LoopError(Exception):
    pass


def card(line):
    words = line.split()
    return words[0].lower() if words else ""


def without_loop(text):
    """The schematic with the AMPLITUDE LOOP section removed, which must hold the whole loop and nothing else.

    The section ends at the next section heading or at the end of its subcircuit, and its nets are looked for
    in the rest of that subcircuit only, because another subcircuit may use the same names.
    """
    lines = text.splitlines()
    try:
        start = lines.index("* AMPLITUDE LOOP")
    except ValueError:
        raise LoopError("the schematic has no AMPLITUDE LOOP section") from None
    end = start + 1
    while end < len(lines) and not (lines[end].startswith("* ") and lines[end][2:].isupper()) \
            and card(lines[end]) not in (".ends", ".subckt"):
        end += 1
    removed = {line.split()[0] for line in lines[start + 1:end] if line.strip() and not line.startswith("*")}
    # copies of a loop device carry a number after its name (XPC2, XMR2)
    devices = {re.sub(r"\d+$", "", name) for name in removed if not name.startswith("XRD")}
    if devices != LOOP or not any(name.startswith("XRD") for name in removed):
        raise LoopError(f"the AMPLITUDE LOOP section holds {', '.join(sorted(removed))}, not the detector, "
                        "its copy and filter, the rest-current sinks, the cascodes, the coupling capacitors "
                        "and the XRD chain")

    # the subcircuit around the section, or the whole file
    bounds = [index for index in range(start) if card(lines[index]) in (".subckt", ".ends")]
    inside = bool(bounds) and card(lines[bounds[-1]]) == ".subckt"
    first = bounds[-1] + 1 if inside else 0
    last = next((index for index in range(end, len(lines)) if card(lines[index]) == ".ends"), len(lines)) \
        if inside else len(lines)
    if inside and LOOP_NETS & set(lines[first - 1].split()[2:]):
        raise LoopError(f"the subcircuit around the loop has a loop net among its ports: {lines[first - 1]}")
    for line in lines[first:start] + lines[end:last]:
        words = line.split()
        if words and not line.startswith("*") and not line.startswith(".") and LOOP_NETS & set(words[1:-1]):
            raise LoopError(f"{words[0]} outside the loop section is on a loop net")
    return "\n".join(lines[:start] + lines[end:]) + "\n"


def cost(block, reference):
    """Rneg given up to the loop, in % of the reference without it, for each IREF."""
    if block.keys() != reference.keys():
        raise LoopError(f"the block has Rneg at IREF {', '.join(block)} and the variant at {', '.join(reference)}")
    return {iref: (reference[iref] - block[iref]) / reference[iref] * 100 for iref in reference}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rneg at ss of the block against a variant without the amplitude loop")
    parser.add_argument("--schematic", type=Path, default=gmid.CORE)
    parser.add_argument("--out", type=Path, default=gmid.ROOT / "build" / "loop")
    args = parser.parse_args(argv)

    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    variant = out / "xosc_noloop.spice"
    variant.write_text(without_loop(args.schematic.read_text()))
    block = gmid.rneg_run(args.schematic, out / "block")
    reference = gmid.rneg_run(variant, out / "noloop")
    worst = 0.0
    print("iref    block_ohm  noloop_ohm  cost_pct")
    for iref, percent in cost(block, reference).items():
        print(f"{iref:6s}  {block[iref]:9.2f}  {reference[iref]:10.2f}  {percent:8.2f}")
        worst = max(worst, percent)
    print(f"loop_cost_pct = {worst:.2f}")
    if worst > LIMIT:
        print(f"the loop costs {worst:.2f}% of Rneg at rest, above its budget of {LIMIT:g}%", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LoopError, GmidError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
