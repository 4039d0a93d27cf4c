import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

# devices of the loop besides the XRD chain, each with its numbered copies
LOOP = {"XMD", "XMR", "XMDK", "XMRK", "XPD", "XPC", "XCF", "XCC", "XCD"}
LOOP_NETS = {"DD", "DG", "DS", "RK", "RK2"}
LIMIT = 2.0  # % of Rneg at rest
IREFS = ["9.5u", "10.5u"]


class LoopError(Exception):
    pass


def without_loop(text):
    """The block schematic with the AMPLITUDE LOOP section removed, which must hold the whole loop and nothing else."""
    lines = text.splitlines()
    try:
        start = lines.index("* AMPLITUDE LOOP")
    except ValueError:
        raise LoopError("the schematic has no AMPLITUDE LOOP section") from None
    end = start + 1
    while end < len(lines) and not (lines[end].startswith("* ") and lines[end][2:].isupper()):
        end += 1
    removed = {line.split()[0] for line in lines[start + 1:end] if line.strip() and not line.startswith("*")}
    # copies of a loop device carry a number after its name (XPC2, XMR2)
    devices = {re.sub(r"\d+$", "", name) for name in removed if not name.startswith("XRD")}
    if devices != LOOP or not any(name.startswith("XRD") for name in removed):
        raise LoopError(f"the AMPLITUDE LOOP section holds {', '.join(sorted(removed))}, not the detector, "
                        "its copy and filter, the rest-current sinks, the cascodes, the coupling capacitors "
                        "and the XRD chain")
    kept = lines[:start] + lines[end:]
    for line in kept:
        words = line.split()
        if words and not line.startswith("*") and LOOP_NETS & set(words[1:-1]):
            raise LoopError(f"{words[0]} outside the loop section is on a loop net")
    return "\n".join(kept) + "\n"


def least_rneg(values, corner="ss"):
    """Least Rneg of each IREF at a corner, from a values.csv that signoff sim wrote."""
    try:
        rows = list(csv.DictReader(Path(values).open()))
    except OSError as error:
        raise LoopError(f"{values} not read: {error.strerror}") from error
    found = {}
    for row in rows:
        if row.get("row") != "rneg":
            continue
        where = row.get("where", "").split()
        if len(where) != 2 or where[0] != corner or not where[1].startswith("iref="):
            continue
        try:
            found[where[1][5:]] = float(row["value"])
        except (TypeError, ValueError):
            raise LoopError(f"{values}: rneg at {row.get('where')} is {row.get('value')!r}, not a number") from None
    missing = [iref for iref in IREFS if iref not in found]
    if missing:
        raise LoopError(f"{values} has no rneg at {corner} for IREF {', '.join(missing)}")
    return {iref: found[iref] for iref in IREFS}


def cost(block, reference):
    """Rneg given up to the loop, in % of the reference without it, for each IREF."""
    return {iref: (reference[iref] - block[iref]) / reference[iref] * 100 for iref in IREFS}


def simulate(core, out):
    command = ["signoff", "sim", "signoff/xosc.toml", "rneg", "--corner", "ss", "--schematic", "-D", f"core={core}",
               "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode:
        raise LoopError(f"{' '.join(command)} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return least_rneg(Path(out) / "spec" / "values.csv")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rneg at ss of the block against a variant without the amplitude loop")
    parser.add_argument("--schematic", default="cells/xosc.spice")
    parser.add_argument("--out", default="build/loop")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    variant = out / "xosc_noloop.spice"
    variant.write_text(without_loop(Path(args.schematic).read_text()))
    block = simulate(args.schematic, out / "block")
    reference = simulate(variant, out / "noloop")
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
    except LoopError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
