import functools
import math
from pathlib import Path

import pytest

from isoplate import crystal
from isoplate.measure import MeasureError, run
from isoplate.measure import buffer, duty, startup

from printed import figures

ROOT = Path(__file__).resolve().parents[1]
DUTY_RUN = ROOT / "build" / "signoff" / "xosc" / "spec" / "duty" / "tt" / "post.log"
CASE = ROOT / "tests" / "cases" / "crystal" / "xtal16.spice"
PERIOD = 1 / 16e6
SAMPLES = 200  # a period
EDGE = 20e-12
DELAY = 1 / 3  # CLKOUT's rising edge after XI's, in periods


def clock(time, percent):
    """CLKOUT from 0 to 1.8 V, through 0.9 V at the middle of each edge. None holds it high."""
    if percent is None:
        return 1.8
    phase = (time / PERIOD - DELAY) % 1 * PERIOD
    high = percent / 100 * PERIOD
    for centre, sign in ((0, 1), (high, -1), (PERIOD, 1)):
        if abs(phase - centre) < EDGE / 2:
            return 0.9 + sign * 1.8 * (phase - centre) / EDGE
    return 1.8 if EDGE / 2 <= phase <= high else 0.0


@functools.cache
def text(periods=40, xi=0.5, xo=0.5, xo_mid=0.6, percent=50.0, vrm=0.05, floors=(), tau=None, growth=None,
         drop=(), drift=0.0):
    """A wrdata table at 16 MHz on a uniform grid plus the corners of CLKOUT's edges, as ngspice puts its
    breakpoints there. XI's envelope rises as 1 - exp(-t / tau) or grows by growth a period when given, and
    the duty moves by drift points a period."""
    times = {step * PERIOD / SAMPLES for step in range(periods * SAMPLES + 1)}
    if percent is not None:
        for number in range(periods):
            for centre in (DELAY, DELAY + (percent + drift * number) / 100):
                times.update({(number + centre) * PERIOD - EDGE / 2, (number + centre) * PERIOD + EDGE / 2})

    names = [name for name in ["time", "xo", "vrm", *dict(floors), "xi", "clkout"] if name not in drop]
    lines = [" ".join(names)]
    for time in sorted(times):
        envelope = 1.0
        if tau is not None:
            envelope = 1 - math.exp(-time / tau)
        if growth is not None:
            envelope = growth ** (time / PERIOD)
        wave = math.sin(2 * math.pi * time / PERIOD)
        duty = None if percent is None else percent + drift * math.floor(time / PERIOD - DELAY)
        values = {"time": time, "clkout": clock(time, duty), "xi": 0.6 + xi * envelope * wave,
                  "xo": xo_mid - xo * envelope * wave, "vrm": vrm * math.cos(2 * math.pi * time / PERIOD),
                  **dict(floors)}
        lines.append(" ".join(f"{values[name]:.12e}" for name in names))
    return "\n".join(lines) + "\n"


DUTY = ["--codes", "0", "--case", str(CASE)]


def post(folder, capsys, module=duty, **options):
    name = "startup.txt" if module is startup else "duty_code0.txt"
    (folder / name).write_text(text(**options))
    module.main(DUTY if module is duty else [])
    return capsys.readouterr().out


# DUTY
@pytest.mark.parametrize("percent", [44.9, 45.0, 55.0, 55.1])
def test_duty_reads_back(folder, capsys, percent):
    found = figures(post(folder, capsys, percent=percent))
    assert found["duty_pct"] == pytest.approx(percent, abs=0.02)
    assert found["frequency_mhz"] == pytest.approx(16, rel=1e-6)
    assert found["xi_amplitude_v"] == pytest.approx(0.5, rel=1e-3)


def test_settled_just_inside_the_fraction(folder, capsys):
    # 0.03% a period puts the 16th period from the end 0.45% from the last, inside the 0.5% allowed
    found = figures(post(folder, capsys, growth=1.0003))
    assert found["duty_pct"] == pytest.approx(50.0, abs=0.02)


