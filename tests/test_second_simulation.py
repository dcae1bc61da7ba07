# ------------------------------------------------------------------
# test_second_simulation.py  Liberty figures against decks of our own
# ------------------------------------------------------------------
import itertools
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from ogtop.charlib import CharlibError
from ogtop.charlib.__main__ import corners
from ogtop.charlib.verilog import grid, read_liberty
from ogtop.ngspice import ANSWER_GUARD

from conftest import CASES, ROOT

CORNER    = "tt_025C_1v80"
LIBERTY   = ROOT / "lib" / f"ogtop_{CORNER}.lib"
EXTRACTED = ROOT / "build" / "extracted"
MODELS    = "sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")
FAULTS    = ("error", "too small")
SECOND    = CASES / "second"

# deck timing
SLEW_SHARE = 0.6       # 20-80 % slew of a straight ramp over its full swing
START_S    = 0.1e-9    # first input edge
# On the RC netlist one side state of a22oi_1 left Y 1.9 mV short of VPWR 6 ns after its edge, so the half
# window is 12 ns.
SETTLE_S   = 12e-9     # half window past the slowest ramp
STEP_S     = 5e-12     # largest time step
SETTLED    = 1e-3      # share of VDD from a rail at the end of a half window

# ------------------------------------------------------------------
# Tolerances: a share of the Liberty figure and a floor
# ------------------------------------------------------------------
# Leakage is one operating point of the same circuit in both decks, so only the solver's convergence differs.
# The floor of 2 pW is ngspice's absolute current tolerance (1 pA) at 1.8 V, which bounds the small states.
LEAKAGE_SHARE, LEAKAGE_FLOOR_NW = 0.02, 0.002

# Pin charge is the drive current integrated over a half window whose length and time step differ between the
# decks. The share leaves room for those, and the floor of 0.02 fF is under 1 % of a pin.
CAPACITANCE_SHARE, CAPACITANCE_FLOOR_PF = 0.02, 2e-5

# The share covers the window. After a rising output an inner node of the stack that is off keeps charging
# below threshold, so the rise energy grows with the window. At the middle point of a22oi_1's A1 arc this deck's
# 8.5 ns half window draws 0.7 % more than the 1.7 ns of the characterisation, and the same deck cut to 1.7 ns
# gives the Liberty figure. The fall energy is about a tenth of the rise energy and of the other sign, and
# passes through zero elsewhere in the table, so the floor of 0.05 fJ keeps its tolerance from vanishing.
ENERGY_SHARE, ENERGY_FLOOR_PJ = 0.03, 5e-5


class Fault(Exception):
    pass


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.as_posix()


def agrees(expected, found, share, floor):
    return abs(found - expected) <= share * abs(expected) + floor


def corner():
    found = [entry for entry in corners() if entry.name == CORNER]
    if not found:
        raise Fault(f"signoff/ogtop.limits.toml has no corner {CORNER}")
    return found[0]


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Fault("PDK_ROOT is not set")
    models = Path(root) / MODELS
    if not models.exists():
        raise Fault(f"{models} is missing")
    return models


# ------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------
@dataclass
class Cell:
    name: str
    group: object
    inputs: list       # in the order of the extracted ports
    output: str
    function: str
    ports: list
    netlist: Path
    where: str


def number(group, name, where):
    if name not in group.simple:
        raise Fault(f"{where}: line {group.line}: {group.kind} has no {name}")
    try:
        value = float(group.simple[name])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise Fault(f"{where}: line {group.line}: {name} {group.simple[name]!r} is not a number")
    return value


def one(groups, what, where):
    if len(groups) != 1:
        raise Fault(f"{where}: {len(groups)} groups of {what}, not one")
    return groups[0]


def subcircuit_ports(path, name):
    if not path.exists():
        raise Fault(f"{shown(path)} is missing; make extract writes it")
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", path.read_text(), re.M | re.I)
    if not match:
        raise Fault(f"{shown(path)} holds no subcircuit {name}")
    return match[1].split()


