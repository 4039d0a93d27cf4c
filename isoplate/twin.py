import argparse
import re
import sys
from pathlib import Path

from isoplate import gmid
from isoplate.gmid import GmidError, ROOT, relative

DUTY = ROOT / "benches" / "duty.sp"
CODES = (0, 31)
MINUTES = 150  # the rc block runs at some 75 s per simulated us, and the deck simulates 27 us

# How far the twin may stray from the rc netlist. A larger swing, a lower floor and more drive are on the safe
# side of their rows, so the twin passes there whatever the gap.
DUTY_POINTS = 0.2
PEAK_PCT = 1.0
FLOOR_V = 0.010
DRIVE_PCT = 2.0
FIGURES = ("duty_pct", "vdg_peak_v", "v_floor_v", "drive_uw")


class TwinError(Exception):
    pass


# DECK AND CONFIGURATION
def rc_deck(text):
    """The duty deck on the block itself in place of its twin."""
    lines = text.splitlines()
    top = [number for number, line in enumerate(lines) if line.split()[:1] == ["Xdut"]]
    if len(top) != 1 or lines[top[0]].split()[-1] != "xosc_tr":
        raise TwinError("the duty deck has no one Xdut line on xosc_tr")
    lines[top[0]] = " ".join(lines[top[0]].split()[:-1] + ["xosc"])
    return "\n".join(lines) + "\n"


def config_text(text, deck):
    post = re.search(r'(?ms)^\[\[bench\]\]\nname = "duty"\n.*?^post = "([^"]+)"$', text)
    if not post:
        raise TwinError("the configuration has no duty bench with a post script")
    return text + f'\n[[bench]]\nname = "duty_rc"\ndeck = "{deck}"\npost = "{post.group(1)}"\nminutes = {MINUTES}\n'


# FIGURES
def read_post(text, where):
    """{code: {figure: value}} from the duty post script's output."""
    found = {}
    code = None
    for line in text.splitlines():
        heading = re.fullmatch(r"code (\d+), floor on \S+", line)
        if heading:
            code = int(heading.group(1))
            if code in found:
                raise TwinError(f"{where}: code {code} is given twice")
            found[code] = {}
            continue
        figure = re.fullmatch(r"(\w+) = (\S+)", line)
        if figure and code is not None and figure.group(1) in FIGURES:
            try:
                value = float(figure.group(2))
            except ValueError:
                value = None
            if value is None or value != value or abs(value) == float("inf"):
                raise TwinError(f"{where}: {line!r} is not a number")
            found[code][figure.group(1)] = value
    for code in CODES:
        missing = [name for name in FIGURES if name not in found.get(code, {})]
        if missing:
            raise TwinError(f"{where}: code {code} has no {', '.join(missing)}")
    return found


def misses(twin, rc):
    """The figures in which the twin strays from the rc netlist past its allowance, as messages."""
    found = []
    for code in CODES:
        first, second = twin[code], rc[code]
        if abs(first["duty_pct"] - second["duty_pct"]) > DUTY_POINTS:
            found.append(f"code {code}: duty {first['duty_pct']:.3f}% against {second['duty_pct']:.3f}%")
        peak = (first["vdg_peak_v"] - second["vdg_peak_v"]) / second["vdg_peak_v"] * 100
        if peak < -PEAK_PCT:
            found.append(f"code {code}: drain-gate peak {peak:+.2f}% of the rc figure")
        if first["v_floor_v"] - second["v_floor_v"] > FLOOR_V:
            found.append(f"code {code}: floor {first['v_floor_v']:.4f} V against {second['v_floor_v']:.4f} V")
        drive = (first["drive_uw"] - second["drive_uw"]) / second["drive_uw"] * 100
        if drive < -DRIVE_PCT:
            found.append(f"code {code}: drive {drive:+.2f}% of the rc figure")
    return found


def post_log(out, bench):
    path = Path(out) / "spec" / bench / "tt" / "post.log"
    try:
        return read_post(path.read_text(), path)
    except OSError as error:
        raise TwinError(f"{path} not read: {error.strerror}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description="The duty bench at tt on the block's rc netlist against its twin")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "twin")
    parser.add_argument("--compare-only", action="store_true", help="read the runs already in --out")
    args = parser.parse_args(argv)

    out = args.out.resolve()
    if not args.compare_only:
        out.mkdir(parents=True, exist_ok=True)
        deck = out / "duty_rc.sp"
        deck.write_text(rc_deck(DUTY.read_text()))
        config = out / "xosc_twin.toml"
        config.write_text(config_text((ROOT / gmid.CONFIG).read_text(), relative(deck)))
        runs = out / "run"
        gmid.need("signoff")
        gmid.run_signoff(["duty", "duty_rc", "--corner", "tt"], runs, relative(config), schematic=False)
    twin, rc = post_log(out / "run", "duty"), post_log(out / "run", "duty_rc")
    print("| code | figure | twin (c) | block (rc) |")
    print("|---|---|---|---|")
    for code in CODES:
        for name in FIGURES:
            print(f"| {code} | {name} | {twin[code][name]:g} | {rc[code][name]:g} |")
    found = misses(twin, rc)
    for message in found:
        print(f"twin misses: {message}", file=sys.stderr)
    print(f"twin_misses = {len(found)}")
    return 1 if found else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TwinError, GmidError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
