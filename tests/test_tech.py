import pytest

from isoplate import tech

KINDS = ["nfet_01v8", "pfet_01v8"]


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


# MODEL BINS
@pytest.mark.parametrize("kind", KINDS)
def test_model_bins_read(kind):
    bins = tech.model_bins(kind)
    assert len(bins) > 1
    assert all(0 < lmin < lmax and 0 < wmin < wmax for lmin, lmax, wmin, wmax in bins)


@pytest.mark.parametrize("kind", KINDS)
def test_model_bins_span_kit_limits(kind):
    bins = tech.model_bins(kind)
    assert min(b[0] for b in bins) == pytest.approx(0.15)
    assert max(b[1] for b in bins) == pytest.approx(20.2)
    assert min(b[2] for b in bins) == pytest.approx(0.42)


@pytest.mark.parametrize("kind", KINDS)
def test_in_bins_inside(kind):
    assert tech.in_bins(kind, 0.42, 0.15)
    assert tech.in_bins(kind, 1, 8)


@pytest.mark.parametrize("kind", KINDS)
def test_in_bins_false_for_narrow_finger(kind):
    assert not tech.in_bins(kind, 0.3, 0.15)


@pytest.mark.parametrize("kind", KINDS)
def test_in_bins_false_for_long_gate(kind):
    assert not tech.in_bins(kind, 1, 20.5)
