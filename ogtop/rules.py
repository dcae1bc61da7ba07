# ------------------------------------------------------------------
# rules.py          Loader of the row rule table
# ------------------------------------------------------------------
import ast
import math
import operator
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ROOT
from .errors import OgtopError

TABLE = ROOT / "rules" / "row.toml"
NM = 1000


class RuleError(OgtopError):
    pass


ROW_KEYS = {"height_um": float, "site": str, "site_width_um": float, "grid_um": float, "rail_layer": str,
            "rail_width_um": float, "pin_layer": str, "tap_spacing_um": float, "tap_reach_um": float}
TRACK_KEYS = {"met1_count": int, "met1_x_offset_um": float, "met1_x_pitch_um": float, "met1_y_offset_um": float,
              "met1_y_pitch_um": float, "li1_y_offset_um": float, "li1_y_pitch_um": float, "gate_track": int,
              "route_tracks": list}
OFFSETS = {"met1_x_offset_um", "met1_y_offset_um", "li1_y_offset_um"}
COUNTS = {"max_fingers"}
KIND_NAMES = {float: "a number", int: "a whole number", str: "text", list: "a list"}
DEVICE_KEYS = {"nfet": str, "pfet": str, "length_um": float, "nfet_min_width_um": float, "pfet_min_width_um": float,
               "nfet_drawable_um": float, "min_width_reason": str, "max_fingers": int, "upper_pad_finger_um": float}
KIT_RULES = ["poly.1a", "poly.2", "poly.4", "poly.7", "poly.8", "licon.1", "licon.2", "licon.5a", "licon.5c", "licon.7",
             "licon.8", "licon.8a", "licon.9", "licon.11", "licon.14", "licon.15", "npc.1", "npc.2", "npc.4", "li.1", "li.3", "li.5", "li.6", "ct.1",
             "ct.2", "m1.1", "m1.4", "m1.5", "difftap.3", "difftap.8", "difftap.9", "difftap.10", "difftap.11", "nsd.1",
             "nsd.2", "nsd.5a", "psdm.5a", "nsd.10b", "nwell.1"]
DERIVED = ["poly_pitch", "contacted_pitch", "contacted_end", "break_pitch", "jog_pitch", "edge_margin", "pad_width",
           "pad_height", "pad_shift", "gate_y", "rail_li_half", "ndiff_bottom", "ndiff_top", "pdiff_bottom",
           "pdiff_top", "nfet_max_finger", "pfet_max_finger", "nwell_bottom", "nwell_side", "poly_bottom", "poly_top",
           "npc_bottom", "npc_top", "upper_pad_y", "npc_top_upper", "ncontact_li_top", "pcontact_li_bottom", "licon_pitch", "implant_edge",
           "ptap_bottom", "ptap_top", "ntap_bottom", "ntap_top"]
CHECKS = ["rail_width", "rail_mcon_enclosure", "rail_mcon_end", "rail_mcon_spacing", "nwell_width", "npc_width",
          "upper_npc_gate", "npc_spacing", "upper_licon_diffusion", "ntap_enclosure", "ptap_spacing", "tap_area", "tap_reach", "nfet_floor"]

# The generator draws no other layer for these, so another name is refused
LAYER_CHOICES = {"rail_layer": {"met1": "the rails are met1 over li1, with an mcon in every site"},
                 "pin_layer": {"li1": "the in-cell router draws li1 only"}}

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}
# Float sums such as 0.48 - 0.17 miss an equal bound by about 1e-17, far below the 0.005 um grid
TOLERANCE = 1e-9
COMPARISONS = {">=": lambda low, high: low >= high - TOLERANCE, "<=": lambda low, high: low <= high + TOLERANCE,
               ">": lambda low, high: low > high + TOLERANCE, "<": lambda low, high: low < high - TOLERANCE}