def liberty_cell(name, spec, path=LIBERTY, extracted=EXTRACTED):
    """One cell of a Liberty file of the corner spec, with the ports of its extracted netlist."""
    if not path.exists():
        raise Fault(f"{shown(path)} is missing; make views copies it from the build")
    where = shown(path)
    library = read_liberty(path)
    for key, value in (("nom_voltage", spec.vdd), ("nom_temperature", spec.temp)):
        if not math.isclose(number(library, key, where), value, abs_tol=1e-9):
            raise Fault(f"{where}: {key} is {library.simple[key]}, not the {value:g} of {spec.name}")
    group = one([cell for cell in library.children("cell") if cell.args == [name]], f"cell {name}", where)
    pins = {pin.args[0]: pin for pin in group.children("pin") if pin.args}
    inputs = [pin for pin, body in pins.items() if body.simple.get("direction") == "input"]
    outputs = [pin for pin, body in pins.items() if body.simple.get("direction") == "output"]
    if not inputs or len(outputs) != 1:
        raise Fault(f"{where}: {name} has {len(inputs)} inputs and {len(outputs)} outputs, not one output")
    if "function" not in pins[outputs[0]].simple:
        raise Fault(f"{where}: {name} output {outputs[0]} has no function")
    netlist = extracted / f"{name}.spice"
    ports = subcircuit_ports(netlist, name)
    missing = sorted(set(inputs + outputs) - set(ports))
    if missing:
        raise Fault(f"{shown(netlist)}: {name} has no port {', '.join(missing)}")
    return Cell(name, group, [port for port in ports if port in inputs], outputs[0],
                pins[outputs[0]].simple["function"], ports, netlist, f"{where}: {name}")


def pin_capacitance(cell, pin, key):
    found = [group for group in cell.group.children("pin") if group.args == [pin]]
    return number(one(found, f"pin {pin}", cell.where), key, f"{cell.where} pin {pin}")


def leakage(cell, when):
    found = [group for group in cell.group.children("leakage_power") if group.simple.get("when") == when]
    return number(one(found, f"leakage_power when {when}", cell.where), "value", f"{cell.where} when {when}")


def arc_table(cell, kind, related, key):
    """index_1, index_2 and values of one table of the output's timing or internal_power of one input."""
    output = one([group for group in cell.group.children("pin") if group.args == [cell.output]],
                 f"pin {cell.output}", cell.where)
    where = f"{cell.where} {kind} of {related}"
    arc = one([group for group in output.children(kind) if group.simple.get("related_pin") == related], kind, where)
    try:
        return grid(one(arc.children(key), key, where), cell.where, key)
    except CharlibError as error:
        raise Fault(str(error)) from None


def position(axis, value, where):
    found = [index for index, point in enumerate(axis) if math.isclose(point, value, rel_tol=1e-6)]
    if not found:
        raise Fault(f"{where}: no index at {value:g}")
    return found[0]


def levels_of(when, inputs):
    levels = {}
    for literal in when.split("&"):
        name = literal.strip().removeprefix("!")
        if name not in inputs or name in levels:
            raise Fault(f"when {when!r}: {name!r} is no input, or is named twice")
        levels[name] = 0 if literal.strip().startswith("!") else 1
    if set(levels) != set(inputs):
        raise Fault(f"when {when!r} does not name every input of {', '.join(inputs)}")
    return levels


# ------------------------------------------------------------------
# Side states
# ------------------------------------------------------------------
FUNCTION = re.compile(r"[A-Za-z0-9_!&|()\s]+")


def evaluate(function, levels):
    """A Liberty function of ! & | and parentheses at the given levels."""
    if not FUNCTION.fullmatch(function):
        raise Fault(f"function {function!r} holds characters other than names, ! & | and parentheses")
    unknown = sorted(set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", function)) - set(levels))
    if unknown:
        raise Fault(f"function {function!r} names {', '.join(unknown)}, which are not inputs")
    text = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    try:
        return int(bool(eval(text, {"__builtins__": {}}, {name: bool(value) for name, value in levels.items()})))
    except SyntaxError:
        raise Fault(f"function {function!r} is not a well-formed expression") from None


def side_states(function, inputs, pin):
    """Levels of the other inputs at which the output follows pin, in ascending order of those inputs."""
    others = [name for name in inputs if name != pin]
    states = []
    for values in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, values))
        if evaluate(function, {**state, pin: 0}) != evaluate(function, {**state, pin: 1}):
            states.append(state)
    if not states:
        raise Fault(f"function {function!r} does not depend on {pin}")
    return states


def slowest(sums):
    """Index of the greatest summed delay; the first of equals."""
    if not sums:
        raise Fault("no side state to compare")
    best = 0
    for index, value in enumerate(sums):
        if value > sums[best]:
            best = index
    return best


def middle(first, last):
    return float(f"{math.sqrt(first * last):.4g}")


def search_points(slews, loads, where):
    """Both corners of a table and the middle of the seven-point grid it was built on."""
    centre = (middle(slews[0], slews[-1]), middle(loads[0], loads[-1]))
    position(slews, centre[0], f"{where} index_1")
    position(loads, centre[1], f"{where} index_2")
    return [(slews[0], loads[0]), centre, (slews[-1], loads[-1])]


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------
@dataclass
class Window:
    start: float
    back: float
    stop: float


