# ------------------------------------------------------------------
# place.py          CP-SAT placement of fingers in gate columns
# ------------------------------------------------------------------
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from . import LayoutError
from . import solver as sat
from .common import GROUND, POWER, SHIFTS, internal_nets, walled

WELL_PORTS = ("VPB", "VNB")
BODY = {"n": "VNB", "p": "VPB"}

# Weight of net spans against the packing of gates, once the width is least
SPAN_WEIGHT = 8
# Weight of the room at contacts of crossing nets against both, in an arrangement that gives it
ROOM_WEIGHT = 1000


class PlaceError(LayoutError):
    pass


@dataclass
class Placed:
    finger: object
    x: int  # gate centre, nm
    flipped: bool  # drain on the right when True
    shift: int  # gate pad offset, in pad_shift steps
    pad: bool = True  # carries its gate's pad; False where a poly bar joins it to the pad on its left
    joined: bool = False  # a poly bar joins it to the next finger of its row

    @property
    def left(self):
        return self.finger.source if self.flipped else self.finger.drain

    @property
    def right(self):
        return self.finger.drain if self.flipped else self.finger.source


@dataclass
class Placement:
    width: int  # nm
    sites: int
    fingers: list  # Placed, in finger order
    columns: list = field(default_factory=list)  # [Placed, ...] sharing one gate column, by x
    crossings: dict = field(default_factory=dict)  # net: x where it crosses the gate track, nm
    proven: bool = True  # the solve ended with a proof of its least width
    room: bool = False  # arranged with room where crossing nets pass the gate track


def crossing_nets(fingers, ports):
    """Signal nets with diffusion in both rows, which li1 must carry across the gate track."""
    rows = {}
    for finger in fingers:
        for net in (finger.drain, finger.source):
            rows.setdefault(net, set()).add(finger.row)
    return sorted(net for net, seen in rows.items() if seen == {"n", "p"} and net not in (GROUND, POWER))


def pitch(rules, left, right, left_net, right_net, internal):
    """Least distance between the gates of two neighbouring fingers of one row."""
    if left_net != right_net:
        return rules.nm("break_pitch")
    least = rules.nm("poly_pitch") if left_net in internal else rules.nm("contacted_pitch")
    if left.width != right.width:
        least = max(least, rules.nm("jog_pitch"))
    return least


