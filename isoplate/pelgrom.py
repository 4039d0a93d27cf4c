import argparse
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from isoplate import models

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "matched.toml"
REPORT = ROOT / "build" / "signoff" / "matched" / "report.json"
BAND = (0.6, 1.6)  # Pelgrom over Monte Carlo: a factor of 2 falls outside, a 40-sample sigma (about 11 %) inside
SLOPES = ("vth0_slope", "toxe_slope", "voff_slope", "nfactor_slope")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# cell, its instance in benches/mirror.sp, its row in the matched sign-off
MIRRORS = [("mirror_cc", "xcc", "cc_mirror_3sigma"),
           ("mirror_id", "xid", "id_mirror_3sigma"),
           ("mirror_bias", "xbias", "bias_mirror_3sigma"),
           ("mirror_bias_24x3", "xbias24", "bias_24x3_mirror_3sigma")]


class PelgromError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PelgromError(f"{path} not read: {error.strerror}") from error


# KIT
def slopes(device, folder=None):
    """The mismatch parameters of a device in the kit's libs.ref models, by name without the device prefix."""
    folder = Path(folder) if folder else models.pdk_root() / "libs.ref" / "sky130_fd_pr" / "spice"
    path = folder / f"sky130_fd_pr__{device}__mismatch.corner.spice"
    found = {}
    for name, value in re.findall(rf"^\.param\s+sky130_fd_pr__{device}__(\w+)\s*=\s*(\S+)", read(path), re.M):
        if not re.fullmatch(NUMBER, value):
            raise PelgromError(f"{path}: {name} = {value!r} is not a number")
        found[name] = float(value)
    missing = [name for name in SLOPES if name not in found]
    if missing:
        raise PelgromError(f"{path} has no {', '.join(missing)}")
    return found


def draw_scale(device, w, l, slope):
    """What the combined library that signoff loads multiplies a unit's threshold draw, slope / sqrt(w l), by."""
    folder = models.pdk_root() / "libs.tech" / "combined" / "continuous"
    name = f"sw_mm_vth0_sky130_fd_pr__{device}"
    constant = re.search(rf"^\+\s*{name}\s*=\s*({NUMBER})", read(folder / "models_global.spice"), re.M)
    if not constant or float(constant[1]) != slope:
        raise PelgromError(f"{device}: {name} of the combined library is not libs.ref's vth0_slope of {slope}")
    block = re.search(rf"^\.subckt\s+sky130_fd_pr__{device}\s.*?^\.model", read(folder / "models_fet.spice"), re.M | re.S)
    lines = dict(re.findall(r"^\+ (swx_vth|delvto) = \{(.*)\}\s*$", block[0], re.M)) if block else {}
    if "AGAUSS" not in lines.get("delvto", "").replace("swx_vth", lines.get("swx_vth", "")):
        raise PelgromError(f"{device}: no threshold draw found in the combined library's subcircuit")

    # The corner's own shifts only add to the draw or scale with it, so they are set to zero here.
    expression = lines["delvto"].replace("swx_vth", f"({lines.get('swx_vth', '0')})")
    values = {"l": l, "w": w, "mult": 1, "mismatch_factor": 1, "MC_MM_SWITCH": 1, "sqrt": math.sqrt, name: slope}
    values.update(dict.fromkeys(re.findall(r"\bsw_vth0_\w+", expression), 0))
    try:
        shift = [eval(expression.replace("AGAUSS(0,1.0,1)", str(draw)), {"__builtins__": {}}, values) for draw in (0, 1)]
    except (NameError, SyntaxError) as error:
        raise PelgromError(f"{device}: threshold shift {lines['delvto']!r} not evaluated: {error}") from None
    scale = (shift[1] - shift[0]) * math.sqrt(w * l) / slope
    if not scale > 0:
        raise PelgromError(f"{device}: threshold shift {lines['delvto']!r} scales the draw by {scale}")
    return scale


# SCHEMATIC
def units(schematic):
    """(device, w, l, reference instance, reference units, output units) of a mirror whose units are of one size."""
    unit = r"^(X\w+)\s+(IN|OUT)\s+IN\s+\S+\s+\S+\s+sky130_fd_pr__(\w+)\s+w=(\S+)\s+l=(\S+)"
    found = re.findall(unit, read(schematic), re.M)
    sizes = {(device, w, l) for _, _, device, w, l in found}
    sides = [[name for name, drain, *_ in found if drain == side] for side in ("IN", "OUT")]
    if len(sizes) != 1 or not all(sides):
        raise PelgromError(f"{schematic}: not a mirror of units of one size on an IN and an OUT side")
    device, w, l = sizes.pop()
    return device, float(w), float(l), sides[0][0].lower(), len(sides[0]), len(sides[1])


# OPERATING POINT
def setup(config=CONFIG):
    """The tt corner, the schematics and the mirror bench of the matched sign-off."""
    try:
        signoff = tomllib.loads(read(config))
        corner = next(entry for entry in tomllib.loads(read(ROOT / signoff["include"]))["corner"] if entry["name"] == "tt")
        library = signoff["library"]
        schematics = {cell: ROOT / library["schematic"].format(cell=cell) for cell in library["cells"]}
        bench = ROOT / next(entry["deck"] for entry in signoff["bench"] if entry["name"] == "mirror")
    except (tomllib.TOMLDecodeError, KeyError, StopIteration) as error:
        raise PelgromError(f"{config}: no tt corner, schematics or mirror bench read ({error!r})") from None
    missing = [cell for cell, _, _ in MIRRORS if cell not in schematics]
    if missing:
        raise PelgromError(f"{config} lists no {', '.join(missing)}")
    return corner, schematics, bench


