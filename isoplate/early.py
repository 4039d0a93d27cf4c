import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from isoplate import gmid
from isoplate.gmid import GmidError, ROOT, relative

CELLS = ("core", "buffer", "bank")
PARASITICS = ("rc", "c")
RECORD_US = 2.0  # simulated us of each rate run
DUTY = ROOT / "benches" / "duty.sp"
BANK = ROOT / "cells" / "bank.spice"

# which cells come from the extraction in each rate run; the buffer goes with the core
MIXES = {"schematic": set(), "core": {"core", "buffer"}, "bank": {"bank"}, "all": {"core", "buffer", "bank"}}


class EarlyError(Exception):
    pass


# CONFIGURATION
def config_text(text, parasitics, deck):
    """The block's configuration with the three cells on one kind of parasitics, and a rate bench."""
    parts = re.split(r"(?m)^(?=\[)", text)
    found = set()
    for number, part in enumerate(parts):
        name = re.search(r'(?m)^name = "(\w+)"$', part)
        if part.startswith("[[cell]]") and name and name.group(1) in CELLS:
            parts[number], count = re.subn(r'(?m)^parasitics = "\w+"$', f'parasitics = "{parasitics}"', part)
            if count != 1:
                raise EarlyError(f"cell {name.group(1)} has {count} parasitics lines, not one")
            found.add(name.group(1))
    missing = [cell for cell in CELLS if cell not in found]
    if missing:
        raise EarlyError(f"the configuration has no [[cell]] {missing[0]}")
    return "".join(parts) + f'\n[[bench]]\nname = "rate"\ndeck = "{deck}"\n'


def rate_deck(text):
    """The duty deck's circuit, with the transient of its first code cut to RECORD_US and three nodes saved.

    Nothing else is stored, because the rc netlists hold some 30,000 nodes. ngspice prints the CPU time of the
    operating point and transient together.
    """
    lines = text.splitlines()
    if ".control" not in lines:
        raise EarlyError("the duty deck has no .control line")
    circuit = lines[:lines.index(".control")]
    tran = [line for line in lines[lines.index(".control"):] if line.split()[:1] == ["tran"]]
    if not tran:
        raise EarlyError("the duty deck runs no transient")
    step = tran[0].split()[1]
    return "\n".join(circuit + [
        ".control",
        "save xi xo clkout",
        f"tran {step} {RECORD_US:g}u",
        "rusage time",
        ".endc",
        ".end",
    ]) + "\n"


# NETLISTS
def subcircuit(text, name, where):
    """The lines of one .subckt, from its header to its .ends."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] == [".subckt", name] or line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise EarlyError(f"{where} holds {len(starts)} subcircuits {name}, not one")
    ends = [index for index in range(starts[0] + 1, len(lines)) if lines[index].lower().split()[:1] == [".ends"]]
    if not ends:
        raise EarlyError(f"{where}: subcircuit {name} has no .ends")
    inner = [line for line in lines[starts[0] + 1:ends[0]] if line.lower().split()[:1] == [".subckt"]]
    if inner:
        raise EarlyError(f"{where}: subcircuit {name} is not closed before {inner[0]}")
    return lines[starts[0]:ends[0] + 1]


def core_side(core, buffer, schematic, where):
    """Extracted core and buffer with the block's own subcircuit and its twin's from the schematic."""
    return "\n".join(subcircuit(core, "core", where["core"]) + [""] + subcircuit(buffer, "buffer", where["buffer"])
                     + [""] + subcircuit(schematic, "xosc", where["xosc"])
                     + [""] + subcircuit(schematic, "xosc_tr", where["xosc"])) + "\n"


# FIGURES
def analysis_time(log, where):
    """ngspice's 'Total analysis time', in s, from the log of one run."""
    found = [line for line in log.splitlines() if line.startswith("Total analysis time")]
    if len(found) != 1:
        raise EarlyError(f"{where} has {len(found)} lines of total analysis time, not one")
    match = re.fullmatch(r"Total analysis time \(seconds\) = (\S+)\s*", found[0])
    try:
        seconds = float(match.group(1)) if match else None
    except ValueError:
        seconds = None
    if seconds is None or not 0 < seconds < float("inf"):
        raise EarlyError(f"{where}: {found[0]!r} is not a time")
    return seconds


def rate_log(out):
    """The log of the one rate run in a signoff sim folder."""
    logs = sorted(Path(out).glob("spec/rate/*/run.log"))
    if len(logs) != 1:
        raise EarlyError(f"{out} holds {len(logs)} rate runs, not one")
    return logs[0]