@dataclass(frozen=True)
class Rules:
    """The rule table. Lengths are kept in nm, so every value is an integer on the drawing grid."""

    row: dict
    tracks: dict
    devices: dict
    kit: dict
    derived: dict
    path: Path

    def row_nm(self, key):
        """A length of [row] in nm."""
        return round(self.row[key] * NM)

    def nm(self, name):
        """A kit rule or derived length in nm."""
        value = self.kit.get(name, self.derived.get(name))
        if value is None:
            raise RuleError(f"{self.path}: no rule or derived entry {name}")
        return round(value * NM)

    @property
    def height(self):
        return round(self.row["height_um"] * NM)

    @property
    def site(self):
        return round(self.row["site_width_um"] * NM)

    @property
    def grid(self):
        return round(self.row["grid_um"] * NM)

    def li1_y(self, track):
        return round((self.tracks["li1_y_offset_um"] + track * self.tracks["li1_y_pitch_um"]) * NM)

    def met1_x_tracks(self, width):
        offset, pitch = (round(self.tracks[key] * NM) for key in ("met1_x_offset_um", "met1_x_pitch_um"))
        return list(range(offset, width, pitch))

    def met1_y_tracks(self):
        offset, pitch = (round(self.tracks[key] * NM) for key in ("met1_y_offset_um", "met1_y_pitch_um"))
        return [offset + n * pitch for n in range(self.tracks["met1_count"])]


def _section(table, name, keys, path):
    part = table.get(name)
    if not isinstance(part, dict):
        raise RuleError(f"{path}: no [{name}] table")
    found = {}
    for key, kind in keys.items():
        if key not in part:
            raise RuleError(f"{path}: [{name}] has no {key}")
        value = part[key]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, kind) or isinstance(value, bool):
            raise RuleError(f"{path}: [{name}] {key} = {value!r} is not {KIND_NAMES[kind]}")
        if kind is float and not (math.isfinite(value) and (value > 0 or key in OFFSETS and value == 0)):
            told = "a length of zero or more" if key in OFFSETS else "a positive length"
            raise RuleError(f"{path}: [{name}] {key} = {value!r} is not {told}")
        if key in COUNTS and value < 1:
            raise RuleError(f"{path}: [{name}] {key} = {value!r} is not a count of one or more")
        found[key] = value
    if unknown := sorted(set(part) - set(keys)):
        raise RuleError(f"{path}: [{name}] has unknown keys {', '.join(unknown)}")
    return found


