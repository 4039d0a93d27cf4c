import argparse
import csv
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from isoplate import models

# binned parameters that BSIM4 refuses when zero or negative (positive) or negative (non-negative)
CHECKS = {
    "ndep": "positive",
    "xj": "positive",
    "u0": "positive",
    "vsat": "positive",
    "pclm": "positive",
    "dvt1": "non-negative",
    "dvt1w": "non-negative",
    "dsub": "non-negative",
    "delta": "non-negative",
    "drout": "non-negative",
}
GEOMETRY = ["lint", "wint", "xl", "xw", "ll", "lw", "lwl", "wl", "ww", "wwl", "binunit"]


def deck(device, corner, bins):
    lines = [f"* binned model parameters of {device} at {corner}"]
    lines.append(f".lib {models.library()} {corner}")
    for index, (lmin, lmax, wmin, wmax) in enumerate(bins):
        lines.append(f"X{index} d g 0 b sky130_fd_pr__{device} w={(wmin + wmax) / 2:.6g} l={(lmin + lmax) / 2:.6g}")
    lines += ["V1 d 0 0", "V2 g 0 0", "V3 b 0 0", ".control"]
    names = GEOMETRY + [prefix + name for name in CHECKS for prefix in ("", "l", "w", "p")]
    for index in range(len(bins)):
        lines.append(f"echo instance {index}")
        lines.append(f"showmod m.x{index}.msky130_fd_pr__{device} : {' '.join(names)}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(output, count):
    """Parameters of each instance's bin from showmod's listing."""
    found = {}
    current = None
    for line in output.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "instance":
            current = int(words[1])
            found[current] = {}
        elif current is not None and len(words) == 2 and words[0] == "model":
            found[current]["bin"] = int(re.search(r"\.(\d+)$", words[1]).group(1))
        elif current is not None and len(words) == 2 and re.fullmatch(r"[a-z0-9]+", words[0]):
            try:
                found[current][words[0]] = float(words[1])
            except ValueError:
                raise RuntimeError(f"instance {current}: {words[0]} unreadable ({words[1]})")
    if sorted(found) != list(range(count)):
        raise RuntimeError(f"showmod listed {len(found)} of {count} instances")
    return found


def corners_of(row, bin_box):
    """Effective lengths and widths (m) at the corners of a bin, as BSIM4 bins them."""
    lmin, lmax, wmin, wmax = bin_box
    return [models.effective(row, length, width) for length in (lmin, lmax) for width in (wmin, wmax)]


def main():
    parser = argparse.ArgumentParser(description="tabulate the bins in which a BSIM4 parameter check can abort ngspice")
    parser.add_argument("output", type=Path)
    args = parser.parse_args()

    jobs = [(device, corner) for device in models.MODELS for corner in models.CORNERS]
    with tempfile.TemporaryDirectory() as work:
        (Path(work) / ".spiceinit").write_text(models.spiceinit())

        def listing(job):
            device, corner = job
            path = Path(work) / f"{device}_{corner}.sp"
            path.write_text(deck(device, corner, models.model_bins(device)))
            return subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=work,
                                  env=dict(os.environ, SPICE_USERINIT_DIR=work)).stdout

        # one ngspice thread for each deck, so the decks run side by side
        with ThreadPoolExecutor(os.cpu_count()) as pool:
            listings = list(pool.map(listing, jobs))

    rows = []
    for (device, corner), output in zip(jobs, listings):
        bins = models.model_bins(device)
        # ngspice exits non-zero here because the deck runs no analysis, so read() judges the listing
        for index, row in read(output, len(bins)).items():
            if row.get("bin") != index + 1:
                raise RuntimeError(f"{device} {corner}: instance {index} landed in bin {row.get('bin')}")
            for name in ("ll", "lw", "lwl", "wl", "ww", "wwl"):
                if row[name]:
                    raise RuntimeError(f"{device} {corner} bin {row['bin']}: {name} = {row[name]}, not handled")
            if row["binunit"] != 2:
                raise RuntimeError(f"{device} {corner} bin {row['bin']}: binunit {row['binunit']}, not handled")
            for name, sign in CHECKS.items():
                coefficients = [row[prefix + name] for prefix in ("", "l", "w", "p")]
                # the parameter is bilinear in 1/L and 1/W, so its extremes lie at the bin's corners
                if any(models.binned_check(sign, *coefficients, length, width)[1]
                       for length, width in corners_of(row, bins[index])):
                    lmin, lmax, wmin, wmax = bins[index]
                    rows.append([device, corner, row["bin"], lmin, lmax, wmin, wmax, row["lint"], row["wint"],
                                 row["xl"], row["xw"], name, sign, row[name], row["l" + name],
                                 row["w" + name], row["p" + name]])
        print(f"{device} {corner}: {len(bins)} bins read", file=sys.stderr)

    with open(args.output, "w", newline="") as handle:
        handle.write("# generated by scripts/model_limits.py from the kit's models; bins where a check can fail\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(models.LIMIT_COLUMNS)
        writer.writerows(rows)


if __name__ == "__main__":
    main()