class Model:
    """Ordering, orientation, diffusion sharing, gate columns and gate-track crossings of one cell's fingers.

    A try that does not route is excluded at its width by its ordering and orientations, so pad shifts, gate
    positions and the gaps where nets cross the gate track are left to the compaction and the router.
    """

    def __init__(self, fingers, ports, rules, max_sites=64):
        self.fingers, self.rules = list(fingers), rules
        self.internal = internal_nets(self.fingers, set(ports))
        self.grid = rules.grid
        self.model = m = cp_model.CpModel()
        count = len(self.fingers)
        self.sites = m.NewIntVar(1, max_sites, "sites")
        span = max_sites * rules.site // self.grid
        self.span = span
        self.width = m.NewIntVar(0, span, "width")
        m.Add(self.width * self.grid == self.sites * rules.site)
        self.x = [m.NewIntVar(0, span, f"x{n}") for n in range(count)]
        self.flip = [m.NewBoolVar(f"flip{n}") for n in range(count)]
        self.shift = [{s: m.NewBoolVar(f"shift{n}_{s}") for s in SHIFTS} for n in range(count)]
        for choice in self.shift:
            m.AddExactlyOne(choice.values())
        self.arcs, self.order, self.merged, self.joined = {}, {}, {}, {}
        for row in ("n", "p"):
            members = [n for n, finger in enumerate(self.fingers) if finger.row == row]
            if members:
                self._row_order(members)
        self._twins()
        self._gate_spacing()
        self._bars()
        self._pad_clearance()
        self._cell_edges()
        self._least_width()
        self.crossing = self._crossings(crossing_nets(self.fingers, set(ports)))
        self._walls()
        self.arrangement = SPAN_WEIGHT * self._spans(ports) + sum(self.x)
        self.at_width = {}
        # an ordering is its rows and orientations; columns shared across the rows are left to the arrangement
        self.decisions = [*self.flip] + list(self.arcs.values())
        self.wider = {}

    def units(self, name):
        value = self.rules.nm(name)
        if value % self.grid:
            raise PlaceError(f"{name} is off the grid")
        return value // self.grid

    def shift_of(self, n):
        return sum(s * lit for s, lit in self.shift[n].items())

    # ------------------------------------------------------------------
    # Rows and columns
    # ------------------------------------------------------------------
    def _row_order(self, members):
        """One row as a path through its fingers; node 0 stands for both cell edges."""
        m, arcs = self.model, []
        for n in members:
            start, end = m.NewBoolVar(f"start{n}"), m.NewBoolVar(f"end{n}")
            arcs += [(0, n + 1, start), (n + 1, 0, end)]
            self.arcs[("start", n)], self.arcs[("end", n)] = start, end
            for k in members:
                if k != n:
                    lit = m.NewBoolVar(f"arc{n}_{k}")
                    arcs.append((n + 1, k + 1, lit))
                    self.arcs[(n, k)] = lit
        if len(members) == 1:
            m.Add(self.arcs[("start", members[0])] == 1)
            m.Add(self.arcs[("end", members[0])] == 1)
        else:
            m.AddCircuit(arcs)

    def _twins(self):
        """Fingers of one device are interchangeable, so they keep their index order from left to right."""
        for n, one in enumerate(self.fingers):
            for k, other in enumerate(self.fingers):
                if one.device == other.device and one.index + 1 == other.index:
                    self.model.Add(self.x[n] < self.x[k])

    def _gate_spacing(self):
        """Gap between neighbouring gates of a row: poly spacing, contacted pitch or a diffusion break."""
        m = self.model
        for (n, k), arc in self.arcs.items():
            if n in ("start", "end"):
                continue
            left, right = self.fingers[n], self.fingers[k]
            for flip_left in (False, True):
                for flip_right in (False, True):
                    left_net = left.drain if flip_left else left.source
                    right_net = right.source if flip_right else right.drain
                    least = pitch(self.rules, left, right, left_net, right_net, self.internal) // self.grid
                    m.Add(self.x[k] - self.x[n] >= least).OnlyEnforceIf(
                        [arc, self.flip[n] if flip_left else self.flip[n].Not(),
                         self.flip[k] if flip_right else self.flip[k].Not()])

    def _bars(self):
        """Neighbours of one row on one gate net, closer than two poly pitches, share a poly bar and one pad.

        No other gate column fits between them, so the bar along the gate track crosses no other poly. The pad of
        a joined group sits on its leftmost column.
        """
        m, reach = self.model, 2 * self.units("poly_pitch") - 1
        joined_from_left = {n: [] for n in range(len(self.fingers))}
        for (n, k), arc in self.arcs.items():
            if n in ("start", "end") or self.fingers[n].gate != self.fingers[k].gate:
                continue
            join = m.NewBoolVar(f"join{n}_{k}")
            close = m.NewBoolVar(f"close{n}_{k}")
            m.Add(self.x[k] - self.x[n] <= reach).OnlyEnforceIf(close)
            m.Add(self.x[k] - self.x[n] > reach).OnlyEnforceIf(close.Not())
            m.AddBoolAnd([arc, close]).OnlyEnforceIf(join)
            m.AddBoolOr([arc.Not(), close.Not()]).OnlyEnforceIf(join.Not())
            self.joined[(n, k)] = join
            joined_from_left[k].append(join)
        self.led = {}
        for n in range(len(self.fingers)):
            led = m.NewBoolVar(f"led{n}")
            if joined_from_left[n]:
                m.AddBoolOr(joined_from_left[n]).OnlyEnforceIf(led)
                for join in joined_from_left[n]:
                    m.AddImplication(join, led)
            else:
                m.Add(led == 0)
            self.led[n] = led
        self.pad = [m.NewBoolVar(f"pad{n}") for n in range(len(self.fingers))]

    def _pad_clearance(self):
        """Pads and poly keep their spacing on the gate track; a pad-less column needs only the poly spacing there."""
        m, fingers = self.model, self.fingers
        pad, space, shift = self.units("pad_width"), self.units("poly.2"), self.units("pad_shift")
        line = self.units("poly.1a")
        for n in range(len(fingers)):
            for k in range(n + 1, len(fingers)):
                before, after = m.NewBoolVar(f"before{n}_{k}"), m.NewBoolVar(f"after{n}_{k}")
                choices = [before, after]
                self.order[(n, k)], self.order[(k, n)] = before, after
                if fingers[n].row != fingers[k].row and fingers[n].gate == fingers[k].gate:
                    same = m.NewBoolVar(f"merged{n}_{k}")
                    choices.append(same)
                    self.merged[(n, k)] = same
                    m.Add(self.x[n] == self.x[k]).OnlyEnforceIf(same)
                    for s in SHIFTS:
                        m.Add(self.shift[n][s] == self.shift[k][s]).OnlyEnforceIf(same)
                    m.Add(self.pad[n] == self.pad[k]).OnlyEnforceIf(same)
                m.AddExactlyOne(choices)
                if fingers[n].row == fingers[k].row and (n, k) in self.arcs:
                    m.AddImplication(self.arcs[(n, k)], before)
                    m.AddImplication(self.arcs[(k, n)], after)
                joined = [self.joined[pair] for pair in ((n, k), (k, n)) if pair in self.joined]
                for first, second, lit in ((n, k, before), (k, n, after)):
                    # pad to pad, pad to bare poly, and bare poly to bare poly
                    for pad_first in (False, True):
                        for pad_second in (False, True):
                            least = line + space
                            least += (pad - line) // 2 * (pad_first + pad_second)
                            gap = self.x[second] - self.x[first]
                            if pad_first:
                                gap -= shift * self.shift_of(first)
                            if pad_second:
                                gap += shift * self.shift_of(second)
                            m.Add(gap >= least).OnlyEnforceIf(
                                [lit, self.pad[first] if pad_first else self.pad[first].Not(),
                                 self.pad[second] if pad_second else self.pad[second].Not(), *[j.Not() for j in joined]])
        # a column has its pad unless a bar joins either of its fingers to a column on its left
        for n in range(len(fingers)):
            column_led = [self.led[n]]
            for k in range(len(fingers)):
                pair = (min(n, k), max(n, k))
                if pair in self.merged:
                    both = m.NewBoolVar(f"led_by{n}_{k}")
                    m.AddBoolAnd([self.merged[pair], self.led[k]]).OnlyEnforceIf(both)
                    m.AddBoolOr([self.merged[pair].Not(), self.led[k].Not()]).OnlyEnforceIf(both.Not())
                    column_led.append(both)
            m.AddBoolOr(column_led).OnlyEnforceIf(self.pad[n].Not())
            for lit in column_led:
                m.AddImplication(lit, self.pad[n].Not())

    def _least_width(self):
        """A bound on the width from each row alone, which the linear relaxation cannot find by itself.

        A gap between neighbours takes the poly pitch only over an internal net, and each internal net can
        serve one gap, so every other gap takes at least the contacted pitch.
        """
        poly, contacted = self.units("poly_pitch"), min(self.units("contacted_pitch"), self.units("break_pitch"))
        for row in ("n", "p"):
            members = [finger for finger in self.fingers if finger.row == row]
            if not members:
                continue
            gaps = len(members) - 1
            internal = sum(1 for net in self.internal
                           if sum((finger.drain == net) + (finger.source == net) for finger in members) == 2)
            shared = min(internal, gaps)
            least = 2 * self.units("edge_margin") + shared * min(poly, contacted) + (gaps - shared) * contacted
            self.model.Add(self.width >= least)

    def _cell_edges(self):
        margin = self.units("edge_margin")
        for x in self.x:
            self.model.Add(x >= margin)
            self.model.Add(self.width - x >= margin)

    # ------------------------------------------------------------------
    # Routability
    # ------------------------------------------------------------------
    def _crossings(self, nets):
        """Each net with diffusion in both rows crosses the gate track clear of every other net's pad.

        A vertical li1 wire there stands li.3 from the narrowest pad li1 (li.1 wide), and two such wires of
        different nets stand li.3 apart. Every routed placement meets this, so it prunes placements and never a
        routed one.
        """
        m, rules = self.model, self.rules
        clear = (rules.nm("li.1") + rules.nm("li.3")) // self.grid
        low = rules.nm("li.1") // self.grid
        shift = self.units("pad_shift")
        crossing = {}
        for net in nets:
            at = m.NewIntVar(low, self.span, f"cross_{net}")
            m.Add(at <= self.width - low)
            for n, finger in enumerate(self.fingers):
                left = m.NewBoolVar(f"cross_{net}_left_of{n}")
                m.Add(at < self.x[n]).OnlyEnforceIf(left)
                m.Add(at >= self.x[n]).OnlyEnforceIf(left.Not())
                if finger.gate == net:
                    continue
                centre = self.x[n] + shift * self.shift_of(n)
                m.Add(at <= centre - clear).OnlyEnforceIf([self.pad[n], left])
                m.Add(at >= centre + clear).OnlyEnforceIf([self.pad[n], left.Not()])
            crossing[net] = at
        for index, net in enumerate(nets):
            for other in nets[index + 1:]:
                left = m.NewBoolVar(f"cross_{net}_left_of_{other}")
                m.Add(crossing[net] + clear <= crossing[other]).OnlyEnforceIf(left)
                m.Add(crossing[other] + clear <= crossing[net]).OnlyEnforceIf(left.Not())
        return crossing

    def _walls(self):
        """No contact of a net that crosses the rows stands between two contacts of a net of one row only.

        Where every contact of a row reaches so close to its rail that no li1 passes between, that row's
        contacts lie on the rim of the routing area, in order along x, and the other row's lie on the opposite
        rim. A net of one row then divides the area between each two of its contacts, and a crossing net with a
        contact between them is cut off from its other row, at any width. A net on two terminals has a contact
        at each once another finger stands between them. Gate nets, which poly also joins, are left out.
        """
        gates = {finger.gate for finger in self.fingers}
        carried = {}
        for finger in self.fingers:
            for net in (finger.drain, finger.source):
                carried.setdefault(net, set()).add(finger.row)
        skip = gates | {GROUND, POWER}
        crossing = [net for net, rows in carried.items() if rows == {"n", "p"} and net not in skip]
        for row in ("n", "p"):
            members = [n for n, finger in enumerate(self.fingers) if finger.row == row]
            if not all(walled(self.rules, row, self.fingers[n].width) for n in members):
                continue
            lone = [net for net, rows in carried.items() if rows == {row} and net not in skip]
            for a in lone:
                holding = [n for n in members if a in (self.fingers[n].drain, self.fingers[n].source)]
                for b in crossing:
                    between = [k for k in members if b in (self.fingers[k].drain, self.fingers[k].source)]
                    for i in holding:
                        for j in holding:
                            for k in between:
                                if len({i, j, k}) == 3:
                                    self.model.AddBoolOr([self.order[(i, k)].Not(), self.order[(k, j)].Not()])

    def _spans(self, ports):
        """Sum over nets of the distance between their outermost gates, which keeps each net short on li1.

        A net that crosses the gate track is measured in each row apart, from its own gates there to its
        crossing, because li1 must carry it along both rows to that point.
        """
        m, touching = self.model, {}
        for n, finger in enumerate(self.fingers):
            for net in (finger.drain, finger.gate, finger.source):
                if net in (GROUND, POWER) or net in self.internal:
                    continue
                row = finger.row if net in self.crossing and net != finger.gate else ""
                touching.setdefault((net, row), []).append(self.x[n])
        for net, at in self.crossing.items():
            for row in ("n", "p"):
                touching.setdefault((net, row), []).append(at)
        spans = []
        for (net, row), places in sorted(touching.items()):
            if len(places) < 2:
                continue
            low = m.NewIntVar(0, self.span, f"low_{net}_{row}")
            high = m.NewIntVar(0, self.span, f"high_{net}_{row}")
            m.AddMinEquality(low, places)
            m.AddMaxEquality(high, places)
            spans.append(high - low)
        return sum(spans)

    # ------------------------------------------------------------------
    # Solving
    # ------------------------------------------------------------------
    def solve(self, held=(), arrange="arrange", room=None):
        """The least placement left, None where none is left, or an error where the limit ends the search first.

        The width is minimised and proven first. The net spans and gate packing at that width are then improved
        within the count of arrange, which needs no proof. held holds an ordering (see holding), whose least
        width is then found. With room, a placement of that ordering, the arrangement first gives room where
        crossing nets must pass the gate track (see rooms), and None stands for an ordering without such places.
        """
        m = self.model
        if room is not None:
            rooms, lit = self.rooms(room)
            if not rooms:
                return None
        m.ClearHints()
        m.ClearAssumptions()
        m.AddAssumptions(list(held))
        m.Minimize(self.sites)
        solver = sat.solver()
        status = solver.Solve(m)
        if status == cp_model.INFEASIBLE:
            m.ClearAssumptions()
            return None
        if status == cp_model.UNKNOWN:
            raise PlaceError("the placement solve reached its limit before it found a placement, so the width is "
                             "not proven")
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            raise PlaceError(f"the placement model ended with {solver.StatusName(status)}")
        proven, sites = not sat.reached_limit(status), solver.Value(self.sites)

        # arrangement at that width
        if sites not in self.at_width:
            self.at_width[sites] = m.NewBoolVar(f"at_width_{sites}")
            m.Add(self.sites == sites).OnlyEnforceIf(self.at_width[sites])
        for index in range(len(m.Proto().variables)):
            m.AddHint(m.GetIntVarFromProtoIndex(index), solver.Value(m.GetIntVarFromProtoIndex(index)))
        goal = self.arrangement
        if room is not None:
            goal = goal - ROOM_WEIGHT * sum(rooms)
            m.AddAssumption(lit)
        m.Minimize(goal)
        m.AddAssumption(self.at_width[sites])
        arranged = sat.solver(arrange)
        if arranged.Solve(m) in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            solver = arranged
        m.ClearAssumptions()

        joined_right = {n for (n, k), lit in self.joined.items() if solver.Value(lit)}
        placed = [Placed(finger, solver.Value(self.x[n]) * self.grid, bool(solver.Value(self.flip[n])),
                         next(s for s, lit in self.shift[n].items() if solver.Value(lit)),
                         bool(solver.Value(self.pad[n])), n in joined_right)
                  for n, finger in enumerate(self.fingers)]
        self.last = [solver.Value(lit) for lit in self.decisions]
        self.last_sites = sites
        crossings = {net: solver.Value(at) * self.grid for net, at in self.crossing.items()}
        return Placement(solver.Value(self.width) * self.grid, sites, placed, columns(placed), crossings, proven=proven,
                         room=room is not None)

    def rooms(self, placement):
        """Room beyond the least gap at each place where a crossing net must pass the gate track, and the literal
        that holds them, for placement's ordering.

        In a row whose contacts are all walled (see common.walled), a contact of a net with diffusion in both rows
        cannot reach its net along that row, so its net leaves it across the gate track, between the gates on
        either side of it or beside the cell's edge. Each such place counts up to the room that a vertical li1
        wire needs between two pads (li.1 + li.3 from each pad's centre) beyond the contacted pitch.
        """
        m, rules = self.model, self.rules
        cap = max(0, 2 * (self.units("li.1") + self.units("li.3")) - self.units("contacted_pitch"))
        margin = self.units("edge_margin")
        crossing = set(self.crossing)
        lit = m.NewBoolVar(f"room_{len(m.Proto().variables)}")
        rooms = []

        def count(limit):
            room = m.NewIntVar(0, cap, f"room_{len(m.Proto().variables)}")
            m.Add(room <= limit).OnlyEnforceIf(lit)
            rooms.append(room)

        for row in ("n", "p"):
            # placement.fingers follow self.fingers, so an index names the same finger in both
            members = sorted((n for n, one in enumerate(placement.fingers) if one.finger.row == row),
                             key=lambda n: placement.fingers[n].x)
            placed = placement.fingers
            if not members or not all(walled(rules, row, placed[n].finger.width) for n in members):
                continue
            if placed[members[0]].left in crossing:
                count(self.x[members[0]] - margin)
            if placed[members[-1]].right in crossing:
                count(self.width - self.x[members[-1]] - margin)
            for n, k in zip(members, members[1:]):
                if placed[n].right in crossing:
                    least = pitch(rules, placed[n].finger, placed[k].finger, placed[n].right, placed[k].left,
                                  self.internal) // self.grid
                    count(self.x[k] - self.x[n] - least)
        return rooms, lit

    def held(self):
        """The last placement's ordering, as literals that solve can hold."""
        return [lit if value else lit.Not() for lit, value in zip(self.decisions, self.last)]

    def holding(self, rows):
        """Literals that hold an ordering given as {row: [(finger index, flipped), ...] from left to right}."""
        held = []
        for ordering in rows.values():
            indices = [n for n, _ in ordering]
            held.append(self.arcs["start", indices[0]])
            held += [self.arcs[n, k] for n, k in zip(indices, indices[1:])]
            held.append(self.arcs["end", indices[-1]])
            held += [self.flip[n] if flipped else self.flip[n].Not() for n, flipped in ordering]
        return held

    def exclude_last(self):
        """Forbid the last solution's ordering and orientations at its width, whatever its pads and positions.

        The ordering may come back at a greater width, where more room between its gates can let it route.
        """
        sites = self.last_sites
        if sites not in self.wider:
            self.wider[sites] = self.model.NewBoolVar(f"wider_than_{sites}")
            self.model.Add(self.sites > sites).OnlyEnforceIf(self.wider[sites])
            self.model.Add(self.sites <= sites).OnlyEnforceIf(self.wider[sites].Not())
        self.model.AddBoolOr([lit.Not() if value else lit for lit, value in zip(self.decisions, self.last)]
                             + [self.wider[sites]])

    def wider_than(self, sites):
        """Leave every width up to sites, once its tries have run out."""
        self.model.Add(self.sites > sites)

    def at_least(self, sites):
        """A literal that holds the width at sites or more, for solve."""
        lit = self.model.NewBoolVar(f"at_least_{sites}")
        self.model.Add(self.sites >= sites).OnlyEnforceIf(lit)
        return lit

    def narrower_than(self, sites):
        """Look only below a width already drawn."""
        self.model.Add(self.sites < sites)


def columns(placed):
    by_x = {}
    for one in placed:
        by_x.setdefault(one.x, []).append(one)
    return [sorted(group, key=lambda one: one.finger.row) for _, group in sorted(by_x.items())]