def evaluate(formula, names):
    """Plain arithmetic over rule names, with max and min."""
    words = {}

    def hold(match):
        word = match.group(0)
        if word in ("max", "min"):
            return word
        if word not in names:
            raise RuleError(f"unknown name {word} in '{formula}'")
        key = f"_{len(words)}"
        words[key] = names[word]
        return key

    text = re.sub(r"[A-Za-z][\w.]*[\w]|[A-Za-z]", hold, formula.strip())

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return node.value
        if isinstance(node, ast.Name) and node.id in words:
            return words[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in ("max", "min") and node.args \
                and not node.keywords:
            return {"max": max, "min": min}[node.func.id](walk(arg) for arg in node.args)
        raise RuleError(f"'{formula}' is not plain arithmetic")

    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise RuleError(f"'{formula}' is not plain arithmetic") from None
    try:
        return walk(tree)
    except ZeroDivisionError:
        raise RuleError(f"'{formula}' divides by zero") from None


def holds(condition, names):
    """(whether it holds, left value, right value) of 'FORMULA >= FORMULA' and the like."""
    parts = re.split(r"(>=|<=|>|<)", condition)
    if len(parts) != 3:
        raise RuleError(f"'{condition}' is not one comparison")
    left, sign, right = parts
    low, high = evaluate(left, names), evaluate(right, names)
    return COMPARISONS[sign](low, high), low, high


def _tracks(tracks, row, path):
    """Track counts and indices are whole and every track lies inside the row."""
    height = row["height_um"]
    if tracks["met1_count"] < 1:
        raise RuleError(f"{path}: [tracks] met1_count = {tracks['met1_count']} is not a count of tracks")
    last = tracks["met1_y_offset_um"] + (tracks["met1_count"] - 1) * tracks["met1_y_pitch_um"]
    if last >= height:
        raise RuleError(f"{path}: [tracks] met1 track {tracks['met1_count'] - 1} at {last:g} um lies outside the "
                        f"{height:g} um row")
    indices = tracks["route_tracks"]
    for index in [tracks["gate_track"], *indices]:
        if not isinstance(index, int) or isinstance(index, bool):
            raise RuleError(f"{path}: [tracks] li1 track {index!r} is not a whole number")
        y = tracks["li1_y_offset_um"] + index * tracks["li1_y_pitch_um"]
        if not 0 < y < height:
            raise RuleError(f"{path}: [tracks] li1 track {index} at {y:g} um lies outside the {height:g} um row")
    if len(set(indices)) != len(indices) or indices != sorted(indices):
        raise RuleError(f"{path}: [tracks] route_tracks {indices} must rise and name each track once")


def _layers(row, path):
    for key, choices in LAYER_CHOICES.items():
        if row[key] not in choices:
            told = "; ".join(f"{name}: {reason}" for name, reason in choices.items())
            raise RuleError(f"{path}: [row] {key} = {row[key]!r} cannot be drawn ({told})")


def load(path=TABLE):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RuleError(f"{path}: no such rule table") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RuleError(f"{path}: cannot be read ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: {error}") from None
    if unknown := sorted(set(table) - {"row", "tracks", "devices", "kit", "derived", "checks"}):
        raise RuleError(f"{path}: unknown tables {', '.join(unknown)}")
    row = _section(table, "row", ROW_KEYS, path)
    tracks = _section(table, "tracks", TRACK_KEYS, path)
    devices = _section(table, "devices", DEVICE_KEYS, path)
    kit = _section(table, "kit", dict.fromkeys(KIT_RULES, float), path)
    _layers(row, path)
    _tracks(tracks, row, path)
    numbers = {key: value for key, value in (row | tracks | devices).items()
               if isinstance(value, (int, float)) and not isinstance(value, bool)}
    names = {key.removesuffix("_um"): value for key, value in numbers.items()}
    names["height"] = row["height_um"]
    names |= kit
    derived = {}
    for name, entry in _entries(table, "derived", DERIVED, ("value", "from"), path).items():
        value, formula = entry["value"], entry["from"]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not isinstance(formula, str):
            raise RuleError(f"{path}: [derived.{name}] value must be a number and from a formula")
        try:
            computed = evaluate(formula, names)
        except RuleError as error:
            raise RuleError(f"{path}: [derived.{name}] {error}") from None
        if abs(computed - value) > TOLERANCE:
            raise RuleError(f"{path}: [derived.{name}] value {value} differs from {formula} = {computed:.6g}")
        names[name] = derived[name] = float(value)
    _checks(_entries(table, "checks", CHECKS, ("rule", "holds"), path), names, path)
    grid = row["grid_um"]
    for name, value in {**row, **tracks, **devices, **kit, **derived}.items():
        if isinstance(value, float) and name not in ("li.6", "nsd.10b") and abs(value / grid - round(value / grid)) > 1e-6:
            raise RuleError(f"{path}: {name} = {value} is off the {grid} um grid")
    return Rules(row, tracks, devices, kit, derived, path)


def _entries(table, section, required, keys, path):
    """The named entries of a section, each a table of exactly the given keys, in the order required."""
    entries = table.get(section)
    if not isinstance(entries, dict):
        raise RuleError(f"{path}: no [{section}] tables")
    if unknown := sorted(set(entries) - set(required)):
        raise RuleError(f"{path}: unknown {section} entries {', '.join(unknown)}")
    for name in required:
        if not isinstance(entries.get(name), dict) or set(entries[name]) != set(keys):
            raise RuleError(f"{path}: [{section}.{name}] needs exactly {' and '.join(keys)}")
    return {name: entries[name] for name in required}


def _checks(entries, names, path):
    """Each check of the template against a kit rule must hold."""
    for name, entry in entries.items():
        if not all(isinstance(text, str) for text in entry.values()):
            raise RuleError(f"{path}: [checks.{name}] rule and holds must be text")
        try:
            held, left, right = holds(entry["holds"], names)
        except RuleError as error:
            raise RuleError(f"{path}: [checks.{name}] {error}") from None
        if not held:
            raise RuleError(f"{path}: [checks.{name}] {entry['holds']} fails ({left:.6g} against {right:.6g}), "
                            f"so the row breaks {entry['rule']}")
