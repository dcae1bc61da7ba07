# ------------------------------------------------------------------
# verilog.py        Verilog models with delays from the typical Liberty
# ------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import OgtopError, failed
from ..files import publish
from ..layout import PREFIX
from . import CharlibError
from .liberty import shown

COMMAND = "python -m ogtop.charlib.verilog"
BANNER = "// " + "-" * 66


# ------------------------------------------------------------------
# Liberty reader
# ------------------------------------------------------------------
@dataclass
class Group:
    kind: str
    args: list
    line: int
    simple: dict = field(default_factory=dict)  # name: value
    complex: dict = field(default_factory=dict)  # name: [args]
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


TOKEN = re.compile(r"""
    (?P<space>[ \t\r]+|\\\r?\n|\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"[^"\n]*")
  | (?P<mark>[(){}:;,])
  | (?P<word>[A-Za-z0-9_.+\-!&|^']+)
""", re.VERBOSE | re.DOTALL)


def tokens(source, path):
    """(kind, text, line) of every token; any other character is a fault."""
    line, position = 1, 0
    while position < len(source):
        match = TOKEN.match(source, position)
        if not match:
            raise CharlibError(f"{path}: line {line}: cannot read {source[position:position + 20]!r}")
        kind, value = match.lastgroup, match.group()
        if kind == "string":
            yield "value", value[1:-1], line
        elif kind == "word":
            yield "value", value, line
        elif kind == "mark":
            yield value, value, line
        line += value.count("\n")
        position = match.end()
    yield "end", "", line


class Reader:
    def __init__(self, source, path):
        self.path = path
        self.stream = tokens(source, path)
        self.token = next(self.stream)

    def fail(self, message, line=None):
        raise CharlibError(f"{self.path}: line {line or self.token[2]}: {message}")

    def take(self, kind):
        if self.token[0] != kind:
            found = self.token[1] or "the end of the file"
            self.fail(f"expected {kind!r}, found {found!r}")
        value = self.token[1]
        self.token = next(self.stream)
        return value

    def arguments(self):
        self.take("(")
        values = []
        while self.token[0] != ")":
            values.append(self.take("value"))
            if self.token[0] != ")":
                self.take(",")
        self.take(")")
        return values

    def statement(self, parent):
        line = self.token[2]
        name = self.take("value")
        if self.token[0] == ":":
            self.take(":")
            value = self.take("value")
            self.take(";")
            if name in parent.simple:
                self.fail(f"{name} is given twice in {parent.kind}", line)
            parent.simple[name] = value
            return
        args = self.arguments()
        if self.token[0] == ";":
            self.take(";")
            parent.complex.setdefault(name, []).append(args)
            return
        group = Group(name, args, line)
        self.take("{")
        while self.token[0] != "}":
            if self.token[0] == "end":
                self.fail(f"the {name} group of line {line} is not closed")
            self.statement(group)
        self.take("}")
        parent.groups.append(group)

    def library(self):
        top = Group("file", [], 1)
        self.statement(top)
        if self.token[0] != "end":
            self.fail(f"text after the library: {self.token[1]!r}")
        if len(top.groups) != 1 or top.groups[0].kind != "library":
            self.fail("the file holds no library group")
        return top.groups[0]


def read_liberty(path):
    """The library group of a Liberty file of the form liberty.py writes."""
    path = Path(path)
    try:
        source = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise CharlibError(f"{path}: no such Liberty file") from None
    except OSError as error:
        raise CharlibError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise CharlibError(f"{path}: is not UTF-8 text") from None
    return Reader(source, path).library()


def numbers(args, path, where):
    if len(args) != 1:
        raise CharlibError(f"{path}: {where} is not one quoted list")
    try:
        values = [float(value) for value in args[0].split(",")]
    except ValueError:
        values = []
    if not values or not all(map(math.isfinite, values)):
        raise CharlibError(f"{path}: {where} holds a value that is not a finite number")
    return values


def grid(group, path, where):
    """index_1, index_2 and values of one table group."""
    where = f"line {group.line}: {where}"
    axes = []
    for key in ("index_1", "index_2"):
        given = group.complex.get(key)
        if not given or len(given) != 1:
            raise CharlibError(f"{path}: {where} has no single {key}")
        axes.append(numbers(given[0], path, f"{where} {key}"))
    rows = group.complex.get("values")
    if not rows or len(rows) != 1:
        raise CharlibError(f"{path}: {where} has no single values")
    values = [numbers([row], path, f"{where} values") for row in rows[0]]
    if len(values) != len(axes[0]) or any(len(row) != len(axes[1]) for row in values):
        raise CharlibError(f"{path}: {where} values do not match index_1 by index_2")
    return axes[0], axes[1], values


