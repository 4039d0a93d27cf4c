import heapq
import math

from isoplate.route_grid import CUT_ABOVE, DIRECTIONS, HORIZONTAL, LAYERS

# COSTS
STEP = 10  # one track in the preferred direction
WRONG_WAY = 30
VIA = 40
CROSSING = 400  # entering another net's track in a search that looks for nets to tear up
WINDOW = 12  # tracks around a net's pins that its first search keeps to


class Search:
    """A* over the grid's crossings for one net at a time: the moves a net may make, their costs and the penalty for
    crossing another net, and the window its first search keeps to.

    mirror is the pairs' Mirror, or None without pairs.
    """

    def __init__(self, grid, mirror):
        self.grid = grid
        self.mirror = mirror
        self.memo = {}  # wide_ok's answers in the current search

    # WINDOW
    def window(self, pins, full):
        """Columns and rows (i0, j0, i1, j1) a search keeps to: WINDOW tracks around the pins, or the whole grid."""
        grid = self.grid
        if full:
            return 0, 0, grid.nx - 1, grid.ny - 1
        left = min(pin.box.left for pin in pins)
        right = max(pin.box.right for pin in pins)
        bottom = min(pin.box.bottom for pin in pins)
        top = max(pin.box.top for pin in pins)
        return (max(0, (left - grid.ox) // grid.pitch - WINDOW), max(0, (bottom - grid.oy) // grid.pitch - WINDOW),
                min(grid.nx - 1, (right - grid.ox) // grid.pitch + WINDOW),
                min(grid.ny - 1, (top - grid.oy) // grid.pitch + WINDOW))

    # A*
    def find(self, work, sources, targets, window, soft, twin):
        """A* from any source crossing to any target crossing; returns the crossings of the path or None.

        twin is (the partner's name, True for the left side) when the net is the first of a mirrored pair.
        """
        grid = self.grid
        g = grid.geometry
        name = work.name
        self.memo = {}
        lo_i, lo_j, hi_i, hi_j = window
        target_layers = sorted({grid.decode(node)[0] for node in targets})
        spots = [grid.decode(node)[1:] for node in targets]
        ti0, ti1 = min(s[0] for s in spots), max(s[0] for s in spots)
        tj0, tj1 = min(s[1] for s in spots), max(s[1] for s in spots)

        # cost of the least vias from a layer to a target layer: by way of a horizontal layer, a vertical one, direct
        detour = {}
        for layer in range(len(LAYERS)):
            for target in target_layers:
                detour[(layer, target)] = tuple(
                    VIA * min(abs(layer - other) + abs(other - target) for other in range(len(LAYERS))
                              if HORIZONTAL[other] == horizontal) for horizontal in (True, False))
                detour[(layer, target)] += (VIA * abs(layer - target),)

        def estimate(layer, i, j):
            dx = ti0 - i if i < ti0 else (i - ti1 if i > ti1 else 0)
            dy = tj0 - j if j < tj0 else (j - tj1 if j > tj1 else 0)
            best = math.inf
            for target in target_layers:
                across, along, direct = detour[(layer, target)]
                # a run across a layer's direction costs the wrong-way surcharge or the vias to another layer
                extra = 0
                if dx:
                    extra = min((WRONG_WAY - STEP) * dx, across - direct)
                if dy:
                    extra = max(extra, min((WRONG_WAY - STEP) * dy, along - direct))
                best = min(best, direct + extra)
            return STEP * (dx + dy) + best

        def penalty(found):
            if not found:
                return 0
            return CROSSING * len(found) if soft else None

        best = {}
        parent = {}
        heap = []
        counter = 0
        for node, extra in sorted(sources.items()):
            state = node * 2
            best[state] = extra
            parent[state] = None
            layer, i, j = grid.decode(node)
            heapq.heappush(heap, (extra + estimate(layer, i, j), -extra, counter, state))
            counter += 1

        # A path ends in a goal state, which adds the cost of the sweep onto the target pin. Among equal
        # estimates the deeper state goes first, which keeps the search narrow on an open grid.
        while heap:
            _, cost, _, state = heapq.heappop(heap)
            cost = -cost
            if state < 0:
                path = []
                state = -state - 1
                while state is not None:
                    path.append(state // 2)
                    state = parent[state]
                return path[::-1]
            if cost > best.get(state, math.inf):
                continue
            node, arrived_by_via = divmod(state, 2)
            if node in targets:
                heapq.heappush(heap, (cost + targets[node], -cost - targets[node], counter, -state - 1))
                counter += 1
            layer, i, j = grid.decode(node)
            moves = []
            # wires
            if work.wide:
                here = self.wide_ok(work, layer, i, j, "core")
            else:
                here = set() if grid.kind_ok("core", node, name) else None
            if here is not None:
                for di, dj in DIRECTIONS:
                    ni, nj = i + di, j + dj
                    if not (lo_i <= ni <= hi_i and lo_j <= nj <= hi_j):
                        continue
                    if twin is not None and not self.mirror.own_side(ni, twin[1]):
                        continue
                    step = STEP if (dj == 0) == HORIZONTAL[layer] else WRONG_WAY
                    found = self.wire_move(work, layer, i, j, ni, nj, twin)
                    if found is None:
                        continue
                    extra = penalty(found | here)
                    if extra is None:
                        continue
                    moves.append((grid.index(layer, ni, nj), step + extra, 0))
            # vias
            for other in (layer - 1, layer + 1):
                if not 0 <= other < len(LAYERS):
                    continue
                if arrived_by_via and not g.through[layer]:
                    continue
                found = self.via_move(work, layer, other, i, j, twin)
                if found is None:
                    continue
                extra = penalty(found)
                if extra is None:
                    continue
                moves.append((grid.index(other, i, j), VIA + extra, 1))
            for next_node, step, by_via in moves:
                next_state = next_node * 2 + by_via
                total = cost + step
                if total < best.get(next_state, math.inf):
                    best[next_state] = total
                    parent[next_state] = state
                    layer2, i2, j2 = grid.decode(next_node)
                    heapq.heappush(heap, (total + estimate(layer2, i2, j2), -total, counter, next_state))
                    counter += 1
        return None

    # MOVES
    def wire_move(self, work, layer, i, j, ni, nj, twin):
        """Other nets in the way of a wire between two neighbouring crossings, or None where obstacles forbid it."""
        grid = self.grid
        name = work.name
        node, next_node = grid.index(layer, i, j), grid.index(layer, ni, nj)
        kind = "east" if nj == j else "north"
        start = grid.index(layer, min(i, ni), min(j, nj))
        if work.wide:
            found = self.wide_ok(work, layer, ni, nj, "core")
            edge = self.wide_ok(work, layer, min(i, ni), min(j, nj), kind)
            if found is None or edge is None:
                return None
            return found | edge
        if not (grid.kind_ok("core", next_node, name) and grid.kind_ok(kind, start, name)):
            return None
        found = grid.others(next_node, name)
        if twin is not None:
            partner = twin[0]
            mi, mni = self.mirror.column(i), self.mirror.column(ni)
            mirrored_start = grid.index(layer, min(mi, mni), min(j, nj))
            mirrored_next = grid.index(layer, mni, nj)
            if not (grid.kind_ok("core", mirrored_next, partner) and grid.kind_ok(kind, mirrored_start, partner)):
                return None
            found |= grid.others(mirrored_next, partner)
        return found

    def via_move(self, work, layer, other, i, j, twin):
        """Other nets in the way of a via from layer to other at a crossing, or None where obstacles forbid it."""
        grid = self.grid
        g = grid.geometry
        name = work.name
        cut = CUT_ABOVE[min(layer, other)]
        node, next_node = grid.index(layer, i, j), grid.index(other, i, j)
        if work.wide:
            x, y = grid.centre(i, j)
            half = work.wide // 2
            if not grid.cuts_clear(cut, (x - half, y - half, x + half, y + half)):
                return None
            return self.wide_ok(work, other, i, j, "core")
        found = grid.others(next_node, name)
        for index, place in ((layer, node), (other, next_node)):
            if not grid.kind_ok(cut, place, name):
                return None
            offsets = g.pad_blocks[(index, cut)]
            found |= grid.holders(index, i, j, offsets, name)
            if twin is not None:
                partner, left = twin
                mirrored = grid.index(index, self.mirror.column(i), j)
                if self.mirror.crosses_axis(i, offsets, left) or not grid.kind_ok(cut, mirrored, partner):
                    return None
                found |= grid.holders(index, self.mirror.column(i), j, offsets, partner)
        if twin is not None:
            found |= grid.others(grid.index(other, self.mirror.column(i), j), twin[0])
        return found

    def wide_ok(self, work, layer, i, j, kind):
        """Other nets in the way of a wide net's square or wire at a crossing, or None where obstacles forbid it.

        Answers are kept for the length of one search, in which no other net moves.
        """
        grid = self.grid
        key = (layer, i, j, kind)
        if key in self.memo:
            return self.memo[key]
        found = grid.conflicts(layer, grid.wide_shapes(work, layer, i, j, kind), work.name, wide=True)
        if found is not None:
            cover, halo, reach = grid.wide_blocks(work, layer, kind)
            if not grid.quiet(layer, i - reach, j - reach, i + reach, j + reach):
                for di, dj in cover:
                    if grid.inside(i + di, j + dj):
                        found |= grid.others(grid.index(layer, i + di, j + dj), work.name)
                found |= grid.holders(layer, i, j, halo, work.name)
        self.memo[key] = found
        return found

    def path_conflicts(self, work, path, twin):
        """Other nets in the way of the moves of a path that a soft search found."""
        grid = self.grid
        found = set()
        for a, b in zip(path, path[1:]):
            la, ia, ja = grid.decode(a)
            lb, ib, jb = grid.decode(b)
            if la == lb:
                move = self.wire_move(work, la, ia, ja, ib, jb, twin)
            else:
                move = self.via_move(work, la, lb, ia, ja, twin)
            found |= move or set()
        return found