def window_for(slews):
    half = max(slews) / SLEW_SHARE + SETTLE_S
    return Window(START_S, START_S + half, START_S + 2 * half)


def ramp_source(name, node, slew, vdd, window):
    ramp = slew / SLEW_SHARE
    return (f"{name} {node} 0 pwl(0 0 {window.start:.6e} 0 {window.start + ramp:.6e} {vdd} "
            f"{window.back:.6e} {vdd} {window.back + ramp:.6e} 0)")


def header(title, cell, spec):
    return [f"* {title}",
            f'.lib "{kit()}" {spec.process}',
            f'.include "{cell.netlist.resolve()}"',
            f".temp {spec.temp}",
            "vlo lo 0 0",
            f"vhi hi 0 {spec.vdd}"]


def instance(cell, tag, nets, vdd):
    """The cell with a VPWR and a VPB source of its own, so that its currents can be read."""
    lines = [f"vpwr_{tag} pwr_{tag} 0 {vdd}", f"vpb_{tag} pb_{tag} 0 {vdd}"]
    connections = {"VPWR": f"pwr_{tag}", "VPB": f"pb_{tag}", "VGND": "lo", "VNB": "lo",
                   cell.output: f"y_{tag}", **nets}
    unknown = [port for port in cell.ports if port not in connections]
    if unknown:
        raise Fault(f"{shown(cell.netlist)}: port {', '.join(unknown)} of {cell.name} is left unconnected")
    lines.append(f"x{tag} {' '.join(connections[port] for port in cell.ports)} {cell.name}")
    return lines


def tied(state):
    return {name: "hi" if level else "lo" for name, level in state.items()}


def control(*commands):
    return [".control", "set wr_singlescale", "set wr_vecnames", *commands, ".endc", ".end"]


def read_table(path, vectors):
    if not path.exists():
        raise Fault(f"{shown(path)}: ngspice wrote no data")
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    missing = [name for name in vectors if name not in names]
    if missing:
        raise Fault(f"{shown(path)} has no column {', '.join(missing)}")
    rows = []
    for count, line in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = []
        if len(row) != len(names):
            raise Fault(f"{shown(path)}: line {count}: {line.strip()[:40]!r} is not {len(names)} numbers")
        rows.append(row)
    if not rows:
        raise Fault(f"{shown(path)} holds no rows")
    values = np.array(rows)
    return {name: values[:, names.index(name)] for name in names}


