import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

from isoplate import models
from isoplate.spice import size_text

# P1 w, l in um and fingers
SIZES = ((16, 2, 4), (16, 4, 4), (32, 2, 8), (24, 3, 6), (32, 4, 8), (64, 4, 16), (48, 6, 12), (64, 8, 16))
COPIES = 22  # P2 over P1
CORNERS = ("tt", "ss", "ff")
SAMPLES = 40
BENCH = "mirror_study"
VSG_MOST = 1.17  # V at 10.5 uA, ss
BOUNDS = (3, 1.5)  # % for mean plus and minus three sigma

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def cell_name(w, l, nf):
    return f"bias_{size_text(w)}x{size_text(l)}_nf{nf}".replace(".", "p")


def write_cell(folder, w, l, nf):
    device = f"sky130_fd_pr__pfet_01v8 w={size_text(w)} l={size_text(l)} nf={nf}"
    lines = [f"* bias mirror of P1 {size_text(w)}/{size_text(l)} um in {nf} fingers and P2 of {COPIES} copies, "
             "written by scripts/mirror_study.py", f".subckt {cell_name(w, l, nf)} IN OUT S B",
             f"XP1 IN IN S B {device}"]
    lines += [f"XP2_{index} OUT IN S B {device}" for index in range(1, COPIES + 1)]
    (folder / "cells" / f"{cell_name(w, l, nf)}.spice").write_text("\n".join(lines + [".ends"]) + "\n")


def write_bench(folder, cells):
    """The output error of each cell at 10 uA into the Pierce drain level, and VSG of a second copy at 10.5 uA."""
    lines = ["* bias mirror sizes: output error at 10 uA and VSG of P1 at 10.5 uA, written by scripts/mirror_study.py",
             "Vdd vdd 0 {vdd}", f"Idrain vdd drain {COPIES * 10}u",
             "Xpierce drain drain 0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16", "Ehold hold 0 drain 0 1"]
    control = [".control", "op"]
    for index, cell in enumerate(cells):
        lines += [f"X{index} in{index} out{index} vdd vdd {cell}", f"Iref{index} in{index} 0 10u",
                  f"Vout{index} out{index} hold 0",
                  f"Xvsg{index} vin{index} hold vdd vdd {cell}", f"Ivsg{index} vin{index} 0 10.5u"]
        control += [f"let error{index} = (i(vout{index})/({COPIES}*10u) - 1)*100",
                    f"let vsg{index} = v(vdd) - v(vin{index})",
                    f'echo "error_{cell} = $&error{index}"', f'echo "vsg_{cell} = $&vsg{index}"']
    control += ["let drain = v(drain)", 'echo "drain_v = $&drain"', ".endc", ".end"]
    (folder / f"{BENCH}.sp").write_text("\n".join(lines + control) + "\n")

    config = ['include = "signoff/matched.limits.toml"', "", "[library]",
              "cells = [" + ", ".join(f'"{cell}"' for cell in cells) + "]",
              f'schematic = "{folder}/cells/{{cell}}.spice"',
              "", "[[bench]]", f'name = "{BENCH}"', f'deck = "{folder}/{BENCH}.sp"']
    for cell in cells:
        config += ["", "[[spec]]", f'name = "{cell}_3sigma"', f'figure = "{BENCH}.error_{cell}"', f"min = -{BOUNDS[0]}",
                   f"max = {BOUNDS[0]}", f"samples = {SAMPLES}", 'statistic = "3sigma"', 'unit = "%"', "stretch = true"]
    (folder / f"{BENCH}.toml").write_text("\n".join(config) + "\n")


# PARSING
def summary(output, figures):
    """{figure: (least, greatest, sigma)} from the line that signoff sim prints for the mismatch runs of the bench."""
    lines = [line for line in output.splitlines() if line.startswith(f"{BENCH} ") and " mismatch: " in line]
    if len(lines) != 1:
        raise ValueError(f"expected one summary line of {BENCH} mismatch runs, found {len(lines)}")
    found = {}
    for word in lines[0].split(" mismatch: ", 1)[1].split(", "):
        # a figure equal in every sample is printed as name=value
        match = re.fullmatch(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER})\(sigma ({NUMBER})\))?", word)
        if not match or match.group(1) in found:
            raise ValueError(f"unreadable or repeated figure '{word}' in: {lines[0]}")
        name, least, greatest, sigma = match.groups()
        found[name] = (float(least), float(greatest or least), float(sigma or 0))
    if missing := [figure for figure in figures if figure not in found]:
        raise ValueError(f"no figure {', '.join(missing)} in: {lines[0]}")
    return found


