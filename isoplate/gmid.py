import csv
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from isoplate import models
from isoplate.spice import size_text

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/xosc.toml"
LIMITS = ROOT / "signoff" / "xosc.limits.toml"
CORE = ROOT / "cells" / "xosc.spice"

KIND = "nfet_01v8"
LENGTHS = (0.15, 0.25, 0.5, 1)  # um
CORNERS = ("tt", "ss", "ff")
VDS = 0.7  # V, the core's XO level
VGS_STEP = 0.01  # V
VGS_STEPS = 180  # 0 to 1.8 V
REFERENCE = (10, 2)  # um and fingers of the swept device
CURRENT = 22 * 9.5e-6  # A, P2 at the least IREF
FRACTION = 0.9  # of gm/ID in weak inversion, the widest width tried
FINGER = 5  # um
STEPS = 4  # widths an octave
OCTAVES = 5
GRID = 0.005  # um

COLUMNS = ["vgs", "id_per_w", "gm_over_id", "gds_over_id", "cgg_per_w"]
VALUES = ["row", "where", "value", "unit", "netlist"]
DEVICE = "@m.xm1.msky130_fd_pr__nfet_01v8"
PARAMETERS = ("id", "gm", "gds", "cgg")


class GmidError(Exception):
    pass


def need(tool):
    if not shutil.which(tool):
        raise GmidError(f"{tool} is not on the PATH")


def relative(path):
    """A path as signoff reads it, from the project's root where it lies inside."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# SIGN-OFF SET-UP
def run_signoff(arguments, out, config=CONFIG, schematic=True):
    need("signoff")
    command = ["signoff", "sim", str(config), *arguments, *(["--schematic"] if schematic else []), "--out",
               relative(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # signoff sim exits with 1 when a row misses its limit too, which is a result here, so only a run in
    # which every row was measured and one missed passes with that code
    verdicts = [line for line in result.stdout.splitlines() if line.startswith("row ")]
    measured = all(re.match(r"row \w+, (met|missed)( on the schematic)?: ", line) and "gave no value" not in line
                   for line in verdicts)
    missed = any(re.match(r"row \w+, missed( on the schematic)?: ", line) for line in verdicts)
    if not (result.returncode == 0 or (result.returncode == 1 and measured and missed)):
        raise GmidError(f"{' '.join(command)} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def header(run_deck):
    """The lines of a signoff run deck above its '.include cells.spice', which set the models and the corner."""
    try:
        lines = Path(run_deck).read_text().splitlines()
    except OSError as error:
        raise GmidError(f"{run_deck} not read: {error.strerror}") from error
    if ".include cells.spice" not in lines:
        raise GmidError(f"{run_deck} has no line '.include cells.spice'")
    return "\n".join(lines[:lines.index(".include cells.spice")]) + "\n"


def headers(spec, corners=CORNERS):
    """{corner: header} from the supply runs of a signoff sim, at each corner's own temperature and supply."""
    found = {}
    for corner in corners:
        # the cold rows of the supply bench have folders with a temp_ and vdd_ suffix, which are left out
        folders = sorted(path for path in (Path(spec) / "supply").glob(f"{corner}_iref_*")
                         if re.fullmatch(rf"{corner}_iref_[^_]+", path.name))
        if not folders:
            raise GmidError(f"no supply run at {corner} in {spec}")
        texts = [header(folder / "run.sp") for folder in folders]
        plain = {re.sub(r"^\.param iref=.*\n", "", text, flags=re.M) for text in texts}
        if len(plain) != 1:
            raise GmidError(f"the supply runs at {corner} in {spec} differ in more than IREF")
        if not texts[0].startswith(f"* run at {corner},"):
            raise GmidError(f"{folders[0] / 'run.sp'} does not start with '* run at {corner},'")
        found[corner] = texts[0]
    return found


def setup(out, corners=CORNERS):
    run_signoff(["supply", "--corner", ",".join(corners)], out)
    return headers(Path(out) / "spec", corners)


