# ------------------------------------------------------------------
# liberty.py        Liberty library of one corner from the runs
# ------------------------------------------------------------------
import argparse
import json
import math
import re
import sys
from pathlib import Path

from .. import ROOT
from ..errors import OgtopError, failed
from ..files import publish
from ..layout import PREFIX
from . import CharlibError
from .logic import when as condition

COMMAND = "python -m ogtop.charlib.liberty"
KINDS = ("logic", "tap", "fill")
SENSES = ("positive_unate", "negative_unate", "non_unate")
DELAYS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWERS = {"rise_power": "rise_power_pj", "fall_power": "fall_power_pj"}
LEAST_POINTS = 7
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
WORD = re.compile(r"[A-Za-z0-9_]+")


def library_cells(folder=ROOT / "cells"):
    """(every cell, the logic cells) of the library, by the names of its netlists.

    A cell is a tap or fill cell by its name alone, as the generator decides.
    """
    names = sorted(path.stem for path in Path(folder).glob("*.spice"))
    if not names:
        raise CharlibError(f"{folder}: holds no cell netlist")
    logic = [name for name in names if name.removeprefix(PREFIX).split("_")[0] not in KINDS[1:]]
    return names, logic


def supplies(vdd):
    """The voltage_map of the library, by pg_pin name."""
    return {"VPWR": vdd, "VGND": 0.0, "VPB": vdd, "VNB": 0.0}


class Fault(Exception):
    """A fault of one record, told without its file."""


def shown(path):
    """A path as written in a header, relative to the repository where it lies inside it."""
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.as_posix()


# ------------------------------------------------------------------
# Field checks
# ------------------------------------------------------------------
def field(record, key, where):
    if not isinstance(record, dict):
        raise Fault(f"{where} is not an object")
    if key not in record:
        raise Fault(f"{where} has no {key!r}")
    return record[key]