@pytest.mark.parametrize("periods, whole", [(8.5, 8), (7.5, 7)])
def test_clock_periods_at_the_least_count(tmp_path, periods, whole):
    (tmp_path / "wave.txt").write_text(text())
    wave = duty.read_wave(tmp_path / "wave.txt", duty.COLUMNS, duty.floor_column)
    if whole >= duty.CLOCK_PERIODS:
        assert duty.duty_pct(wave, 0, periods * PERIOD) == pytest.approx(50.0, abs=0.02)
    else:
        with pytest.raises(MeasureError, match=f"{whole} whole clock periods in the window where 8 are needed"):
            duty.duty_pct(wave, 0, periods * PERIOD)


def test_each_code_printed_under_the_same_names(folder, capsys):
    (folder / "duty_code0.txt").write_text(text(percent=47.0))
    (folder / "duty_code31.txt").write_text(text(percent=52.0, xi=0.3, xo=0.3))
    duty.main(["--case", str(CASE)])
    printed = capsys.readouterr().out
    duties = [float(line.split(" = ")[1]) for line in printed.splitlines() if line.startswith("duty_pct = ")]
    assert duties == [pytest.approx(47.0, abs=0.02), pytest.approx(52.0, abs=0.02)]
    assert printed.index("code 0,") < printed.index("code 31,")


def test_a_bad_code_prints_nothing(folder, capsys):
    (folder / "duty_code0.txt").write_text(text())
    (folder / "duty_code31.txt").write_text(text(periods=12))
    with pytest.raises(MeasureError, match="duty_code31.txt.*record too short"):
        duty.main(["--case", str(CASE)])
    assert " = " not in capsys.readouterr().out


# SWING AND FLOOR
@pytest.mark.parametrize("options, column, least", [
    ({"xi": 0.5, "xo": 0.7}, "xo", -0.1),
    ({"xi": 0.7, "xo": 0.5}, "xi", -0.1),
    ({"floors": (("floor_sw3", -0.25), ("floor_sw4", 0.0))}, "floor_sw3", -0.25),
])
def test_floor_names_its_column(folder, capsys, options, column, least):
    printed = post(folder, capsys, **options)
    assert f"code 0, floor on {column}\n" in printed
    assert figures(printed)["v_floor_v"] == pytest.approx(least, abs=1e-6)


def test_peak_in_both_orders(folder, capsys):
    xo_above = figures(post(folder, capsys, xi=0.5, xo=0.7, xo_mid=0.7))
    xi_above = figures(post(folder, capsys, xi=0.7, xo=0.4, xo_mid=0.5))
    assert xo_above["vdg_peak_v"] == pytest.approx(1.3, abs=1e-6)
    assert xi_above["vdg_peak_v"] == pytest.approx(1.2, abs=1e-6)


# DRIVE LEVEL
def test_drive_against_the_hand_value(folder, capsys):
    rm = crystal.read(CASE)["xtal16_low_q"].rm
    found = figures(post(folder, capsys, vrm=0.06))
    assert found["drive_uw"] == pytest.approx(0.06 ** 2 / (2 * rm) * 1e6, rel=0.005)


def codes(printed):
    """{code: figures} from a duty post log, whose codes each print the same names."""
    found = {}
    for block in printed.split("\ncode ")[1:]:
        found[int(block.split(",")[0])] = figures(block)
    return found


def test_drive_of_the_tt_run_against_the_motional_current():
    """I^2 Rm / 2 with I the peak crystal voltage over the motional branch's impedance at the oscillation
    frequency, against drive_uw of the duty bench at tt in the last sign-off."""
    low_q = crystal.read(CASE)["xtal16_low_q"]
    found = codes(DUTY_RUN.read_text())
    assert sorted(found) == [0, 31]
    for code, printed in found.items():
        omega = 2 * math.pi * printed["frequency_mhz"] * 1e6
        impedance = math.hypot(low_q.rm, omega * low_q.lm - 1 / (omega * low_q.cm))
        hand = (printed["vdg_peak_v"] / impedance) ** 2 * low_q.rm / 2 * 1e6
        # the peak holds the harmonics that the motional branch filters out, a few percent
        assert printed["drive_uw"] == pytest.approx(hand, rel=0.15), code
        assert not printed["drive_uw"] == pytest.approx(hand * 2, rel=0.15)


