# ------------------------------------------------------------------
# enumerate.py      Least cell width by listing every ordering
# ------------------------------------------------------------------
"""Exhaustive enumeration of finger orderings, as a second answer to the CP-SAT placement.

It shares the rule table, the netlist reader and the folding of devices with the generator. It lists the
orderings and packs them by its own arithmetic, apart from the placement model, and its placements go to the
same planner and router, with the same count limits.

A pair whose packed arrangement does not route is arranged once more with room, as the generator does, and that
arrangement is the placement model's own, solved with the pair's ordering held at its width. Shares of the slack
worked out here, the most room at each place in turn, did not arrange alike: they gave a22oi_out_floor less room
at 6 sites than the model does, and only the model's arrangement routes there. So the second arrangement is not
an answer apart from the placement model.
"""
import argparse
import json
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import rules as rule_table
from ..errors import OgtopError
from ..files import publish
from . import LayoutError
from . import plan as planning
from .cell import load, same_places
from .common import internal_nets
from .place import Model, Placed, Placement, PlaceError, columns
from .plan import describe
from .route import Router

SUPPLIES = ("VGND", "VPWR")

# counts, never seconds
LIMITS = {
    "rows":       100_000,  # orderings of one row listed at one width
    "candidates":  20_000,  # pairs of row orderings packed on the gate track
    "tries":          400,  # candidates handed to the router
}


class EnumerationError(LayoutError):
    pass


@dataclass
class Result:
    name: str
    sites: int | None  # least width that routed, None where none did within the limits
    rows: dict  # row: [(finger, flipped)] of one candidate at that width
    placement: Placement | None
    listed: int  # orderings and orientations of both rows
    packed: int  # pairs of row orderings packed on the gate track
    tries: int  # candidates handed to the router
    undecided: list = field(default_factory=list)  # sites of candidates left undecided by the router
    visited: int = 0  # row orderings that the branch and bound reached, over every width tried
    finished: bool = True  # every candidate that could beat the answer was decided
    limit: str | None = None  # the count limit that stopped the search, as "COUNT KIND"
    seconds: float = 0.0
    with_room: int = 0  # tries routed again in the arrangement with room
    by_order: int = 0  # tries proven unroutable by the rim order, which skip the arrangement with room
    refused: int = 0  # tries whose pair the placement model does not place at that width, so has no room for
    widest: int | None = None  # sites where every pair first fitted, the last width tried where none routed

    @property
    def arrangement(self):
        if self.placement is None:
            return None
        return "with room" if self.placement.room else "packed"

    @property
    def proven(self):
        return self.finished and self.sites is not None and all(sites >= self.sites for sites in self.undecided)

    def failure(self):
        """Why the least width is not known, or None where it is proven."""
        if self.proven:
            return None
        if not self.finished:
            return f"not proven, the search stopped at its limit of {self.limit}"
        narrower = sum(1 for sites in self.undecided if self.sites is None or sites < self.sites)
        if self.sites is None:
            told = f", {narrower} of them undecided by the router" if narrower else ""
            return (f"not routed, no ordering routed at any width up to {self.widest} sites, where every ordering "
                    f"fits, in {self.tries} tries{told}")
        return (f"{self.sites} sites not proven, the router left {narrower} narrower "
                f"{'try' if narrower == 1 else 'tries'} undecided")


# ------------------------------------------------------------------
# Rule arithmetic
# ------------------------------------------------------------------
class Arithmetic:
    """Distances of the row template in nm, from the rule table."""

    def __init__(self, rules):
        nm = rules.nm
        self.grid, self.site = rules.grid, rules.site
        self.poly = nm("poly.1a") + nm("poly.2")
        self.contacted = nm("poly.1a") + 2 * nm("licon.11") + nm("licon.1")
        self.end = max(nm("poly.7"), nm("licon.11") + nm("licon.1") + nm("licon.5a"))
        self.diffusion_break = nm("poly.1a") + 2 * self.end + nm("difftap.3")
        self.jog = nm("poly.1a") + nm("poly.7") + nm("poly.4")
        self.margin = nm("difftap.3") // 2 + self.end + nm("poly.1a") // 2
        pad = nm("licon.1") + 2 * nm("licon.8")
        self.shift = (pad - nm("poly.1a")) // 2
        self.pad_pad = pad + nm("poly.2")  # pad centre to pad centre
        self.pad_bare = (pad + nm("poly.1a")) // 2 + nm("poly.2")  # pad centre to bare poly
        self.bare_bare = self.poly
        self.bar = 2 * self.poly - self.grid  # farthest neighbours that one poly bar joins
        self.clear = nm("li.1") + nm("li.3")  # li1 crossing to a pad centre, or to another crossing
        self.crossing_edge = nm("li.1")

    def gap(self, left, right, left_flipped, right_flipped, internal):
        """Least gate distance of two row neighbours, left and right being fingers."""
        touching = left.drain if left_flipped else left.source
        other = right.source if right_flipped else right.drain
        if touching != other:
            return self.diffusion_break
        least = self.poly if touching in internal else self.contacted
        if left.width != right.width:
            least = max(least, self.jog)
        return least


