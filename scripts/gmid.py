import argparse
import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from isoplate import gmid
from isoplate.gmid import GmidError
from isoplate.spice import size_text

LADDER = ["l_um", "w_um", "nf", "rneg_ohm"]
TABLE = ["l_um", "w_um", "nf", "gm_over_id", "rneg_ohm", "w_third_um", "nf_third", "rneg_third_ohm", "third_escapes"]


def lookup(folder, setup_headers):
    """{(corner, l): rows} of every lookup table, each swept in its own run folder and read back from its file."""
    jobs = [(corner, l) for corner in gmid.CORNERS for l in gmid.LENGTHS]

    def one(job):
        corner, l = job
        name = gmid.table_name(corner, l)
        rows = gmid.sweep(folder / f"sweep_{Path(name).stem}", setup_headers[corner], l)
        gmid.write_table(folder / name, rows)
        return gmid.read_table(folder / name)

    with ThreadPoolExecutor(os.cpu_count()) as pool:
        return dict(zip(jobs, pool.map(one, jobs)))


def rneg_runs(folder, sizes):
    """Least Rneg at ss of each (w, l, nf), on a variant of the core schematic written for it."""
    core = gmid.CORE.read_text()

    def one(size):
        w, l, nf = size
        name = gmid.variant_name(w, l)
        path = folder / f"{name}.spice"
        path.write_text(gmid.variant(core, w, l, nf))
        return gmid.simulate_rneg(path, folder / f"rneg_{name}")

    # each signoff sim runs the two IREF values side by side
    with ThreadPoolExecutor(max(1, os.cpu_count() // 2)) as pool:
        return dict(zip(sizes, pool.map(one, sizes)))


def main():
    parser = argparse.ArgumentParser(description="gm/ID sizing of the Pierce nfet, checked on the rneg bench at ss")
    parser.add_argument("--folder", type=Path, default=gmid.ROOT / "build" / "gmid")
    args = parser.parse_args()
    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    gmid.need("ngspice")
    gmid.need("signoff")
    limit = gmid.rneg_row()["min"]

    # LOOKUP TABLES
    tables = lookup(folder, gmid.setup(folder / "setup"))

    # LADDERS
    ladders = {l: gmid.ladder(tables[("ss", l)], l) for l in gmid.LENGTHS}
    sizes = [(w, l, nf) for l in gmid.LENGTHS for w, nf in ladders[l]]
    rneg = rneg_runs(folder, sizes)
    with open(folder / "ladder.csv", "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(LADDER)
        writer.writerows([size_text(l), size_text(w), nf, f"{rneg[(w, l, nf)]:.2f}"] for w, l, nf in sizes)

    # PROPOSALS
    candidates = []
    for l in gmid.LENGTHS:
        runs = [{"w": w, "nf": nf, "rneg": rneg[(w, l, nf)]} for w, nf in ladders[l]]
        chosen = gmid.proposal(runs)
        w_third, nf_third = gmid.third(chosen["w"], l, chosen["nf"])
        candidates.append({"l": l, **chosen, "w_third": w_third, "nf_third": nf_third,
                           "gm_over_id": gmid.gm_over_id(tables[("ss", l)], gmid.CURRENT / chosen["w"])})

    # CUT TO A THIRD
    cuts = [(candidate["w_third"], candidate["l"], candidate["nf_third"]) for candidate in candidates]
    thirds = rneg_runs(folder, cuts)
    for candidate, cut in zip(candidates, cuts):
        candidate["rneg_third"] = thirds[cut]
        candidate["escapes"] = candidate["rneg_third"] >= limit

    # TABLE
    print(f"| L (um) | W (um) | nf | gm/ID at {gmid.CURRENT * 1e6:.0f} uA, ss (1/V) | Rneg at ss (ohm) | W/3 (um) | nf | "
          f"Rneg at ss, W/3 (ohm) | W/3 at or above {limit:g} ohm |")
    print("|---|---|---|---|---|---|---|---|---|")
    rows = []
    for candidate in candidates:
        row = [size_text(candidate["l"]), size_text(candidate["w"]), candidate["nf"], f"{candidate['gm_over_id']:.2f}",
               f"{candidate['rneg']:.2f}", size_text(candidate["w_third"]), candidate["nf_third"],
               f"{candidate['rneg_third']:.2f}", "yes, the fault escapes" if candidate["escapes"] else "no"]
        print("| " + " | ".join(str(value) for value in row) + " |")
        rows.append(row[:-1] + ["yes" if candidate["escapes"] else "no"])
    with open(folder / "table.csv", "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(TABLE)
        writer.writerows(rows)

    # CHOICE
    chosen = gmid.choose(candidates)
    print(f"\nchosen: w={size_text(chosen['w'])} l={size_text(chosen['l'])} nf={chosen['nf']}, "
          f"Rneg at ss {chosen['rneg']:.2f} ohm, the largest of the {len(candidates)} lengths")
    print(f"every width tried: {folder / 'ladder.csv'}")


if __name__ == "__main__":
    try:
        main()
    except GmidError as error:
        sys.exit(f"error: {error}")
