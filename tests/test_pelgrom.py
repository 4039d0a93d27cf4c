import json
import subprocess
import sys
from pathlib import Path

import pytest

from isoplate import pelgrom
from isoplate.pelgrom import PelgromError

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures" / "pelgrom"
NFET = "sky130_fd_pr__nfet_01v8__mismatch.corner.spice"


# KIT PARAMETERS
def test_slopes_of_a_copy():
    found = pelgrom.slopes("nfet_01v8", FIXTURES)
    named = [found[name] for name in ("vth0_slope", "toxe_slope", "voff_slope", "nfactor_slope")]
    assert named == [3.356e-3, 3.443e-3, 0.007, 0.0]


@pytest.mark.parametrize("old, new, message", [
    ("vth0_slope=3.356e-03", "vth0_slope=3.356e-O3", "vth0_slope = '3.356e-O3' is not a number"),
    (".param sky130_fd_pr__nfet_01v8__toxe_slope=3.443e-03\n", "", "has no toxe_slope"),
    ("__voff_slope=", "__voff_slope ", "has no voff_slope"),
])
def test_garbled_slopes_fail(tmp_path, old, new, message):
    text = (FIXTURES / NFET).read_text()
    assert old in text
    (tmp_path / NFET).write_text(text.replace(old, new))
    with pytest.raises(PelgromError, match=message):
        pelgrom.slopes("nfet_01v8", tmp_path)


def test_missing_slopes_fail(tmp_path):
    with pytest.raises(PelgromError, match="not read"):
        pelgrom.slopes("nfet_01v8", tmp_path)
    (tmp_path / NFET).write_text("")
    with pytest.raises(PelgromError, match="has no vth0_slope, toxe_slope, voff_slope, nfactor_slope"):
        pelgrom.slopes("nfet_01v8", tmp_path)


def test_draw_scale_of_the_combined_models():
    assert pelgrom.draw_scale("nfet_01v8", 2, 16, 3.356e-3) == pytest.approx(0.996 * 1.0875 * 1.00075, rel=1e-12)
    assert pelgrom.draw_scale("pfet_01v8", 16, 2, 5.856e-3) == pytest.approx(1.0, rel=1e-12)
    with pytest.raises(PelgromError, match="not libs.ref's vth0_slope"):
        pelgrom.draw_scale("nfet_01v8", 2, 16, 7.356e-3)


# FORMULA
def test_formula_by_hand():
    side = pelgrom.side_sigma(3.356e-3, 64)
    assert side == pytest.approx(4.195e-4, rel=1e-12)
    assert pelgrom.side_sigma(3.356e-3, 64, 1.084) == pytest.approx(4.54738e-4, rel=1e-12)
    assert pelgrom.ratio_sigma(3.5, side, side) == pytest.approx(0.2076419063, rel=1e-9)

    reference, output = pelgrom.side_sigma(5.856e-3, 32), pelgrom.side_sigma(5.856e-3, 704)
    assert (reference, output) == pytest.approx((1.0352043277e-3, 2.2070630423e-4), rel=1e-9)
    assert pelgrom.ratio_sigma(10, reference, output) == pytest.approx(1.0584702512, rel=1e-9)
    assert pelgrom.ratio_sigma(10, output, reference) == pelgrom.ratio_sigma(10, reference, output)


def test_band_edges():
    assert pelgrom.agrees(0.61, 1) and pelgrom.agrees(1.59, 1)
    assert not pelgrom.agrees(0.59, 1) and not pelgrom.agrees(1.61, 1)


# REPORT
def report(path, low="-0.95424", high="0.40651", stretch="-3.8213 to 3.6439"):
    row = "% (at least -3, at most 3) at tt, 3sigma of 40 samples; 2 values from"
    spec = {"items": [{"name": "cc_mirror_3sigma", "status": "pass", "text": f"-0.95 {row} {low} to {high}"}],
            "notes": [f"stretch row bias_mirror_3sigma, missed: -3.82 {row} {stretch}, 2 outside"]}
    path.write_text(json.dumps({"checks": {"spec": spec}}))
    return path


def test_monte_carlo_sigma_of_a_report(tmp_path):
    path = report(tmp_path / "report.json")
    assert pelgrom.monte_carlo("cc_mirror_3sigma", path) == (pytest.approx(1.36075 / 6, rel=1e-12), 40)
    assert pelgrom.monte_carlo("bias_mirror_3sigma", path) == (pytest.approx(7.4652 / 6, rel=1e-12), 40)
    report(path, "0.40651", "-0.95424")
    assert pelgrom.monte_carlo("cc_mirror_3sigma", path)[0] == pytest.approx(1.36075 / 6, rel=1e-12)


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(PelgromError, match="not read"):
        pelgrom.monte_carlo("cc_mirror_3sigma", tmp_path / "report.json")
    path = report(tmp_path / "report.json")
    with pytest.raises(PelgromError, match="has no tt 3sigma row id_mirror_3sigma"):
        pelgrom.monte_carlo("id_mirror_3sigma", path)
    path.write_text(path.read_text().replace("at tt", "at ss"))
    with pytest.raises(PelgromError, match="has no tt 3sigma row cc_mirror_3sigma"):
        pelgrom.monte_carlo("cc_mirror_3sigma", path)
    path.write_text("{}")
    with pytest.raises(PelgromError, match="not a sign-off report"):
        pelgrom.monte_carlo("cc_mirror_3sigma", path)


def test_command_line_fails_without_a_report(tmp_path):
    result = subprocess.run([sys.executable, "-m", "isoplate.pelgrom", "--report", str(tmp_path / "report.json")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "report.json not read" in result.stderr


# AGAINST THE SIGN-OFF
def test_cc_mirror_against_the_last_monte_carlo():
    """Needs build/signoff/matched/report.json, which make test writes before pytest runs."""
    sampled, _ = pelgrom.monte_carlo("cc_mirror_3sigma")
    gm_id, _, sigma = pelgrom.pelgrom()["mirror_cc"]
    assert 2.5 < gm_id < 4.5
    assert pelgrom.agrees(sigma, sampled), (sigma, sampled)
    assert not pelgrom.agrees(2 * sigma, sampled)
    assert not pelgrom.agrees(sigma / 2, sampled)
