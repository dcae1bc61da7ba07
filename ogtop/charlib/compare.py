# ------------------------------------------------------------------
# compare.py        Two Liberty files compared value by value
# ------------------------------------------------------------------
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from ..errors import OgtopError
from . import CharlibError
from .verilog import read_liberty

COMMAND = "python -m ogtop.charlib.compare"

# tolerances: a share of the reference value, or a floor in the file's units (ns, pJ), whichever is larger
SHARE = 0.005
DELAY_FLOOR_NS  = 0.5e-3
ENERGY_FLOOR_PJ = 0.05e-3

DELAY_TABLES  = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY_TABLES = ("rise_power", "fall_power")
KINDS = {"delay": DELAY_FLOOR_NS, "energy": ENERGY_FLOOR_PJ, "other": 0.0}

# groups told apart by an attribute rather than by their arguments
NAMED_BY = ("related_pin", "when")


@dataclass
class Difference:
    kind: str
    where: str
    reference: float
    found: float

    @property
    def size(self):
        return abs(self.found - self.reference)

    @property
    def share(self):
        return self.size / abs(self.reference) if self.reference else (0.0 if not self.size else float("inf"))

    @property
    def allowed(self):
        return self.size <= max(SHARE * abs(self.reference), KINDS[self.kind])


def kind_of(group, name):
    if name == "values" and group in DELAY_TABLES:
        return "delay"
    if name == "values" and group in ENERGY_TABLES:
        return "energy"
    return "other"


def label(group):
    named = [f"{key} {group.simple[key]}" for key in NAMED_BY if key in group.simple]
    return " ".join([group.kind, *group.args, *named])


def flatten(group, where, found):
    """Every simple and complex attribute under group, by where it stands, as a list of words."""
    for name, value in group.simple.items():
        found[f"{where} / {name}"] = (group.kind, name, [value])
    for name, lists in group.complex.items():
        for index, arguments in enumerate(lists):
            key = f"{where} / {name}" + (f" #{index + 1}" if len(lists) > 1 else "")
            found[key] = (group.kind, name, [word.strip() for argument in arguments for word in argument.split(",")])
    seen = {}
    for child in group.groups:
        key = f"{where} / {label(child)}"
        seen[key] = seen.get(key, 0) + 1
        if seen[key] > 1:
            key += f" #{seen[key]}"
        flatten(child, key, found)
    return found


def number(word):
    try:
        return float(word)
    except ValueError:
        return None


def compare(reference_path, found_path):
    """(differences of every number, faults) of found_path against reference_path.

    A fault is an attribute or group that stands in one file alone, a list of another length, or a word that is
    not a number and differs.
    """
    reference = flatten(read_liberty(reference_path), "library", {})
    found = flatten(read_liberty(found_path), "library", {})
    faults = [f"{key}: in {reference_path} only" for key in reference if key not in found]
    faults += [f"{key}: in {found_path} only" for key in found if key not in reference]
    differences = []
    for key, (group, name, words) in reference.items():
        if key not in found:
            continue
        others = found[key][2]
        if len(words) != len(others):
            faults.append(f"{key}: {len(words)} values in {reference_path}, {len(others)} in {found_path}")
            continue
        for index, (word, other) in enumerate(zip(words, others)):
            place = key + (f" [{index}]" if len(words) > 1 else "")
            value, value_found = number(word), number(other)
            if value is None or value_found is None:
                if word != other:
                    faults.append(f"{place}: {word!r} in {reference_path}, {other!r} in {found_path}")
                continue
            differences.append(Difference(kind_of(group, name), place, value, value_found))
    return differences, faults


def largest(differences, kind):
    """(largest absolute difference, largest share) of one kind, the first of equals, or None where there is none."""
    chosen = [difference for difference in differences if difference.kind == kind]
    if not chosen:
        return None
    by_size, by_share = chosen[0], chosen[0]
    for difference in chosen[1:]:
        if difference.size > by_size.size:
            by_size = difference
        if difference.share > by_share.share:
            by_share = difference
    return by_size, by_share


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------
UNITS = {"delay": (1e3, "ps"), "energy": (1e3, "fJ"), "other": (1.0, "")}
NAMES = {"delay": "delay and slew", "energy": "energy", "other": "other values"}


def told(difference):
    scale, unit = UNITS[difference.kind]
    share = f"{difference.share * 100:.3f} %" if difference.reference else "of a zero"
    return (f"{difference.size * scale:.4g}{(' ' + unit) if unit else ''} ({share}) at {difference.where}, "
            f"{difference.reference:g} against {difference.found:g}")


def report(differences, faults):
    lines = []
    for kind in KINDS:
        picked = largest(differences, kind)
        count = sum(difference.kind == kind for difference in differences)
        if picked is None:
            lines.append(f"{NAMES[kind]}: no value")
            continue
        outside = sum(difference.kind == kind and not difference.allowed for difference in differences)
        lines.append(f"{NAMES[kind]}: {count} values, {outside} outside tolerance")
        lines.append(f"  largest difference {told(picked[0])}")
        lines.append(f"  largest share {told(picked[1])}")
    lines += [f"outside tolerance: {told(difference)}" for difference in differences
              if not difference.allowed]
    lines += [f"fault: {fault}" for fault in faults]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Compare a Liberty file with a reference, value by "
                                     "value, within 0.5 % or 0.5 ps for delays and slews and 0.05 fJ for energies.")
    parser.add_argument("reference", type=Path, help="the committed Liberty, lib/ogtop_CORNER.lib")
    parser.add_argument("found", type=Path, help="the Liberty to judge")
    options = parser.parse_args(argv)
    try:
        differences, faults = compare(options.reference, options.found)
    except (CharlibError, OgtopError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in report(differences, faults):
        print(line)
    if not differences:
        print(f"error: {options.reference} holds no number to compare", file=sys.stderr)
        return 1
    agree = not faults and all(difference.allowed for difference in differences)
    print(f"{options.found}: {'agrees with' if agree else 'differs from'} {options.reference}")
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main())
