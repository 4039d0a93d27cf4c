import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb

from isoplate import layout, tech
from isoplate.mim import mim_array

AREA = 1099.89  # um2 of capm in every split
WIDTH = 6.6  # um, strip width of every split
SPLITS = (5, 10, 15)
COVERAGE = (1, 2, 4, 8, "plate")
BUSES = ((1, 1), (4, 1), (8, 4), (16, 4), (24, 4))  # (top-plate bus, bottom-plate bar) in um
CORNERS = ("tt", "ss", "ff")


def coverage(drawn):
    """Share of the capm area under met4."""
    capm = kdb.Region([box for layer, box in drawn.shapes if layer == "capm"])
    met4 = kdb.Region([box for layer, box in drawn.shapes if layer == "met4"])
    return (capm & met4).area() / capm.merged().area()


def write_cell(folder, name, drawn, ports):
    layout.write_gds(folder / "gds" / f"{name}.gds", name, drawn, ports)
    text = f"* written by scripts/mim_study.py\n.subckt {name} {' '.join(ports)}\n{drawn.spice}\n.ends\n"
    (folder / "cells" / f"{name}.spice").write_text(text)


def figures(log):
    found = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def simulate(config, bench, corner):
    command = ["signoff", "sim", str(config), bench, "--corner", corner]
    result = subprocess.run(command, capture_output=True, text=True)
    log = Path("build/signoff") / f"{config.stem}.sim.{bench}" / "spec" / bench / corner / "post.log"
    if result.returncode or not log.is_file():
        sys.exit(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    return figures(log)


def main():
    parser = argparse.ArgumentParser(description="strap coverage and bus width of the MIM arrays, run by signoff sim")
    parser.add_argument("--folder", default="build/study")
    args = parser.parse_args()
    folder = Path(args.folder)
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    (folder / "cells").mkdir(parents=True, exist_ok=True)

    # CELLS
    shares = {}
    for straps in COVERAGE:
        name = f"cover_{straps}"
        drawn = mim_array(100, 1, 10, dummies=None, straps=straps)
        shares[name] = coverage(drawn)
        write_cell(folder, name, drawn, ["TOP", "BOT"])
    footprints = {}
    for bus, bar in BUSES:
        for count in SPLITS:
            name = f"split{count}_bus{bus}_bar{bar}"
            drawn = mim_array(AREA, count, WIDTH, bus=bus, bar=bar)
            footprints[name] = tech.um(tech.um(drawn.bbox().area()))
            write_cell(folder, name, drawn, ["TOP", "BOT", "VSS"])
    plain = list(shares)
    splits = list(footprints)

    # DECKS
    lines = ["* strap coverage and bus studies: C between the plates at 16 MHz"]
    control = [".control", "ac lin 1 16meg 16meg", 'echo "cell c_farad" > caps.txt']
    for index, name in enumerate(plain + splits):
        ground = "" if name in plain else " 0"
        lines += [f"X{index} top{index} bot{index}{ground} {name}", f"Vtop{index} top{index} 0 dc 0 ac 1",
                  f"Vbot{index} bot{index} 0 dc 0"]
        control += [f"let c{index} = imag(i(vbot{index}))/(2*pi*16e6)", f'echo "{name} $&c{index}" >> caps.txt']
    (folder / "caps.sp").write_text("\n".join(lines + control + [".endc", ".end"]) + "\n")
    for bus, bar in BUSES:
        names = [f"split{count}_bus{bus}_bar{bar}" for count in SPLITS]
        lines = [f"* bus {bus} um, bar {bar} um: Rs as Re(Z) at 100 MHz"]
        control = [".control", "ac lin 1 100meg 100meg", 'echo "cell rs_ohm" > rs.txt']
        for index, name in enumerate(names):
            lines += [f"X{index} top{index} 0 0 {name}", f"V{index} top{index} 0 dc 0 ac 1"]
            control += [f"let rs{index} = real(-1/i(v{index}))", f'echo "{name} $&rs{index}" >> rs.txt']
        (folder / f"rs_bus{bus}_bar{bar}.sp").write_text("\n".join(lines + control + [".endc", ".end"]) + "\n")

    # CONFIGURATION
    limits = tomllib.loads(Path("signoff/primitives.limits.toml").read_text())
    config = ['kind = "analog"', 'kit = "sky130"', "", "[library]",
              "cells = [" + ", ".join(f'"{name}"' for name in plain + splits) + "]",
              f'layout = "{folder}/gds/{{cell}}.gds"', f'schematic = "{folder}/cells/{{cell}}.spice"',
              'parasitics = "rc"']
    for corner in limits["corner"]:
        config += ["", "[[corner]]"] + [f"{key} = {value!r}".replace("'", '"') for key, value in corner.items()]
    config += ["", "[[bench]]", 'name = "caps"', f'deck = "{folder}/caps.sp"',
               f'post = ".venv/bin/python -m isoplate.measure.mim --schematics {folder}/cells --layouts {folder}/gds '
               f'--cells {" ".join(plain + splits)} --density {splits[-1]}"']
    for bus, bar in BUSES:
        names = " ".join(f"split{count}_bus{bus}_bar{bar}" for count in SPLITS)
        config += ["", "[[bench]]", f'name = "rs_bus{bus}_bar{bar}"', f'deck = "{folder}/rs_bus{bus}_bar{bar}.sp"',
                   f'post = ".venv/bin/python -m isoplate.measure.segments --schematics {folder}/cells --cells {names}"']
    config += ["", "[[spec]]", 'name = "study"', 'figure = "caps.formula_error_pct"', "max = 100", "stretch = true",
               'reason = "passive structures have no supply"']
    path = folder / "study.toml"
    path.write_text("\n".join(config) + "\n")

    # RUNS
    caps = {corner: simulate(path, "caps", corner) for corner in CORNERS}
    print("## Formula error against strap coverage (10 x 10 um unit)\n")
    print("| Straps | met4 over capm | " + " | ".join(f"error at {corner}" for corner in CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for name in plain:
        errors = " | ".join(f"{caps[corner][f'error_pct_{name}']:+.2f}%" for corner in CORNERS)
        print(f"| {name.removeprefix('cover_')} | {100 * shares[name]:.1f}% | {errors} |")

    print("\n## Rs and C against segment count and bus width (tt)\n")
    print("| Bus, bar (um) | N | Rs (Ohm) | C (pF) | error | footprint (um2) | density (fF/um2) |")
    print("|---|---|---|---|---|---|---|")
    for bus, bar in BUSES:
        rs = simulate(path, f"rs_bus{bus}_bar{bar}", "tt")
        for count in SPLITS:
            name = f"split{count}_bus{bus}_bar{bar}"
            c = caps["tt"][f"c_ff_{name}"]
            print(f"| {bus}, {bar} | {count} | {rs[f'rs{count}_ohm']:.4f} | {c / 1000:.4f} | "
                  f"{caps['tt'][f'error_pct_{name}']:+.2f}% | {footprints[name]:.0f} | {c / footprints[name]:.3f} |")
        print(f"| {bus}, {bar} | 5/15 | {rs['rs5_over_rs15']:.2f} | | | | |")


if __name__ == "__main__":
    main()
