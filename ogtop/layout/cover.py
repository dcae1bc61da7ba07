# ------------------------------------------------------------------
# cover.py          Least rectangle covers of box unions
# ------------------------------------------------------------------
from ortools.sat.python import cp_model

from ..errors import OgtopError
from . import solver as solving


class CoverError(OgtopError):
    pass


# ------------------------------------------------------------------
# Input boxes
# ------------------------------------------------------------------

def check(boxes, where):
    """The distinct boxes, each four integers with a positive width and height."""
    found = set()
    for box in boxes:
        if not isinstance(box, tuple) or len(box) != 4 or not all(isinstance(value, int) for value in box):
            raise CoverError(f"{where}: box {box!r} is not four integers (left, bottom, right, top)")
        left, bottom, right, top = box
        if right < left or top < bottom:
            raise CoverError(f"{where}: box {box} is inverted")
        if right == left or top == bottom:
            raise CoverError(f"{where}: box {box} is empty")
        found.add(box)
    return sorted(found)


def joined(a, b):
    """Whether two boxes overlap or share an edge. A shared corner alone does not join them."""
    shared_x = min(a[2], b[2]) - max(a[0], b[0])
    shared_y = min(a[3], b[3]) - max(a[1], b[1])
    return shared_x >= 0 and shared_y >= 0 and (shared_x > 0 or shared_y > 0)


def pieces(boxes):
    """The boxes grouped by connected piece of their union."""
    parent = list(range(len(boxes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for n, a in enumerate(boxes):
        for k in range(n):
            if joined(a, boxes[k]):
                parent[root(n)] = root(k)
    groups = {}
    for n, box in enumerate(boxes):
        groups.setdefault(root(n), []).append(box)
    return list(groups.values())


# ------------------------------------------------------------------
# Grid and maximal rectangles
# ------------------------------------------------------------------

def grid(boxes):
    """Edge coordinates, and a bit mask of the covered columns of every row of grid cells."""
    xs = sorted({value for box in boxes for value in (box[0], box[2])})
    ys = sorted({value for box in boxes for value in (box[1], box[3])})
    column = {x: n for n, x in enumerate(xs)}
    row = {y: n for n, y in enumerate(ys)}
    rows = [0] * (len(ys) - 1)
    for left, bottom, right, top in boxes:
        span = (1 << column[right]) - (1 << column[left])
        for n in range(row[bottom], row[top]):
            rows[n] |= span
    return xs, ys, rows


def runs(mask):
    """(first, last + 1) of every run of set bits, from the lowest."""
    found, start = [], 0
    while mask:
        low = (mask & -mask).bit_length() - 1
        mask >>= low
        start += low
        length = (~mask & (mask + 1)).bit_length() - 1
        found.append((start, start + length))
        mask >>= length
        start += length
    return found


def maximal(rows):
    """Rectangles of covered cells, as (first column, first row, end column, end row), that no side can grow."""
    found = []
    for first in range(len(rows)):
        mask = -1
        for last in range(first, len(rows)):
            mask &= rows[last]
            if not mask:
                break
            for start, end in runs(mask):
                span = (1 << end) - (1 << start)
                below = first > 0 and rows[first - 1] & span == span
                above = last + 1 < len(rows) and rows[last + 1] & span == span
                if not below and not above:
                    found.append((start, first, end, last + 1))
    return found


# ------------------------------------------------------------------
# Least cover
# ------------------------------------------------------------------

def least(candidates, rows, where):
    """Indices of the fewest candidates that cover every covered cell, proven least by CP-SAT."""
    if len(candidates) == 1:
        return [0]
    needs = set()
    for row, mask in enumerate(rows):
        for column in range(mask.bit_length()):
            if mask >> column & 1:
                needs.add(tuple(n for n, (left, bottom, right, top) in enumerate(candidates)
                                if left <= column < right and bottom <= row < top))
    model = cp_model.CpModel()
    chosen = [model.new_bool_var(f"rectangle_{n}") for n in range(len(candidates))]
    for group in sorted(needs):
        model.add_bool_or(chosen[n] for n in group)
    model.minimize(sum(chosen))
    solver = solving.solver("cover")
    status = solver.solve(model)
    if solving.reached_limit(status):
        raise CoverError(f"{where}: the cover of {len(candidates)} rectangles was not proven least "
                         f"within the limit of {solving.LIMITS['cover']} deterministic seconds")
    if status != cp_model.OPTIMAL:
        raise CoverError(f"{where}: the cover ended as {solver.status_name(status)}")
    return [n for n, variable in enumerate(chosen) if solver.value(variable)]


def cover(boxes, where="cover"):
    """The fewest rectangles whose union is exactly the union of the boxes, sorted.

    Boxes are (left, bottom, right, top) in integer nm. No rectangle of the answer repeats or lies inside
    another, because each one is a maximal rectangle of the union.
    """
    found = []
    for piece in pieces(check(boxes, where)):
        xs, ys, rows = grid(piece)
        candidates = maximal(rows)
        for n in least(candidates, rows, where):
            left, bottom, right, top = candidates[n]
            found.append((xs[left], ys[bottom], xs[right], ys[top]))
    return sorted(found)
