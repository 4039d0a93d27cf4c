import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
loader = importlib.util.spec_from_file_location("mirror_study", ROOT / "scripts" / "mirror_study.py")
study = importlib.util.module_from_spec(loader)
loader.loader.exec_module(study)

LINE = ("mirror_study ss mismatch: error_bias_16x2_nf4=-3.0214..2.4467(sigma 1.01), "
        "vsg_bias_16x2_nf4=1.0813..1.0871(sigma 0.00121), vsg_bias_64x4_nf16=1.011, "
        "drain_v=0.68009..0.6801(sigma 4.2e-06)")
FIGURES = ["error_bias_16x2_nf4", "vsg_bias_16x2_nf4", "vsg_bias_64x4_nf16"]
HEADER = "row,where,value,unit,netlist\n"


# SUMMARY LINE
def test_summary_reads_spread_and_constant_figures():
    found = study.summary(f"row a, met\n{LINE}\nNot a sign-off.\n", FIGURES)
    assert found["error_bias_16x2_nf4"] == (-3.0214, 2.4467, 1.01)
    assert found["vsg_bias_64x4_nf16"] == (1.011, 1.011, 0)
    assert found["drain_v"][2] == 4.2e-06


@pytest.mark.parametrize("garbled", [
    LINE.replace("=1.011", "=none"),
    LINE.replace("(sigma 1.01)", "(sigma 1.01"),
    LINE.replace("drain_v=0.68009..0.6801(sigma 4.2e-06)", "and 3 more"),
    LINE + ", vsg_bias_64x4_nf16=1.2",
])
def test_summary_refuses_garbled_figure(garbled):
    with pytest.raises(ValueError, match="unreadable or repeated"):
        study.summary(garbled, FIGURES)


def test_summary_refuses_missing_figure():
    with pytest.raises(ValueError, match="no figure error_bias_24x3_nf6"):
        study.summary(LINE, FIGURES + ["error_bias_24x3_nf6"])


def test_summary_refuses_failed_runs():
    with pytest.raises(ValueError, match="found 0"):
        study.summary("mirror_study ss: 3 of 40 runs failed: ngspice error", FIGURES)


# VALUES TABLE
@pytest.mark.parametrize("order", [(-2.9, 3.1), (3.1, -2.9)])
def test_three_sigma_takes_mean_and_sigma(order):
    text = HEADER + "".join(f'a_3sigma,"ss, 3sigma of 40 samples",{value},%,schematic\n' for value in order)
    mean, sigma = study.three_sigma(text, ["a_3sigma"], "ss, 3sigma of 40 samples")["a_3sigma"]
    assert mean == pytest.approx(0.1) and sigma == pytest.approx(1)


@pytest.mark.parametrize("text, message", [
    (HEADER + 'a_3sigma,"ss, 3sigma of 40 samples",-2.9,%,schematic\n', "1 values of a_3sigma"),
    (HEADER + 'a_3sigma,"ss, 3sigma of 2 samples",-2.9,%,schematic\n', "not at"),
    (HEADER + 'a_3sigma,"ss, 3sigma of 40 samples",x,%,schematic\n', "could not convert"),
    ("row,value\n", "columns"),
])
def test_three_sigma_refuses_missing_or_garbled_rows(text, message):
    with pytest.raises(ValueError, match=message):
        study.three_sigma(text, ["a_3sigma"], "ss, 3sigma of 40 samples")