# LOOKUP TABLES
def sweep_deck(setup_header, l):
    w, nf = REFERENCE
    vectors = " ".join(f"{DEVICE}[{name}]" for name in PARAMETERS)
    return setup_header + "\n".join([
        f"XM1 d g 0 0 sky130_fd_pr__{KIND} w={w} l={size_text(l)} nf={nf}",
        f"Vd d 0 {VDS}",
        "Vg g 0 0",
        ".control",
        f"save {vectors}",
        f"dc vg 0 {VGS_STEPS * VGS_STEP:.2f} {VGS_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata sweep.txt {vectors}",
        ".endc",
        ".end",
    ]) + "\n"


def run_ngspice(folder, deck):
    """Run a deck in its own folder, under signoff's .spiceinit, which holds ngspice to one thread."""
    need("ngspice")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(models.spiceinit())
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve())))
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise GmidError(f"ngspice exited with {result.returncode} in {folder}, see run.log:\n{result.stderr[-2000:]}")
    return result.stdout


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise GmidError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise GmidError(f"{where}: {text}")
    return value


def check_grid(rows, path):
    if len(rows) != VGS_STEPS + 1:
        raise GmidError(f"{path} holds {len(rows)} points, not {VGS_STEPS + 1}")
    for step, row in enumerate(rows):
        if abs(row[0] - step * VGS_STEP) > 1e-6:
            raise GmidError(f"{path}: point {step + 1} is at vgs = {row[0]}, not {step * VGS_STEP:.2f} V")
        if row[1] <= 0:
            raise GmidError(f"{path}: drain current {row[1]} at vgs = {row[0]:.2f} V")


def read_sweep(path):
    """Rows of the lookup table from the wrdata listing of a sweep deck, per um of the reference width."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise GmidError(f"sweep listing {path} not read: {error.strerror}") from error
    names = ["v-sweep"] + [f"{DEVICE}[{name}]" for name in PARAMETERS]
    if not lines or lines[0].split() != names:
        raise GmidError(f"{path} does not start with the vectors {' '.join(names)}")
    listing = []
    for line_number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise GmidError(f"{path}, line {line_number}: {len(words)} values, not {len(names)}")
        listing.append([number(word, f"{path}, line {line_number}") for word in words])
    check_grid(listing, path)
    width = REFERENCE[0]
    return [[vgs, drain / width, gm / drain, gds / drain, cgg / width] for vgs, drain, gm, gds, cgg in listing]


def sweep(folder, setup_header, l):
    (Path(folder) / "sweep.txt").unlink(missing_ok=True)
    run_ngspice(folder, sweep_deck(setup_header, l))
    return read_sweep(Path(folder) / "sweep.txt")


def table_name(corner, l):
    return f"{corner}_l{size_text(l).replace('.', 'p')}.csv"


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows([f"{vgs:.2f}", *(repr(value) for value in rest)] for vgs, *rest in rows)


def read_table(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise GmidError(f"lookup table {path} not read: {error.strerror}") from error
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != COLUMNS:
        raise GmidError(f"lookup table {path} starts with {lines[0] if lines else 'nothing'}, not {COLUMNS}")
    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            raise GmidError(f"lookup table {path}, line {line_number}: {len(line)} columns, not {len(COLUMNS)}")
        rows.append([number(word, f"lookup table {path}, line {line_number}") for word in line])
    check_grid(rows, path)
    return rows


# SIZES
def interpolate(x, points):
    """y at x, linear in log x between the two neighbouring (x, y) points of an ascending list."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            share = math.log(x / x0) / math.log(x1 / x0)
            return y0 + share * (y1 - y0)
    raise GmidError(f"{x:.4g} A/um lies outside the table ({points[0][0]:.4g} to {points[-1][0]:.4g} A/um)")


def gm_over_id(rows, id_per_w):
    points = [(row[1], row[2]) for row in rows]
    if any(x1 <= x0 for (x0, _), (x1, _) in zip(points, points[1:])):
        raise GmidError("the drain current of the table does not rise at every step of vgs")
    return interpolate(id_per_w, points)


