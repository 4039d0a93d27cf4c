import pytest

from isoplate import models

KINDS = ["nfet_01v8", "pfet_01v8"]


@pytest.fixture
def other_kit(monkeypatch, tmp_path):
    """PDK_ROOT at an empty folder, with the cached bin cards dropped before and after."""
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    models.cards.cache_clear()
    yield
    models.cards.cache_clear()


# KIT FILES
@pytest.mark.parametrize("kind", KINDS)
def test_model_bins_read(kind):
    bins = models.model_bins(kind)
    assert len(bins) == 48
    assert all(0 < lmin < lmax and 0 < wmin < wmax for lmin, lmax, wmin, wmax in bins)


@pytest.mark.parametrize("kind", KINDS)
def test_model_bins_span_kit_limits(kind):
    bins = models.model_bins(kind)
    assert min(b[0] for b in bins) == 0.15
    assert max(b[1] for b in bins) == 20.2
    assert min(b[2] for b in bins) == 0.42
    assert max(b[3] for b in bins) == 1010


def test_missing_model_file_fails(other_kit):
    with pytest.raises(RuntimeError, match="model file missing"):
        models.model_bins("nfet_01v8")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        models.library()


# BIN CHOICE
@pytest.mark.parametrize("kind", KINDS)
def test_narrow_finger_has_no_bin(kind):
    assert models.taken_bin(kind, 0.415, 0.15) is None
    assert models.taken_bin(kind, 0.42, 0.15) is not None


@pytest.mark.parametrize("kind", KINDS)
def test_top_edges_hold_nothing(kind):
    assert models.taken_bin(kind, 1, 20.2) is None
    assert models.taken_bin(kind, 1, 20.195) is not None
    assert models.taken_bin(kind, 1010, 1) is None


def test_lower_edge_is_in_the_upper_bin():
    lmin, lmax, wmin, wmax = models.model_bins("pfet_01v8")[models.taken_bin("pfet_01v8", 1, 16) - 1]
    assert (lmin, wmin) == (8, 1)
    lmin, lmax, wmin, wmax = models.model_bins("pfet_01v8")[models.taken_bin("pfet_01v8", 0.995, 16) - 1]
    assert wmax == 1


def test_finger_width_in_single_precision():
    # 2.1 um / 5 in single precision lies below 0.42 um; 0.84 um / 2 does not
    assert models.taken_bin("nfet_01v8", 2.1, 0.15, 5) is None
    assert models.taken_bin("nfet_01v8", 0.84, 0.15, 2) == models.taken_bin("nfet_01v8", 0.42, 0.15)


def test_finger_on_3_um_edge_falls_to_the_lower_bin():
    lower = models.taken_bin("nfet_01v8", 2.995, 1)
    upper = models.taken_bin("nfet_01v8", 3, 1)
    assert lower != upper
    assert models.taken_bin("nfet_01v8", 15, 1, 5) == lower


def test_single_rounds_to_float():
    assert models.single(0.1) != 0.1
    assert models.single(0.5) == 0.5
    assert abs(models.single(0.1) - 0.1) < 2e-9


# MODEL CHECK
def check(value, sign="positive"):
    """binned_check of 1 - (1 - value), whose terms add to 2 - value, so the margin is 5e-6 (2 - value)."""
    return models.binned_check(sign, 1, -(1 - value) * 1e-6, 0, 0, 1e-6, 1e-6)[1]


def test_positive_check_just_past_margin():
    margin = 1e-5
    assert check(-1e-3)
    assert check(0)
    assert check(0.99 * margin)
    assert not check(1.01 * margin)


def test_non_negative_check_fails_within_margin():
    margin = 1e-5
    assert check(-1e-9, "non-negative")
    assert check(0.99 * margin, "non-negative")
    assert not check(1.01 * margin, "non-negative")


def test_check_sums_every_term():
    # p0 + pl/L + pw/W + pp/(L W) = 1 - 2 + 0.5 + 0.25 = -0.25
    value, failing = models.binned_check("positive", 1, -2e-6, 0.5e-6, 0.25e-12, 1e-6, 1e-6)
    assert value == pytest.approx(-0.25)
    assert failing


def test_faults_only_in_the_taken_bin():
    taken = models.taken_bin("pfet_01v8", 1, 16)
    assert [corner for corner, _, _ in models.model_faults("pfet_01v8", 1, 16, taken)] == ["ss"]
    assert models.model_faults("pfet_01v8", 1, 16, 1) == []


# SIZES
def test_check_size_gives_the_bin():
    assert models.check_size("nfet_01v8", 80, 0.5, 16) == models.taken_bin("nfet_01v8", 5, 0.5)


@pytest.mark.parametrize(
    "kind, w, l, nf, match",
    [
        ("nfet_01v8", 2.1, 0.15, 5, "no model bin holds"),
        ("nfet_01v8", 8.82, 0.15, 21, "no model bin holds"),
        ("nfet_01v8", 1, 20.2, 1, "no model bin holds"),
        ("nfet_01v8", 15, 1, 5, r"takes bin 28 and each extracted finger of 3 um takes bin 20"),
        ("pfet_01v8", 1, 8, 1, r"bin 25 fails ngspice's model check at ss \(pclm = -0.00876"),
    ],
)
def test_check_size_refuses(kind, w, l, nf, match):
    with pytest.raises(ValueError, match=match):
        models.check_size(kind, w, l, nf)


# SPICEINIT
def test_spiceinit_is_signoffs():
    assert models.spiceinit().splitlines() == models.SPICEINIT
    assert "set ngbehavior=hsa" in models.SPICEINIT


def test_model_check_drops_only_nomodcheck():
    lines = models.spiceinit(model_check=True).splitlines()
    assert lines == [line for line in models.SPICEINIT if line != "set ng_nomodcheck"]
