# ------------------------------------------------------------------
# place.py          CP-SAT placement of fingers in gate columns
# ------------------------------------------------------------------
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from . import LayoutError
from . import solver as sat

GROUND, POWER = "VGND", "VPWR"
WELL_PORTS = ("VPB", "VNB")
BODY = {"n": "VNB", "p": "VPB"}
SHIFTS = (-1, 0, 1)


class PlaceError(LayoutError):
    pass


@dataclass
class Placed:
    finger: object
    x: int  # gate centre, nm
    flipped: bool  # drain on the right when True
    shift: int  # gate pad offset, in pad_shift steps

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
    proven: bool = True  # no narrower placement is left, as the solver proved


def internal_nets(fingers, ports):
    """Nets that join exactly two diffusion terminals and nothing else, so a shared diffusion needs no contact."""
    count = {}
    for finger in fingers:
        for net in (finger.drain, finger.source):
            count[net] = count.get(net, 0) + 1
    gates = {finger.gate for finger in fingers}
    return {net for net, seen in count.items() if seen == 2 and net not in gates and net not in ports}


def pitch(rules, left, right, left_net, right_net, internal):
    """Least distance between the gates of two neighbouring fingers of one row."""
    if left_net != right_net:
        return rules.nm("break_pitch")
    least = rules.nm("poly_pitch") if left_net in internal else rules.nm("contacted_pitch")
    if left.width != right.width:
        least = max(least, rules.nm("jog_pitch"))
    return least


class Model:
    """Ordering, orientation, diffusion sharing and gate columns of one cell's fingers."""

    def __init__(self, fingers, ports, rules, max_sites=64):
        self.fingers, self.rules = list(fingers), rules
        self.internal = internal_nets(self.fingers, set(ports))
        grid = rules.grid
        self.grid = grid
        self.model = m = cp_model.CpModel()
        count = len(self.fingers)
        self.sites = m.NewIntVar(1, max_sites, "sites")
        span = max_sites * rules.site // grid
        self.width = m.NewIntVar(0, span, "width")
        m.Add(self.width * grid == self.sites * rules.site)
        self.x = [m.NewIntVar(0, span, f"x{n}") for n in range(count)]
        self.flip = [m.NewBoolVar(f"flip{n}") for n in range(count)]
        self.shift = [{s: m.NewBoolVar(f"shift{n}_{s}") for s in SHIFTS} for n in range(count)]
        for choice in self.shift:
            m.AddExactlyOne(choice.values())
        self.arcs, self.order, self.merged = {}, {}, {}
        for row in ("n", "p"):
            members = [n for n, finger in enumerate(self.fingers) if finger.row == row]
            if members:
                self._row_order(members)
        self._gate_spacing()
        self._pad_clearance()
        self._cell_edges()
        self.model.Minimize(self.sites * 10 ** 7 + sum(self.x))
        self.decisions = ([*self.flip] + [lit for choice in self.shift for lit in choice.values()]
                          + list(self.arcs.values()) + list(self.order.values()) + list(self.merged.values()))

    def units(self, name):
        value = self.rules.nm(name)
        if value % self.grid:
            raise PlaceError(f"{name} is off the grid")
        return value // self.grid

    def shift_of(self, n):
        return sum(s * lit for s, lit in self.shift[n].items())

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

    def _pad_clearance(self):
        """Every gate column has a contact pad on the gate track, and pads and poly keep their spacing there."""
        m, fingers = self.model, self.fingers
        width, space, shift = self.units("pad_width"), self.units("poly.2"), self.units("pad_shift")
        for n in range(len(fingers)):
            for k in range(n + 1, len(fingers)):
                before, after = m.NewBoolVar(f"before{n}_{k}"), m.NewBoolVar(f"after{n}_{k}")
                choices = [before, after]
                self.order[(n, k)], self.order[(k, n)] = before, after
                m.Add(self.x[k] - self.x[n] >= width + space + shift * (self.shift_of(n) - self.shift_of(k))).OnlyEnforceIf(before)
                m.Add(self.x[n] - self.x[k] >= width + space + shift * (self.shift_of(k) - self.shift_of(n))).OnlyEnforceIf(after)
                if fingers[n].row != fingers[k].row and fingers[n].gate == fingers[k].gate:
                    same = m.NewBoolVar(f"merged{n}_{k}")
                    choices.append(same)
                    self.merged[(n, k)] = same
                    m.Add(self.x[n] == self.x[k]).OnlyEnforceIf(same)
                    for s in SHIFTS:
                        m.Add(self.shift[n][s] == self.shift[k][s]).OnlyEnforceIf(same)
                m.AddExactlyOne(choices)
                if fingers[n].row == fingers[k].row:
                    if (n, k) in self.arcs:
                        m.AddImplication(self.arcs[(n, k)], before)
                        m.AddImplication(self.arcs[(k, n)], after)

    def _cell_edges(self):
        margin = self.units("edge_margin")
        for x in self.x:
            self.model.Add(x >= margin)
            self.model.Add(self.width - x >= margin)

    def solve(self):
        """The least placement left, None where none is left, or an error where the limit ends the search first."""
        solver = sat.solver()
        status = solver.Solve(self.model)
        if status == cp_model.INFEASIBLE:
            return None
        if status == cp_model.UNKNOWN:
            raise PlaceError("the placement solve reached its limit before it found a placement, so the width is "
                             "not proven")
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            raise PlaceError(f"the placement model ended with {solver.StatusName(status)}")
        placed = [Placed(finger, solver.Value(self.x[n]) * self.grid, bool(solver.Value(self.flip[n])),
                         next(s for s, lit in self.shift[n].items() if solver.Value(lit)))
                  for n, finger in enumerate(self.fingers)]
        self.last = [solver.Value(lit) for lit in self.decisions]
        return Placement(solver.Value(self.width) * self.grid, solver.Value(self.sites), placed, columns(placed),
                         proven=not sat.reached_limit(status))

    def exclude_last(self):
        """Forbid the last solution's ordering, orientations, pads and columns."""
        self.model.AddBoolOr([lit.Not() if value else lit for lit, value in zip(self.decisions, self.last)])


def columns(placed):
    by_x = {}
    for one in placed:
        by_x.setdefault(one.x, []).append(one)
    return [sorted(group, key=lambda one: one.finger.row) for _, group in sorted(by_x.items())]