def through_nets(fingers):
    """Signal nets with diffusion in both rows."""
    found = {}
    for finger in fingers:
        for net in (finger.drain, finger.source):
            found.setdefault(net, set()).add(finger.row)
    return sorted(net for net, rows in found.items() if rows == {"n", "p"} and net not in SUPPLIES)


# ------------------------------------------------------------------
# Row orderings
# ------------------------------------------------------------------
def row_orderings(fingers, internal, arithmetic, limit=None):
    """(width, ordering) of every order and orientation of a row's fingers no wider than limit.

    The fingers of one device keep their index order. A partial ordering is dropped once its width, with the
    least gap for each finger still to come, passes the limit.
    """
    least = min(arithmetic.poly, arithmetic.contacted)
    devices = {}

    def extend(ordering, used, width):
        if len(ordering) == len(fingers):
            yield width + arithmetic.margin, tuple(ordering)
            return
        for k, finger in enumerate(fingers):
            if k in used or devices.get(finger.device, 0) != finger.index:
                continue
            for flipped in (False, True):
                gap = arithmetic.margin if not ordering else arithmetic.gap(
                    fingers[ordering[-1][0]], finger, ordering[-1][1], flipped, internal)
                to_come = len(fingers) - len(ordering) - 1
                if limit is not None and width + gap + to_come * least + arithmetic.margin > limit:
                    continue
                devices[finger.device] = finger.index + 1
                yield from extend(ordering + [(k, flipped)], used | {k}, width + gap)
                devices[finger.device] = finger.index

    yield from extend([], frozenset(), 0)


def count_orderings(fingers):
    """Orderings and orientations of one row, counted without listing them."""
    devices = {}
    for finger in fingers:
        devices[finger.device] = devices.get(finger.device, 0) + 1
    count = math.factorial(len(fingers))
    for size in devices.values():
        count //= math.factorial(size)
    return count * 2 ** len(fingers)


# ------------------------------------------------------------------
# Columns of one candidate
# ------------------------------------------------------------------
@dataclass(frozen=True)
class Column:
    x: int
    centre: int | None  # of its pad; None where a poly bar joins it to its left neighbour
    members: tuple  # (row, index in the row ordering)
    gate: str


