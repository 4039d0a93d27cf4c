import math

import pytest

from isoplate import record
from isoplate.measure import MeasureError
from isoplate.measure.duty import FRACTION, read_wave

PERIOD = 1 / 16e6
SAMPLES = 100  # a period
EXCESS = 0.2  # of the settled amplitude at t = 0
TAU = 2e-6  # s


def table(tmp_path, length, excess=EXCESS, tau=TAU, name="record.txt"):
    """XI at 16 MHz whose amplitude falls from 1 + excess to 1 as exp(-t / tau)."""
    lines = ["time xi"]
    for step in range(round(length / PERIOD) * SAMPLES + 1):
        time = step * PERIOD / SAMPLES
        amplitude = 0.4 * (1 + excess * math.exp(-time / tau))
        lines.append(f"{time:.12e} {0.6 + amplitude * math.sin(2 * math.pi * time / PERIOD):.12e}")
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return read_wave(path, ["time", "xi"], lambda name: False)


def expected(excess=EXCESS, tau=TAU):
    """The record length at which the oldest of the last 16 periods lies FRACTION from the last one's."""
    span = 16 * PERIOD
    # excess e^(-(T - span) / tau) - excess e^(-T / tau) = FRACTION, with the amplitude about 1
    return tau * math.log(excess * (math.exp(span / tau) - 1) / FRACTION)


def test_shortest_record_of_a_known_envelope(tmp_path):
    found = record.shortest(table(tmp_path, 12e-6))
    assert expected() == pytest.approx(6.51e-6, rel=0.01)
    assert found == pytest.approx(expected(), abs=record.STEP + PERIOD)


def test_shortest_record_follows_the_time_constant(tmp_path):
    slow = record.shortest(table(tmp_path, 16e-6, tau=3e-6))
    assert slow == pytest.approx(expected(tau=3e-6), abs=record.STEP + PERIOD)
    assert slow > record.shortest(table(tmp_path, 16e-6, name="fast.txt"))


def test_a_record_that_never_settles_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not settle"):
        record.shortest(table(tmp_path, 4e-6, tau=20e-6))


def test_a_table_shorter_than_one_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="shorter than a record"):
        record.shortest(table(tmp_path, 2e-6))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("time xi\n0 0.6\n1e-9 O.7\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_wave(path, ["time", "xi"], lambda name: False)
    with pytest.raises(MeasureError, match="not read"):
        read_wave(tmp_path / "missing.txt", ["time", "xi"], lambda name: False)


def test_proposal_takes_the_longest_with_its_margin(tmp_path):
    assert record.proposal([4.1e-6, 7.9e-6]) == pytest.approx(10e-6)
    assert record.proposal([7.9e-6, 4.1e-6]) == pytest.approx(10e-6)
    assert record.proposal([8.0e-6]) == pytest.approx(10e-6)
    assert record.proposal([8.01e-6]) == pytest.approx(10.5e-6)
    with pytest.raises(MeasureError, match="no table"):
        record.proposal([])