# ------------------------------------------------------------------
# Liberty function to Verilog
# ------------------------------------------------------------------
# Liberty binds ! tightest, then ^, then &, then |
BINARY = {"|": 0, "&": 1, "^": 2}
EXPRESSION = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<mark>[!&|^()]))")


def expression_tokens(function, where):
    position, listed = 0, []
    while position < len(function):
        match = EXPRESSION.match(function, position)
        if not match:
            rest = function[position:].strip()
            if not rest:
                break
            raise CharlibError(f"{where}: {rest[0]!r} in {function!r} is not one of ! & | ^ ( ) or a pin name")
        listed.append(match.group("name") or match.group("mark"))
        position = match.end()
    return listed


def translate(function, inputs, where="function"):
    """The Verilog form of a Liberty function of ! & | ^ and parentheses over the given inputs."""
    listed = expression_tokens(function, where) + [None]
    position = 0

    def peek():
        return listed[position]

    def take():
        nonlocal position
        position += 1
        return listed[position - 1]

    def fault(message):
        raise CharlibError(f"{where}: {message} in {function!r}")

    def operand():
        token = take()
        if token == "!":
            return ("!", operand())
        if token == "(":
            inner = binary(0)
            if take() != ")":
                fault("an unclosed parenthesis")
            return inner
        if token is None:
            fault("a missing operand at the end")
        if token in BINARY or token == ")":
            fault(f"a missing operand before {token!r}")
        if token not in inputs:
            fault(f"{token} is not an input of the cell")
        return token

    def binary(level):
        if level == len(BINARY):
            return operand()
        symbol = next(mark for mark, rank in BINARY.items() if rank == level)
        terms = [binary(level + 1)]
        while peek() == symbol:
            take()
            terms.append(binary(level + 1))
        return (symbol, *terms) if len(terms) > 1 else terms[0]

    tree = binary(0)
    if peek() is not None:
        fault(f"{peek()!r} where an operator or the end belongs")
    return written(tree)


def written(tree, inside=None):
    """Verilog text of a tree, with parentheses wherever two operators meet."""
    if isinstance(tree, str):
        return tree
    if tree[0] == "!":
        operand = tree[1]
        inner = written(operand)
        return "~" + (f"({inner})" if isinstance(operand, tuple) and operand[0] != "!" else inner)
    text = f" {tree[0]} ".join(written(term, tree[0]) for term in tree[1:])
    return f"({text})" if inside else text


# ------------------------------------------------------------------
# Modules
# ------------------------------------------------------------------
@dataclass
class Model:
    name: str
    inputs: list
    outputs: dict  # name: Verilog expression
    supplies: list
    paths: list  # (input, output, rise, fall)


def middle(axis):
    return len(axis) // 2


def pick(timing, key, path, where):
    tables = timing.children(key)
    if len(tables) != 1:
        raise CharlibError(f"{path}: line {timing.line}: {where} has no single {key}")
    slews, loads, values = grid(tables[0], path, f"{where} {key}")
    return values[middle(slews)][middle(loads)]


def named(groups, path, kind):
    """Groups by their one name, refusing a group without one and a name given twice."""
    found = {}
    for group in groups:
        if len(group.args) != 1 or not group.args[0]:
            raise CharlibError(f"{path}: line {group.line}: a {group.kind} group needs exactly one name")
        if group.args[0] in found:
            raise CharlibError(f"{path}: line {group.line}: {kind} {group.args[0]} is given twice")
        found[group.args[0]] = group
    return found


