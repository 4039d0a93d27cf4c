from pathlib import Path

import pytest

from isoplate import mim
from isoplate.measure import read_table

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "build" / "signoff" / "primitives" / "spec" / "segments" / "tt" / "rs.txt"

SHEET = 0.047  # Ohm per square of met4 in Magic's sky130A extraction rules
STRAP = 0.33  # um, via3 of 0.2 um with 0.065 um of met4 on each side
COUNT, WIDTH, LENGTH = 5, 6.6, 33.33


@pytest.fixture(scope="module")
def extracted():
    if not TABLE.is_file():
        pytest.fail(f"{TABLE} missing: the segments bench of signoff/primitives.toml has not run (make signoff)")
    return read_table(TABLE, "rs_ohm")["mim_split5"]


def test_five_strips_by_hand(extracted):
    # Magic ties each plate's terminal to the plate's centre, so the extraction sees the strap from
    # the bus down to the middle of the strip: 0.047 x (16.665 + 0.5) / 0.33 / 5 = 0.489 Ohm.
    to_centre = SHEET * (LENGTH / 2 + mim.TOP_GAP) / STRAP / COUNT
    assert to_centre == pytest.approx(0.4889, abs=1e-4)
    assert extracted == pytest.approx(to_centre, rel=0.1)


def test_five_strips_against_a_distributed_plate(extracted):
    # A plate that draws its current evenly along the strap sees a third of the strap:
    # 0.047 x 33.33 / (3 x 0.33) / 5 = 0.316 Ohm. The extraction's centre tap reads about 1.6 times that.
    distributed = SHEET * LENGTH / (3 * STRAP) / COUNT
    assert distributed == pytest.approx(0.3165, abs=1e-4)
    assert 1.4 < extracted / distributed < 1.8