class Packing:
    """The least width of two row orderings on one gate track, over every interleaving of their gate columns.

    A pfet and an nfet on one gate may share a column. Pads of neighbouring columns keep the poly spacing, each
    pad moved by at most one pad shift. A finger within two poly pitches of its row neighbour on the same gate
    is joined to it by a poly bar and has no pad. Each net with diffusion in both rows crosses the gate track
    li.1 + li.3 from every pad of another gate and from every other crossing. Positions are packed to the left.
    """

    def __init__(self, fingers, rows, arithmetic, internal, nets):
        self.a, self.nets = arithmetic, nets
        self.rows = {row: [(fingers[k], flipped) for k, flipped in ordering] for row, ordering in rows.items()}
        self.gaps = {row: [arithmetic.gap(left, right, left_flipped, right_flipped, internal)
                           for (left, left_flipped), (right, right_flipped) in zip(placed, placed[1:])]
                     for row, placed in self.rows.items()}
        self.tails = {row: [sum(gaps[k:]) for k in range(len(gaps) + 1)] for row, gaps in self.gaps.items()}
        self.best, self.found = 0, None

    def least(self, bound):
        """Least packed width no greater than bound, with its columns and crossings; None where none fits."""
        self.best, self.found = bound + 1, None
        self._step({"p": 0, "n": 0}, {"p": None, "n": None}, None, {}, (), ())
        return (self.best, self.found) if self.found else None

    def _bound(self, counts, last, crossings):
        """Width that every completion of this prefix needs."""
        a, least = self.a, 0
        for row, tails in self.tails.items():
            placed = counts[row]
            start = last[row] if placed else a.margin
            least = max(least, start + tails[max(placed - 1, 0)] + a.margin)
        if crossings:
            least = max(least, crossings[-1][0] + a.crossing_edge)
        return least

    def _step(self, counts, last, previous, pads, crossings, path):
        bound = self._bound(counts, last, crossings)
        if bound >= self.best:
            return
        if all(counts[row] == len(placed) for row, placed in self.rows.items()) and len(crossings) == len(self.nets):
            self.best, self.found = bound, path
            return
        nexts = {row: placed[counts[row]] for row, placed in self.rows.items() if counts[row] < len(placed)}
        moves = []
        if len(nexts) == 2 and nexts["p"][0].gate == nexts["n"][0].gate:
            moves.append(("p", "n"))
        moves += [(row,) for row in ("p", "n") if row in nexts]
        for rows in moves:
            for column in self._column(rows, counts, last, previous, pads, crossings):
                step_counts, step_last = dict(counts), dict(last)
                for row in rows:
                    step_counts[row] += 1
                    step_last[row] = column.x
                step_pads = pads if column.centre is None else pads | {column.gate: column.centre}
                self._step(step_counts, step_last, column, step_pads, crossings, path + (column,))
        taken = {net for _, net in crossings}
        for net in self.nets:
            if net in taken:
                continue
            at = max([self.a.crossing_edge] + [centre + self.a.clear for gate, centre in pads.items() if gate != net]
                     + [place + self.a.clear for place, _ in crossings[-1:]])
            self._step(counts, last, previous, pads, crossings + ((at, net),), path + ((at, net),))

    def _column(self, rows, counts, last, previous, pads, crossings):
        """The next column of the given rows, packed left, with a pad unless a poly bar joins it on its left."""
        a = self.a
        members = tuple((row, counts[row]) for row in rows)
        gate = self.rows[rows[0]][counts[rows[0]]][0].gate
        x = max(last[row] + self.gaps[row][counts[row] - 1] if counts[row] else a.margin for row in rows)

        # bare, where a bar joins it
        bare = x
        alone = (previous is not None and len(members) == 1 and len(previous.members) == 1
                 and previous.members[0][0] == rows[0] and previous.gate == gate)
        if previous is not None and not alone:
            bare = max(bare, previous.centre + a.pad_bare if previous.centre is not None else previous.x + a.bare_bare)
        joined = [row for row in rows if counts[row] and self.rows[row][counts[row] - 1][0].gate == gate
                  and bare - last[row] <= a.bar]
        if joined:
            return [Column(bare, None, members, gate)]

        # padded
        low = None
        if previous is not None:
            low = previous.centre + a.pad_pad if previous.centre is not None else previous.x + a.pad_bare
        for place, net in crossings:
            if net != gate:
                low = place + a.clear if low is None else max(low, place + a.clear)
        options = set()
        for step in (-1, 0, 1):
            at = x if low is None else max(x, low - step * a.shift)
            options.add((at, at + step * a.shift))
        # a column further right with its pad no further left serves no better
        kept = [(at, centre) for at, centre in options
                if not any(other != (at, centre) and other[0] <= at and other[1] <= centre for other in options)]
        return [Column(at, centre, members, gate) for at, centre in sorted(kept)]


