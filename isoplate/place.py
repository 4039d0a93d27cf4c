import math
from dataclasses import dataclass

DUMMY = "-"


@dataclass(frozen=True)
class Pattern:
    """Unit labels in rows, bottom row first, closed by a ring of dummies.

    A position is (column, row) in unit pitches from the bottom-left dummy, so a centroid in um is the
    centroid here times the pitches.
    """

    kind: str  # "common-centroid" or "interdigitated"
    rows: tuple

    @property
    def columns(self):
        return len(self.rows[0])

    def units(self):
        """(label, column, row) of every unit, dummies included, row by row from the bottom left."""
        return [(label, column, row) for row, text in enumerate(self.rows) for column, label in enumerate(text)]

    def positions(self, label):
        return [(column, row) for name, column, row in self.units() if name == label]

    def labels(self):
        return sorted({label for label, _, _ in self.units()} - {DUMMY})

    def centroid(self, label):
        places = self.positions(label)
        if not places:
            raise ValueError(f"the pattern holds no unit {label}")
        return (sum(column for column, _ in places) / len(places), sum(row for _, row in places) / len(places))

    def __str__(self):
        return "\n".join(reversed(self.rows))


def whole(name, value, need):
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise ValueError(f"{name} = {value!r}: {need}")


def counts_ok(a, b):
    for name, count in (("a", a), ("b", b)):
        whole(name, count, "a device needs a whole number of units, at least 1")


def ringed(kind, core):
    """The core rows with a dummy at each end of every row and a dummy row above and below."""
    width = len(core[0]) + 2
    rows = [DUMMY * width] + [DUMMY + row + DUMMY for row in core] + [DUMMY * width]
    return Pattern(kind, tuple(rows))


def shares(counts, slots):
    """Hand out slots one at a time, each to the label furthest behind its own share, in the order given."""
    given = {label: 0 for label in counts}
    order = []
    for _ in range(slots):
        label = max(counts, key=lambda name: (counts[name] - given[name]) / counts[name])
        given[label] += 1
        order.append(label)
    return order


def grid_for(total, rows, odd):
    """Columns of the smallest grid of the given rows that holds total units.

    A grid of odd rows and odd columns has a centre place. One device of an odd count needs it, and with
    both counts even it would be left to a dummy, so such grids are then passed over.
    """
    columns = max(1, math.ceil(total / rows))
    while (rows % 2 == 1 and columns % 2 == 1) != bool(odd):
        columns += 1
    return columns


def common_centroid(a, b, rows=None):
    """Units of A (the reference) and B placed point-symmetrically about one centre, inside a dummy ring.

    The places are taken from the centre outwards in point-symmetric pairs. The device with an odd count
    takes the centre. With unequal counts the smaller device takes the innermost pairs, so the reference of a
    1:N mirror sits at the centre. With equal counts the pairs go to A and B in turn. Places left over go to
    dummies, at the outer corners. Two units each on two rows give the cross-coupled form (AB over BA), and
    one row gives ABBA rows.
    """
    counts_ok(a, b)
    if a % 2 and b % 2:
        raise ValueError(f"A has {a} and B has {b} units: with both odd, only one can hold the centre place, "
                         "so the centroids cannot coincide")
    total = a + b
    if rows is None:
        rows = 2 if total <= 8 and not total % 2 else max(1, round(math.sqrt(total)))
        if total % 2 and rows % 2 == 0:
            rows += 1
    whole("rows", rows, "a pattern needs at least one row")
    odd = (a % 2) + (b % 2)
    if odd and rows % 2 == 0:
        raise ValueError(f"an odd count ({a}:{b}) needs a centre place, so an odd number of rows, not {rows}")
    columns = grid_for(total, rows, odd)

    # PLACES IN POINT-SYMMETRIC PAIRS
    centre_column, centre_row = (columns - 1) / 2, (rows - 1) / 2

    def distance(place):
        column, row = place
        return ((column - centre_column) ** 2 + (row - centre_row) ** 2,
                math.atan2(row - centre_row, column - centre_column))

    places = sorted(((column, row) for row in range(rows) for column in range(columns)), key=distance)
    grid = [[DUMMY] * columns for _ in range(rows)]
    pairs = []
    taken = set()
    for column, row in places:
        if (column, row) in taken:
            continue
        partner = (columns - 1 - column, rows - 1 - row)
        taken.update({(column, row), partner})
        if partner == (column, row):
            grid[row][column] = "A" if a % 2 else "B"
        else:
            pairs.append(((column, row), partner))

    # PAIRS TO DEVICES
    needed = {"A": a // 2, "B": b // 2}
    if a == b:
        order = ["A", "B"] * needed["A"]
    else:
        fewer, more = ("A", "B") if a < b else ("B", "A")
        order = [fewer] * needed[fewer] + [more] * needed[more]
    for label, (first, second) in zip(order, pairs):
        for column, row in (first, second):
            grid[row][column] = label
    return ringed("common-centroid", ["".join(row) for row in grid])


def interdigitated(a, b, rows=1):
    """Units of A and B alternated along each row (ABAB), the same sequence on every row, inside a dummy ring.

    The sequence spreads the smaller device evenly through the larger one. Each row holds an equal share, so
    the counts must divide by the rows.
    """
    counts_ok(a, b)
    whole("rows", rows, "a pattern needs at least one row")
    if a % rows or b % rows:
        raise ValueError(f"{a}:{b} units do not divide into {rows} equal rows")
    sequence = "".join(shares({"A": a // rows, "B": b // rows}, (a + b) // rows))
    return ringed("interdigitated", [sequence] * rows)
