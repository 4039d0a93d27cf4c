import os
import subprocess
from pathlib import Path

import pytest

from isoplate import crystal

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "crystal" / "xtal16.spice"

GOOD = """.subckt x A B
Lm A m1 19.7893m
Cm m1 m2 5f
Rm m2 B 60
C0 A B 3p
.ends
"""


def test_series_resonance_is_16_mhz():
    for part in crystal.read(CASE).values():
        assert abs(part.series_hz() / 16e6 - 1) < 1e-3


def test_low_q_copy_keeps_frequency_and_esr_at_a_hundredth_of_q():
    parts = crystal.read(CASE)
    real, low = parts["xtal16"], parts["xtal16_low_q"]
    assert low.lm == pytest.approx(real.lm / 100)
    assert low.cm == pytest.approx(real.cm * 100)
    assert (low.rm, low.c0) == (real.rm, real.c0) == (60, 3e-12)
    assert low.q() == pytest.approx(real.q() / 100, rel=1e-9)
    assert real.q() == pytest.approx(33157, rel=1e-3)


def test_motional_capacitance_is_the_one_the_case_names():
    assert crystal.read(CASE)["xtal16"].cm == pytest.approx(5e-15)


def test_resonance_against_ngspice(tmp_path):
    """The real crystal's impedance in an ac sweep has its minimum at the series resonance, and is 60 Ohm there."""
    deck = tmp_path / "xtal.sp"
    deck.write_text("\n".join([
        "* crystal case alone", f".include {CASE}", "X1 a 0 xtal16", "I1 0 a dc 0 ac 1",
        ".control", "ac lin 2001 15.99meg 16.01meg", "let z = mag(v(a))", "let fmin = vecmin(z)",
        "meas ac fres when z=fmin", "let zmin = fmin", "echo \"fres = $&fres\"", "echo \"zmin = $&zmin\"",
        ".endc", ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stdout + result.stderr
    found = dict(line.split(" = ") for line in result.stdout.splitlines() if line.startswith(("fres =", "zmin =")))
    assert float(found["fres"]) == pytest.approx(16e6, rel=1e-4)
    assert float(found["zmin"]) == pytest.approx(60, rel=0.01)


@pytest.mark.parametrize("text, message", [
    (None, "not read"),
    ("", "holds no crystal"),
    (GOOD.replace("Cm m1 m2 5f\n", ""), "x has no Cm"),
    (GOOD.replace("5f", "five"), "Cm of x is 'five', not a number"),
    (GOOD.replace("Rm m2 B 60", "Rm m2 B -60"), "Rm of x is -60, not positive"),
    (GOOD.replace("Rm m2 B 60", "Rm m2 B 0"), "Rm of x is 0, not positive"),
    (GOOD.replace("Lm A m1", "Lm m1 A"), "is not Lm between A and m1"),
    (GOOD.replace("C0 A B 3p", "C0 A B 3p\nC0 A B 3p"), "not one each"),
    (GOOD.replace("C0 A B 3p", "C1 A B 3p"), "holds 'C1'"),
    (GOOD.replace(".ends\n", ""), "x has no .ends"),
    ("Lm A m1 1m\n", "outside a subcircuit"),
    (GOOD.replace(".subckt x A B", ".subckt x A"), "is not '.subckt NAME A B'"),
])
def test_missing_or_garbled_case_is_refused(tmp_path, text, message):
    path = tmp_path / "case.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=message):
        crystal.read(path)
