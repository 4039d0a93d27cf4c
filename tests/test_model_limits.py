import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from isoplate import models
from isoplate.mos import mos

ROOT = Path(__file__).resolve().parents[1]

# CASES
# What ngspice does with each size under signoff's set-up and the model check on: "runs" at every corner,
# "no bin" holds it, the model check fails at the corners named, or "split", where the schematic line and
# the extracted fingers run in different bins.
CASES = [
    # finger of 0.42 um, which w/nf reaches in single precision at some counts only
    ("nfet_01v8", 0.42, 0.15, 1, "runs"),
    ("nfet_01v8", 0.84, 0.15, 2, "runs"),
    ("nfet_01v8", 1.26, 0.15, 3, "runs"),
    ("nfet_01v8", 1.68, 0.15, 4, "runs"),
    ("nfet_01v8", 2.1, 0.15, 5, "no bin"),
    ("nfet_01v8", 2.52, 0.15, 6, "runs"),
    ("nfet_01v8", 4.2, 0.15, 10, "no bin"),
    ("nfet_01v8", 8.4, 0.15, 20, "no bin"),
    ("nfet_01v8", 8.82, 0.15, 21, "no bin"),
    # top edge of the last length bins, which holds nothing
    ("nfet_01v8", 1, 20.195, 1, "runs"),
    ("nfet_01v8", 1, 20.2, 1, "no bin"),
    ("nfet_01v8", 2, 20.2, 2, "no bin"),
    # finger on the 3 um edge, which the schematic line rounds down to the lower bin
    ("nfet_01v8", 14.975, 1, 5, "runs"),
    ("nfet_01v8", 15, 1, 5, "split"),
    ("nfet_01v8", 15.025, 1, 5, "runs"),
    ("nfet_01v8", 49, 1, 7, "split"),
    # inner edges that ngspice runs
    ("nfet_01v8", 80, 0.5, 16, "runs"),
    ("pfet_01v8", 16, 4, 4, "runs"),
    # nfet, ss, long and narrow
    ("nfet_01v8", 0.42, 19, 1, {"ss"}),
    ("nfet_01v8", 0.42, 18, 1, "runs"),
    ("nfet_01v8", 0.84, 19, 2, {"ss"}),
    ("nfet_01v8", 0.84, 18, 2, "runs"),
    # pfet, W 1 um on the edge of the 1 to 3 um bins, where Pclm is negative at ss from L 8 um
    ("pfet_01v8", 1, 16, 1, {"ss"}),
    ("pfet_01v8", 2, 16, 2, {"ss"}),
    ("pfet_01v8", 4, 16, 4, {"ss"}),
    ("pfet_01v8", 1, 8, 1, {"ss"}),
    ("pfet_01v8", 1.035, 8, 1, {"ss"}),
    ("pfet_01v8", 1.04, 8, 1, "runs"),
    ("pfet_01v8", 1.2, 8, 1, "runs"),
    ("pfet_01v8", 2.07, 8, 2, {"ss"}),
    ("pfet_01v8", 2.08, 8, 2, "runs"),
    ("pfet_01v8", 2.01, 6, 2, {"ss"}),
    ("pfet_01v8", 2.01, 5.9, 2, "runs"),
    # pfet, the narrowest and longest bin, which runs at tt up to L 20 um and fails at ss from there
    ("pfet_01v8", 0.42, 20, 1, {"ss"}),
    ("pfet_01v8", 0.42, 19, 1, "runs"),
    ("pfet_01v8", 0.84, 20, 2, {"ss"}),
    ("pfet_01v8", 0.84, 19, 2, "runs"),
    # pfet, ff
    ("pfet_01v8", 1.04, 7.25, 2, {"ff"}),
    ("pfet_01v8", 1.04, 7.15, 2, "runs"),
    ("pfet_01v8", 13.96, 10, 2, {"ff"}),
    ("pfet_01v8", 13.94, 10, 2, "runs"),
    ("pfet_01v8", 13.99, 7.995, 2, {"ff"}),
    ("pfet_01v8", 13.98, 7.98, 2, "runs"),
    ("pfet_01v8", 0.52, 8, 1, {"ff"}),
    ("pfet_01v8", 0.545, 7, 1, {"ff"}),
    # lower edges of the 0.55 um and 7 um bins
    ("pfet_01v8", 0.55, 8, 1, "runs"),
    ("pfet_01v8", 0.55, 7, 1, "runs"),
    ("pfet_01v8", 7, 8, 1, "runs"),
]
IDS = [f"{device[0]}{w}x{l}nf{nf}" for device, w, l, nf, _ in CASES]