# ------------------------------------------------------------------
# Search
# ------------------------------------------------------------------
def least_width(source, rules, limits=None):
    """The least width at which some ordering routes, trying candidates in order of increasing width.

    Every candidate that fits a width is handed to the router before the next width is opened, so the first
    width where one routes is the least, unless a narrower try was undecided. A candidate is tried again at every
    greater width, its packed columns in a wider cell and its room arranged anew, as the placement model offers
    an excluded ordering again one site wider. Each try routes the packed arrangement and, where that fails, the
    arrangement with room. A failure proven by the rim order holds in every arrangement at every width, so it
    skips the second and retires the candidate.
    """
    limits = dict(LIMITS, **(limits or {}))
    started = time.process_time()
    arithmetic = Arithmetic(rules)
    fingers, ports = source.fingers, set(source.circuit.ports)
    internal, nets = internal_nets(fingers, ports), through_nets(fingers)
    members = {row: [k for k, finger in enumerate(fingers) if finger.row == row] for row in ("p", "n")}
    if source.kind != "logic":
        raise EnumerationError(f"{source.path}: {source.name} is a {source.kind} cell, which has no fingers to order")
    if not all(members.values()):
        raise EnumerationError(f"{source.path}: {source.name}: a static CMOS cell needs fingers in both rows")
    listed = math.prod(count_orderings([fingers[k] for k in ks]) for ks in members.values())
    result = Result(source.name, None, {}, None, listed, 0, 0)

    def stop(limit):
        result.finished, result.limit = False, f"{limits[limit]} {limit}"
        result.seconds = time.process_time() - started
        return result

    def listing(row, limit):
        """Row orderings no wider than limit, narrowest first; None past the count limit."""
        ks, found = members[row], []
        for width, ordering in row_orderings([fingers[k] for k in ks], internal, arithmetic, limit):
            found.append((width, tuple((ks[k], flipped) for k, flipped in ordering)))
            result.visited += 1
            if len(found) > limits["rows"]:
                return None
        return sorted(found)

    def routed(placement):
        plan = planning.build(source.name, placement, source.circuit.ports, rules)
        router = Router(plan, source.circuit.ports, rules)
        return router.routes(), router.by_order, placement

    def attempt(pair, sites):
        """One try of a pair at a width, packed and then with room; True where it routes."""
        orderings, path = dict(zip(("p", "n"), pair)), packed[pair][1]
        result.tries += 1
        verdict, by_order, placement = routed(place(fingers, orderings, path, sites, rules, arithmetic))
        undecided = verdict is None
        if by_order:
            result.by_order += 1
            retired.add(pair)
        elif not verdict:
            try:
                spread, placed = with_room(source, orderings, sites, placement, rules)
            except PlaceError:
                spread, placed, undecided = None, True, True
            result.refused += not placed
            if spread is not None:
                result.with_room += 1
                verdict, by_order, placement = routed(spread)
                undecided |= verdict is None
                if by_order:
                    retired.add(pair)
        if verdict:
            result.sites, result.placement, result.rows = sites, placement, orderings
            result.seconds = time.process_time() - started
            return True
        if undecided:
            result.undecided.append(sites)
        return False

    packed, retired, sites = {}, set(), 1
    while True:
        limit = sites * rules.site
        rows = {row: listing(row, limit) for row in members}
        if None in rows.values():
            return stop("rows")

        # pairs that fitted a narrower width, narrowest first
        for _, pair in sorted((width, pair) for pair, (width, _) in packed.items() if pair not in retired):
            if result.tries >= limits["tries"]:
                return stop("tries")
            if attempt(pair, sites):
                return result

        # pairs that fit this width for the first time, each tried once it packs
        for _, p_order in rows["p"]:
            for _, n_order in rows["n"]:
                pair = (p_order, n_order)
                if pair in packed:
                    continue
                result.packed += 1
                if result.packed > limits["candidates"]:
                    return stop("candidates")
                found = Packing(fingers, dict(zip(("p", "n"), pair)), arithmetic, internal, nets).least(limit)
                if not found:
                    continue
                packed[pair] = found
                if result.tries >= limits["tries"]:
                    return stop("tries")
                if attempt(pair, sites):
                    return result

        # past the width where every pair fits, only the slack grows
        if len(packed) == listed:
            result.widest = sites
            result.seconds = time.process_time() - started
            return result
        sites += 1


# ------------------------------------------------------------------
# Arrangement with room
# ------------------------------------------------------------------
def with_room(source, orderings, sites, packed, rules):
    """The placement model's arrangement with room of a pair held at sites, as the generator arranges it, and
    whether the model places the pair at that width at all. The arrangement is None where the model does not, the
    pair has no place for room, or the room leaves every finger where packed stands.

    A model of the cell's own is built for each pair, so that no earlier try shapes the solve.
    """
    model = Model(source.fingers, source.circuit.ports, rules)
    held = model.solve(model.holding(orderings) + [model.at_least(sites)])
    if held is None or held.sites != sites:
        return None, False
    spread = model.solve(model.held() + [model.at_least(sites)], room=held)
    if spread is None or spread.sites != sites or same_places(spread, packed):
        return None, True
    return spread, True