# START-UP
def test_startup_against_the_hand_value(folder, capsys):
    tau = 0.5e-6
    found = figures(post(folder, capsys, module=startup, periods=64, tau=tau))
    # The end crossing lags the 90% point by half a period to a period and a half, so tau is chosen to put
    # that point early in a period.
    assert found["t_start_us"] * 1e-6 == pytest.approx(tau * math.log(10), abs=PERIOD)


# FAILURES
def replace(line_number, column, value):
    def change(lines):
        words = lines[line_number - 1].split()
        words[column] = value
        lines[line_number - 1] = " ".join(words)
        return lines
    return change


def swap(lines):
    lines[100], lines[101] = lines[101], lines[100]
    return lines


@pytest.mark.parametrize("options, change, message", [
    ({"drop": ("vrm",)}, None, "line 1: no column vrm"),
    ({"floors": (("sw3", -0.2),)}, None, "line 1: unknown column sw3"),
    ({}, replace(101, 0, "1.2q-07"), "line 101: time '1.2q-07' is not a number"),
    ({}, replace(102, 4, "1.8 0.5"), "line 102: 6 values, not 5"),
    ({}, replace(103, 4, "nan"), "line 103: clkout is nan"),
    ({}, swap, "line 102: time .* does not rise"),
    ({}, lambda lines: lines[:1], "header and no rows"),
    ({}, lambda lines: [], "is empty"),
    ({"periods": 12}, None, "record too short"),
    ({"growth": 1.02}, None, r"XI unsettled, the amplitude of period \d+ of \d+ lies 2\d\.\d+% from"),
    # 0.04% a period, which a period-to-period rule would pass
    ({"growth": 1.0004}, None, r"XI unsettled, the amplitude of period \d+ of \d+ lies 0\.[56]\d\d% from"),
    ({"percent": None}, None, "CLKOUT does not toggle"),
])
def test_bad_record_fails(folder, capsys, options, change, message):
    lines = text(**options).splitlines()
    if change is not None:
        lines = change(list(lines))
    (folder / "duty_code0.txt").write_text("".join(f"{line}\n" for line in lines))
    with pytest.raises(MeasureError, match=message) as failure:
        duty.main(DUTY)
    assert str(folder / "duty_code0.txt") in str(failure.value)
    assert " = " not in capsys.readouterr().out


def test_missing_table_fails_and_exits_non_zero(folder, capsys):
    with pytest.raises(MeasureError, match="duty_code0.txt not read"):
        duty.main(DUTY)
    for module, name in ((duty, "duty_code0.txt"), (startup, "startup.txt")):
        with pytest.raises(SystemExit) as stop:
            run(module.main, DUTY if module is duty else [])
        assert stop.value.code == 1
        assert f"{name} not read" in capsys.readouterr().err


# BUFFER
def test_buffer_duty_reads_back(folder, capsys):
    (folder / "buffer.txt").write_text(text(percent=47.3, drop=("xo", "vrm")))
    buffer.main([])
    assert figures(capsys.readouterr().out)["duty_pct"] == pytest.approx(47.3, abs=0.02)


def test_buffer_duty_inside_the_drift(folder, capsys):
    # 0.002 points a period moves the mean of 16 periods by 0.032 points, inside the 0.05 allowed
    (folder / "buffer.txt").write_text(text(periods=40, drift=0.002, drop=("xo", "vrm")))
    buffer.main([])
    assert figures(capsys.readouterr().out)["duty_pct"] == pytest.approx(50.0 + 0.002 * 31.5, abs=0.02)


@pytest.mark.parametrize("options, message", [
    ({"periods": 31}, "record too short, 30 whole periods of XI where 32 are needed"),
    ({"drift": 0.004}, r"duty unsettled, \d+\.\d+% then \d+\.\d+%"),
    ({"drift": -0.004}, r"duty unsettled"),
    ({"percent": None}, "CLKOUT does not toggle"),
])
def test_bad_buffer_record_fails(folder, capsys, options, message):
    (folder / "buffer.txt").write_text(text(drop=("xo", "vrm"), **options))
    with pytest.raises(MeasureError, match=message):
        buffer.main([])
    assert " = " not in capsys.readouterr().out


def test_buffer_table_with_a_core_column_fails(folder):
    (folder / "buffer.txt").write_text(text())
    with pytest.raises(MeasureError, match="unknown column"):
        buffer.main([])
