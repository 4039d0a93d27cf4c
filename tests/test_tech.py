import pytest

from isoplate import tech


# GRID
def test_on_grid_gives_database_units():
    assert tech.on_grid("w", 0.42) == 420


def test_on_grid_rejects_off_grid():
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        tech.on_grid("w", 0.4201)


def test_on_grid_rejects_whole_nanometre_off_grid():
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        tech.on_grid("w", 0.003)


# RULE LIMITS
def test_at_least_accepts_rule_value():
    tech.at_least("w", 0.42, "difftap.2")


def test_at_least_rejects_one_step_below_rule():
    with pytest.raises(ValueError, match=r"difftap\.2"):
        tech.at_least("w", 0.415, "difftap.2")


def test_at_least_rejects_negative():
    with pytest.raises(ValueError, match="negative"):
        tech.at_least("w", -0.42, "difftap.2")


def test_at_least_names_rule_for_negative():
    with pytest.raises(ValueError, match=r"difftap\.2"):
        tech.at_least("w", -0.42, "difftap.2")


# KIT AND DEVICES
def test_check_kit_rejects_other_kit():
    with pytest.raises(ValueError, match="nokit"):
        tech.check_kit("nokit")


def test_device_name_strips_kit_prefix():
    assert tech.device_name("sky130_fd_pr__nfet_01v8") == "nfet_01v8"


def test_device_name_rejects_other_kit_prefix():
    with pytest.raises(ValueError, match="unknown device"):
        tech.device_name("nokit_fd_pr__nfet_01v8")


def test_device_name_rejects_unknown_device():
    with pytest.raises(ValueError, match="unknown device"):
        tech.device_name("nfet_nokit")

