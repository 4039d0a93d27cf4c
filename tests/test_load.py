import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from isoplate.measure import MeasureError, run
from isoplate.measure import load

from printed import figures

ROOT = Path(__file__).resolve().parents[1]
LIMITS = tomllib.loads((ROOT / "signoff" / "xosc.limits.toml").read_text())

FIXED = 6.0  # pF
UNIT = 0.4  # pF


def spec(name):
    return next(row for row in LIMITS["spec"] if row["name"] == name)


def passes(name, value):
    row = spec(name)
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def ramp(fixed=FIXED, unit=UNIT):
    return [fixed + code * unit for code in load.CODES]


def table(path, c1, c2, order=load.CODES):
    rows = ["code c1_pf c2_pf"] + [f"{code} {c1[code]!r} {c2[code]!r}" for code in order]
    path.write_text("\n".join(rows) + "\n")
    return path


def load_run(tmp_path, capsys, c1, c2):
    run(load.main, ["--table", str(table(tmp_path / "load.txt", c1, c2))])
    return figures(capsys.readouterr().out)


def test_every_load_spec_is_printed(tmp_path, capsys):
    found = load_run(tmp_path, capsys, ramp(), ramp())
    for row in LIMITS["spec"]:
        if row["figure"].startswith("load."):
            assert row["figure"].removeprefix("load.") in found, row["name"]


# LIMITS
@pytest.mark.parametrize("size, inside", [(0.502, False), (0.498, True)])
@pytest.mark.parametrize("side", [1, 2])
def test_dnl_just_past_the_limit_fails_and_just_inside_passes(tmp_path, capsys, size, inside, side):
    bumped = ramp()
    bumped[12] += size * UNIT
    c1, c2 = (bumped, ramp()) if side == 1 else (ramp(), bumped)
    worst = load_run(tmp_path, capsys, c1, c2)["dnl_worst_lsb"]
    assert worst == pytest.approx(size, abs=1e-5)
    assert passes("load_dnl", worst) is inside


@pytest.mark.parametrize("spread, inside", [(0.502, False), (0.498, True)])
def test_c1c2_just_past_the_limit_fails_and_just_inside_passes(tmp_path, capsys, spread, inside):
    c1, c2 = ramp(), ramp()
    c1[20] *= 1 + spread / 200
    c2[20] *= 1 - spread / 200
    worst = load_run(tmp_path, capsys, c1, c2)["c1c2_worst_pct"]
    assert worst == pytest.approx(spread, abs=1e-5)
    assert passes("c1c2_match", worst) is inside


@pytest.mark.parametrize("start, inside", [(8.001, False), (7.999, True)])
def test_c_low_just_past_the_limit_fails_and_just_inside_passes(tmp_path, capsys, start, inside):
    found = load_run(tmp_path, capsys, ramp(start), ramp(7.0))["c_low_pf"]
    assert found == pytest.approx(start)
    assert passes("load_low", found) is inside


@pytest.mark.parametrize("end, inside", [(15.999, False), (16.001, True)])
def test_c_high_just_past_the_limit_fails_and_just_inside_passes(tmp_path, capsys, end, inside):
    found = load_run(tmp_path, capsys, ramp(), ramp(end - 31 * 0.3, 0.3))["c_high_pf"]
    assert found == pytest.approx(end)
    assert passes("load_high", found) is inside


def test_monotonic_limit():
    assert passes("load_monotonic", 1)
    assert not passes("load_monotonic", 0)


# BOTH ORDERS
def test_swapped_sides_give_the_same_figures(tmp_path, capsys):
    first, second = ramp(6.02, 0.4), ramp(6.0, 0.399)
    found = load_run(tmp_path, capsys, first, second)
    swapped = load_run(tmp_path, capsys, second, first)
    for name in ("c_low_pf", "c_high_pf", "c1c2_worst_pct"):
        assert found[name] == swapped[name], name
    assert found["c_low_pf"] == pytest.approx(6.02)
    assert found["c_high_pf"] == pytest.approx(6.0 + 31 * 0.399)
    assert found["c1c2_worst_pct"] == pytest.approx(0.02 / 6.01 * 100, abs=1e-5)
    assert (found["lsb1_ff"], found["lsb2_ff"]) == (swapped["lsb2_ff"], swapped["lsb1_ff"])


def test_worst_dnl_on_either_side_is_the_same():
    bumped = ramp()
    bumped[7] += 0.3 * UNIT
    bumped[8] += 0.1 * UNIT
    assert load.dnl_worst(bumped, ramp()) == load.dnl_worst(ramp(), bumped)
    worst, code = load.dnl_worst(bumped, ramp())
    assert (worst, code) == (pytest.approx(0.3), 7)


def test_worst_dnl_is_the_greater_of_the_two_sides():
    first, second = ramp(), ramp()
    first[5] += 0.2 * UNIT
    second[25] -= 0.35 * UNIT
    second[26] -= 0.2 * UNIT
    assert load.dnl_worst(first, second) == (pytest.approx(0.35), 25)
    assert load.dnl_worst(second, first) == (pytest.approx(0.35), 25)


