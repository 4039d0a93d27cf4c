from isoplate import tech
from isoplate.route_grid import Work


def shared_axis(pairs):
    """The one vertical axis (database units) that every mirrored pair shares, or None without pairs."""
    if not pairs:
        return None
    axes = {tech.on_grid("mirror axis", pair.axis) for pair in pairs}
    if len(axes) > 1:
        raise ValueError("mirrored pairs must share one axis")
    return axes.pop()


class Mirror:
    """Mirror images about the pairs' axis, which the grid puts midway between two columns.

    A pair's first net is routed on its own side of the axis, with every move checked at its image too, and its
    second net is its copy about the axis.
    """

    def __init__(self, grid, axis):
        self.grid = grid
        self.axis = axis
        self.axis_column = grid.column(axis)  # first column right of the axis

    # IMAGES
    def column(self, i):
        return 2 * self.axis_column - 1 - i

    def box(self, box):
        return (2 * self.axis - box[2], box[1], 2 * self.axis - box[0], box[3])

    def flip(self, node):
        layer, i, j = self.grid.decode(node)
        return self.grid.index(layer, self.column(i), j)

    # SIDES
    def own_side(self, i, left):
        return i < self.axis_column if left else i >= self.axis_column

    def crosses_axis(self, i, offsets, left):
        return any(not self.own_side(i + di, left) for di, _ in offsets)

    def sides(self, pins):
        """The sides of the axis (True for the left) of the columns nearest the pins' centres."""
        return {self.own_side(self.grid.column(pin.box.center().x), True) for pin in pins}

    # COPY
    def copy(self, first, second):
        """The second net of a pair, drawn into the grid as the mirror image of the first."""
        grid = self.grid
        work = Work(second.name)
        grid.work[second.name] = work
        source = grid.work[first.name]
        flip = self.flip
        for node in source.nodes:
            grid.hold(work, flip(node))
        for node in source.reserved:
            grid.reserve(work, flip(node))
        work.edges = [(flip(a), flip(b)) for a, b in source.edges]
        work.vias = [(flip(node), cut) for node, cut in source.vias]
        for layer, boxes in source.stubs:
            flipped = [self.box(box) for box in boxes]
            work.stubs.append((layer, flipped))
            for box in flipped:
                grid.add_routed(work, layer, box)
