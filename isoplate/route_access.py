import math

from isoplate import tech
from isoplate.route_grid import LAYERS, shifted
from isoplate.route_search import STEP


class Access:
    """Ways from the track grid onto pins, which need not lie on it: a crossing near a pin and a stub swept from it
    straight or in an L onto the pin."""

    def __init__(self, grid):
        self.grid = grid

    # CROSSINGS NEAR A PIN
    def reach(self, net, pin, wide=0, soft=False):
        """Crossings on a pin's layer from which a wire end, swept straight or in an L onto the pin, stays legal.

        The sweep is one wire wide, so a small pin between other metal can still be reached. A via at the
        crossing is checked like any other.

        Returns {node: (boxes, offsets of crossings the sweep keeps clear, routed nets in the way, cost of the
        sweep)}. A soft call also keeps the crossings where routed nets are in the way.
        """
        grid = self.grid
        layer = LAYERS.index(pin.layer)
        g = grid.geometry
        box = pin.box
        land = g.centred(wide, wide) if wide else g.core[layer]
        space = g.wide_space[layer] if wide else g.space[layer]
        half = grid.pitch // 2 + (wide // 2 if wide else 0)
        i0 = max(0, math.ceil((box.left - half - grid.ox) / grid.pitch))
        i1 = min(grid.nx - 1, (box.right + half - grid.ox) // grid.pitch)
        j0 = max(0, math.ceil((box.bottom - half - grid.oy) / grid.pitch))
        j1 = min(grid.ny - 1, (box.top + half - grid.oy) // grid.pitch)
        found = {}
        target = (box.left, box.bottom, box.right, box.top)
        for i in range(i0, i1 + 1):
            for j in range(j0, j1 + 1):
                x, y = grid.centre(i, j)
                node = grid.index(layer, i, j)
                for boxes in self.sweeps(shifted(land, x, y), target, x, y):
                    in_the_way = grid.conflicts(layer, boxes, net.name, wide > 0)
                    if in_the_way is None:
                        continue
                    offsets = g.blockset(layer, [shifted(b, -x, -y) for b in boxes], space)
                    in_the_way |= grid.holders(layer, i, j, offsets, net.name) | grid.others(node, net.name)
                    if in_the_way and not soft:
                        continue
                    left = min(b[0] for b in boxes)
                    bottom = min(b[1] for b in boxes)
                    right = max(b[2] for b in boxes)
                    top = max(b[3] for b in boxes)
                    swept = right - left + top - bottom - (land[2] - land[0]) - (land[3] - land[1])
                    found[node] = (boxes, offsets, in_the_way, round(STEP * swept / grid.pitch))
                    break
        return found

    @staticmethod
    def sweeps(land, target, x, y):
        """Ways to join a landing to a pin: none when it already sits on the pin, else one straight sweep or two
        L-shaped ones.

        The sweep ends where the landing lies inside the pin along each axis, or covers it where the pin is the
        narrower, so that no neck is left where the two meet.
        """
        hx, hy = x - land[0], y - land[1]

        def settle(value, low, high, half):
            if high - low >= 2 * half:
                return min(max(value, low + half), high - half)
            return tech.snap((low + high) // 2)

        qx = settle(x, target[0], target[2], hx)
        qy = settle(y, target[1], target[3], hy)

        def sweep(x0, y0, x1, y1):
            return (min(x0, x1) - hx, min(y0, y1) - hy, max(x0, x1) + hx, max(y0, y1) + hy)

        if (qx, qy) == (x, y):
            return [[land]]
        if qx == x or qy == y:
            return [[land, sweep(x, y, qx, qy)]]
        return [[land, sweep(x, y, qx, y), sweep(qx, y, qx, qy)],
                [land, sweep(x, y, x, qy), sweep(x, qy, qx, qy)]]

    # STUBS
    def commit_stub(self, work, node, boxes, offsets):
        """Draw into the grid the stub of a chosen crossing onto its pin, with the crossings it keeps clear."""
        grid = self.grid
        layer, i, j = grid.decode(node)
        work.stubs.append((layer, boxes))
        grid.reserve_around(work, layer, i, j, offsets)
        for box in boxes:
            grid.add_routed(work, layer, box)