def gm_over_id(config=CONFIG):
    """gm/ID (1/V) of each mirror's first reference unit in one .op of the bench at tt on the schematics, no mismatch."""
    corner, schematics, bench = setup(config)
    title, *body = read(bench).splitlines()
    header = [f".lib {models.library()} tt", ".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    header += [f".include {path}" for path in schematics.values()]
    prints = []
    for cell, instance, _ in MIRRORS:
        device, _, _, unit, _, _ = units(schematics[cell])
        path = f"@m.{instance}.{unit}.msky130_fd_pr__{device}"
        prints += [f"let gm_id_{cell} = {path}[gm]/{path}[id]", f"print gm_id_{cell}"]
    if ".endc" not in body:
        raise PelgromError(f"{bench} has no .control block")
    end = len(body) - body[::-1].index(".endc") - 1
    deck = "\n".join([title, *header, *body[:end], *prints, *body[end:]]) + "\n"

    with tempfile.TemporaryDirectory(prefix="pelgrom") as folder:
        (Path(folder) / ".spiceinit").write_text(models.spiceinit())
        (Path(folder) / "mirror.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "mirror.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, SPICE_USERINIT_DIR=folder))
    errors = [line for line in done.stdout.lower().splitlines() if line.startswith("error")]
    if done.returncode or errors:
        raise PelgromError(f"ngspice failed on the mirror bench: {(errors or done.stderr.splitlines() or ['?'])[-1]}")
    found = {name: float(value) for name, value in re.findall(rf"^gm_id_(\w+) = ({NUMBER})$", done.stdout, re.M)}
    for cell, _, _ in MIRRORS:
        if not found.get(cell, 0) > 0:
            raise PelgromError(f"ngspice printed no positive gm/ID for {cell}")
    return found


# PELGROM
def side_sigma(slope, area, scale=1.0):
    """Sigma (V) of the threshold of a side of parallel units of area um2 in all."""
    return scale * slope / math.sqrt(area)


def ratio_sigma(gm_id, reference, output):
    """Sigma (%) of output over reference current from the sigmas (V) of the two sides' thresholds."""
    return 100 * gm_id * math.hypot(reference, output)


def pelgrom(config=CONFIG):
    """{cell: (gm/ID, sigma of the threshold difference in V, sigma of the ratio in %)} at tt."""
    gm_id = gm_over_id(config)
    schematics = setup(config)[1]
    found = {}
    for cell, _, _ in MIRRORS:
        device, w, l, _, reference, output = units(schematics[cell])
        # The combined library draws the threshold alone (its deltox line is a comment), so the toxe, voff and
        # nfactor slopes of libs.ref never reach signoff's Monte Carlo and are left out here.
        slope = slopes(device)["vth0_slope"]
        scale = draw_scale(device, w, l, slope)
        sides = [side_sigma(slope, count * w * l, scale) for count in (reference, output)]
        found[cell] = gm_id[cell], math.hypot(*sides), ratio_sigma(gm_id[cell], *sides)
    return found


# MONTE CARLO
def monte_carlo(row, report=REPORT):
    """(sigma in %, samples) of a 3sigma row of a sign-off report, from its pair of mean minus and plus three sigma."""
    try:
        spec = json.loads(read(report))["checks"]["spec"]
        texts = [item["text"] for item in spec["items"] if item["name"] == row]
        texts += [note for note in spec["notes"] if re.match(rf"stretch row {row}\b", note)]
    except (ValueError, KeyError, TypeError) as error:
        raise PelgromError(f"{report} is not a sign-off report with a spec check: {error!r}") from None
    pairs = [re.search(rf"at tt, 3sigma of (\d+) samples; 2 values from ({NUMBER}) to ({NUMBER})", text) for text in texts]
    if len(pairs) != 1 or not pairs[0]:
        raise PelgromError(f"{report} has no tt 3sigma row {row}")
    samples, first, second = pairs[0].groups()
    return abs(float(second) - float(first)) / 6, int(samples)


def agrees(pelgrom_sigma, monte_carlo_sigma, band=BAND):
    return band[0] <= pelgrom_sigma / monte_carlo_sigma <= band[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pelgrom sigma of each mirror against the Monte Carlo sigma of a sign-off")
    parser.add_argument("--report", type=Path, default=REPORT)
    args = parser.parse_args(argv)

    sampled = {cell: monte_carlo(row, args.report) for cell, _, row in MIRRORS}
    print(f"{'mirror':17} {'gm/ID 1/V':>9} {'dVt mV':>7} {'Pelgrom %':>9} {'MC %':>7} {'samples':>7} {'ratio':>6}  "
          f"in {BAND[0]}..{BAND[1]}")
    for cell, (gm_id, threshold, sigma) in pelgrom().items():
        mc, samples = sampled[cell]
        print(f"{cell:17} {gm_id:9.3f} {threshold * 1e3:7.4f} {sigma:9.4f} {mc:7.4f} {samples:7d} {sigma / mc:6.3f}  "
              f"{'yes' if agrees(sigma, mc) else 'no'}")


if __name__ == "__main__":
    try:
        main()
    except PelgromError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