# RUNS
def signoff(arguments):
    gmid.need("signoff")
    result = subprocess.run(["signoff", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise EarlyError(f"signoff {' '.join(arguments)} exited with {result.returncode}:\n"
                         f"{result.stdout[-3000:]}{result.stderr[-3000:]}")
    return result.stdout


def extract(config, folder):
    """signoff extract of the three cells, copied out of signoff's shared folder."""
    signoff(["extract", relative(config), *CELLS])
    folder.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        shutil.copyfile(ROOT / "build" / "extracted" / f"{cell}.spice", folder / f"{cell}.spice")


def netlists(folder, mix):
    """The core and bank netlists of one mix, from the extraction in folder or from the schematics."""
    if not mix & {"core", "buffer"}:
        core = gmid.CORE
    else:
        core = folder / "core_side.spice"
    bank = folder / "bank.spice" if "bank" in mix else BANK
    return core, bank


def rate(config, core, bank, out):
    gmid.run_signoff(["rate", "--corner", "tt", "-D", f"core={relative(core)}", "-D", f"bank={relative(bank)}"],
                     out, relative(config))
    for netlist in (core, bank):
        gmid.check_runs(netlist, out, "tt", "rate")
    log = rate_log(out)
    return analysis_time(log.read_text(), log) / RECORD_US


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rneg at ss on the extracted core, buffer and bank, and the duty "
                                     "deck's CPU time per simulated us on rc and c netlists")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "early")
    parser.add_argument("--jobs", type=int, default=6)
    args = parser.parse_args(argv)

    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    deck = out / "rate.sp"
    deck.write_text(rate_deck(DUTY.read_text()))
    schematic = gmid.CORE.read_text()
    configs = {}
    for parasitics in PARASITICS:
        configs[parasitics] = out / f"xosc_{parasitics}.toml"
        configs[parasitics].write_text(config_text((ROOT / gmid.CONFIG).read_text(), parasitics, relative(deck)))
        folder = out / parasitics
        extract(configs[parasitics], folder)
        texts = {cell: (folder / f"{cell}.spice").read_text() for cell in ("core", "buffer")}
        where = {"core": folder / "core.spice", "buffer": folder / "buffer.spice", "xosc": gmid.CORE}
        (folder / "core_side.spice").write_text(core_side(texts["core"], texts["buffer"], schematic, where))

    # Rneg at ss, schematic against all three extracted with rc
    core, bank = netlists(out / "rc", MIXES["all"])
    rneg = {"schematic": gmid.rneg_run(gmid.CORE, out / "rneg_schematic", "ss", configs["rc"], BANK),
            "rc": gmid.rneg_run(core, out / "rneg_rc", "ss", configs["rc"], bank)}
    print("| IREF | schematic Rneg (Ohm) | extracted rc Rneg (Ohm) | change (%) |")
    print("|---|---|---|---|")
    for iref in rneg["schematic"]:
        before, after = rneg["schematic"][iref], rneg["rc"][iref]
        print(f"| {iref} | {before:.2f} | {after:.2f} | {(after - before) / before * 100:+.1f} |")
    print(f"rneg_ss_schematic_ohm = {min(rneg['schematic'].values()):.2f}")
    print(f"rneg_ss_rc_ohm = {min(rneg['rc'].values()):.2f}")

    # rates, one thread each, every run under a configuration of its own name so that no two share signoff's folder
    runs = [("schematic", "rc")] + [(mix, parasitics) for parasitics in PARASITICS
                                    for mix in MIXES if mix != "schematic"]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {}
        for mix, parasitics in runs:
            name = f"rate_{mix}_{parasitics}" if mix != "schematic" else "rate_schematic"
            config = out / f"{name}.toml"
            shutil.copyfile(configs[parasitics], config)
            core, bank = netlists(out / parasitics, MIXES[mix])
            futures[name] = pool.submit(rate, config, core, bank, out / name)
        rates = {name: future.result() for name, future in futures.items()}
    print()
    print(f"| extracted | netlists | CPU s per simulated us at tt ({RECORD_US:g} us, one thread) |")
    print("|---|---|---|")
    for (mix, parasitics), seconds in zip(runs, rates.values()):
        cells = ", ".join(sorted(MIXES[mix])) or "none"
        print(f"| {cells} | {parasitics if MIXES[mix] else 'schematic'} | {seconds:.1f} |")
    for name, seconds in rates.items():
        print(f"{name}_s_per_us = {seconds:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (EarlyError, GmidError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