def three_sigma(text, rows, where):
    """{row: (mean, sigma)} from spec/values.csv, which holds mean - 3 sigma and mean + 3 sigma of a 3sigma row."""
    table = csv.DictReader(text.splitlines())
    if table.fieldnames != ["row", "where", "value", "unit", "netlist"]:
        raise ValueError(f"values.csv has the columns {table.fieldnames}")
    values = {}
    for entry in table:
        if entry["where"] != where:
            raise ValueError(f"values.csv holds {entry['row']} at '{entry['where']}', not at '{where}'")
        values.setdefault(entry["row"], []).append(float(entry["value"]))
    found = {}
    for row in rows:
        if len(values.get(row, [])) != 2:
            raise ValueError(f"values.csv holds {len(values.get(row, []))} values of {row}, not 2")
        low, high = sorted(values[row])
        found[row] = ((low + high) / 2, (high - low) / 6)
    return found


# RUNS
def simulate(folder, cells, corner):
    out = folder / "signoff" / corner
    command = ["signoff", "sim", str(folder / f"{BENCH}.toml"), BENCH, "--schematic", "--corner", corner,
               "--samples", str(SAMPLES), "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode:
        sys.exit(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    figures = [f"{kind}_{cell}" for cell in cells for kind in ("error", "vsg")]
    try:
        printed = summary(result.stdout, figures)
        statistics = three_sigma((out / "spec" / "values.csv").read_text(), [f"{cell}_3sigma" for cell in cells],
                                 f"{corner}, 3sigma of {SAMPLES} samples")
    except (OSError, ValueError) as error:
        sys.exit(f"{' '.join(command)}: {error}\n{result.stdout}")
    return printed, statistics


def main():
    parser = argparse.ArgumentParser(description="mismatch and VSG of bias mirror sizes, by signoff sim on schematics")
    parser.add_argument("--folder", default="build/mirror_study")
    args = parser.parse_args()
    folder = Path(args.folder)
    (folder / "cells").mkdir(parents=True, exist_ok=True)

    # CELLS AND BENCH
    for w, l, nf in SIZES:
        models.check_size("pfet_01v8", w, l, nf)
        write_cell(folder, w, l, nf)
    cells = [cell_name(*size) for size in SIZES]
    write_bench(folder, cells)

    # RUNS
    runs = {corner: simulate(folder, cells, corner) for corner in CORNERS}

    # TABLE
    print("| P1 W/L (um), fingers | Corner | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | VSG at ss (V) |")
    print("|---|---|---|---|---|---|---|")
    verdicts = []
    for size, cell in zip(SIZES, cells):
        vsg = runs["ss"][0][f"vsg_{cell}"][1]  # greatest of the samples
        worst = 0
        for corner in CORNERS:
            mean, sigma = runs[corner][1][f"{cell}_3sigma"]
            worst = max(worst, abs(mean - 3 * sigma), abs(mean + 3 * sigma))
            print(f"| {size_text(size[0])}/{size_text(size[1])}, {size[2]} | {corner} | {mean:+.2f}% | {sigma:.2f}% | "
                  f"{mean - 3 * sigma:+.2f}% | {mean + 3 * sigma:+.2f}% | {vsg:.3f} |")
        meets = [f"+-{bound}%" for bound in BOUNDS if worst <= bound]
        verdicts.append(f"{cell}: worst {worst:.2f}%, VSG {vsg:.3f} V ({'within' if vsg <= VSG_MOST else 'over'} "
                        f"{VSG_MOST} V), within {', '.join(meets) or 'neither bound'}")

    print("\n" + "\n".join(verdicts))


if __name__ == "__main__":
    main()