def run(folder, lines, outputs):
    """One ngspice batch run in its own folder on one thread; outputs maps each wrdata file to its vectors."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    for data in outputs:
        (folder / data).unlink(missing_ok=True)

    # ANSWER_GUARD is the project's guard against a hung ngspice, not a measured limit
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=ANSWER_GUARD)
    except FileNotFoundError:
        raise Fault("ngspice is not on PATH") from None
    printed = (done.stdout + done.stderr).splitlines()
    faults = [line.strip() for line in printed if any(word in line.lower() for word in FAULTS)]
    if done.returncode or faults:
        said = faults[0] if faults else (printed or ["nothing printed"])[-1]
        raise Fault(f"{shown(folder)}/deck.sp: ngspice exited with status {done.returncode}: {said}")
    return {data: read_table(folder / data, vectors) for data, vectors in outputs.items()}


# ------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------
@dataclass
class Edge:
    direction: str     # of the output
    delay: float       # s, input 50 % to output 50 %
    energy: float      # J drawn from VPWR, less leakage
    charge: float      # C into the input
    rising_input: bool


def crossing(time, wave, level, rising):
    above = wave >= level if rising else wave <= level
    for k in range(1, len(time)):
        if above[k] and not above[k - 1]:
            return time[k - 1] + (level - wave[k - 1]) / (wave[k] - wave[k - 1]) * (time[k] - time[k - 1])
    return None


def integral(time, values):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2)


def measure(time, source, output, supply, drive, vdd, rising_input, static, where):
    """The output edge in one half window; static is the leakage in W of the state the edge ends in."""
    if abs(output[-1] - output[0]) < (1 - 2 * SETTLED) * vdd:
        raise Fault(f"{where}: the output did not switch, {output[0]:.4g} V to {output[-1]:.4g} V")
    if min(abs(output[-1]), abs(output[-1] - vdd)) > SETTLED * vdd:
        raise Fault(f"{where}: the output ends its window at {output[-1]:.6g} V, not settled at a rail")
    rising_output = output[-1] > output[0]
    into = crossing(time, source, vdd / 2, rising_input)
    out = crossing(time, output, vdd / 2, rising_output)
    if into is None or out is None:
        raise Fault(f"{where}: the {'input' if into is None else 'output'} does not cross {vdd / 2:g} V")
    energy = integral(time, -supply * vdd) - static * (time[-1] - time[0])
    charge = integral(time, -drive if rising_input else drive)
    return Edge("rise" if rising_output else "fall", out - into, energy, charge, rising_input)


def edges(table, tag, window, vdd, static=(0.0, 0.0)):
    """The output edges of one instance by their direction; static is the leakage with the pin high and low."""
    time = table["time"]
    found = {}
    for first, last, rising_input, leak in ((window.start, window.back, True, static[0]),
                                            (window.back, window.stop, False, static[1])):
        inside = (time >= first) & (time <= last + 1e-18)
        edge = measure(time[inside], table[f"v(in_{tag})"][inside], table[f"v(y_{tag})"][inside],
                       table[f"i(vpwr_{tag})"][inside], table[f"i(vin_{tag})"][inside], vdd, rising_input, leak,
                       f"instance {tag}, input {'rising' if rising_input else 'falling'}")
        found[edge.direction] = edge
    return found


def static_power(table, tag, vdd):
    return -(table[f"i(vpwr_{tag})"][0] + table[f"i(vpb_{tag})"][0]) * vdd


# ------------------------------------------------------------------
# Arcs
# ------------------------------------------------------------------
def arc_run(folder, cell, pin, points, spec):
    """Every side state of pin at every point (slew in s, load in F), in one transient.

    Returns the side states and the edges by (state, point). The leakage that each edge leaves out is read at
    the transient's operating point with the pin low, and at a second one with the pin held high.
    """
    states = side_states(cell.function, cell.inputs, pin)
    window = window_for([slew for slew, _ in points])
    lines = header(f"{cell.name} {pin} at {len(states)} side states and {len(points)} points", cell, spec)
    waves, supplies, high = [], [], []
    for k, state in enumerate(states):
        for p, (slew, load) in enumerate(points):
            tag = f"s{k}p{p}"
            lines.append(ramp_source(f"vin_{tag}", f"in_{tag}", slew, spec.vdd, window))
            lines += instance(cell, tag, {pin: f"in_{tag}", **tied(state)}, spec.vdd)
            lines.append(f"cload_{tag} y_{tag} 0 {load:.6e}")
            waves += [f"v(in_{tag})", f"v(y_{tag})", f"i(vpwr_{tag})", f"i(vin_{tag})"]
            supplies += [f"i(vpwr_{tag})", f"i(vpb_{tag})"]
            high.append(f"alter @vin_{tag}[pwl] = [ 0 {spec.vdd} 1 {spec.vdd} ]")
    lines += control(f"tran {STEP_S:.4e} {window.stop:.6e} 0 {STEP_S:.4e}",
                     f"wrdata arc.txt {' '.join(waves + supplies)}",
                     *high, "op", f"wrdata high.txt {' '.join(supplies)}")
    tables = run(folder, lines, {"arc.txt": ["time"] + waves + supplies, "high.txt": supplies})

    found = {}
    for k in range(len(states)):
        for p in range(len(points)):
            tag = f"s{k}p{p}"
            static = (static_power(tables["high.txt"], tag, spec.vdd), static_power(tables["arc.txt"], tag, spec.vdd))
            found[k, p] = edges(tables["arc.txt"], tag, window, spec.vdd, static)
    return states, found


def chosen_states(count, found, search):
    """The slowest side state of each output edge, by its delay summed over the search points."""
    return {direction: slowest([sum(found[k, p][direction].delay for p in search) for k in range(count)])
            for direction in ("rise", "fall")}


# ------------------------------------------------------------------
# Measuring arithmetic by hand
# ------------------------------------------------------------------
def hand_deck(window, vdd):
    """A 10 fF capacitor on the input, and an inverter of two 10 kohm switches into 10 fF, with no kit models."""
    return ["* capacitor and switch inverter",
            ramp_source("vin_h", "in_h", 100e-12, vdd, window),
            "cin_h in_h 0 10f",
            f"vpwr_h pwr_h 0 {vdd}",
            "sup pwr_h y_h 0 in_h pull_up",
            "sdown y_h 0 in_h 0 pull_down",
            f".model pull_up sw vt={-vdd / 2} vh=0 ron=10k roff=1e15",
            f".model pull_down sw vt={vdd / 2} vh=0 ron=10k roff=1e15",
            "cload_h y_h 0 10f"]


def test_a_capacitor_and_a_switch_inverter_measure_as_worked_by_hand(tmp_path):
    """The capacitor takes C VDD on each input edge, so its charge over the swing is 10 fF. A switch turns as the
    input passes VDD / 2, and the output crosses VDD / 2 ln 2 R C = 69.3 ps later. A rising output draws
    C VDD^2 = 32.4 fJ from VPWR, all of it the load's, and a falling one draws none.

    The switches turn at the first time step past their threshold, so the step is 0.1 ps here.
    """
    vdd = 1.8
    window = window_for([100e-12])
    vectors = ["time", "v(in_h)", "v(y_h)", "i(vpwr_h)", "i(vin_h)"]
    lines = hand_deck(window, vdd) + control(f"tran 0.1p {window.stop:.6e} 0 0.1p",
                                             f"wrdata hand.txt {' '.join(vectors[1:])}")
    found = edges(run(tmp_path, lines, {"hand.txt": vectors})["hand.txt"], "h", window, vdd)

    assert not found["rise"].rising_input and found["fall"].rising_input
    for edge in found.values():
        assert edge.charge / vdd == pytest.approx(10e-15, rel=1e-3, abs=0)
        assert edge.delay == pytest.approx(math.log(2) * 10e3 * 10e-15, rel=0.005, abs=0)
    assert found["rise"].energy == pytest.approx(10e-15 * vdd ** 2, rel=1e-3, abs=0)
    assert abs(found["fall"].energy) < 1e-3 * 10e-15 * vdd ** 2


def ramp(time, start, length, low, high):
    return np.clip(low + (high - low) * (time - start) / length, min(low, high), max(low, high))


def test_leakage_is_left_out_over_the_whole_window():
    """1 uA from VPWR for 1 ns at 1.8 V is 1.8 fJ, less 0.5 uW of leakage over that 1 ns; 2 uA into the input
    for 0.5 ns is 1 fC."""
    time = np.linspace(0, 1e-9, 10001)
    source, output = ramp(time, 10e-12, 100e-12, 0, 1.8), ramp(time, 60e-12, 200e-12, 1.8, 0)
    supply, drive = np.full_like(time, -1e-6), np.where(time < 0.5e-9, -2e-6, 0.0)
    edge = measure(time, source, output, supply, drive, 1.8, True, 0.5e-6, "case")
    assert (edge.direction, edge.rising_input) == ("fall", True)
    assert edge.delay == pytest.approx(100e-12, rel=1e-6, abs=0)
    assert edge.energy == pytest.approx(1.8e-15 - 0.5e-15, rel=1e-6, abs=0)
    assert edge.charge == pytest.approx(1e-15, rel=1e-3, abs=0)


@pytest.mark.parametrize("end, settled", [(1.8 - 0.99e-3 * 1.8, True), (1.8 - 1.01e-3 * 1.8, False),
                                          (0.99e-3 * 1.8, True), (1.01e-3 * 1.8, False)])
def test_an_output_just_short_of_its_rail_is_refused(end, settled):
    time = np.linspace(0, 1e-9, 1001)
    rising = end > 0.9
    output = ramp(time, 0.2e-9, 0.2e-9, 0 if rising else 1.8, end)
    source = ramp(time, 0.1e-9, 0.1e-9, 1.8 if rising else 0, 0 if rising else 1.8)
    flat = np.zeros_like(time)
    if settled:
        assert measure(time, source, output, flat, flat, 1.8, not rising, 0.0, "case").direction == \
            ("rise" if rising else "fall")
    else:
        with pytest.raises(Fault, match="^case: the output ends its window at .* not settled at a rail$"):
            measure(time, source, output, flat, flat, 1.8, not rising, 0.0, "case")


def test_an_output_that_does_not_switch_is_refused():
    time = np.linspace(0, 1e-9, 101)
    flat = np.full_like(time, 1.8)
    with pytest.raises(Fault, match="^case: the output did not switch, 1.8 V to 1.8 V$"):
        measure(time, ramp(time, 0, 1e-10, 0, 1.8), flat, flat * 0, flat * 0, 1.8, True, 0.0, "case")


def test_an_input_that_does_not_cross_is_refused():
    time = np.linspace(0, 1e-9, 101)
    output, flat = ramp(time, 0.2e-9, 0.2e-9, 1.8, 0), np.zeros_like(time)
    with pytest.raises(Fault, match="^case: the input does not cross 0.9 V$"):
        measure(time, np.full_like(time, 0.5), output, flat, flat, 1.8, True, 0.0, "case")


@pytest.mark.parametrize("share, floor, found, passes", [
    (0.02, 0.0, 1.0199, True), (0.02, 0.0, 1.0201, False), (0.02, 0.0, 0.9801, True), (0.02, 0.0, 0.9799, False),
    (0.0, 0.01, 1.0099, True), (0.0, 0.01, 1.0101, False)])
def test_agreement_just_inside_and_just_past_the_tolerance(share, floor, found, passes):
    assert agrees(1.0, found, share, floor) is passes
    assert agrees(-1.0, -found, share, floor) is passes


# ------------------------------------------------------------------
# Picks
# ------------------------------------------------------------------
@pytest.mark.parametrize("sums, index", [([1.0, 2.0], 1), ([2.0, 1.0], 0), ([1.0, 1.0], 0), ([1.0, 3.0, 3.0], 1)])
def test_the_slowest_side_state_is_the_greatest_sum_and_the_first_of_equals(sums, index):
    assert slowest(sums) == index


def test_no_side_state_is_refused():
    with pytest.raises(Fault, match="^no side state to compare$"):
        slowest([])


@pytest.mark.parametrize("first, second", [(0.0, 1.0), (1.0, 0.0)])
def test_side_states_are_picked_by_their_summed_delay_in_either_order(first, second):
    def figures(delay):
        return {"rise": Edge("rise", delay, 0.0, 0.0, False), "fall": Edge("fall", 1.0 - delay, 0.0, 0.0, True)}

    found = {(0, 0): figures(first), (0, 1): figures(first), (1, 0): figures(second), (1, 1): figures(second)}
    picked = chosen_states(2, found, [0, 1])
    assert picked == {"rise": 0 if first > second else 1, "fall": 1 if first > second else 0}


@pytest.mark.parametrize("slews", [[0.01e-9, 1.5e-9], [1.5e-9, 0.01e-9]])
def test_the_window_follows_the_slowest_ramp_in_either_order(slews):
    assert window_for(slews).back == pytest.approx(START_S + 2.5e-9 + SETTLE_S, abs=0)


def test_a22oi_1_a1_has_three_side_states_in_input_order():
    states = side_states("!((A1&A2)|(B1&B2))", ["A1", "A2", "B1", "B2"], "A1")
    assert states == [{"A2": 1, "B1": 0, "B2": 0}, {"A2": 1, "B1": 0, "B2": 1}, {"A2": 1, "B1": 1, "B2": 0}]
    assert side_states("!A", ["A"], "A") == [{}]


@pytest.mark.parametrize("function, says", [
    ("!B", "does not depend on A"),
    ("!(A&C)", "names C, which are not inputs"),
    ("!(A+B)", "holds characters other than names"),
    ("!(A&B", "is not a well-formed expression")])
def test_a_bad_function_is_refused(function, says):
    with pytest.raises(Fault, match=re.escape(says)):
        side_states(function, ["A", "B"], "A")


def test_the_search_points_are_the_corners_and_the_grid_middle():
    slews = [0.01, 0.02305, 0.05313, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5]
    loads = [0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1]
    assert search_points(slews, loads, "case") == [(0.01, 0.0005), (0.1225, 0.007071), (1.5, 0.1)]
    with pytest.raises(Fault, match=r"^case index_2: no index at 0.007071$"):
        search_points(slews, [0.0005, 0.0171, 0.1], "case")


@pytest.mark.parametrize("when, says", [("A&!C", "'C' is no input"), ("A&A", "'A' is no input, or is named twice"),
                                        ("A", "does not name every input")])
def test_a_bad_when_is_refused(when, says):
    with pytest.raises(Fault, match=re.escape(says)):
        levels_of(when, ["A", "B"])


# ------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------
def case_cell(tmp_path, change=None, spec=None):
    text = (SECOND / "case.lib").read_text()
    path = tmp_path / "case.lib"
    path.write_text(change(text) if change else text)
    return liberty_cell("ogtop__nand2_1", spec or corner(), path, SECOND)


def test_the_case_liberty_is_read(tmp_path):
    cell = case_cell(tmp_path)
    assert (cell.inputs, cell.output, cell.function) == (["A", "B"], "Y", "!(A&B)")
    assert pin_capacitance(cell, "A", "rise_capacitance") == 0.0029
    assert pin_capacitance(cell, "B", "fall_capacitance") == 0.0031
    assert [leakage(cell, when) for when in ("!A&!B", "A&B")] == [0.01, 0.5]
    slews, loads, values = arc_table(cell, "internal_power", "A", "rise_power")
    assert values[position(slews, 0.1225, "case")][position(loads, 0.007071, "case")] == 0.022


def test_a_missing_liberty_names_its_make_target(tmp_path):
    with pytest.raises(Fault, match=r"nosuch\.lib is missing; make views copies it from the build$"):
        liberty_cell("ogtop__nand2_1", corner(), tmp_path / "nosuch.lib", SECOND)


def test_a_missing_extracted_netlist_names_its_make_target(tmp_path):
    with pytest.raises(Fault, match=r"ogtop__nand2_1\.spice is missing; make extract writes it$"):
        liberty_cell("ogtop__nand2_1", corner(), SECOND / "case.lib", tmp_path)


def test_a_liberty_of_another_corner_is_refused(tmp_path):
    spec = corners()[-1]
    with pytest.raises(Fault, match=rf"nom_voltage is 1.8000000000, not the {spec.vdd:g} of {spec.name}$"):
        case_cell(tmp_path, spec=spec)


def test_a_missing_cell_is_refused(tmp_path):
    with pytest.raises(Fault, match=r"case\.lib: 0 groups of cell ogtop__nand2_1, not one$"):
        case_cell(tmp_path, lambda text: text.replace('cell ("ogtop__nand2_1")', 'cell ("ogtop__nor2_1")'))


def test_a_missing_capacitance_is_refused(tmp_path):
    cell = case_cell(tmp_path, lambda text: text.replace("fall_capacitance : 0.0028000000;", ""))
    with pytest.raises(Fault, match=r"ogtop__nand2_1 pin A: line \d+: pin has no fall_capacitance$"):
        pin_capacitance(cell, "A", "fall_capacitance")


def test_a_garbled_value_is_refused(tmp_path):
    cell = case_cell(tmp_path, lambda text: text.replace("value : 0.5000000000;", "value : 0.5x;"))
    with pytest.raises(Fault, match=r"when A&B: line \d+: value '0.5x' is not a number$"):
        leakage(cell, "A&B")


def test_a_missing_leakage_state_is_refused(tmp_path):
    with pytest.raises(Fault, match=r"0 groups of leakage_power when A&!B, not one$"):
        leakage(case_cell(tmp_path), "A&!B")


def test_a_missing_power_table_is_refused(tmp_path):
    with pytest.raises(Fault, match=r"internal_power of A: 0 groups of fall_power, not one$"):
        arc_table(case_cell(tmp_path), "internal_power", "A", "fall_power")


def test_a_ragged_table_is_refused(tmp_path):
    cell = case_cell(tmp_path, lambda text: text.replace('"0.021, 0.022, 0.023"', '"0.021, 0.022"'))
    with pytest.raises(Fault, match="values do not match index_1 by index_2"):
        arc_table(cell, "internal_power", "A", "rise_power")


def test_a_garbled_liberty_names_its_line(tmp_path):
    with pytest.raises(CharlibError, match=r"case\.lib: line \d+: expected"):
        case_cell(tmp_path, lambda text: text.replace("direction : input;", "direction input;", 1))


def test_an_unconnected_port_is_refused(tmp_path):
    cell = case_cell(tmp_path)
    cell.ports = cell.ports + ["VSPARE"]
    with pytest.raises(Fault, match="port VSPARE of ogtop__nand2_1 is left unconnected$"):
        instance(cell, "t", {"A": "in_t", "B": "hi"}, 1.8)


@pytest.mark.parametrize("text, says", [
    (None, "ngspice wrote no data"),
    ("", "has no column time, v(y)"),
    ("time v(y)\n", "holds no rows"),
    ("time v(y)\n0 0\n1e-9 x\n", "line 3: '1e-9 x' is not 2 numbers"),
    ("time v(y)\n0 0\n1e-9\n", "line 3: '1e-9' is not 2 numbers")])
def test_a_missing_or_garbled_waveform_is_refused(tmp_path, text, says):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(Fault, match=re.escape(says)):
        read_table(path, ["time", "v(y)"])


def test_an_ngspice_error_fails_the_run(tmp_path):
    lines = ["* a device of no model", "vhi a 0 1.8", "m1 a a 0 0 nosuch w=1 l=1"]
    lines += control("op", "wrdata d.txt i(vhi)")
    with pytest.raises(Fault, match=r"deck\.sp: ngspice exited with status \d+: .*(E|e)rror"):
        run(tmp_path, lines, {"d.txt": ["i(vhi)"]})


# ------------------------------------------------------------------
# Second simulations of the committed Liberty
# ------------------------------------------------------------------
def test_nand2_1_a_pin_capacitance(tmp_path):
    """Charge over swing at the arc's middle slew and least load (the README, section 5), each input edge at the
    side state of the output edge it causes."""
    spec = corner()
    cell = liberty_cell("ogtop__nand2_1", spec)
    pin = "A"
    slews, loads, _ = arc_table(cell, "timing", pin, "cell_rise")
    states = side_states(cell.function, cell.inputs, pin)
    search = search_points(slews, loads, cell.where) if len(states) > 1 else []
    points = search + [(slews[len(slews) // 2], loads[0])]
    states, found = arc_run(tmp_path, cell, pin, [(slew * 1e-9, load * 1e-12) for slew, load in points], spec)
    chosen = chosen_states(len(states), found, range(len(search)))

    simulated = {}
    for direction in ("rise", "fall"):
        edge = found[chosen[direction], len(points) - 1][direction]
        simulated["rise_capacitance" if edge.rising_input else "fall_capacitance"] = edge.charge / spec.vdd * 1e12
    assert set(simulated) == {"rise_capacitance", "fall_capacitance"}
    for key, value in simulated.items():
        listed = pin_capacitance(cell, pin, key)
        assert agrees(listed, value, CAPACITANCE_SHARE, CAPACITANCE_FLOOR_PF), \
            f"{cell.name} {pin} {key}: Liberty {listed:.6g} pF, simulated {value:.6g} pF"


# output low through the A stack, and every input low, two orders of magnitude apart
LEAKAGE_STATES = ("A1&A2&!B1&!B2", "!A1&!A2&!B1&!B2")


def test_a22oi_1_leakage_of_two_input_states(tmp_path):
    spec = corner()
    cell = liberty_cell("ogtop__a22oi_1", spec)
    listed = [leakage(cell, when) for when in LEAKAGE_STATES]
    assert not agrees(listed[0], listed[1], LEAKAGE_SHARE, LEAKAGE_FLOOR_NW) and \
        not agrees(listed[1], listed[0], LEAKAGE_SHARE, LEAKAGE_FLOOR_NW), \
        f"{cell.name}: the Liberty's {listed} nW lie within the tolerance of each other, so a swap would pass"

    lines = header(f"{cell.name} leakage", cell, spec)
    vectors = []
    for k, when in enumerate(LEAKAGE_STATES):
        lines += instance(cell, f"w{k}", tied(levels_of(when, cell.inputs)), spec.vdd)
        vectors += [f"i(vpwr_w{k})", f"i(vpb_w{k})"]
    table = run(tmp_path, lines + control("op", f"wrdata leak.txt {' '.join(vectors)}"),
                {"leak.txt": vectors})["leak.txt"]

    for k, when in enumerate(LEAKAGE_STATES):
        value = static_power(table, f"w{k}", spec.vdd) * 1e9
        assert agrees(listed[k], value, LEAKAGE_SHARE, LEAKAGE_FLOOR_NW), \
            f"{cell.name} when {when}: Liberty {listed[k]:.6g} nW, simulated {value:.6g} nW"


def test_a22oi_1_a1_energy_of_each_edge(tmp_path):
    """rise_power and fall_power of A1 to Y at the grid's middle point, each at the side state found slowest
    over the search points, less the load's C VDD^2 on a rising output (the README, section 5)."""
    spec = corner()
    cell = liberty_cell("ogtop__a22oi_1", spec)
    pin = "A1"
    tables = {key: arc_table(cell, "internal_power", pin, key) for key in ("rise_power", "fall_power")}
    search = search_points(*tables["rise_power"][:2], cell.where)
    states, found = arc_run(tmp_path, cell, pin, [(slew * 1e-9, load * 1e-12) for slew, load in search], spec)
    chosen = chosen_states(len(states), found, range(len(search)))

    slew, load = search[1]
    for direction in ("rise", "fall"):
        edge = found[chosen[direction], 1][direction]
        value = (edge.energy - (load * 1e-12 * spec.vdd ** 2 if direction == "rise" else 0.0)) * 1e12
        slews, loads, values = tables[f"{direction}_power"]
        listed = values[position(slews, slew, cell.where)][position(loads, load, cell.where)]
        assert agrees(listed, value, ENERGY_SHARE, ENERGY_FLOOR_PJ), \
            (f"{cell.name} {pin} {direction}_power at {slew:g} ns and {load:g} pF, side state "
             f"{states[chosen[direction]]}: Liberty {listed:.6g} pJ, simulated {value:.6g} pJ")