def model(cell, path):
    name = cell.args[0]
    supplies = sorted(named(cell.children("pg_pin"), path, f"{name} pg_pin"))
    pins = named(cell.children("pin"), path, f"{name} pin")
    directions = {}
    for pin_name, pin in pins.items():
        directions[pin_name] = pin.simple.get("direction")
        if directions[pin_name] not in ("input", "output"):
            raise CharlibError(f"{path}: line {pin.line}: {name} pin {pin_name} is neither input nor output")
    inputs = sorted(pin for pin, direction in directions.items() if direction == "input")
    outputs, paths = {}, []
    for pin_name in sorted(pin for pin, direction in directions.items() if direction == "output"):
        pin = pins[pin_name]
        where = f"{path}: line {pin.line}: {name} pin {pin_name}"
        if "function" not in pin.simple:
            raise CharlibError(f"{where} has no function")
        outputs[pin_name] = translate(pin.simple["function"], inputs, where)
        delays = {}
        for timing in pin.children("timing"):
            related = timing.simple.get("related_pin")
            if related not in inputs:
                raise CharlibError(f"{path}: line {timing.line}: {name} timing of {pin_name} is related to "
                                   f"{related!r}, not an input")
            arc = f"{name} {related} to {pin_name}"
            rise, fall = (pick(timing, key, path, arc) for key in ("cell_rise", "cell_fall"))
            earlier = delays.get(related, (rise, fall))
            delays[related] = (max(earlier[0], rise), max(earlier[1], fall))
        paths += [(related, pin_name, *delays[related]) for related in sorted(delays)]
    if inputs and not outputs:
        raise CharlibError(f"{path}: line {cell.line}: {name} has inputs but no output")
    return Model(name, inputs, outputs, supplies, paths)


def module(model, source):
    """The Verilog text of one cell."""
    filename = f"{model.name}.v"
    lines = [BANNER,
             f"// {filename:<16}  generated by {COMMAND}",
             f"// {'':<16}  from {source}; do not edit",
             BANNER,
             "`timescale 1ns / 1ps",
             "",
             f"module {model.name} ("]
    ports = ([("input", name) for name in model.inputs] + [("inout", name) for name in model.supplies]
             + [("output", name) for name in model.outputs])
    if not ports:
        raise CharlibError(f"{source}: {model.name} has no pins")
    width = max(len(direction) for direction, _ in ports)
    for index, (direction, name) in enumerate(ports):
        if direction == "inout" and (index == 0 or ports[index - 1][0] != "inout"):
            lines.append("`ifdef USE_POWER_PINS")
        comma = "," if index < len(ports) - 1 else ""
        lines.append(f"    {direction:<{width}} {name}{comma}")
        if direction == "inout" and (index == len(ports) - 1 or ports[index + 1][0] != "inout"):
            lines.append("`endif")
    lines.append(");")
    for name, expression in model.outputs.items():
        lines.append(f"    assign {name} = {expression};")
    if model.paths:
        lines += ["",
                  "    // cell_rise and cell_fall at the middle point of each table (index n // 2 of",
                  "    // slew and of load), the greatest over the when arcs of one input",
                  "    specify"]
        lines += [f"        ({related} => {output}) = ({rise!r}, {fall!r});"
                  for related, output, rise, fall in model.paths]
        lines.append("    endspecify")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def models(path):
    library = read_liberty(path)
    cells = library.children("cell")
    if not cells:
        raise CharlibError(f"{path}: the library holds no cell")
    named(cells, path, "cell")
    return sorted((model(cell, path) for cell in cells), key=lambda model: model.name)


def build(path, out):
    """Every model of the library in out, and no model of a cell it no longer holds."""
    listed = models(path)
    source = shown(path)
    out = Path(out)
    views = {out / f"{model.name}.v": module(model, source) for model in listed}
    stale = sorted(found for found in out.glob(f"{PREFIX}*.v") if found not in views and found.is_file())

    # Stale models are moved aside under hidden names, and moved back if any model cannot be written.
    aside = []
    try:
        for found in stale:
            hidden = found.with_name(f".{found.name}.{os.getpid()}.stale")
            os.replace(found, hidden)
            aside.append((hidden, found))
        publish(views)
    except BaseException:
        for hidden, found in aside:
            os.replace(hidden, found)
        raise
    for hidden, _ in aside:
        hidden.unlink()
    return listed, [found.name for found in stale]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write a Verilog model of every cell of a library.")
    parser.add_argument("liberty", type=Path, help="the typical library, build/lib/CORNER/ogtop_CORNER.lib")
    parser.add_argument("--out", type=Path, required=True, help="folder for CELL.v")
    options = parser.parse_args(argv)
    try:
        listed, removed = build(options.liberty, options.out)
    except (OgtopError, OSError) as error:
        return failed(error)
    print(f"{options.out}: {len(listed)} models from {options.liberty}")
    if removed:
        print(f"{options.out}: removed {', '.join(removed)}, of cells the library no longer holds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