def place(fingers, orderings, path, sites, rules, arithmetic):
    """A placement record of one packed candidate, as the planner and router read it."""
    placed, crossings = {}, {}
    for item in path:
        if isinstance(item, Column):
            for row, index in item.members:
                k, flipped = orderings[row][index]
                shift = 0 if item.centre is None else (item.centre - item.x) // arithmetic.shift
                placed[k] = Placed(fingers[k], item.x, flipped, shift, pad=item.centre is not None)
        else:
            at, net = item
            crossings[net] = at
    for ordering in orderings.values():
        for (left, _), (right, _) in zip(ordering, ordering[1:]):
            if (fingers[left].gate == fingers[right].gate
                    and placed[right].x - placed[left].x <= arithmetic.bar):
                placed[left].joined = True
    ordered = [placed[k] for k in range(len(fingers))]
    return Placement(sites * rules.site, sites, ordered, columns(ordered), crossings)


def writable(path):
    """Refuse a report whose folder cannot be made, before the search is run."""
    if path.is_dir():
        raise EnumerationError(f"{path}: cannot be written, it is a folder")
    for folder in path.parents:
        if folder.exists():
            if not folder.is_dir():
                raise EnumerationError(f"{path}: cannot be written, {folder} is not a folder")
            return


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogtop.layout.enumerate",
                                     description="Least width of each cell by listing every finger ordering.")
    parser.add_argument("netlists", nargs="+", type=Path)
    parser.add_argument("--report", type=Path,
                        help="JSON file of each cell's result, written only when every cell's least width is proven")
    parser.add_argument("--limit", action="append", default=[], metavar="KIND=COUNT",
                        help=f"another count limit, KIND being one of {', '.join(LIMITS)}")
    parser.add_argument("--unproven", action="store_true",
                        help="write the report and exit 0 where a width is not proven, as for a case past the "
                             "count limits")
    options = parser.parse_args(argv)
    limits = {}
    for given in options.limit:
        kind, _, count = given.partition("=")
        if kind not in LIMITS or not count.isdigit() or int(count) < 1:
            parser.error(f"--limit {given}: give KIND=COUNT with KIND one of {', '.join(LIMITS)} and COUNT a whole "
                         f"number from 1")
        limits[kind] = int(count)
    report = {}
    try:
        if options.report:
            writable(options.report)
        rules = rule_table.load()
        for path in options.netlists:
            source = load(path.stem, path, rules)
            result = least_width(source, rules, limits)
            rows = {row: describe(source.fingers, ordering) for row, ordering in result.rows.items()}
            report[source.name] = {"sites": result.sites, "proven": result.proven, "finished": result.finished,
                                   "limit": result.limit, "limits": dict(LIMITS, **limits),
                                   "listed": result.listed, "visited": result.visited, "packed": result.packed,
                                   "tries": result.tries, "with_room": result.with_room,
                                   "by_order": result.by_order, "refused": result.refused,
                                   "arrangement": result.arrangement,
                                   "undecided": len(result.undecided), "seconds": round(result.seconds, 1),
                                   "rows": rows, "failure": result.failure()}
            verdict = f"{result.sites} sites {result.arrangement}" if result.sites else "no width routed"
            print(f"{source.name}: {verdict}, {'proven' if result.proven else 'not proven'}, {result.listed} "
                  f"orderings, {result.visited} row orderings reached, {result.packed} packed, {result.tries} tries "
                  f"({result.with_room} again with room, {result.by_order} failed by the rim order, "
                  f"{result.refused} refused by the placement model), "
                  f"{len(result.undecided)} undecided, {result.seconds:.1f} s of CPU")
            for row, text in rows.items():
                print(f"  {row}: {text}")

            # An unproven width leaves the report unwritten, so the next make runs the enumeration again
            # rather than finding its target up to date.
            failure = result.failure()
            if failure and options.unproven:
                print(f"{path}: {source.name}: {failure}", file=sys.stderr)
            elif failure:
                raise EnumerationError(f"{path}: {source.name}: {failure}")
    except OgtopError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if options.report:
        try:
            publish({options.report: json.dumps(report, indent=2, sort_keys=True) + "\n"})
        except OSError as error:
            print(f"error: {options.report}: cannot be written ({error.strerror})", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