def real(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise Fault(f"{where} is not a number: {value!r}")
    if not math.isfinite(value):
        raise Fault(f"{where} is {value}, not a finite number")
    return float(value)


def string(value, where, pattern=None):
    if not isinstance(value, str) or not value.strip():
        raise Fault(f"{where} is not a name: {value!r}")
    if pattern and not pattern.fullmatch(value):
        raise Fault(f"{where} {value!r} holds characters other than letters, digits and underscores")
    return value


def names_in(expression, inputs, where):
    """Refuse an expression that names anything but the cell's inputs."""
    unknown = sorted(set(NAME.findall(expression)) - set(inputs))
    if unknown:
        raise Fault(f"{where} {expression!r} names {', '.join(unknown)}, which are not inputs of the cell")


def axis(arc, key, where):
    values = field(arc, key, where)
    if not isinstance(values, list):
        raise Fault(f"{where} {key} is not a list")
    values = [real(value, f"{where} {key}[{index}]") for index, value in enumerate(values)]
    if len(values) < LEAST_POINTS:
        raise Fault(f"{where} {key} has {len(values)} points, fewer than {LEAST_POINTS}")
    if values[0] < 0:
        raise Fault(f"{where} {key} starts below zero at {values[0]}")
    for index in range(1, len(values)):
        if values[index] <= values[index - 1]:
            raise Fault(f"{where} {key} is not ascending at index {index}: "
                        f"{values[index - 1]} then {values[index]}")
    return values


def table(arc, key, slews, loads, where, signed):
    rows = field(arc, key, where)
    if not isinstance(rows, list) or not all(isinstance(row, list) for row in rows):
        raise Fault(f"{where} {key} is not a list of rows")
    if len(rows) != len(slews):
        raise Fault(f"{where} {key} has {len(rows)} rows for {len(slews)} slews")
    lengths = sorted({len(row) for row in rows})
    if len(lengths) > 1:
        raise Fault(f"{where} {key} has ragged rows of {', '.join(map(str, lengths))} values")
    if lengths and lengths[0] != len(loads):
        raise Fault(f"{where} {key} has {lengths[0]} columns for {len(loads)} loads")
    values = [[real(value, f"{where} {key}[{row}][{column}]") for column, value in enumerate(line)]
              for row, line in enumerate(rows)]
    if not signed:
        for row, line in enumerate(values):
            for column, value in enumerate(line):
                if value < 0:
                    raise Fault(f"{where} {key}[{row}][{column}] is negative: {value}")
    return values


# ------------------------------------------------------------------
# Records
# ------------------------------------------------------------------
def corner_of(record):
    corner = field(record, "corner", "the record")
    name = string(field(corner, "name", "corner"), "corner name", WORD)
    process = string(field(corner, "process", "corner"), "corner process", WORD)
    vdd = real(field(corner, "vdd", "corner"), "corner vdd")
    temp = real(field(corner, "temp", "corner"), "corner temp")
    if vdd <= 0:
        raise Fault(f"corner vdd is {vdd}, not above zero")
    return {"name": name, "process": process, "vdd": vdd, "temp": temp}


def pg_pins_of(record, kind):
    given = field(record, "pg_pins", "the record")
    if not isinstance(given, dict) or not given:
        raise Fault("pg_pins is not an object of pin: pg_type")
    known = supplies(1.0)
    pg_pins = {}
    for name in sorted(given):
        if name not in known:
            raise Fault(f"pg_pin {name} has no voltage_map entry (known: {', '.join(sorted(known))})")
        pg_pins[name] = string(given[name], f"pg_pin {name} pg_type", WORD)
    if kind == "logic":
        for name, pg_type in (("VPWR", "primary_power"), ("VGND", "primary_ground")):
            if pg_pins.get(name) != pg_type:
                raise Fault(f"pg_pin {name} must be {pg_type}, the related pin of every signal pin")
    return pg_pins


def hidden_of(pin, name, inputs, where):
    """Energy of the edges of an input that leave the outputs unchanged, or None where the pin has no such edge."""
    given = field(pin, "hidden_power", where)
    if given is None:
        return None
    where = f"{where} hidden_power"
    if not isinstance(given, dict):
        raise Fault(f"{where} is neither an object nor null")
    others = [other for other in inputs if other != name]
    state = field(given, "side_state", where)
    if not isinstance(state, dict) or sorted(state) != others or \
            any(isinstance(level, bool) or level not in (0, 1) for level in state.values()):
        raise Fault(f"{where} side_state is not a level, 0 or 1, of each other input "
                    f"({', '.join(others) or 'there is none'})")
    slews = axis(given, "slews_ns", where)
    curves = {}
    for key, source in POWERS.items():
        values = field(given, source, where)
        if not isinstance(values, list):
            raise Fault(f"{where} {source} is not a list")
        if len(values) != len(slews):
            raise Fault(f"{where} {source} has {len(values)} values for {len(slews)} slews")
        curves[key] = [real(value, f"{where} {source}[{index}]") for index, value in enumerate(values)]
    return {"side_state": {other: state[other] for other in others}, "slews": slews, "tables": curves}


def pins_of(record):
    given = field(record, "pins", "the record")
    if not isinstance(given, dict):
        raise Fault("pins is not an object")
    inputs, outputs = {}, {}
    for name in sorted(given):
        pin = given[name]
        where = f"pin {string(name, 'pin name', NAME)}"
        direction = field(pin, "direction", where)
        if direction == "input":
            rise = real(field(pin, "rise_capacitance_pf", where), f"{where} rise_capacitance_pf")
            fall = real(field(pin, "fall_capacitance_pf", where), f"{where} fall_capacitance_pf")
            if rise < 0 or fall < 0:
                raise Fault(f"{where} has a negative capacitance")
            inputs[name] = {"rise": rise, "fall": fall}
        elif direction == "output":
            outputs[name] = {"function": string(field(pin, "function", where), f"{where} function")}
        else:
            raise Fault(f"{where} direction is {direction!r}, not 'input' or 'output'")
    for name, pin in inputs.items():
        pin["hidden"] = hidden_of(given[name], name, sorted(inputs), f"pin {name}")
    for name, pin in outputs.items():
        names_in(pin["function"], inputs, f"pin {name} function")
    return inputs, outputs


def leakage_of(record, inputs, kind):
    given = field(record, "leakage_nw", "the record")
    if not isinstance(given, list):
        raise Fault("leakage_nw is not a list")
    states = []
    for index, state in enumerate(given):
        where = f"leakage_nw[{index}]"
        when = field(state, "when", where)
        value = real(field(state, "value", where), f"{where} value")
        if kind == "logic":
            names_in(string(when, f"{where} when"), inputs, f"{where} when")
        elif when not in (None, ""):
            raise Fault(f"{where} has a when, but a {kind} cell has no inputs")
        states.append({"when": when, "value": value})
    if kind == "logic":
        whens = [state["when"] for state in states]
        if len(states) != 2 ** len(inputs):
            raise Fault(f"leakage_nw has {len(states)} states, not the {2 ** len(inputs)} of {len(inputs)} inputs")
        if len(set(whens)) != len(whens):
            raise Fault("leakage_nw repeats a when")
    return states


def arc_of(arc, index, inputs, outputs):
    where = f"arcs[{index}]"
    pin = string(field(arc, "pin", where), f"{where} pin")
    related = string(field(arc, "related_pin", where), f"{where} related_pin")
    if pin not in outputs:
        raise Fault(f"{where} pin {pin} is not an output of the cell")
    if related not in inputs:
        raise Fault(f"{where} related_pin {related} is not an input of the cell")
    where = f"arcs[{index}] ({related} to {pin})"
    sense = field(arc, "timing_sense", where)
    if sense not in SENSES:
        raise Fault(f"{where} timing_sense {sense!r} is none of {', '.join(SENSES)}")
    when = field(arc, "when", where)
    if when is not None:
        names_in(string(when, f"{where} when"), inputs, f"{where} when")
    slews = axis(arc, "slews_ns", where)
    loads = axis(arc, "loads_pf", where)
    tables = {key: table(arc, key, slews, loads, where, signed=False) for key in DELAYS}
    for key, source in POWERS.items():
        tables[key] = table(arc, source, slews, loads, where, signed=True)
    return {"pin": pin, "related_pin": related, "timing_sense": sense, "when": when,
            "slews": slews, "loads": loads, "tables": tables}


def cell_of(record):
    name = string(field(record, "cell", "the record"), "cell", WORD)
    kind = field(record, "kind", "the record")
    if kind not in KINDS:
        raise Fault(f"kind {kind!r} is none of {', '.join(KINDS)}")
    if kind != "logic":
        record = {"pins": {}, "arcs": [], "leakage_nw": [], **record}
    corner = corner_of(record)
    area = real(field(record, "area_um2", "the record"), "area_um2")
    if area <= 0:
        raise Fault(f"area_um2 is {area}, not above zero")
    pg_pins = pg_pins_of(record, kind)
    inputs, outputs = pins_of(record)
    shared = sorted(set(pg_pins) & (set(inputs) | set(outputs)))
    if shared:
        raise Fault(f"{', '.join(shared)} is both a pg_pin and a signal pin")
    leakage = leakage_of(record, inputs, kind)
    given = field(record, "arcs", "the record")
    if not isinstance(given, list):
        raise Fault("arcs is not a list")
    if kind != "logic":
        if inputs or outputs or given:
            raise Fault(f"a {kind} cell has signal pins or arcs")
    elif not inputs or not outputs:
        raise Fault("a logic cell needs an input and an output")
    arcs = [arc_of(arc, index, inputs, outputs) for index, arc in enumerate(given)]
    arcs.sort(key=lambda arc: (arc["pin"], arc["related_pin"], arc["when"] or ""))
    for earlier, arc in zip(arcs, arcs[1:]):
        if all(earlier[key] == arc[key] for key in ("pin", "related_pin", "when")):
            when = f" when {arc['when']}" if arc["when"] else ""
            raise Fault(f"the arc {arc['related_pin']} to {arc['pin']}{when} is given twice")
    for pin in outputs:
        loads = [load for arc in arcs if arc["pin"] == pin for load in arc["loads"]]
        if not loads:
            raise Fault(f"output {pin} has no arcs")
        outputs[pin]["max_capacitance"] = max(loads)
    return {"name": name, "kind": kind, "corner": corner, "area": area, "pg_pins": pg_pins, "inputs": inputs,
            "outputs": outputs, "leakage": leakage, "arcs": arcs}


def read(path):
    """One cell's record, checked, or a CharlibError naming the file."""
    try:
        record = json.loads(Path(path).read_text(encoding="utf-8"))
    except OSError as error:
        raise CharlibError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise CharlibError(f"{path}: is not UTF-8 text") from None
    except json.JSONDecodeError as error:
        raise CharlibError(f"{path}: is not JSON ({error.msg} at line {error.lineno})") from None
    try:
        return cell_of(record)
    except Fault as fault:
        raise CharlibError(f"{path}: {fault}") from None


def told(corner):
    return f"{corner['name']} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C)"


def load(folder, netlists=ROOT / "cells"):
    """Every cell of one corner's folder, in name order, with the corner they share.

    Every logic cell of the library must be there. A tap or fill cell may be left out, and a cell the library
    does not hold is refused, so a record left from a cell since removed cannot reach the Liberty.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise CharlibError(f"{folder}: no such folder")
    paths = sorted(folder.glob("*.json"))
    if not paths:
        raise CharlibError(f"{folder}: holds no CELL.json")
    known, logic = library_cells(netlists)
    cells, seen = {}, {}
    for path in paths:
        cell = read(path)
        if cell["name"] not in known:
            raise CharlibError(f"{path}: {cell['name']} is no cell of the library, which has no "
                               f"{shown(Path(netlists) / (cell['name'] + '.spice'))}")
        if cell["name"] in seen:
            raise CharlibError(f"{path}: {cell['name']} is given by {seen[cell['name']]} already")
        first = next(iter(cells.values()), None)
        if first and cell["corner"] != first["corner"]:
            raise CharlibError(f"{path}: corner {told(cell['corner'])} differs from {told(first['corner'])} "
                               f"of {seen[first['name']]}")
        seen[cell["name"]] = path
        cells[cell["name"]] = cell
    missing = [name for name in logic if name not in cells]
    if missing:
        raise CharlibError(f"{folder}: holds no record of the library's {', '.join(missing)}")
    cells = [cells[name] for name in sorted(cells)]
    return cells, cells[0]["corner"]


# ------------------------------------------------------------------
# Liberty text
# ------------------------------------------------------------------
def number(value):
    """Fixed point with ten decimals, and no sign on a zero."""
    written = f"{value:.10f}"
    return written[1:] if written.startswith("-") and not written.strip("-0.") else written


def listed(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def size(arc):
    return len(arc["slews"]), len(arc["loads"])


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, content=""):
        self.lines.append("    " * self.depth + content if content else "")

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def open(self, head):
        self.line(head + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def curve(self, name, template, slews, values):
        self.open(f'{name} ("{template}")')
        self.line(f"index_1({listed(slews)});")
        self.line(f"values({listed(values)});")
        self.close()

    def table(self, name, template, arc, values):
        self.open(f'{name} ("{template}")')
        self.line(f"index_1({listed(arc['slews'])});")
        self.line(f"index_2({listed(arc['loads'])});")
        rows = [listed(row) for row in values]
        self.line("values(" + rows[0] + (", \\" if len(rows) > 1 else ");"))
        for index, row in enumerate(rows[1:], start=2):
            self.line("       " + row + (", \\" if index < len(rows) else ");"))
        self.close()


def header(out, corner, source, sizes, curves):
    name = corner["name"]
    vdd = corner["vdd"]
    out.lines += ["/* ------------------------------------------------------------------",
                  f" * ogtop_{name}.lib  generated by {COMMAND}",
                  f" * {' ' * len(f'ogtop_{name}.lib')}  from {source}; do not edit",
                  " * ------------------------------------------------------------------ */"]
    out.open(f'library ("ogtop_{name}")')
    out.line('technology ("cmos");')
    out.attribute("delay_model", '"table_lookup"')
    out.line()

    out.line("/* units */")
    out.attribute("time_unit", '"1ns"')
    out.attribute("voltage_unit", '"1V"')
    out.attribute("current_unit", '"1mA"')
    out.attribute("pulling_resistance_unit", '"1kohm"')
    out.attribute("leakage_power_unit", '"1nW"')
    out.line('capacitive_load_unit(1, "pf");')
    out.line()

    out.line("/* thresholds */")
    for edge in ("rise", "fall"):
        out.attribute(f"input_threshold_pct_{edge}", number(50))
        out.attribute(f"output_threshold_pct_{edge}", number(50))
        out.attribute(f"slew_lower_threshold_pct_{edge}", number(20))
        out.attribute(f"slew_upper_threshold_pct_{edge}", number(80))
    out.attribute("slew_derate_from_library", number(1))
    out.line()

    out.line("/* operating conditions */")
    out.line("/* process is a derating factor, written as 1 at every corner as the kit does */")
    out.attribute("nom_process", number(1))
    out.attribute("nom_temperature", number(corner["temp"]))
    out.attribute("nom_voltage", number(vdd))
    out.open(f'operating_conditions ("{name}")')
    out.attribute("process", number(1))
    out.attribute("temperature", number(corner["temp"]))
    out.attribute("voltage", number(vdd))
    out.attribute("tree_type", '"balanced_tree"')
    out.close()
    out.attribute("default_operating_conditions", f'"{name}"')
    for supply, voltage in supplies(vdd).items():
        out.line(f'voltage_map("{supply}", {number(voltage)});')
    out.line()

    out.line("/* one template a table size, whose indices every table overrides */")
    for slews, loads in sizes:
        for group, template, variable in (("lu_table_template", "delay", "input_net_transition"),
                                          ("power_lut_template", "power", "input_transition_time")):
            out.open(f'{group} ("{template}_{slews}x{loads}")')
            out.attribute("variable_1", variable)
            out.attribute("variable_2", "total_output_net_capacitance")
            out.line(f'index_1("{", ".join(str(point) for point in range(1, slews + 1))}");')
            out.line(f'index_2("{", ".join(str(point) for point in range(1, loads + 1))}");')
            out.close()
    for slews in curves:
        out.open(f'power_lut_template ("power_inputs_{slews}")')
        out.attribute("variable_1", "input_transition_time")
        out.line(f'index_1("{", ".join(str(point) for point in range(1, slews + 1))}");')
        out.close()


def pg_pins(out, cell):
    for name, pg_type in cell["pg_pins"].items():
        out.open(f'pg_pin ("{name}")')
        out.attribute("pg_type", pg_type)
        out.attribute("voltage_name", f'"{name}"')
        out.close()


def cell_text(out, cell):
    out.line()
    out.open(f'cell ("{cell["name"]}")')
    out.attribute("area", number(cell["area"]))
    if cell["kind"] != "logic":
        out.attribute("dont_touch", "true")
        out.attribute("dont_use", "true")
    leakage = cell["leakage"]
    if leakage:
        if cell["kind"] == "logic":
            out.line(f"/* mean over the {len(leakage)} input states below, each weighted equally */")
        else:
            out.line(f"/* mean of the {len(leakage)} leakage values of the run */")
        out.attribute("cell_leakage_power", number(sum(state["value"] for state in leakage) / len(leakage)))
    if cell["kind"] == "logic":
        for state in leakage:
            out.open("leakage_power ()")
            out.attribute("when", f'"{state["when"]}"')
            out.attribute("value", number(state["value"]))
            out.close()
    pg_pins(out, cell)

    for name, pin in cell["inputs"].items():
        out.open(f'pin ("{name}")')
        out.attribute("direction", "input")
        out.attribute("capacitance", number(max(pin["rise"], pin["fall"])))
        out.attribute("rise_capacitance", number(pin["rise"]))
        out.attribute("fall_capacitance", number(pin["fall"]))
        out.attribute("related_power_pin", '"VPWR"')
        out.attribute("related_ground_pin", '"VGND"')
        hidden = pin["hidden"]
        if hidden:
            out.line(f"/* internal energy in pJ of an edge that leaves {' and '.join(cell['outputs'])} unchanged, "
                     f"taken at {condition(hidden['side_state'])} */")
            out.open("internal_power ()")
            for key in reversed(POWERS):
                out.curve(key, f"power_inputs_{len(hidden['slews'])}", hidden["slews"], hidden["tables"][key])
            out.close()
        out.close()

    for name, pin in cell["outputs"].items():
        arcs = [arc for arc in cell["arcs"] if arc["pin"] == name]
        out.open(f'pin ("{name}")')
        out.attribute("direction", "output")
        out.attribute("function", f'"{pin["function"]}"')
        out.attribute("max_capacitance", number(pin["max_capacitance"]))
        out.attribute("related_power_pin", '"VPWR"')
        out.attribute("related_ground_pin", '"VGND"')
        for arc in arcs:
            out.open("timing ()")
            out.attribute("related_pin", f'"{arc["related_pin"]}"')
            out.attribute("timing_sense", arc["timing_sense"])
            out.attribute("timing_type", "combinational")
            if arc["when"]:
                out.attribute("when", f'"{arc["when"]}"')
            for key in DELAYS:
                out.table(key, "delay_{}x{}".format(*size(arc)), arc, arc["tables"][key])
            out.close()
        out.line("/* internal energy of one output transition, in pJ (1 pF times 1 V squared) */")
        for arc in arcs:
            out.open("internal_power ()")
            out.attribute("related_pin", f'"{arc["related_pin"]}"')
            if arc["when"]:
                out.attribute("when", f'"{arc["when"]}"')
            for key in POWERS:
                out.table(key, "power_{}x{}".format(*size(arc)), arc, arc["tables"][key])
            out.close()
        out.close()
    out.close()


def library(cells, corner, source):
    """The Liberty text of one corner's cells, in name order."""
    out = Writer()
    sizes = sorted({size(arc) for cell in cells for arc in cell["arcs"]})
    curves = sorted({len(pin["hidden"]["slews"]) for cell in cells for pin in cell["inputs"].values()
                     if pin["hidden"]})
    header(out, corner, source, sizes, curves)
    for cell in sorted(cells, key=lambda cell: cell["name"]):
        cell_text(out, cell)
    out.close()
    return "\n".join(out.lines) + "\n"


# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------
def build(folder, out):
    cells, corner = load(folder)
    publish({Path(out): library(cells, corner, shown(folder))})
    return cells, corner


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write one corner's Liberty library.")
    parser.add_argument("folder", type=Path, help="build/charlib/CORNER, one CELL.json a cell")
    parser.add_argument("--out", type=Path, required=True, help="build/lib/CORNER/ogtop_CORNER.lib")
    options = parser.parse_args(argv)
    try:
        cells, corner = build(options.folder, options.out)
    except (OgtopError, OSError) as error:
        return failed(error)
    print(f"{options.out}: {len(cells)} cells at {corner['name']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