def finger(w, nf):
    return round(w / nf, 6)


def prediction(device, w, l, nf):
    """Bins of the schematic line and of one extracted finger, and the corners whose model check fails."""
    drawn = models.taken_bin(device, w, l, nf)
    extracted = models.taken_bin(device, finger(w, nf), l, 1)
    faults = models.model_faults(device, finger(w, nf), l, drawn) if drawn else []
    return drawn, extracted, {corner: value for corner, _, value in faults}


def outcome(device, w, l, nf):
    drawn, extracted, faults = prediction(device, w, l, nf)
    if drawn is None or extracted is None:
        return "no bin"
    if faults:
        return set(faults)
    return "runs" if drawn == extracted else "split"


# NGSPICE UNDER SIGNOFF'S SET-UP
def run(work, name, corner, lines, control):
    """ngspice on a deck of instance lines at a corner, with signoff's .spiceinit and the model check on."""
    folder = work / name
    folder.mkdir()
    (folder / ".spiceinit").write_text(models.spiceinit(model_check=True))
    body = [f"* {name}", f".lib {models.library()} {corner}", *lines, "Vd d 0 0.1", "Vg g 0 1", "Vb b 0 0",
            ".control", *control, ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(body) + "\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    return run.stdout


def instance(index, device, w, l, nf):
    return f"X{index} d g 0 b sky130_fd_pr__{device} w={w} l={l} nf={nf}"


def running_lines(corner):
    """Both views of every case that is to run at the corner, as (case, view) and instance line."""
    lines = []
    for number, (device, w, l, nf, _) in enumerate(CASES):
        drawn, extracted, faults = prediction(device, w, l, nf)
        if drawn is None or extracted is None or corner in faults:
            continue
        lines.append(((number, "drawn"), instance(len(lines), device, w, l, nf)))
        lines.append(((number, "extracted"), instance(len(lines), device, finger(w, nf), l, 1)))
    return lines


def bins_shown(output, count):
    shown = {}
    current = None
    for line in output.splitlines():
        marker = re.fullmatch(r"instance (\d+)", line.strip())
        taken = re.search(r"^\s*model\s+\S+?\.(\d+)\s*$", line)
        if marker:
            current = int(marker.group(1))
        elif taken and current is not None:
            shown[current] = int(taken.group(1))
    assert sorted(shown) == list(range(count)), f"showmod listed {len(shown)} of {count} instances:\n{output[-2000:]}"
    return shown


@pytest.fixture(scope="module")
def ngspice(tmp_path_factory):
    """Every run that the cases need, side by side with one ngspice thread each."""
    work = tmp_path_factory.mktemp("ngspice")
    jobs = {}
    for corner in models.CORNERS:
        lines = running_lines(corner)
        control = ["op", "print i(Vd)"]
        for index, (_, line) in enumerate(lines):
            device = line.split()[5]
            control += [f"echo instance {index}", f"showmod m.x{index}.m{device} : pclm"]
        jobs[("corner", corner)] = (f"all_{corner}", corner, [line for _, line in lines], control)
    for number, (device, w, l, nf, _) in enumerate(CASES):
        drawn, extracted, faults = prediction(device, w, l, nf)
        refused = {}
        if drawn is None:
            refused["tt"] = instance(1, device, w, l, nf)
        elif extracted is None:
            refused["tt"] = instance(1, device, finger(w, nf), l, 1)
        for corner in faults:
            refused[corner] = instance(1, device, w, l, nf)
        for corner, line in refused.items():
            jobs[("case", number, corner)] = (f"case{number}_{corner}", corner, [line], ["op", "print i(Vd)"])
    with ThreadPoolExecutor(os.cpu_count()) as pool:
        outputs = pool.map(lambda job: run(work, *job), jobs.values())
        return dict(zip(jobs, outputs))


# AGAINST NGSPICE
@pytest.mark.parametrize("corner", models.CORNERS)
def test_accepted_views_run_in_predicted_bins(ngspice, corner):
    output = ngspice[("corner", corner)]
    lines = running_lines(corner)
    assert re.search(r"^i\(vd\) = ", output, re.M), f"ngspice did not run at {corner}:\n{output[-2000:]}"
    shown = bins_shown(output, len(lines))
    for index, ((number, view), _) in enumerate(lines):
        device, w, l, nf, _ = CASES[number]
        drawn, extracted, _ = prediction(device, w, l, nf)
        assert shown[index] == (drawn if view == "drawn" else extracted), (CASES[number], view)


@pytest.mark.parametrize("number", range(len(CASES)), ids=IDS)
def test_refused_sizes_stop_ngspice(ngspice, number):
    device, w, l, nf, _ = CASES[number]
    drawn, extracted, faults = prediction(device, w, l, nf)
    if drawn is None or extracted is None:
        assert "could not find a valid modelname" in ngspice[("case", number, "tt")]
    for corner, value in faults.items():
        output = ngspice[("case", number, corner)]
        refused = re.search(r"Fatal: Pclm = (\S+) is not positive", output)
        assert refused, f"ngspice ran {CASES[number]} at {corner}:\n{output[-1500:]}"
        assert value == pytest.approx(float(refused.group(1)), rel=0.02, abs=5e-5)


# MOS() AGREES
@pytest.mark.parametrize("number", range(len(CASES)), ids=IDS)
def test_case_outcome(number):
    device, w, l, nf, expected = CASES[number]
    assert outcome(device, w, l, nf) == expected


@pytest.mark.parametrize("number", range(len(CASES)), ids=IDS)
def test_mos_accepts_exactly_what_runs(number):
    device, w, l, nf, expected = CASES[number]
    if expected == "runs":
        assert mos(device, w, l, nf)
    else:
        with pytest.raises(ValueError, match="model bin|different models|model check at"):
            mos(device, w, l, nf)


def test_model_check_names_the_corner():
    with pytest.raises(ValueError, match="model check at ss"):
        mos("pfet_01v8", 0.42, 20, 1)


# TABLE
def test_table_is_rebuilt_unchanged(tmp_path):
    rebuilt = tmp_path / "model_limits.csv"
    subprocess.run([sys.executable, "scripts/model_limits.py", str(rebuilt)], cwd=ROOT, check=True,
                   capture_output=True)
    assert rebuilt.read_text() == models.LIMITS.read_text()


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        models.model_limits(tmp_path / "absent.csv")


def test_empty_table_fails(tmp_path):
    path = tmp_path / "limits.csv"
    path.write_text(",".join(models.LIMIT_COLUMNS) + "\n")
    with pytest.raises(RuntimeError, match="no rows"):
        models.model_limits(path)


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "limits.csv"
    lines = models.LIMITS.read_text().splitlines()
    lines[2] = lines[2].replace("pclm", "pclm,extra", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError, match="not readable"):
        models.model_limits(path)


def test_unknown_corner_fails(tmp_path):
    path = tmp_path / "limits.csv"
    lines = models.LIMITS.read_text().splitlines()
    lines[2] = lines[2].replace(",ss,", ",nokit,", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError, match="unknown device, corner or sign"):
        models.model_limits(path)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "limits.csv"
    path.write_text("device,corner\nnfet_01v8,ss\n")
    with pytest.raises(RuntimeError, match="columns"):
        models.model_limits(path)