def target_density(rows):
    """id_per_w (A/um) at which gm/ID has fallen to FRACTION of its peak, on the strong-inversion side."""
    peak = max(range(len(rows)), key=lambda index: rows[index][2])
    target = FRACTION * rows[peak][2]
    branch = rows[peak:]
    for before, after in zip(branch, branch[1:]):
        if after[2] <= target < before[2]:
            # log id against gm/ID, which falls with current on this branch
            share = (before[2] - target) / (before[2] - after[2])
            return math.exp(math.log(before[1]) + share * (math.log(after[1]) - math.log(before[1])))
    raise GmidError(f"gm/ID never falls to {target:.3g} 1/V above its peak of {rows[peak][2]:.3g} 1/V")


def check_size(w, l, nf):
    try:
        models.check_size(KIND, w, l, nf)
    except ValueError as error:
        raise GmidError(f"w = {size_text(w)}, l = {size_text(l)} um in {nf} fingers: {error}") from None


def ladder(rows, l, current=CURRENT):
    """(w in um, nf) of the widths tried at one length: fingers of FINGER um, from the width at which the ss
    table's gm/ID has fallen to FRACTION of its peak down to a 2**OCTAVES-th of it, 2**(1/STEPS) apart."""
    widest = math.ceil(current / target_density(rows) / FINGER - 1e-9)
    counts = sorted({max(1, round(widest * 2 ** (-step / STEPS))) for step in range(STEPS * OCTAVES + 1)},
                    reverse=True)
    sizes = [(round(nf * FINGER, 6), nf) for nf in counts]
    for w, nf in sizes:
        check_size(w, l, nf)
    return sizes


def third(w, l, nf):
    """(w, nf) of the planted fault, every finger cut to a third and rounded to the nearest 5 nm."""
    finger = round(w / nf / 3 / GRID) * GRID
    width = round(finger * nf, 6)
    check_size(width, l, nf)
    return width, nf


# VARIANTS
def variant(text, w, l, nf):
    """The core schematic with only the size of the Pierce nfet XMN changed."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == ["XMN"]]
    if len(found) != 1:
        raise GmidError(f"the core schematic has {len(found)} lines of XMN, not 1")
    words = lines[found[0]].split()
    sizes = {"w": size_text(w), "l": size_text(l), "nf": str(nf)}
    for key, value in sizes.items():
        places = [index for index, word in enumerate(words) if word.lower().startswith(f"{key}=")]
        if len(places) != 1:
            raise GmidError(f"XMN has {len(places)} {key}= parameters, not 1: {lines[found[0]]}")
        words[places[0]] = f"{key}={value}"
    lines[found[0]] = " ".join(words)
    return "\n".join(lines) + "\n"


def variant_name(w, l):
    return f"xosc_w{size_text(w)}_l{size_text(l)}".replace(".", "p")


# NEGATIVE RESISTANCE
def rneg_row():
    try:
        rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "rneg"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise GmidError(f"{LIMITS} not read: {error}") from error
    if len(rows) != 1 or "min" not in rows[0] or "iref" not in rows[0].get("at", {}):
        raise GmidError(f"{LIMITS} has no single rneg row with a min and IREF values")
    return rows[0]


def rneg_values(text, path, corner="ss"):
    """{IREF: Rneg} at a corner from a values.csv, one for each IREF value of the rneg row. Rows of other
    corners are passed over."""
    irefs = rneg_row()["at"]["iref"]
    expected = [f"{corner} iref={iref}" for iref in irefs]
    table = csv.DictReader(text.splitlines())
    if table.fieldnames != VALUES:
        raise GmidError(f"{path} has the columns {table.fieldnames}, not {VALUES}")
    found = {}
    for entry in table:
        if entry["row"] != "rneg":
            continue
        if None in entry or None in entry.values():
            raise GmidError(f"{path}: the line of rneg at {entry['where']} has not {len(VALUES)} columns")
        if entry["where"].split()[:1] != [corner]:
            continue
        if entry["where"] not in expected or entry["where"] in found:
            raise GmidError(f"{path}: rneg at '{entry['where']}' is not one of {expected} or comes twice")
        if entry["unit"] != "ohm" or entry["netlist"] != "schematic":
            raise GmidError(f"{path}: rneg at {entry['where']} is in {entry['unit']} on the {entry['netlist']}")
        found[entry["where"]] = number(entry["value"], f"{path}, rneg at {entry['where']}")
    missing = [where for where in expected if where not in found]
    if missing:
        raise GmidError(f"{path} has no rneg at {', '.join(missing)}")
    return {iref: found[where] for iref, where in zip(irefs, expected)}


def least_rneg(text, path, corner="ss"):
    """The row's own figure at a corner from a values.csv: the least Rneg over the IREF values of the row."""
    return min(rneg_values(text, path, corner).values())


