# ------------------------------------------------------------------
# route.py          CP-SAT routing of a cell's nets on li1
# ------------------------------------------------------------------
import bisect
from dataclasses import dataclass

from ortools.sat.python import cp_model

from . import LayoutError
from . import solver as sat
from .place import GROUND, POWER
from .plan import Shape

SUPPLIES = (GROUND, POWER)

PIN_CROSSINGS = 2
REACH = 2  # li1 pitches that a net may stray beyond its outermost terminals
SOLO = 3  # nets routed alone by the screen, the longest first


class RouteError(LayoutError):
    pass


@dataclass
class Routed:
    shapes: list  # li1, licon and pad poly Shapes of terminals and routes, fillers included
    pins: dict  # net: (x, y) of the met1 track crossing that its label marks
    length: int  # grid segments used
    licons: int  # diffusion licons drawn
    fits: int  # diffusion licons that fit
    optimal: bool = True  # licons left out and pins short of two crossings were proven least


def separation(a, b):
    """(dx, dy) between two boxes, each 0 where they overlap along that axis."""
    dx = max(0, a[0] - b[2], b[0] - a[2])
    dy = max(0, a[1] - b[3], b[1] - a[3])
    return dx, dy


def near(a, b, space):
    dx, dy = separation(a, b)
    return dx * dx + dy * dy < space * space


def touching(a, b):
    return separation(a, b) == (0, 0)


def overlap(a, b, axis):
    """Length shared by two boxes along an axis, negative for a gap."""
    return min(a[axis + 2], b[axis + 2]) - max(a[axis], b[axis])


def contains(a, b, axis):
    return (a[axis] <= b[axis] and b[axis + 2] <= a[axis + 2]) or (b[axis] <= a[axis] and a[axis + 2] <= b[axis + 2])


def bridge(a, b, space, width):
    """How two li1 shapes of one net may stand together.

    None where they need nothing (apart, or joined without a neck), a filler box where a gap narrower than the
    spacing must be closed, and False where they would leave a neck or a notch that no filler mends.
    """
    dx, dy = separation(a, b)
    if dx * dx + dy * dy >= space * space:
        return None
    if (dx, dy) == (0, 0):
        if contains(a, b, 0) or contains(a, b, 1):
            return None
        shared_x, shared_y = overlap(a, b, 0), overlap(a, b, 1)
        return None if shared_x * shared_x + shared_y * shared_y >= width * width else False
    if dx == 0 and overlap(a, b, 0) >= width:
        low, high = (a[3], b[1]) if a[3] <= b[1] else (b[3], a[1])
        return (max(a[0], b[0]), low, min(a[2], b[2]), high)
    if dy == 0 and overlap(a, b, 1) >= width:
        low, high = (a[2], b[0]) if a[2] <= b[0] else (b[2], a[0])
        return (low, max(a[1], b[1]), high, min(a[3], b[3]))
    return False


def merge_in_line(boxes):
    """Join boxes of one column (equal x span) or one row (equal y span) that meet end to end."""
    boxes = sorted(set(boxes))
    merged = True
    while merged:
        merged = False
        for index, one in enumerate(boxes):
            for other in boxes[index + 1:]:
                column = one[0] == other[0] and one[2] == other[2] and overlap(one, other, 1) >= 0
                row = one[1] == other[1] and one[3] == other[3] and overlap(one, other, 0) >= 0
                if column or row:
                    boxes.remove(one)
                    boxes.remove(other)
                    boxes.append((min(one[0], other[0]), min(one[1], other[1]), max(one[2], other[2]),
                                  max(one[3], other[3])))
                    merged = True
                    break
            if merged:
                break
    return boxes


