# ------------------------------------------------------------------
# cell.py           Cells from netlists: logic, tap and fill
# ------------------------------------------------------------------
import time
from dataclasses import dataclass, field

from .. import netlist
from ..rules import NM
from . import plan as planning
from .fold import fold
from .place import GROUND, POWER, WELL_PORTS, Model
from .plan import Shape
from .route import Router

TRIES = 200


class LayoutError(Exception):
    pass


@dataclass
class Cell:
    name: str
    width: int
    height: int
    ports: tuple
    shapes: list
    labels: list  # (text, layer, x, y)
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
        """Signal pins are all li1 of their net; supply pins are the met1 rails."""
        found = {}
        for shape in self.shapes:
            if shape.net in (GROUND, POWER) and shape.layer == "met1":
                found.setdefault(shape.net, {}).setdefault("met1", []).append(shape.box)
            elif shape.net in self.inputs | self.outputs and shape.layer == "li1":
                found.setdefault(shape.net, {}).setdefault("li1", []).append(shape.box)
        return found

    def pin_shapes(self):
        found = {}
        for layers in self.pin_shapes_by_net().values():
            for layer, boxes in layers.items():
                found.setdefault(layer, []).extend(boxes)
        return found

    def obstructions(self):
        pins = self.pin_shapes_by_net()
        found = {}
        for shape in self.shapes:
            if shape.layer in ("li1", "met1") and shape.box not in pins.get(shape.net, {}).get(shape.layer, []):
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


def models(rules):
    return {rules.devices["nfet"]: "n", rules.devices["pfet"]: "p"}


def supply_labels(rules, width):
    height, nwell = rules.height, rules.nm("nwell_bottom")
    return [(GROUND, "met1", width // 2, 0), (POWER, "met1", width // 2, height),
            ("VPB", "nwell", width // 2, (nwell + height) // 2), ("VNB", "pwell", width // 2, nwell // 2)]


def logic(name, path, rules, tries=TRIES):
    """Place and route a cell, trying placements in order of width until one routes."""
    started = time.process_time()
    circuit = netlist.read(path, models(rules), name)
    if missing := [port for port in (GROUND, POWER, *WELL_PORTS) if port not in circuit.ports]:
        raise LayoutError(f"{path}: {name} lacks the supply ports {', '.join(missing)}")
    fingers = [finger for device in circuit.devices for finger in fold(device, rules)]
    if not fingers:
        raise LayoutError(f"{path}: {name} has no transistor")
    model = Model(fingers, circuit.ports, rules)
    for attempt in range(1, tries + 1):
        placement = model.solve()
        if placement is None:
            break
        plan = planning.build(name, placement, circuit.ports, rules)
        routed = Router(plan, circuit.ports, rules).solve()
        if routed:
            return assemble(name, circuit, placement, plan, routed, rules,
                            {"tries": attempt, "seconds": time.process_time() - started})
        model.exclude_last()
    raise LayoutError(f"{name}: no placement routed in {attempt} tries")


def assemble(name, circuit, placement, plan, routed, rules, stats):
    gates = {device.gate for device in circuit.devices}
    diffusions = {net for device in circuit.devices for net in (device.drain, device.source)}
    signals = set(circuit.ports) - {GROUND, POWER, *WELL_PORTS}
    shapes = plan.shapes + plan.fixed + routed.shapes
    labels = supply_labels(rules, plan.width) + [(net, "li1", x, y) for net, (x, y) in sorted(routed.pins.items())]
    area = {}
    for device in circuit.devices:
        area[device.gate] = area.get(device.gate, 0) + device.width_um * device.length_um
    stats |= {"sites": placement.sites, "route_segments": routed.length, "licons_left_out": routed.cost}
    return Cell(name, plan.width, plan.height, circuit.ports, shapes, labels, "CORE",
                inputs=signals & gates - diffusions, outputs=signals & diffusions,
                gate_area={net: value for net, value in area.items() if net in signals}, stats=stats)


def tap(name, path, rules):
    """One site that ties the n well to VPWR and the substrate to VGND."""
    circuit = netlist.read(path, models(rules), name)
    width, height = rules.site, rules.height
    shapes = [shape for shape in planning.rails(rules, width)]
    shapes += [shape for shape in planning.wells(rules, width) if shape.layer not in ("nsdm", "psdm")]
    edge, nwell, space = rules.nm("implant_edge"), rules.nm("nwell_bottom"), rules.nm("nsd.1")
    shapes += [Shape("nsdm", (0, -edge, width, edge)), Shape("psdm", (0, edge, width, nwell - space)),
               Shape("nsdm", (0, nwell + space, width, height - edge)), Shape("psdm", (0, height - edge, width, height + edge))]
    half, size, step = rules.nm("licon.1") // 2, rules.nm("licon.1"), rules.nm("licon_pitch")
    inset, reach, x = rules.nm("licon.7"), rules.nm("li.5"), width // 2
    for net, bottom, top in ((GROUND, rules.nm("ptap_bottom"), rules.nm("ptap_top")),
                             (POWER, rules.nm("ntap_bottom"), rules.nm("ntap_top"))):
        shapes.append(Shape("tap", (x - half, bottom, x + half, top), net))
        count = (top - bottom - 2 * inset + step - size) // step
        if count < 1:
            raise LayoutError(f"{name}: no licon fits its tap")
        first = ((bottom + top) // 2 - (count * step - (step - size)) // 2) // rules.grid * rules.grid
        cuts = [(x - half, first + n * step, x + half, first + n * step + size) for n in range(count)]
        shapes += [Shape("licon", cut, net) for cut in cuts]
        rail = rules.nm("rail_li_half")
        strip = (x - half, -rail, x + half, cuts[-1][3] + reach) if net == GROUND else (x - half, cuts[0][1] - reach, x + half, height + rail)
        shapes.append(Shape("li1", strip, net))
    return Cell(name, width, height, circuit.ports, shapes, supply_labels(rules, width), "CORE WELLTAP")


def fill(name, path, rules):
    """One site of rails and wells."""
    circuit = netlist.read(path, models(rules), name)
    width = rules.site
    shapes = planning.rails(rules, width) + planning.wells(rules, width)
    return Cell(name, width, rules.height, circuit.ports, shapes, supply_labels(rules, width), "CORE SPACER")


KINDS = {"tap": tap, "fill": fill}


def generate(name, path, rules):
    kind = name.rsplit("__", 1)[-1].split("_")[0]
    return KINDS.get(kind, logic)(name, path, rules)
