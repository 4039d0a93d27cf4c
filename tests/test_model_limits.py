import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from isoplate import tech

ROOT = Path(__file__).resolve().parents[1]


def ngspice_pclm(device, corner, w, l, work):
    """Pclm that ngspice reports when it refuses a size, or None when the size runs."""
    deck = work / f"{device}_{corner}_{w}_{l}.sp"
    deck.write_text(
        f"* model check {device} {corner} w={w} l={l}\n"
        f".lib {tech.pdk_root()}/libs.tech/combined/sky130.lib.spice {corner}\n"
        f"X1 d g 0 b sky130_fd_pr__{device} w={w} l={l}\n"
        "Vd d 0 0.1\nVg g 0 1\nVb b 0 0\n"
        ".control\nop\nprint i(Vd)\n.endc\n.end\n"
    )
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = run.stdout + run.stderr
    refused = re.search(r"Fatal: Pclm = (\S+) is not positive", output)
    if refused:
        return float(refused.group(1))
    assert re.search(r"i\(vd\) = ", output), f"ngspice neither ran nor refused:\n{output[-1500:]}"
    return None


# AGAINST NGSPICE
# Sizes on both sides of each refused region, the last ones on a bin edge.
CASES = [
    ("nfet_01v8", "ss", 0.42, 19, True),
    ("nfet_01v8", "ss", 0.42, 18, False),
    ("pfet_01v8", "ff", 0.52, 7.25, True),
    ("pfet_01v8", "ff", 0.52, 7.15, False),
    ("pfet_01v8", "ss", 1.005, 6, True),
    ("pfet_01v8", "ss", 1.005, 5.9, False),
    ("pfet_01v8", "ff", 7, 8, True),
    ("pfet_01v8", "ss", 1, 16, False),
]


@pytest.mark.parametrize("device, corner, w, l, refused", CASES)
def test_faults_agree_with_ngspice(device, corner, w, l, refused, tmp_path):
    predicted = [value for where, parameter, value in tech.model_faults(device, w, l) if where == corner]
    actual = ngspice_pclm(device, corner, w, l, tmp_path)
    assert bool(predicted) == refused
    assert (actual is not None) == refused
    if refused:
        assert predicted[0] == pytest.approx(actual, rel=0.02)


def test_table_is_rebuilt_unchanged(tmp_path):
    rebuilt = tmp_path / "model_limits.csv"
    subprocess.run([sys.executable, "scripts/model_limits.py", str(rebuilt)], cwd=ROOT, check=True,
                   capture_output=True)
    assert rebuilt.read_text() == tech.LIMITS.read_text()


# BIN CHOICE
def test_last_bin_holding_the_size_is_taken():
    # W 1 um lies on the edge of two bins; ngspice takes the narrower one, which holds
    assert tech.model_faults("pfet_01v8", 1, 16) == []
    assert [corner for corner, _, _ in tech.model_faults("pfet_01v8", 1.01, 16)] == ["ss"]


def test_size_outside_every_bin_has_no_fault():
    assert tech.model_faults("nfet_01v8", 0.3, 0.15) == []


# TABLE
def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        tech.model_limits(tmp_path / "absent.csv")


def test_empty_table_fails(tmp_path):
    path = tmp_path / "limits.csv"
    path.write_text(",".join(tech.LIMIT_COLUMNS) + "\n")
    with pytest.raises(RuntimeError, match="no rows"):
        tech.model_limits(path)


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "limits.csv"
    lines = tech.LIMITS.read_text().splitlines()
    lines[2] = lines[2].replace("pclm", "pclm,extra", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError, match="not readable"):
        tech.model_limits(path)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "limits.csv"
    path.write_text("device,corner\nnfet_01v8,ss\n")
    with pytest.raises(RuntimeError, match="columns"):
        tech.model_limits(path)