def read_values(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise GmidError(f"{path} not read: {error.strerror}") from error


def cards(text):
    """Words of each card of a netlist, without comments and blank lines, and .ends without its name."""
    found = [line.split() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    return [words[:1] if words[0].lower() == ".ends" else words for words in found]


def blocks(words):
    """Cards split into each .subckt to its .ends, and each card outside them alone."""
    found, current = [], None
    for card in words:
        if current is None and card[0].lower() == ".subckt":
            current = [card]
        elif current is not None:
            current.append(card)
            if card[0].lower() == ".ends":
                found.append(current)
                current = None
        else:
            found.append([card])
    if current is not None:
        raise GmidError(f"subcircuit {' '.join(current[0][:2])} has no .ends")
    return found


def holds(held, block):
    return any(held[index:index + len(block)] == block for index, words in enumerate(held) if words == block[0])


def check_runs(core, out, corner="ss", bench="rneg"):
    """Every run of a bench at a corner must have simulated the schematic given, each of whose subcircuits and other
    cards its cells.spice holds whole. signoff drops the comments, names each .ends and orders the subcircuits
    by its list of cells."""
    try:
        wanted = cards(Path(core).read_text())
    except OSError as error:
        raise GmidError(f"{core} not read: {error.strerror}") from error
    if not wanted:
        raise GmidError(f"{core} holds no cards")
    parts = blocks(wanted)
    runs = sorted(path for path in (Path(out) / "spec" / bench).glob(f"{corner}*")
                  if path.name == corner or path.name.startswith(f"{corner}_"))
    if not runs:
        raise GmidError(f"no {bench} runs at {corner} in {out}")
    for run in runs:
        netlist = run / "cells.spice"
        held = cards(netlist.read_text()) if netlist.is_file() else []
        if not all(holds(held, part) for part in parts):
            raise GmidError(f"{netlist} does not hold the schematic {core}")


def rneg_run(core, out, corner="ss", config=CONFIG, bank=None):
    """{IREF: Rneg} of the rneg bench at a corner on a core schematic, and on a bank netlist where given, checked
    to have run on them."""
    defines = ["-D", f"core={relative(core)}"] + (["-D", f"bank={relative(bank)}"] if bank else [])
    run_signoff(["rneg", "--corner", corner, *defines], out, config)
    for netlist in [core] + ([bank] if bank else []):
        check_runs(netlist, out, corner)
    path = Path(out) / "spec" / "values.csv"
    return rneg_values(read_values(path), path, corner)


def simulate_rneg(core, out, corner="ss"):
    """Least Rneg of the rneg bench at a corner on a core schematic."""
    return min(rneg_run(core, out, corner).values())


# CHOICE
def choose(candidates):
    """The candidate with the largest Rneg at ss. A tie is not decided."""
    if not candidates:
        raise GmidError("no candidates to choose from")
    best = max(candidate["rneg"] for candidate in candidates)
    winners = [candidate for candidate in candidates if candidate["rneg"] == best]
    if len(winners) != 1:
        raise GmidError(f"{len(winners)} candidates share the largest Rneg of {best} ohm")
    return winners[0]


def proposal(runs):
    """The width of the largest Rneg on one length's ladder, the narrowest where figures tie. It must lie inside
    the ladder, because at either end the optimum may lie past it."""
    if not runs:
        raise GmidError("no runs on the ladder")
    best = max(run["rneg"] for run in runs)
    chosen = min((run for run in runs if run["rneg"] == best), key=lambda run: run["w"])
    widths = sorted(run["w"] for run in runs)
    if chosen["w"] in (widths[0], widths[-1]):
        raise GmidError(f"the largest Rneg ({chosen['rneg']} ohm) lies at the end of the ladder, "
                        f"w = {size_text(chosen['w'])} um of {size_text(widths[0])} to {size_text(widths[-1])} um")
    return chosen
