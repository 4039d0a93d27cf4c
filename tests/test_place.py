import pytest

from isoplate import place
from isoplate.place import DUMMY


def closed(pattern):
    """Every active unit has a unit or a dummy on all four sides."""
    rows = pattern.rows
    for label, column, row in pattern.units():
        if label == DUMMY:
            continue
        for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            x, y = column + dx, row + dy
            if not (0 <= y < len(rows) and 0 <= x < len(rows[y])):
                return False
    return True


# SHAPES BY HAND
def test_cross_coupled_two_rows():
    pattern = place.common_centroid(2, 2, rows=2)
    assert pattern.rows == ("----", "-AB-", "-BA-", "----")
    assert pattern.centroid("A") == pattern.centroid("B") == (1.5, 1.5)


def test_abba_row():
    pattern = place.common_centroid(2, 2, rows=1)
    assert pattern.rows[1] == "-BAAB-"
    assert pattern.centroid("A") == pattern.centroid("B")


def test_bias_reference_at_the_centre():
    pattern = place.common_centroid(1, 22)
    assert len(pattern.rows) == 7 and pattern.columns == 7
    assert pattern.positions("A") == [(3, 3)]
    assert len(pattern.positions("B")) == 22
    assert pattern.centroid("A") == pattern.centroid("B") == (3.0, 3.0)


@pytest.mark.parametrize("a, b, centre", [(1, 22, "A"), (22, 1, "B"), (2, 6, "A"), (6, 2, "B")])
def test_smaller_device_takes_the_centre_in_either_order(a, b, centre):
    pattern = place.common_centroid(a, b, rows=3 if (a + b) % 2 else 2)
    middle = pattern.centroid(centre)
    nearest = min(pattern.units(), key=lambda unit: (unit[1] - middle[0]) ** 2 + (unit[2] - middle[1]) ** 2)
    assert nearest[0] == centre


def test_interdigitated_by_hand():
    pattern = place.interdigitated(2, 2)
    assert pattern.rows == ("------", "-ABAB-", "------")
    assert pattern.centroid("A") == (2.0, 1.0)
    assert pattern.centroid("B") == (3.0, 1.0)


def test_interdigitated_spreads_the_smaller_device():
    assert place.interdigitated(2, 6).rows[1] == "-ABBBABBB-"
    assert place.interdigitated(6, 2).rows[1] == "-ABAAABAA-"


def test_interdigitated_rows_repeat():
    pattern = place.interdigitated(4, 4, rows=2)
    assert pattern.rows[1] == pattern.rows[2] == "-ABAB-"


# PROPERTIES
@pytest.mark.parametrize("a, b", [(a, b) for a in range(1, 9) for b in range(1, 25) if not (a % 2 and b % 2)])
@pytest.mark.parametrize("rows", [None, 1, 3])
def test_common_centroid_coincides_and_is_closed(a, b, rows):
    pattern = place.common_centroid(a, b, rows=rows)
    assert len(pattern.positions("A")) == a and len(pattern.positions("B")) == b
    assert pattern.centroid("A") == pattern.centroid("B")
    assert closed(pattern)
    assert len({len(row) for row in pattern.rows}) == 1


@pytest.mark.parametrize("a, b", [(1, 1), (2, 2), (2, 6), (4, 4), (3, 9)])
def test_interdigitated_is_closed(a, b):
    pattern = place.interdigitated(a, b)
    assert closed(pattern)
    assert pattern.rows[0] == pattern.rows[-1] == DUMMY * pattern.columns


def test_ring_is_all_dummies():
    pattern = place.common_centroid(1, 22)
    edge = [label for label, column, row in pattern.units()
            if row in (0, len(pattern.rows) - 1) or column in (0, pattern.columns - 1)]
    assert set(edge) == {DUMMY}


def test_centroid_of_a_missing_label_fails():
    with pytest.raises(ValueError, match="no unit C"):
        place.common_centroid(2, 2).centroid("C")


# REFUSALS
def test_both_odd_refused():
    with pytest.raises(ValueError, match="both odd"):
        place.common_centroid(1, 3)


def test_odd_count_on_even_rows_refused():
    with pytest.raises(ValueError, match="odd number of rows"):
        place.common_centroid(1, 22, rows=2)


@pytest.mark.parametrize("count", [0, -1, 1.5, True, "2"])
def test_bad_counts_refused(count):
    with pytest.raises(ValueError, match="whole number"):
        place.common_centroid(count, 2)
    with pytest.raises(ValueError, match="whole number"):
        place.interdigitated(2, count)


@pytest.mark.parametrize("rows", [0, -1, 1.5, True])
def test_bad_rows_refused(rows):
    with pytest.raises(ValueError, match="at least one row"):
        place.common_centroid(2, 2, rows=rows)
    with pytest.raises(ValueError, match="at least one row"):
        place.interdigitated(2, 2, rows=rows)


def test_rows_that_do_not_divide_refused():
    with pytest.raises(ValueError, match="do not divide"):
        place.interdigitated(3, 2, rows=2)