class Router:
    """Li1 on a grid of contact, pad and met1 track columns and li1 track rows, with a choice of drawing for each terminal."""

    def __init__(self, plan, ports, rules, quick=False):
        self.plan, self.rules = plan, rules
        self.quick = quick  # a variant in its stored ordering: no solo screen and a short improvement
        self.undecided = False  # a solve reached its limit, so the placement is neither routed nor proven unroutable
        self.core = []  # nets that the screen proved unroutable
        self.by_order = False  # proven by the rim order of contacts, which no arrangement of the ordering changes
        self.space, self.width, half = rules.nm("li.3"), rules.nm("li.1"), rules.nm("li.1") // 2
        self.poly_space = rules.nm("poly.2")
        self.poly = [shape for shape in plan.shapes if shape.layer == "poly"]
        width, step = plan.width, rules.nm("li.1") + rules.nm("li.3")
        tracks = set(rules.met1_x_tracks(width))
        low, high = 2 * half, width - 2 * half
        kept = {x for x in tracks | {terminal.x for terminal in plan.terminals} | {low, high} if low <= x <= high}
        # Detour columns within half an li1 width of a kept column add no route, only a larger model.
        for x in sorted({terminal.x + side * step for terminal in plan.terminals for side in (-1, 1)}):
            if low <= x <= high and x % rules.grid == 0 and all(abs(x - other) > half for other in kept):
                kept.add(x)
        self.columns = sorted(kept)
        self.rows = [rules.li1_y(track) for track in rules.tracks["route_tracks"]]
        met1_rows = set(rules.met1_y_tracks())
        self.crossings = {(c, r) for c, x in enumerate(self.columns) if x in tracks
                          for r, y in enumerate(self.rows) if y in met1_rows}
        self.items = {}
        for c, x in enumerate(self.columns):
            for r, y in enumerate(self.rows):
                self.items[("node", c, r)] = (x - half, y - half, x + half, y + half)
                if c + 1 < len(self.columns):
                    self.items[("h", c, r)] = (x - half, y - half, self.columns[c + 1] + half, y + half)
                if r + 1 < len(self.rows):
                    self.items[("v", c, r)] = (x - half, y - half, x + half, self.rows[r + 1] + half)
        nets = {terminal.net for terminal in plan.terminals}
        self.ports = {net for net in ports if net in nets and net not in SUPPLIES}
        count = {net: sum(terminal.net == net for terminal in plan.terminals) for net in nets}
        self.nets = sorted(net for net in nets if net not in SUPPLIES and count[net] + (net in self.ports) >= 2)
        # each net keeps to the columns near its own terminals
        margin = REACH * step
        self.reach = {}
        for net in self.nets:
            places = [x for terminal in plan.terminals if terminal.net == net
                      for variant in terminal.variants for x in (variant.li[0], variant.li[2])]
            self.reach[net] = (min(places) - margin, max(places) + margin)

    @staticmethod
    def pairs(boxes, space):
        """Pairs of keys whose boxes lie closer than space, found by a sweep along x."""
        keys = sorted(boxes, key=lambda key: boxes[key][0])
        for index, one in enumerate(keys):
            reach = boxes[one][2] + space
            for other in keys[index + 1:]:
                if boxes[other][0] >= reach:
                    break
                if near(boxes[one], boxes[other], space):
                    yield one, other

    @staticmethod
    def ends(key):
        kind, c, r = key
        if kind == "h":
            return [("node", c, r), ("node", c + 1, r)]
        if kind == "v":
            return [("node", c, r), ("node", c, r + 1)]
        return []

    @staticmethod
    def column_neighbours(key):
        """The vertical wires next to a node or vertical wire in its own column."""
        kind, c, r = key
        if kind == "node":
            return [("v", c, r - 1), ("v", c, r)]
        if kind == "v":
            return [("v", c, r - 1), ("v", c, r + 1)]
        return []

    def allowed(self, box, net):
        """Whether li1 of net may lie at box beside the rails."""
        for shape in self.plan.fixed:
            if near(box, shape.box, self.space) and (shape.net != net or bridge(box, shape.box, self.space, self.width) is False):
                return False
        return True

    def usable(self, variant, net):
        """Whether a terminal may be drawn this way: its li1 beside the rails, its pad clear of other poly.

        A pad may overlap poly of its own net, but not stop short of it, which would leave a notch under poly.2
        (as beside the next column of a group joined by a bar).
        """
        if not self.allowed(variant.li, net):
            return False
        return not variant.poly or not any(near(variant.poly, shape.box, self.poly_space)
                                           and (shape.net != net or not touching(variant.poly, shape.box))
                                           for shape in self.poly)

    def solve(self):
        """Li1 shapes joining every net, or None where the placement is not routed (see undecided and core)."""
        if self.screen():
            return None
        built = self._model()
        if built is None:
            return None
        m, use, choose = built
        solver = self._feasible(m)
        if solver is None:
            return None
        return self._improve(m, use, choose, solver)

    def routes(self):
        """Whether the placement routes, from the feasibility solve alone; None where it is undecided."""
        if self.screen():
            return False
        built = self._model()
        if built is None:
            return False
        if self._feasible(built[0]):
            return True
        return None if self.undecided else False

    def screen(self):
        """A net that cannot be routed even alone, which proves the placement unroutable; None where none is found.

        Each net is first searched on the grid items that no other terminal blocks in every one of its
        drawings, the rim order of contacts is checked, and then the longest nets are each routed alone among
        every terminal, unless the router is quick. Either is a relaxation of
        the whole model, so a net that fails it fails there too. A solo solve at its limit proves nothing.
        """
        for net in self.nets:
            if not self._reachable(net):
                self.core = [net]
                return self.core
        if separated := self._separated():
            self.core, self.by_order = separated, True
            return self.core
        if self.quick:
            return None
        spans = {net: self.reach[net][1] - self.reach[net][0] for net in self.nets}
        for net in sorted(self.nets, key=lambda net: (-spans[net], net))[:SOLO]:
            built = self._model([net])
            if built is None:
                self.core = [net]
                return self.core
            solver = sat.solver("screen", cp_model_presolve=False)
            status = solver.Solve(built[0])
            if status == cp_model.INFEASIBLE:
                self.core = [net]
                return self.core
            if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE, cp_model.UNKNOWN):
                raise RouteError(f"{self.plan.name}: the routing model of {net} ended with {solver.StatusName(status)}")
        return None

    def _separated(self):
        """Two nets whose contacts interleave along the rim of the routing area, or None.

        A contact that blocks the outermost li1 row at its column in every drawing closes the way between itself
        and its rail, so it lies on the rim: the n row's from left to right, then the p row's from right to left.
        A net divides the area between each two of its rim contacts, so another net with rim contacts in two of
        those parts cannot be joined on li1.
        """
        terminals = self.plan.terminals
        usable, _, _, touches = self._geometry()
        low, high = 0, len(self.rows) - 1
        near_by = {}
        for drawing, key, _ in touches:
            near_by.setdefault(drawing, set()).add(key)
        rims = {"n": [], "p": []}
        for t, terminal in enumerate(terminals):
            if terminal.net not in self.nets or terminal.x not in self.columns or any(v.poly for v in terminal.variants):
                continue
            c = self.columns.index(terminal.x)
            drawings = [v for v in range(len(terminal.variants)) if (t, v) in usable]
            for row, r in (("n", low), ("p", high)):
                variants = [terminal.variants[v] for v in drawings]
                on_side = all((variant.li[1] < self.rows[len(self.rows) // 2]) == (row == "n") for variant in variants)
                if on_side and drawings and all(("node", c, r) in near_by.get((t, v), ()) for v in drawings):
                    rims[row].append((terminal.x, terminal.net))
        rim = [net for _, net in sorted(rims["n"])] + [net for _, net in sorted(rims["p"], reverse=True)]
        places = {}
        for index, net in enumerate(rim):
            places.setdefault(net, []).append(index)
        for a, cuts in sorted(places.items()):
            if len(cuts) < 2:
                continue
            for b, spots in sorted(places.items()):
                parts = {bisect.bisect(cuts, spot) % len(cuts) for spot in spots}
                if b != a and len(parts) > 1:
                    return [a, b]
        return None

    def _reachable(self, net):
        """Whether the terminals of net, and a met1 track crossing for a port, share one group of grid nodes.

        An item counts as free unless a terminal of another net blocks it in every drawing; spacing between the
        net's own items is left out, so the search only ever finds too much room.
        """
        terminals = self.plan.terminals
        usable, _, _, touches = self._geometry()
        if not hasattr(self, "_blocking"):
            near_by = {}
            for drawing, key, _ in touches:
                near_by.setdefault(drawing, set()).add(key)
            self._blocking = {}
            for t in range(len(terminals)):
                sets = [near_by.get((t, v), set()) for v in range(len(terminals[t].variants)) if (t, v) in usable]
                self._blocking[t] = set.intersection(*sets) if sets else set()
        blocked = set().union(*[keys for t, keys in self._blocking.items() if terminals[t].net != net])
        free = set(self._free(net)) - blocked
        parent = {}

        def root(key):
            while parent.setdefault(key, key) != key:
                parent[key] = parent[parent[key]]
                key = parent[key]
            return key

        for key in free:
            if key[0] != "node":
                a, b = self.ends(key)
                if a in free and b in free:
                    parent[root(a)] = root(b)
        if not hasattr(self, "_reaching"):
            # grid nodes that each drawing touches, found once for every net
            self._reaching = {}
            for (t, v), key, _ in touches:
                if key[0] == "node" and touching(self.items[key], terminals[t].variants[v].li):
                    self._reaching.setdefault(t, set()).add(key)
        groups = [{root(key) for key in self._reaching.get(t, ()) if key in free}
                  for t, terminal in enumerate(terminals) if terminal.net == net]
        if net in self.ports:
            groups.append({root(("node", c, r)) for c, r in self.crossings if ("node", c, r) in free})
        return bool(set.intersection(*groups)) if groups else True

    def _feasible(self, m):
        """The solver of a route found, or None where none is (see undecided)."""
        # Most placements do not route, and propagation alone proves it faster than presolve does; a placement
        # that it leaves open is solved again with presolve, which finds a route of a large cell far sooner.
        solver = sat.solver("route", cp_model_presolve=False)
        status = solver.Solve(m)
        if sat.reached_limit(status):
            solver = sat.solver("route presolved")
            status = solver.Solve(m)
        return solver if self._settled(solver, status) else None

    def _geometry(self):
        """The pairs of items and drawings that stand too close, found once for every model of this placement."""
        if hasattr(self, "_pairs"):
            return self._pairs
        space, terminals = self.space, self.plan.terminals
        usable = {(t, v) for t, terminal in enumerate(terminals) for v, variant in enumerate(terminal.variants)
                  if self.usable(variant, terminal.net)}
        items = [(one, other, bridge(self.items[one], self.items[other], space, self.width) is False)
                 for one, other in self.pairs(self.items, space)]
        drawn = {("variant", t, v): terminals[t].variants[v].li for t, v in usable}
        variants, touches = [], []
        for one, other in self.pairs(drawn, space):
            (_, t, v), (_, s, w) = one, other
            if s != t and (terminals[t].net != terminals[s].net
                           or bridge(drawn[one], drawn[other], space, self.width) is False):
                variants.append(((t, v), (s, w)))
        for one, other in self.pairs(self.items | drawn, space):
            if (one[0] == "variant") == (other[0] == "variant"):
                continue
            (_, t, v), key = (one, other) if one[0] == "variant" else (other, one)
            box = drawn["variant", t, v]
            helpers = None
            if bridge(box, self.items[key], space, self.width) is False:
                # a wire of the same column that overlaps the contact far enough closes the neck
                helpers = [helper for helper in self.column_neighbours(key) if helper in self.items
                           and bridge(box, self.items[helper], space, self.width) is None
                           and overlap(box, self.items[helper], 1) > 0]
            touches.append(((t, v), key, helpers))
        pads = {("variant", t, v): terminals[t].variants[v].poly for t, v in usable if terminals[t].variants[v].poly}
        for one, other in self.pairs(pads, self.poly_space):
            (_, t, v), (_, s, w) = one, other
            if s != t and not (terminals[t].net == terminals[s].net and touching(pads[one], pads[other])):
                variants.append(((t, v), (s, w)))
        self._pairs = usable, items, variants, touches
        return self._pairs

    def _free(self, net):
        """Grid items that net may use: within its reach and clear of the rails."""
        if not hasattr(self, "_frees"):
            self._frees = {}
        if net not in self._frees:
            low, high = self.reach[net]
            # a dict, so that the model's variables come in the grid's order in every process
            self._frees[net] = dict.fromkeys(key for key, box in self.items.items()
                                             if low <= box[0] and box[2] <= high and self.allowed(box, net))
        return self._frees[net]

    def _model(self, nets=None):
        """The routing model with its node and terminal choices, or None where a net or terminal has no way.

        nets routes only those nets, every terminal still drawn, for the screen.
        """
        nets = self.nets if nets is None else nets
        usable, item_pairs, variant_pairs, touches = self._geometry()
        m = cp_model.CpModel()
        terminals = self.plan.terminals
        choose = {}
        for t, terminal in enumerate(terminals):
            for v in range(len(terminal.variants)):
                if (t, v) in usable:
                    choose[t, v] = m.NewBoolVar(f"t{t}v{v}")
            options = [choose[t, v] for v in range(len(terminal.variants)) if (t, v) in choose]
            if not options:
                return None
            m.AddExactlyOne(options)
        use = {}
        for net in nets:
            for key in self._free(net):
                use[key, net] = m.NewBoolVar(f"{key}_{net}")
        for key in self.items:
            m.AddAtMostOne(use[key, net] for net in nets if (key, net) in use)
            for end in self.ends(key):
                for net in nets:
                    if (key, net) in use:
                        if (end, net) in use:
                            m.AddImplication(use[key, net], use[end, net])
                        else:
                            m.Add(use[key, net] == 0)

        for one, other, clash in item_pairs:
            for net in nets:
                if (one, net) in use:
                    rivals = [use[other, rival] for rival in nets if (rival != net or clash) and (other, rival) in use]
                    if rivals:
                        m.AddAtMostOne([use[one, net], *rivals])
        for one, other in variant_pairs:
            m.AddBoolOr([choose[one].Not(), choose[other].Not()])
        for (t, v), key, helpers in touches:
            net = terminals[t].net
            for rival in nets:
                if (key, rival) in use and rival != net:
                    m.AddBoolOr([choose[t, v].Not(), use[key, rival].Not()])
            if helpers is not None and (key, net) in use:
                m.AddBoolOr([choose[t, v].Not(), use[key, net].Not(),
                             *[use[helper, net] for helper in helpers if (helper, net) in use]])

        self.flows = []
        for net in nets:
            if not self._flow(m, use, choose, net):
                return None
        return m, use, choose

    def _improve(self, m, use, choose, solver):
        """Licons, pin crossings and length of a found route, each lowered from the last answer."""
        terminals = self.plan.terminals
        # licons first, then pins, then length, each solve starting from the last answer
        variables = list(use.values()) + list(choose.values()) + self.flows
        values = {index: solver.Value(variable) for index, variable in enumerate(variables)}
        shortfall = []
        for net in sorted(self.ports):
            reached = [use[("node", c, r), net] for c, r in sorted(self.crossings) if (("node", c, r), net) in use]
            short = m.NewIntVar(0, PIN_CROSSINGS, f"short_{net}")
            m.Add(short >= PIN_CROSSINGS - sum(reached))
            values[len(variables)] = max(0, PIN_CROSSINGS - sum(solver.Value(lit) for lit in reached))
            variables.append(short)
            shortfall.append(short)
        left_out = sum(terminals[t].variants[v].cost * lit for (t, v), lit in choose.items())

        # licons before pins: one licon outweighs every pin crossing
        weight = PIN_CROSSINGS * len(shortfall) + 1
        goal = weight * left_out + sum(shortfall)
        m.ClearHints()
        for index, variable in enumerate(variables):
            m.AddHint(variable, values[index])
        m.Minimize(goal)
        trial = sat.solver("touch up" if self.quick else "improve", cp_model_presolve=False)
        status = trial.Solve(m)
        optimal = status == cp_model.OPTIMAL
        if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            values = {index: trial.Value(variable) for index, variable in enumerate(variables)}
        m.Add(goal <= (trial.Value(goal) if status in (cp_model.OPTIMAL, cp_model.FEASIBLE)
                       else weight * sum(terminals[t].variants[v].cost * solver.Value(lit) for (t, v), lit in choose.items())
                       + sum(values[position] for position in range(len(variables) - len(shortfall), len(variables)))))
        m.ClearHints()
        for index, variable in enumerate(variables):
            m.AddHint(variable, values[index])
        m.Minimize(sum(use.values()))
        shorter = sat.solver("touch up" if self.quick else "shorten", cp_model_presolve=False)
        status = shorter.Solve(m)
        if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            values = {index: shorter.Value(variable) for index, variable in enumerate(variables)}
        chosen = {variable.Index(): values[index] for index, variable in enumerate(variables)}
        used = [(key, net) for (key, net), lit in use.items() if chosen[lit.Index()]]
        picked = {t: v for (t, v), lit in choose.items() if chosen[lit.Index()]}
        return self._shapes(used, picked, optimal=optimal)

    def _settled(self, solver, status):
        """Whether a solve found its optimum; a limit marks the try undecided, and a broken model is an error."""
        if sat.reached_limit(status):
            self.undecided = True
            return False
        if status not in sat.SETTLED:
            raise RouteError(f"{self.plan.name}: the routing model ended with {solver.StatusName(status)}")
        return status == cp_model.OPTIMAL

    def _flow(self, m, use, choose, net):
        """One unit of flow from the first terminal to every other, and to a met1 track crossing for a port."""
        own = [t for t, terminal in enumerate(self.plan.terminals) if terminal.net == net]
        sinks = len(own) - 1 + (net in self.ports)
        flows, balance = [], {}

        def arc(tail, head, *gates):
            flow = m.NewIntVar(0, sinks, f"f{tail}{head}{net}")
            self.flows.append(flow)
            for gate in gates:
                m.Add(flow <= sinks * gate)
            flows.append((tail, head, flow))

        for key in self.items:
            if key[0] != "node" and (key, net) in use:
                a, b = self.ends(key)
                arc(a, b, use[key, net])
                arc(b, a, use[key, net])
                # li1 is drawn only where flow runs, so no stray piece is left
                m.Add(flows[-1][2] + flows[-2][2] >= use[key, net])
        for t in own:
            variants = self.plan.terminals[t].variants
            for key, box in self.items.items():
                if key[0] != "node" or (key, net) not in use:
                    continue
                reaching = [choose[t, v] for v, variant in enumerate(variants) if (t, v) in choose and touching(box, variant.li)]
                if reaching:
                    arc(("terminal", t), key, use[key, net], sum(reaching))
                    arc(key, ("terminal", t), use[key, net], sum(reaching))
        if net in self.ports:
            for c, r in self.crossings:
                if (("node", c, r), net) in use:
                    arc(("node", c, r), "pin", use[("node", c, r), net])
        for tail, head, flow in flows:
            balance.setdefault(tail, []).append(-flow)
            balance.setdefault(head, []).append(flow)
        inflow = {}
        for tail, head, flow in flows:
            inflow.setdefault(head, []).append(flow)
        for key in self.items:
            if key[0] == "node" and (key, net) in use:
                m.Add(sum(inflow.get(key, [])) >= use[key, net])
        for point, parts in balance.items():
            if point == ("terminal", own[0]):
                need = -sinks
            elif point == "pin" or point[0] == "terminal":
                need = 1
            else:
                need = 0
            m.Add(sum(parts) == need)
        reached = all(("terminal", t) in balance for t in own)
        return reached and (net not in self.ports or "pin" in balance)

    def _connected(self, used, picked):
        """The used grid items that join a terminal of their net; a loop of flow leaves others behind."""
        terminals = self.plan.terminals
        kept = set()
        for net in self.nets:
            mine = {key for key, owner in used if owner == net}
            reached = [key for key in mine if key[0] == "node" and any(
                terminals[t].net == net and touching(self.items[key], terminals[t].variants[v].li)
                for t, v in picked.items())]
            seen = set(reached)
            while reached:
                key = reached.pop()
                for other in mine - seen:
                    if key in self.ends(other) or other in self.ends(key):
                        seen.add(other)
                        reached.append(other)
            kept |= {(key, net) for key in seen}
        return [pair for pair in used if pair in kept]

    def _shapes(self, used, picked, optimal=True):
        terminals = self.plan.terminals
        used = self._connected(used, picked)
        shapes = [Shape("li1", self.items[key], net) for key, net in used]
        licons = 0
        for t, v in sorted(picked.items()):
            variant = terminals[t].variants[v]
            shapes.append(Shape("li1", variant.li, terminals[t].net))
            shapes += [Shape("licon", cut, terminals[t].net) for cut in variant.cuts]
            if variant.poly:
                shapes.append(Shape("poly", variant.poly, terminals[t].net))
            else:
                licons += len(variant.cuts)
        pins = {}
        for net in sorted(self.ports):
            spots = sorted((r, c) for key, owner in used if owner == net and key[0] == "node"
                           for c, r in [key[1:]] if (c, r) in self.crossings)
            if not spots:
                raise RouteError(f"{self.plan.name}: {net} reached no met1 track crossing")
            r, c = spots[0]
            pins[net] = (self.columns[c], self.rows[r])
        by_net = {}
        for shape in shapes + self.plan.fixed:
            if shape.layer == "li1":
                by_net.setdefault(shape.net, []).append(shape.box)
        # Gaps that a filler mends are closed here; any other neck is left for drc to judge.
        fillers = []
        for net, boxes in by_net.items():
            boxes = merge_in_line(boxes)
            for index, one in enumerate(boxes):
                for other in boxes[index + 1:]:
                    gap = bridge(one, other, self.space, self.width)
                    if gap:
                        fillers.append(Shape("li1", gap, net))
        fits = sum(terminal.fits for terminal in terminals)
        return Routed(shapes + fillers, pins, len(used), licons, fits, optimal)
