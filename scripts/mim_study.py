import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb

from isoplate import layout, mim, tech
from isoplate.mim import mim_array

AREA = 1099.89  # um2 of capm in every split
WIDTH = 6.6  # um, strip width of every split
SPLITS = (5, 10, 15)
COVERAGE = (1, 2, 4, 8, "plate")
BUSES = ((1, 1), (4, 1), (8, 4), (16, 4), (24, 4))  # (top-plate bus, bottom-plate bar) in um
CORNERS = ("tt", "ss", "ff")
GENERATOR = Path(sys.argv[0]).as_posix()  # the script that runs, which is this one or mim_sizes.py


def coverage(drawn):
    """Share of the capm area under met4."""
    capm = kdb.Region([box for layer, box in drawn.shapes if layer == "capm"])
    met4 = kdb.Region([box for layer, box in drawn.shapes if layer == "met4"])
    return (capm & met4).area() / capm.merged().area()


def write_cell(folder, name, drawn, ports):
    layout.write_gds(folder / "gds" / f"{name}.gds", name, drawn, ports)
    text = f"* written by {GENERATOR}\n.subckt {name} {' '.join(ports)}\n{drawn.spice}\n.ends\n"
    (folder / "cells" / f"{name}.spice").write_text(text)


def write_bench(folder, bench, cells, analysis, figure, table, post, row, grounded=()):
    """A deck that drives each cell's top plate with its bottom plate on a 0 V source, and its configuration.

    The cells named in grounded have a third port, VSS, which goes to ground.
    """
    name, column = table
    lines = [f"* {bench}: {column} of each cell, written by {GENERATOR}"]
    control = [".control", analysis, f'echo "cell {column}" > {name}']
    for index, cell in enumerate(cells):
        dummies = " 0" if cell in grounded else ""
        lines += [f"X{index} top{index} bot{index}{dummies} {cell}", f"Vtop{index} top{index} 0 dc 0 ac 1",
                  f"Vbot{index} bot{index} 0 dc 0"]
        control += [f"let value{index} = {figure(index)}", f'echo "{cell} $&value{index}" >> {name}']
    (folder / f"{bench}.sp").write_text("\n".join(lines + control + [".endc", ".end"]) + "\n")

    limits = tomllib.loads(Path("signoff/primitives.limits.toml").read_text())
    config = ['kind = "analog"', 'kit = "sky130"', "", "[library]",
              "cells = [" + ", ".join(f'"{cell}"' for cell in cells) + "]",
              f'layout = "{folder}/gds/{{cell}}.gds"', f'schematic = "{folder}/cells/{{cell}}.spice"',
              'parasitics = "rc"']
    for corner in limits["corner"]:
        config += ["", "[[corner]]"] + [f"{key} = {value!r}".replace("'", '"') for key, value in corner.items()]
    config += ["", "[[bench]]", f'name = "{bench}"', f'deck = "{folder}/{bench}.sp"',
               f'post = ".venv/bin/python -m isoplate.measure.{post} --schematics {folder}/cells --cells {" ".join(cells)}"',
               "", "[[spec]]", 'name = "study"', f'figure = "{bench}.{row}"', "max = 1e9", "stretch = true",
               'reason = "passive structures have no supply"']
    (folder / f"{bench}.toml").write_text("\n".join(config) + "\n")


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


def study_folder(description, default):
    """The run folder given on the command line, with its gds and cells folders made."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--folder", default=default)
    folder = Path(parser.parse_args().folder)
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    return folder


def main():
    folder = study_folder("strap coverage and bus width of the MIM arrays, run by signoff sim", "build/study")

    # CELLS
    shares = {}
    # mim_array refuses four straps or more on 10 um and the whole plate, so the study draws
    # these plates with the generator's drawing without its size limits.
    for straps in COVERAGE:
        name = f"cover_{straps}"
        drawn = mim._array(100, 1, 10, 1, 1.48, None, straps, 1.0, 1.0)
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

    # DECKS AND CONFIGURATIONS
    # Each bench gets a configuration of its own cells, because signoff sim extracts every cell listed.
    write_bench(folder, "caps", plain + splits, "ac lin 1 16meg 16meg",
                lambda index: f"imag(i(vbot{index}))/(2*pi*16e6)", ("caps.txt", "c_farad"),
                f"mim --layouts {folder}/gds --density {splits[-1]}", "formula_error_pct", grounded=splits)
    for bus, bar in BUSES:
        names = [f"split{count}_bus{bus}_bar{bar}" for count in SPLITS]
        write_bench(folder, f"rs_bus{bus}_bar{bar}", names, "ac lin 1 100meg 100meg",
                    lambda index: f"real(-1/i(vtop{index}))", ("rs.txt", "rs_ohm"), "segments", "rs_falling",
                    grounded=names)

    # RUNS
    caps = {corner: simulate(folder / "caps.toml", "caps", corner) for corner in CORNERS}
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
        rs = simulate(folder / f"rs_bus{bus}_bar{bar}.toml", f"rs_bus{bus}_bar{bar}", "tt")
        for count in SPLITS:
            name = f"split{count}_bus{bus}_bar{bar}"
            c = caps["tt"][f"c_ff_{name}"]
            print(f"| {bus}, {bar} | {count} | {rs[f'rs{count}_ohm']:.4f} | {c / 1000:.4f} | "
                  f"{caps['tt'][f'error_pct_{name}']:+.2f}% | {footprints[name]:.0f} | {c / footprints[name]:.3f} |")
        print(f"| {bus}, {bar} | 5/15 | {rs['rs5_over_rs15']:.2f} | | | | |")


if __name__ == "__main__":
    main()
