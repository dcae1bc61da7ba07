# ------------------------------------------------------------------
# characterise.py   Tables, side states and leakage of one cell
# ------------------------------------------------------------------
import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import netlist
from . import CharlibError, logic
from .bench import Session

# ------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------
SLEW_RANGE_NS = (0.01, 1.5)
LOAD_RANGE_PF = (0.0005, 0.1)
POINTS = 7

# a midpoint whose delay strays from the straight line between its neighbours by more than
# both of these is added to the table
BEND_SHARE = 0.02
BEND_FLOOR_S = 1e-12
BEND_INSERTS = 3  # points added on each axis, at most

PG_PINS = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}


def geometric(first, last, count):
    """count values from first to last in equal ratios, to four significant figures."""
    values = []
    for k in range(count):
        value = first * (last / first) ** (k / (count - 1))
        values.append(float(f"{value:.4g}"))
    return values


def search_points(count_slews, count_loads):
    """The three grid points at which side states are compared: both corners of the grid and its middle."""
    return [(0, 0), (count_slews // 2, count_loads // 2), (count_slews - 1, count_loads - 1)]


def slowest(delays, where):
    """Index of the side state with the greatest summed delay over the search points; the first of equals."""
    if not delays:
        raise CharlibError(f"{where}: no side state to compare")
    best = 0
    for index, values in enumerate(delays):
        if any(math.isnan(value) for value in values):
            raise CharlibError(f"{where}: side state {index} has a delay that is not a number")
        if sum(values) > sum(delays[best]):
            best = index
    return best


def linear(x, x0, x1, y0, y1):
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def bends(axis, others, table, simulate):
    """Midpoints of axis where the delay table bends, worst first, at most BEND_INSERTS.

    table(i, j) gives (rise delay, fall delay) on the grid with i on axis and j on others; simulate(value, j)
    gives them at a new value of axis.
    """
    found = []
    checks = sorted({0, len(others) // 2, len(others) - 1})
    for i in range(len(axis) - 1):
        middle = float(f"{math.sqrt(axis[i] * axis[i + 1]):.4g}")
        worst = 0.0
        for j in checks:
            simulated = simulate(middle, j)
            for edge in (0, 1):
                straight = linear(middle, axis[i], axis[i + 1], table(i, j)[edge], table(i + 1, j)[edge])
                error = abs(simulated[edge] - straight)
                if error > max(BEND_SHARE * abs(simulated[edge]), BEND_FLOOR_S):
                    worst = max(worst, error)
        if worst:
            found.append((worst, middle))
    return sorted(middle for _, middle in sorted(found, reverse=True)[:BEND_INSERTS])


# ------------------------------------------------------------------
# One cell at one corner
# ------------------------------------------------------------------
def lef_area(path):
    """Area in um2 from a LEF macro's SIZE."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise CharlibError(f"{path} is missing; make cells writes it") from None
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M)
    if not match:
        raise CharlibError(f"{path} has no SIZE")
    return round(float(match[1]) * float(match[2]), 6)


@dataclass
class Plan:
    """A cell's logic, read from its schematic: every input, the one output and the truth table."""

    cell: str
    schematic: Path
    kind: str
    inputs: list = field(default_factory=list)
    output: str = ""
    table: dict = field(default_factory=dict)


def plan(cell, schematic, models):
    circuit = netlist.read(Path(schematic), models, cell)
    if not circuit.devices:
        kind = cell.removeprefix("ogtop__").split("_")[0]
        if kind not in ("tap", "fill"):
            raise CharlibError(f"{schematic}: {cell} holds no transistor and is named as neither a tap nor a fill "
                               f"cell")
        return Plan(cell, Path(schematic), kind)
    signals = [port for port in circuit.ports if port not in logic.SUPPLIES]
    diffusions = {net for device in circuit.devices for net in (device.drain, device.source)}
    outputs = [port for port in signals if port in diffusions]
    inputs = [port for port in signals if port not in diffusions]
    if len(outputs) != 1:
        raise CharlibError(f"{schematic}: {cell}: one output is characterised, not {len(outputs)} "
                           f"({', '.join(outputs) or 'none'})")
    table = logic.truth_table(circuit.devices, inputs, outputs[0], cell, schematic)
    return Plan(cell, Path(schematic), "logic", inputs, outputs[0], table)


def session_of(plan, extracted, corner, folder, pdk_root):
    """A resident session of the cell at one corner, on its extracted netlist."""
    return Session(plan.cell, extracted, extracted_ports(extracted, plan.cell), plan.inputs, plan.output, corner,
                   folder, pdk_root)


def characterise(cell, schematic, extracted, lef, corner, folder, pdk_root, models, pins=None):
    """Every figure of one cell at one corner, in the units of the Liberty file (ns, pF, pJ, nW).

    pins(plan) gives the part of each input pin, which by default runs the pins in turn, each in a session and
    run folder of its own, as the command line runs them side by side.
    """
    cell_plan = plan(cell, schematic, models)
    result = {"cell": cell, "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                                       "temp": corner.temp},
              "area_um2": lef_area(lef), "netlist": str(extracted), "pg_pins": PG_PINS, "pins": {},
              "leakage_nw": [], "arcs": [], "kind": cell_plan.kind}
    if cell_plan.kind != "logic":
        return result
    if pins is None:
        parts = [pin_part(cell_plan, pin, extracted, corner, Path(folder) / pin, pdk_root)[0]
                 for pin in cell_plan.inputs]
    else:
        parts = pins(cell_plan)
    return assemble(result, cell_plan, parts)


def pin_part(plan, pin, extracted, corner, folder, pdk_root):
    """One input pin's part, in a session and run folder of its own, with the CPU seconds of its ngspice."""
    session = session_of(plan, extracted, corner, folder, pdk_root)
    try:
        found = part(session, plan, pin)
        return found, session.cpu()
    finally:
        session.close()


def leakage_of(session, inputs):
    """Static power in W of every input state, in binary order."""
    return {values: session.leakage(dict(zip(inputs, values)))
            for values in itertools.product((0, 1), repeat=len(inputs))}


def part(session, plan, pin):
    """The leakage of every state, and the arc, capacitance and hidden power of one input pin."""
    leakage = leakage_of(session, plan.inputs)
    arc, capacitance = characterise_pin(session, plan.table, plan.inputs, plan.output, pin, leakage, plan.schematic)
    return {"pin": pin, "leakage": leakage, "arc": arc, "capacitance": capacitance,
            "hidden_power": hidden_power(session, plan.table, plan.inputs, pin, leakage)}


def assemble(result, plan, parts):
    """The record of a logic cell from the parts of its pins, which must agree on every leakage state."""
    if [entry["pin"] for entry in parts] != plan.inputs:
        raise CharlibError(f"{plan.cell}: parts of {', '.join(entry['pin'] for entry in parts) or 'no pin'} for the "
                           f"inputs {', '.join(plan.inputs)}")
    leakage = parts[0]["leakage"]
    for entry in parts[1:]:
        if entry["leakage"] != leakage:
            raise CharlibError(f"{plan.cell} at {result['corner']['name']}: the leakage of the run of "
                               f"{entry['pin']} differs from that of {parts[0]['pin']}, so the runs do not repeat")
    for values, power in leakage.items():
        result["leakage_nw"].append({"when": logic.when(dict(zip(plan.inputs, values))), "value": power * 1e9})
    function = logic.function(plan.table, plan.inputs, plan.cell, plan.schematic)
    result["pins"][plan.output] = {"direction": "output", "function": function}
    for entry in parts:
        result["arcs"].append(entry["arc"])
        result["pins"][entry["pin"]] = {"direction": "input", **entry["capacitance"],
                                        "hidden_power": entry["hidden_power"]}
    result["pins"] = {name: result["pins"][name] for name in sorted(result["pins"])}
    return result


def extracted_ports(path, cell):
    try:
        text = Path(path).read_text()
    except OSError:
        raise CharlibError(f"{path} is missing; signoff extract writes it") from None
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise CharlibError(f"{path} holds no subcircuit {cell}")
    return match[1].split()


def static(leakage, inputs, pin, state):
    """Static power in W with pin high and with pin low, the other inputs at state."""
    high = tuple(1 if name == pin else state.get(name, 0) for name in inputs)
    low = tuple(0 if name == pin else state.get(name, 0) for name in inputs)
    return leakage[high], leakage[low]


def characterise_pin(session, table, inputs, output, pin, leakage, schematic):
    """The arc from pin to the output at its slowest side state for each output edge, on the grid with bends."""
    states, sense = logic.side_states(table, inputs, pin, session.cell, schematic)
    where = f"{session.cell}: {pin} to {output}"
    slews = [value * 1e-9 for value in geometric(*SLEW_RANGE_NS, POINTS)]
    loads = [value * 1e-12 for value in geometric(*LOAD_RANGE_PF, POINTS)]

    # whole runs of the table points, and runs for delays alone of the search points and bend checks
    runs, checks = {}, {}
    rise_only = set()

    def run(index, slew, load):
        if (index, slew, load) not in runs:
            state = states[index]
            runs[index, slew, load] = session.edges(pin, state, slew, load, static(leakage, inputs, pin, state),
                                                    rise_only=index in rise_only)
        return runs[index, slew, load]

    def first_half(index, direction):
        """Whether the pin's rise, rather than its fall, gives that output edge at the state."""
        levels = [table[tuple(level if name == pin else states[index][name] for name in inputs)] for level in (0, 1)]
        return direction == ("rise" if levels[1] > levels[0] else "fall")

    def delay(index, slew, load, directions):
        """Delays of the state's output edges in those directions, from a run that stops once the last edge it
        needs has passed, or from the whole run where that one could not be measured."""
        key = (index, slew, load)
        if key not in runs and key not in checks:
            rising = [direction == "rise" for direction in ("rise", "fall")
                      if first_half(index, direction) == (index in rise_only)]
            checks[key] = session.delays(pin, states[index], slew, load, index in rise_only, rising[0])
        if key in runs or checks[key] is None:
            return [run(*key)[direction].delay for direction in directions]
        return [checks[key][direction] for direction in directions]

    # slowest side state of each output edge
    chosen = {"rise": 0, "fall": 0}
    if len(states) > 1:
        points = search_points(len(slews), len(loads))
        found = [[delay(index, slews[i], loads[j], chosen) for i, j in points] for index in range(len(states))]
        for position, direction in enumerate(chosen):
            chosen[direction] = slowest([[pair[position] for pair in results] for results in found],
                                        f"{where} {direction}")

        # A state chosen only for the output edge that the pin's rise gives runs the rise alone.
        for index in set(chosen.values()):
            wanted = [direction for direction in chosen if chosen[direction] == index]
            if len(wanted) == 1 and first_half(index, wanted[0]):
                rise_only.add(index)

    # full grid, then the bends
    grids = {}
    for index in sorted(set(chosen.values())):
        grids[index] = {(slew, load): run(index, slew, load) for slew in slews for load in loads}

    def delays(slew, load):
        return (grids[chosen["rise"]][slew, load]["rise"].delay, grids[chosen["fall"]][slew, load]["fall"].delay)

    def simulate(slew, load):
        return (delay(chosen["rise"], slew, load, ["rise"])[0], delay(chosen["fall"], slew, load, ["fall"])[0])

    new_slews = bends(slews, loads, lambda i, j: delays(slews[i], loads[j]), lambda value, j: simulate(value, loads[j]))
    new_loads = bends(loads, slews, lambda i, j: delays(slews[j], loads[i]), lambda value, j: simulate(slews[j], value))
    slews, loads = sorted(slews + new_slews), sorted(loads + new_loads)
    for index in grids:
        for slew in slews:
            for load in loads:
                if (slew, load) not in grids[index]:
                    grids[index][slew, load] = run(index, slew, load)

    vdd = session.corner.vdd
    rise, fall = grids[chosen["rise"]], grids[chosen["fall"]]

    def tableof(grid, direction, figure):
        return [[figure(grid[slew, load][direction], load) for load in loads] for slew in slews]

    arc = {"pin": output, "related_pin": pin, "timing_sense": sense, "when": None,
           "side_state": {"rise": states[chosen["rise"]], "fall": states[chosen["fall"]]},
           "slews_ns": [slew * 1e9 for slew in slews], "loads_pf": [load * 1e12 for load in loads],
           "cell_rise": tableof(rise, "rise", lambda edge, load: edge.delay * 1e9),
           "cell_fall": tableof(fall, "fall", lambda edge, load: edge.delay * 1e9),
           "rise_transition": tableof(rise, "rise", lambda edge, load: edge.slew * 1e9),
           "fall_transition": tableof(fall, "fall", lambda edge, load: edge.slew * 1e9),
           # the supply charges the load on a rising output, which is no energy of the cell's own
           "rise_power_pj": tableof(rise, "rise", lambda edge, load: (edge.energy - load * vdd ** 2) * 1e12),
           "fall_power_pj": tableof(fall, "fall", lambda edge, load: edge.energy * 1e12)}

    # pin capacitance: charge over swing at the middle slew and the least load
    point = (slews[len(slews) // 2], loads[0])
    charges = {}
    for direction, grid in (("rise", rise), ("fall", fall)):
        edge = grid[point][direction]
        charges["rise" if edge.input_rising else "fall"] = edge.charge / vdd * 1e12
    if set(charges) != {"rise", "fall"}:
        raise CharlibError(f"{where}: both output edges came from one input edge, so no capacitance of each")
    return arc, {"rise_capacitance_pf": charges["rise"], "fall_capacitance_pf": charges["fall"]}


# ------------------------------------------------------------------
# Hidden power
# ------------------------------------------------------------------
def hidden_power(session, table, inputs, pin, leakage):
    """Internal energy in pJ of the edges of pin that leave the output unchanged, over the grid's slews at its
    least load, or None where every state of the other inputs lets pin switch the output.

    The other inputs are held at the first state in binary order that holds the output, which is the state with
    all of them low wherever that one qualifies. The energy is drawn from VPWR less leakage, as for the arcs.
    """
    state = logic.quiet_state([table], inputs, pin)
    if state is None:
        return None
    slews = geometric(*SLEW_RANGE_NS, POINTS)
    load = geometric(*LOAD_RANGE_PF, POINTS)[0] * 1e-12

    # A rise that connects a stack node to the high output keeps charging that node below threshold after the
    # window closes, so a longer window gives a figure nearer zero (a22oi_1 A1 at tt and the middle slew:
    # -3.04 fJ over the 0.9 ns window of the arcs, -2.91 fJ over 5 ns). The window of the arcs is kept.
    leak = static(leakage, inputs, pin, state)
    energies = [session.hidden(pin, state, slew * 1e-9, load, leak) for slew in slews]
    return {"side_state": state, "slews_ns": slews,
            "rise_power_pj": [energy["rise"] * 1e12 for energy in energies],
            "fall_power_pj": [energy["fall"] * 1e12 for energy in energies]}
