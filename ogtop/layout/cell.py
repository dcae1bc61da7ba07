# ------------------------------------------------------------------
# cell.py           Cells from netlists: logic, tap and fill
# ------------------------------------------------------------------
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from .. import netlist
from . import PREFIX, LayoutError
from . import order
from . import plan as planning
from .common import models
from .fold import FoldError, fold
from .place import BODY, GROUND, POWER, WELL_PORTS, Model
from .plan import Shape
from .route import Router

TRIES = 8  # placements tried at one width
SEEDS = 4  # orderings from the one-finger ordering tried before the search
WIDTHS = 4  # the generator gives up after TRIES x WIDTHS tries in all
SUPPLY_PORTS = (GROUND, POWER, *WELL_PORTS)
NAME = re.compile(rf"{PREFIX}[a-z0-9]+(_[a-z0-9]+)*")
FIXED_KINDS = ("tap", "fill")
FIXED = re.compile(rf"{PREFIX}({'|'.join(FIXED_KINDS)})_([1-9][0-9]*)")


@dataclass
class Cell:
    name: str
    width: int
    height: int
    ports: tuple
    shapes: list
    labels: list  # (text, layer, x, y)
    rail_layer: str
    pin_layer: str
    lef_class: str = "CORE"
    inputs: set = field(default_factory=set)
    outputs: set = field(default_factory=set)
    gate_area: dict = field(default_factory=dict)
    stats: dict = field(default_factory=dict)

    def layers(self):
        found = {}
        for shape in self.shapes:
            found.setdefault(shape.layer, []).append(shape.box)
        return found

    def pin_shapes_by_net(self):
        """Signal pins are all the pin-layer shapes of their net; supply pins are the rails."""
        found = {}
        for shape in self.shapes:
            if shape.net in (GROUND, POWER) and shape.layer == self.rail_layer:
                found.setdefault(shape.net, {}).setdefault(shape.layer, []).append(shape.box)
            elif shape.net in self.inputs | self.outputs and shape.layer == self.pin_layer:
                found.setdefault(shape.net, {}).setdefault(shape.layer, []).append(shape.box)
        return found

    def pin_shapes(self):
        found = {}
        for layers in self.pin_shapes_by_net().values():
            for layer, boxes in layers.items():
                found.setdefault(layer, []).extend(boxes)
        return found

    def obstructions(self):
        pins = self.pin_shapes_by_net()
        metals = {"li1", self.rail_layer, self.pin_layer}
        found = {}
        for shape in self.shapes:
            if shape.layer in metals and shape.box not in pins.get(shape.net, {}).get(shape.layer, []):
                found.setdefault(shape.layer, []).append(shape.box)
        return found

    def pin_kind(self, port):
        if port in self.inputs:
            return "INPUT", "SIGNAL"
        if port in self.outputs:
            return "OUTPUT", "SIGNAL"
        if port in (POWER, "VPB"):
            return "INOUT", "POWER"
        if port in (GROUND, "VNB"):
            return "INOUT", "GROUND"
        raise LayoutError(f"{self.name}: port {port} is neither a signal nor a supply")


@dataclass
class Source:
    """A netlist read and checked, ready to draw."""

    name: str
    path: Path
    kind: str  # "logic", "tap" or "fill"
    circuit: object
    fingers: list = field(default_factory=list)
    sites: int = 0  # of a tap or fill cell


