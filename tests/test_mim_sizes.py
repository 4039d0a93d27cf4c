import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import mim_sizes  # noqa: E402


def test_accepts_at_the_least_size_only():
    assert mim_sizes.accepts(5, 5)
    assert not mim_sizes.accepts(4.995, 5)
    assert not mim_sizes.accepts(5, 4.995)


def test_other_refusals_are_not_read_as_the_formula_row():
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        mim_sizes.accepts(5.002, 5)


def test_arrays_of_both_sides():
    for name, _, options in mim_sizes.ARRAYS:
        _, small = mim_sizes.array(4, **options)
        _, least = mim_sizes.array(5, **options)
        assert (small, least) == (False, True), name


def figures(errors):
    return {corner: {f"error_pct_{name}": value for name, value in errors.items()} for corner in mim_sizes.CORNERS}


def test_table_rows():
    caps = figures({"unit_2": 3.4, "unit_5": 1.68, "end_unit_2": 1.27, "end_unit_5": 0.25, "row8_4": 3.08,
                    "row8_5": 2.5})
    text = mim_sizes.table(caps, [("unit_2", 2, 2, 0.146, False, 0.033), ("unit_5", 5, 5, 0.064, True, 0.005)],
                           [("row8", "1 x 8, end dummies")])
    lines = text.splitlines()
    assert lines[2] == "| 2 x 2 | refuses | 14.6% | +3.40% | +3.40% | +3.40% | 3.3% | +1.27% |"
    assert lines[3] == "| 5 x 5 | accepts | 6.4% | +1.68% | +1.68% | +1.68% | 0.5% | +0.25% |"
    assert lines[-1] == "| 1 x 8, end dummies | +3.08% | +2.50% | +2.50% | +2.50% |"


def test_table_refuses_a_missing_figure():
    caps = figures({"unit_5": 1.68})
    with pytest.raises(KeyError, match="error_pct_unit_2"):
        mim_sizes.table(caps, [("unit_2", 2, 2, 0.146, False, 0.033)], [])


def test_end_via_covers_one_landing():
    # one via3 of 0.2 um with 0.065 um of met4 around it, 0.14 um inside the far edge: 0.33 x 0.405 um2 over capm
    drawn = mim_sizes.end_via(2, 2)
    assert mim_sizes.coverage(drawn) == pytest.approx(0.33 * 0.405 / 4, rel=1e-6)
