import math
import re
from pathlib import Path

import pytest

from isoplate import record
from isoplate.measure import MeasureError
from isoplate.measure.duty import FRACTION, read_wave

ROOT = Path(__file__).resolve().parents[1]

PERIOD = 1 / 16e6
SAMPLES = 100  # a period
EXCESS = 0.2  # of the settled amplitude at t = 0
TAU = 2e-6  # s


def table(tmp_path, length, excess=EXCESS, tau=TAU, name="record.txt", bump=None, start=0.0):
    """XI at 16 MHz whose amplitude falls from 1 + excess to 1 as exp(-t / tau), and steps up by 2% at bump."""
    lines = ["time xi"]
    for step in range(round(length / PERIOD) * SAMPLES + 1):
        time = start + step * PERIOD / SAMPLES
        amplitude = 0.4 * (1 + excess * math.exp(-time / tau) + (0.02 if bump is not None and time >= bump else 0))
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


def test_every_longer_record_must_settle(tmp_path):
    """A step of 2% at 9 us unsettles the records that end within 1 us after it, though shorter ones settle."""
    found = record.shortest(table(tmp_path, 16e-6, bump=9e-6))
    assert found > 10e-6 - record.STEP
    assert found == pytest.approx(10e-6, abs=record.STEP + PERIOD)


def test_a_table_that_does_not_start_at_zero_fails(tmp_path):
    with pytest.raises(MeasureError, match="starts at 1 us"):
        record.shortest(table(tmp_path, 12e-6, start=1e-6))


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


def test_proposal_takes_the_longest_with_its_margin():
    assert record.proposal([4.1e-6, 7.9e-6]) == pytest.approx(10e-6)
    assert record.proposal([7.9e-6, 4.1e-6]) == pytest.approx(10e-6)
    assert record.proposal([8.0e-6]) == pytest.approx(10e-6)
    assert record.proposal([8.01e-6]) == pytest.approx(10.5e-6)
    with pytest.raises(MeasureError, match="no table"):
        record.proposal([])


def test_main_prints_each_table_and_the_proposal(tmp_path, capsys):
    table(tmp_path, 12e-6, name="fast.txt")
    table(tmp_path, 16e-6, tau=3e-6, name="slow.txt")
    record.main([str(tmp_path / "fast.txt"), str(tmp_path / "slow.txt")])
    printed = capsys.readouterr().out
    lengths = [float(value) for value in re.findall(r"\.txt  (\S+)", printed)]
    assert len(lengths) == 2 and lengths[0] < lengths[1]
    assert f"record_us = {record.proposal([length * 1e-6 for length in lengths]) * 1e6:g}" in printed
    with pytest.raises(SystemExit) as stop:
        record.run(record.main, [str(tmp_path / "fast.txt"), str(tmp_path / "missing.txt")])
    assert stop.value.code == 1
    assert "missing.txt not read" in capsys.readouterr().err


def test_window_is_the_duty_bench_table():
    """Each tran line of the duty bench writes the last WINDOW of its record."""
    deck = (ROOT / "benches" / "duty.sp").read_text()
    windows = [(float(stop) - float(start)) * 1e-6 for stop, start in re.findall(r"^tran \S+ ([\d.]+)u ([\d.]+)u$",
                                                                                  deck, flags=re.M)]
    assert windows == [pytest.approx(record.WINDOW)] * 2