def supply_labels(rules, width):
    height, nwell, rail = rules.height, rules.nm("nwell_bottom"), rules.row["rail_layer"]
    return [(GROUND, rail, width // 2, 0), (POWER, rail, width // 2, height),
            ("VPB", "nwell", width // 2, (nwell + height) // 2), ("VNB", "pwell", width // 2, nwell // 2)]


def new_cell(rules, name, width, ports, shapes, labels, lef_class, **parts):
    return Cell(name, width, rules.height, ports, shapes, labels, rules.row["rail_layer"], rules.row["pin_layer"],
                lef_class, **parts)


# ------------------------------------------------------------------
# Reading and checking a netlist
# ------------------------------------------------------------------
def load(name, path, rules):
    """Read a cell's netlist and refuse what the generator cannot draw as asked."""
    path = Path(path)
    circuit = netlist.read(path, models(rules), name)
    if not NAME.fullmatch(name):
        if name.startswith("sky130_"):
            raise LayoutError(f"{path}: {name} is a kit cell's name; the library's own cells are named {PREFIX}NAME")
        raise LayoutError(f"{path}: {name} is not named {PREFIX}NAME in lower-case letters, digits and underscores")
    kind = name.removeprefix(PREFIX).split("_")[0]
    if kind in FIXED_KINDS:
        return _fixed(name, path, kind, circuit)
    if not circuit.devices:
        raise LayoutError(f"{path}: {name} holds no transistor and is named as neither a tap nor a fill cell")
    if missing := [port for port in SUPPLY_PORTS if port not in circuit.ports]:
        raise LayoutError(f"{path}: {name} lacks the supply ports {', '.join(missing)}")
    for device in circuit.devices:
        _check_device(circuit, device)
    used = {net for device in circuit.devices for net in (device.drain, device.gate, device.source)}
    if unused := sorted(set(circuit.ports) - used - set(SUPPLY_PORTS)):
        raise LayoutError(f"{path}: {name}: ports {', '.join(unused)} reach no device")
    fingers = []
    for device in circuit.devices:
        try:
            fingers += fold(device, rules)
        except FoldError as error:
            raise FoldError(f"{circuit.where(device)}: {error}") from None
    return Source(name, path, "logic", circuit, fingers)


def _fixed(name, path, kind, circuit):
    match = FIXED.fullmatch(name)
    if not match:
        raise LayoutError(f"{path}: {name}: a {kind} cell is named {PREFIX}{kind}_N, N being its width in sites")
    if circuit.devices:
        device = circuit.devices[0]
        raise LayoutError(f"{circuit.where(device)}: {name} is a {kind} cell and may hold no transistor, but holds "
                          f"{device.name}")
    if sorted(circuit.ports) != sorted(SUPPLY_PORTS):
        raise LayoutError(f"{path}: {name} is a {kind} cell, whose ports are {', '.join(sorted(SUPPLY_PORTS))} only, "
                          f"not {', '.join(circuit.ports)}")
    return Source(name, path, kind, circuit, sites=int(match[2]))


def _check_device(circuit, device):
    where, kind = f"{circuit.where(device)}: {device.name}", device.kind
    if device.body != BODY[kind]:
        raise LayoutError(f"{where}: body on {device.body}; the row ties every {kind}fet body to {BODY[kind]}")
    if device.gate in SUPPLY_PORTS:
        raise LayoutError(f"{where}: a gate on {device.gate} is not drawn; a tie cell serves for a constant")
    for net in (device.drain, device.source):
        if net in WELL_PORTS:
            raise LayoutError(f"{where}: a diffusion on the body port {net}")
        if (net, kind) in ((POWER, "n"), (GROUND, "p")):
            raise LayoutError(f"{where}: {net} on {kind}fet diffusion; each rail contacts only its own row")


# ------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------
def draw(source, rules, tries=TRIES, cache=None, prove=False, trace=False):
    if source.kind == "tap":
        return tap(source, rules)
    if source.kind == "fill":
        return fill(source, rules)
    try:
        return logic(source, rules, tries, cache, prove, trace)
    except LayoutError as error:
        raise type(error)(f"{source.path}: {source.name}: {error}") from None


def generate(name, path, rules, tries=TRIES, cache=None, prove=False, read_only=False):
    """Draw one netlist; with cache (an order.Cache or its path) a sized variant starts from its nominal ordering."""
    if cache is not None and not isinstance(cache, order.Cache):
        cache = order.Cache(cache, writable=not read_only)
    return draw(load(name, path, rules), rules, tries, cache, prove)


def logic(source, rules, tries=TRIES, cache=None, prove=False, trace=False):
    """Place and route a cell, trying placements in order of width until one routes.

    A width is left when the placement model, with every ordering tried there excluded, has none left, which
    proves that no narrower ordering routes. A width whose tries run out is left unproven. A sized variant routes
    the ordering that cache holds for its structure first, and a cell whose devices share one finger count
    above one routes a seed from its one-finger ordering first; either then bounds the search from above.
    """
    started = time.process_time()
    circuit, name, fingers = source.circuit, source.name, source.fingers
    model = Model(fingers, circuit.ports, rules)
    proven, undecided, tried, sites, at_width = True, set(), 0, 0, 0
    best, start, log = None, "search", []

    def attempt(placement, origin, quick=False, roomy=True):
        """A placement routed, else the same ordering at its width arranged with room for crossing nets.

        The two arrangements are one try, undecided where either is.
        """
        begun = time.process_time()
        plan = planning.build(name, placement, circuit.ports, rules)
        router = Router(plan, circuit.ports, rules, quick)
        routed = router.solve()
        if not routed and router.undecided:
            undecided.add((tried, placement.sites))
        verdict = ("routed" if routed else "undecided" if router.undecided
                   else f"unroutable ({', '.join(router.core)})" if router.core else "unroutable")
        log.append({"sites": placement.sites, "from": origin, "result": verdict,
                    "seconds": round(time.process_time() - begun, 2)})
        if trace:
            print(f"{name}: try {len(log)} at {placement.sites} sites from {origin}: {verdict}, "
                  f"{log[-1]['seconds']:.1f} s", file=sys.stderr)
        if routed:
            return placement, plan, routed
        if not roomy or router.by_order:
            # the rim order that failed holds in every arrangement of this ordering
            return None
        spread = model.solve(model.held() + [model.at_least(placement.sites)], room=placement)
        if spread is None or spread.sites != placement.sites or same_places(spread, placement):
            return None
        return attempt(spread, f"{origin}, with room", quick, roomy=False)

    # held orderings first
    held, exact, entry = [], False, None
    if cache is not None:
        entry, exact = cache.find(fingers, rules)
        stored = order.indexed(fingers, entry["rows"]) if entry is not None else None
        if stored is not None:
            # One site wider as well, for a variant without the nominal's room; first where it lost the upper
            # pads that the nominal may have used.
            widths = [entry["sites"], entry["sites"] + 1]
            if entry["key"].get("upper_pads") and not order.key(fingers, rules)["upper_pads"]:
                widths.reverse()
            held, start = [(stored, sites) for sites in widths], "cached"
            exact = exact and entry["proven"]
    if not held and (order.shared_count(fingers) or 1) > 1:
        seeds = order.seeds(fingers, one_finger_rows(source, rules, cache, trace))[:SEEDS]
        held, start = [(rows, 0) for rows in seeds], "seed"
    for rows, least in held:
        # a stored ordering is held at its stored width, where it routed, or wider
        wide = [model.at_least(least)] if least else []
        placement = model.solve(model.holding(rows) + wide)
        if placement is None:
            continue
        tried += 1
        best = attempt(placement, start, quick=start == "cached")
        if best and exact:
            # the nominal cell's proof holds for a variant of exactly its key
            stats = {"fingers": len(fingers), "tries": tried, "seconds": time.process_time() - started,
                     "undecided": 0, "width": "proven", "start": start, "reused_proof": True, "log": log}
            return assemble(circuit, *best, rules, stats)
        if best:
            model.narrower_than(placement.sites)
            break
        model.exclude_last()
    if best is None:
        start = "search"
    if best and start == "cached" and not prove:
        stats = {"fingers": len(fingers), "tries": tried, "seconds": time.process_time() - started,
                 "undecided": 0, "width": "not proven", "start": start, "reused_proof": False, "log": log}
        return assemble(circuit, *best, rules, stats)

    searched = False
    while tried < tries * WIDTHS:
        placement = model.solve()
        if placement is None:
            searched = True
            break
        if placement.sites == sites and at_width >= tries:
            # an ordering is left at this width when its tries are spent, so the width is not proven
            model.wider_than(sites)
            proven = False
            continue
        if placement.sites != sites:
            sites, at_width = placement.sites, 0
        tried, at_width = tried + 1, at_width + 1
        proven &= placement.proven
        found = attempt(placement, "search")
        if found:
            best = settle(model, found, attempt)
            break
        model.exclude_last()
    if best is None:
        told = f", {len(undecided)} of them undecided at the solver's limit" if undecided else ""
        raise LayoutError(f"no placement routed in {tried} tries{told}")
    # a narrower try that the solver left undecided might have routed
    proven &= all(width >= best[0].sites for _, width in undecided)
    if start != "search" and not searched and best[0].sites > sites:
        proven = False
    stats = {"fingers": len(fingers), "tries": tried, "seconds": time.process_time() - started,
             "undecided": len(undecided), "width": "proven" if proven else "not proven", "start": start,
             "reused_proof": False, "log": log}
    cell = assemble(circuit, *best, rules, stats)
    if cache is not None and not exact:
        cache.keep(name, fingers, rules, best[0], proven)
    return cell


def settle(model, found, attempt):
    """The routed ordering again, with its arrangement solved within the full count; the first where that fails.

    An ordering that routed only with room keeps its room.
    """
    roomy = found[0].room
    placement = model.solve(model.held() + [model.at_least(found[0].sites)], arrange="settle",
                            room=found[0] if roomy else None)
    if placement is None or placement.sites != found[0].sites or same_places(placement, found[0]):
        return found
    return attempt(placement, "settle", roomy=False) or found


def same_places(one, other):
    return [placed.x for placed in one.fingers] == [placed.x for placed in other.fingers]


def one_finger_rows(source, rules, cache, trace=False):
    """The routed ordering of the cell with one finger a device, from cache or drawn here."""
    fingers = order.single(source.fingers)
    if cache is not None:
        entry, _ = cache.find(fingers, rules)
        if entry is not None and order.indexed(fingers, entry["rows"]):
            return entry["rows"]
    single = Source(f"{source.name}_one_finger", source.path, "logic", source.circuit, fingers)
    return logic(single, rules, cache=cache, trace=trace).stats["ordering"]


def assemble(circuit, placement, plan, routed, rules, stats):
    gates = {device.gate for device in circuit.devices}
    diffusions = {net for device in circuit.devices for net in (device.drain, device.source)}
    signals = set(circuit.ports) - set(SUPPLY_PORTS)
    shapes = plan.shapes + plan.fixed + routed.shapes
    labels = supply_labels(rules, plan.width) + [(net, rules.row["pin_layer"], x, y)
                                                 for net, (x, y) in sorted(routed.pins.items())]
    area = {}
    for device in circuit.devices:
        area[device.gate] = area.get(device.gate, 0) + device.width_um * device.length_um
    fingers = [one.finger for one in placement.fingers]
    by_x = sorted(range(len(fingers)), key=lambda n: placement.fingers[n].x)
    rows = {row: planning.describe(fingers, [(n, placement.fingers[n].flipped) for n in by_x if fingers[n].row == row])
            for row in ("p", "n")}
    stats |= {"sites": placement.sites, "rows": rows, "ordering": order.rows_of(placement), "route_segments": routed.length,
              "route": "least" if routed.optimal else "found", "licons_drawn": routed.licons, "licons_fit": routed.fits,
              "crossings": crossings(shapes, sorted(signals), rules, plan.width)}
    return new_cell(rules, circuit.name, plan.width, circuit.ports, shapes, labels, "CORE",
                    inputs=signals & gates - diffusions, outputs=signals & diffusions,
                    gate_area={net: value for net, value in area.items() if net in signals}, stats=stats)


def li1_pieces(shapes):
    """The joined li1 of each net, as polygons."""
    by_net = {}
    for shape in shapes:
        if shape.layer == "li1":
            by_net.setdefault(shape.net, []).append(gdstk.rectangle(shape.box[:2], shape.box[2:]))
    return {net: gdstk.boolean(boxes, [], "or", precision=1) for net, boxes in by_net.items()}


def crossings(shapes, pins, rules, width):
    """For each pin, the met1 track crossings where an mcon would sit wholly on its li1."""
    half = rules.nm("ct.1") // 2
    pieces = li1_pieces(shapes)
    found = {}
    for pin in pins:
        count = 0
        for x in rules.met1_x_tracks(width):
            for y in rules.met1_y_tracks():
                cut = gdstk.rectangle((x - half, y - half), (x + half, y + half))
                if not gdstk.boolean(cut, pieces.get(pin, []), "not", precision=1):
                    count += 1
        found[pin] = count
    return found


def tap(source, rules):
    """Sites that tie the n well to VPWR and the substrate to VGND, with one tap column each."""
    width, height = source.sites * rules.site, rules.height
    shapes = planning.rails(rules, width)
    shapes += [shape for shape in planning.wells(rules, width) if shape.layer not in ("nsdm", "psdm")]
    edge, nwell, space = rules.nm("implant_edge"), rules.nm("nwell_bottom"), rules.nm("nsd.1")
    shapes += [Shape("nsdm", (0, -edge, width, edge)), Shape("psdm", (0, edge, width, nwell - space)),
               Shape("nsdm", (0, nwell + space, width, height - edge)), Shape("psdm", (0, height - edge, width, height + edge))]
    half, size, step = rules.nm("licon.1") // 2, rules.nm("licon.1"), rules.nm("licon_pitch")
    inset, reach, rail = rules.nm("licon.7"), rules.nm("li.5"), rules.nm("rail_li_half")
    for x in range(rules.site // 2, width, rules.site):
        for net, bottom, top in ((GROUND, rules.nm("ptap_bottom"), rules.nm("ptap_top")),
                                 (POWER, rules.nm("ntap_bottom"), rules.nm("ntap_top"))):
            shapes.append(Shape("tap", (x - half, bottom, x + half, top), net))
            count = (top - bottom - 2 * inset + step - size) // step
            if count < 1:
                raise LayoutError(f"{source.path}: {source.name}: no licon fits its tap")
            first = ((bottom + top) // 2 - (count * step - (step - size)) // 2) // rules.grid * rules.grid
            cuts = [(x - half, first + n * step, x + half, first + n * step + size) for n in range(count)]
            shapes += [Shape("licon", cut, net) for cut in cuts]
            strip = ((x - half, -rail, x + half, cuts[-1][3] + reach) if net == GROUND
                     else (x - half, cuts[0][1] - reach, x + half, height + rail))
            shapes.append(Shape("li1", strip, net))
    return new_cell(rules, source.name, width, source.circuit.ports, shapes, supply_labels(rules, width),
                    "CORE WELLTAP", stats={"sites": source.sites})


def fill(source, rules):
    """Sites of rails and wells."""
    width = source.sites * rules.site
    shapes = planning.rails(rules, width) + planning.wells(rules, width)
    return new_cell(rules, source.name, width, source.circuit.ports, shapes, supply_labels(rules, width),
                    "CORE SPACER", stats={"sites": source.sites})
