import pytest

from isoplate import gmid, twin
from isoplate.twin import TwinError

FIGURES = {"duty_pct": 50.0, "vdg_peak_v": 1.0, "v_floor_v": -0.2, "drive_uw": 40.0}


def post(values=None, codes=(0, 31)):
    lines = ["Rm 60 Ohm of xtal16_low_q"]
    for code in codes:
        lines.append(f"code {code}, floor on xi")
        lines += [f"xi_amplitude_v = 0.4"] + [f"{name} = {value}" for name, value in (values or FIGURES).items()]
    return "\n".join(lines) + "\n"


def figures(**changed):
    return {code: dict(FIGURES, **changed) for code in twin.CODES}


# DECK AND CONFIGURATION
def test_rc_deck_runs_the_block():
    deck = twin.rc_deck(twin.DUTY.read_text())
    assert "\nXdut vdda 0 xi xo iref trim0 trim1 trim2 trim3 trim4 vdd clkout xosc\n" in deck
    assert "xosc_tr" not in deck
    assert "v(xdut.xbank.bi4_tl1)" in deck


def test_deck_without_the_twin_fails():
    with pytest.raises(TwinError, match="no one Xdut line on xosc_tr"):
        twin.rc_deck("title\nXdut a b xosc\n.end\n")


def test_config_adds_the_rc_bench():
    text = twin.config_text((gmid.ROOT / gmid.CONFIG).read_text(), "build/twin/duty_rc.sp")
    assert text.endswith('[[bench]]\nname = "duty_rc"\ndeck = "build/twin/duty_rc.sp"\n'
                         'post = ".venv/bin/python -m isoplate.measure.duty"\nminutes = 150\n')


def test_config_without_duty_fails():
    with pytest.raises(TwinError, match="no duty bench"):
        twin.config_text('[[bench]]\nname = "rneg"\ndeck = "benches/rneg.sp"\n', "duty_rc.sp")


# FIGURES
def test_post_is_read_by_code():
    found = twin.read_post(post(), "post.log")
    assert found == {0: FIGURES, 31: FIGURES}


@pytest.mark.parametrize("text, message", [
    (post(codes=(0,)), "code 31 has no duty_pct"),
    (post(codes=(0, 31, 0)), "code 0 is given twice"),
    (post(dict(FIGURES, duty_pct="5O.0")), "is not a number"),
    (post(dict(FIGURES, drive_uw="nan")), "is not a number"),
    (post({name: value for name, value in FIGURES.items() if name != "v_floor_v"}), "has no v_floor_v"),
    ("", "code 0 has no"),
])
def test_bad_post_fails(text, message):
    with pytest.raises(TwinError, match=message):
        twin.read_post(text, "post.log")


def test_equal_figures_pass():
    assert twin.misses(figures(), figures()) == []


@pytest.mark.parametrize("twin_value, rc_value, missed", [
    # duty within 0.2 points either way
    ({"duty_pct": 50.19}, {}, False), ({"duty_pct": 50.21}, {}, True), ({"duty_pct": 49.79}, {}, True),
    ({}, {"duty_pct": 50.21}, True),
    # a larger peak is safe; a smaller one within 1%
    ({"vdg_peak_v": 1.5}, {}, False), ({"vdg_peak_v": 0.991}, {}, False), ({"vdg_peak_v": 0.989}, {}, True),
    ({}, {"vdg_peak_v": 1.011}, True),
    # a lower floor is safe; a higher one within 10 mV
    ({"v_floor_v": -0.5}, {}, False), ({"v_floor_v": -0.191}, {}, False), ({"v_floor_v": -0.189}, {}, True),
    ({}, {"v_floor_v": -0.211}, True),
    # more drive is safe; less within 2%
    ({"drive_uw": 60.0}, {}, False), ({"drive_uw": 39.21}, {}, False), ({"drive_uw": 39.19}, {}, True),
    ({}, {"drive_uw": 40.83}, True),
])
def test_allowances(twin_value, rc_value, missed):
    found = twin.misses(figures(**twin_value), figures(**rc_value))
    assert bool(found) == missed
    assert len(found) in (0, 2)  # both codes


def test_missing_post_log_fails(tmp_path):
    with pytest.raises(TwinError, match="not read"):
        twin.post_log(tmp_path, "duty")