# MONOTONIC
@pytest.mark.parametrize("side", [0, 1])
@pytest.mark.parametrize("step", [-0.01, 0.0])
def test_falling_or_flat_step_is_not_monotonic(tmp_path, capsys, side, step):
    sides = [ramp(), ramp()]
    sides[side][9] = sides[side][8] + step
    assert load.monotonic(*sides) == 0
    assert load_run(tmp_path, capsys, *sides)["monotonic"] == 0


def test_clean_table_is_monotonic(tmp_path, capsys):
    assert load_run(tmp_path, capsys, ramp(), ramp(6.1, 0.39))["monotonic"] == 1


# BY HAND
def test_ideal_binary_bank_by_hand(tmp_path, capsys):
    weights = [UNIT * 2 ** bit for bit in range(5)]
    c1 = [FIXED + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in load.CODES]
    c2 = [value * 1.003 for value in c1]
    found = load_run(tmp_path, capsys, c1, c2)

    # C2 = 1.003 C1, so |C1 - C2| / mean = 0.003 / 1.0015 at every code
    assert found["lsb1_ff"] == pytest.approx(400.0)
    assert found["lsb2_ff"] == pytest.approx(401.2)
    assert found["dnl_worst_lsb"] == 0
    assert found["c1c2_worst_pct"] == pytest.approx(0.003 / 1.0015 * 100, abs=1e-5)
    assert found["c1c2_worst_pct"] == pytest.approx(0.3, abs=1e-3)
    assert found["c_low_pf"] == pytest.approx(6.018)
    assert found["c_high_pf"] == pytest.approx(18.4)
    assert found["monotonic"] == 1


def test_rows_in_any_order(tmp_path, capsys):
    c1, c2 = ramp(), ramp(6.1, 0.39)
    found = load_run(tmp_path, capsys, c1, c2)
    table(tmp_path / "load.txt", c1, c2, order=reversed(load.CODES))
    run(load.main, ["--table", str(tmp_path / "load.txt")])
    assert figures(capsys.readouterr().out) == found


# BAD TABLES
def rows(change=None, drop=None):
    lines = ["code c1_pf c2_pf"] + [f"{code} {value!r} {value!r}" for code, value in enumerate(ramp()) if code != drop]
    if change:
        number, text = change
        lines[number - 1] = text
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("text, message", [
    (None, "load.txt not read"),
    ("", "is empty"),
    ("\n\n", "is empty"),
    ("code c1 c2\n", "line 1: starts with 'code c1 c2', not 'code c1_pf c2_pf'"),
    ("code c1_pf c2_pf\n", "header and no rows"),
    (rows(drop=17), "no row for code 17"),
    (rows(change=(18, "0 6.0 6.0")), "line 18: code 0 twice"),
    (rows(change=(18, "32 6.0 6.0")), "line 18: code 32 is outside 0 to 31"),
    (rows(change=(18, "-1 6.0 6.0")), "line 18: code -1 is outside 0 to 31"),
    (rows(change=(18, "17.0 6.0 6.0")), "line 18: code '17.0' is not a whole number"),
    (rows(change=(18, "17 6.0 6.0F")), "line 18: c2_pf '6.0F' is not a number"),
    (rows(change=(18, "17 nan 6.0")), "line 18: c1_pf is nan"),
    (rows(change=(18, "17 6.0 inf")), "line 18: c2_pf is inf"),
    (rows(change=(18, "17 0 6.0")), "line 18: c1_pf is 0 pF, not positive"),
    (rows(change=(18, "17 6.0 -6.0")), "line 18: c2_pf is -6.0 pF, not positive"),
    (rows(change=(18, "17 6.0 6.0 6.0")), "line 18: '17 6.0 6.0 6.0' is not a code and two C values"),
    (rows(change=(18, "17 6.0")), "line 18: '17 6.0' is not a code and two C values"),
])
def test_bad_table_fails(tmp_path, capsys, text, message):
    path = tmp_path / "load.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SystemExit) as stop:
        run(load.main, ["--table", str(path)])
    assert stop.value.code == 1
    error = capsys.readouterr().err
    assert error.startswith(f"error: table {path}")
    assert message in error


def test_side_that_does_not_rise_fails(tmp_path, capsys):
    flat = ramp()
    flat[31] = flat[0]
    with pytest.raises(SystemExit):
        load_run(tmp_path, capsys, ramp(), flat)
    assert "side 2 does not rise from code 0 to code 31" in capsys.readouterr().err
    with pytest.raises(MeasureError, match="side 1 does not rise"):
        load.lsb(list(reversed(ramp())), 1)


def test_missing_run_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        run(load.main, [])
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def command(folder):
    return subprocess.run([sys.executable, "-m", "isoplate.measure.load"], cwd=ROOT, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(folder)})


def test_command_line_reads_the_run_folder(tmp_path):
    result = command(tmp_path)
    assert result.returncode == 1
    assert f"error: table {tmp_path / 'load.txt'} not read" in result.stderr

    table(tmp_path / "load.txt", ramp(), ramp())
    result = command(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["monotonic"] == 1
