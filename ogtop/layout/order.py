# ------------------------------------------------------------------
# order.py          Orderings kept for sized variants, and seeds
# ------------------------------------------------------------------
import itertools
import json
from pathlib import Path

from . import LayoutError
from .common import PlanError, licon_column
from .fold import Finger
from .plan import upper_pads


class CacheError(LayoutError):
    pass


def rows_of(placement):
    """A placement's ordering as {row: [[device, finger index, flipped], ...]} from left to right."""
    rows = {}
    for one in sorted(placement.fingers, key=lambda one: one.x):
        rows.setdefault(one.finger.row, []).append([one.finger.device, one.finger.index, one.flipped])
    return rows


def indexed(fingers, rows):
    """A stored ordering as finger indices, or None where the fingers do not match it."""
    where = {(finger.device, finger.index): n for n, finger in enumerate(fingers)}
    found = {}
    if not isinstance(rows, dict) or set(rows) != {finger.row for finger in fingers}:
        return None
    for row, ordering in rows.items():
        try:
            found[row] = [(where[device, index], flipped) for device, index, flipped in ordering]
        except (KeyError, TypeError, ValueError):
            return None
        if not found[row] or any(not isinstance(flipped, bool) or fingers[n].row != row for n, flipped in found[row]):
            return None
    if sorted(n for ordering in found.values() for n, _ in ordering) != list(range(len(fingers))):
        return None
    return found


# ------------------------------------------------------------------
# Keys
# ------------------------------------------------------------------
def devices(fingers):
    """Each device with its row, nets, finger count and finger width."""
    found = {}
    for finger in fingers:
        entry = found.setdefault(finger.device, [finger.row, finger.gate, finger.drain, finger.source, 0, finger.width])
        entry[4] += 1
    return found


def structure(fingers):
    """The netlist's structure and finger counts, which a stored ordering needs to be drawn at all."""
    return [[name, *entry[:5]] for name, entry in sorted(devices(fingers).items())]


def key(fingers, rules):
    """Everything that a proof of the least width depends on besides the structure.

    That is the pairs of devices of one row whose fingers differ in width (the jog pitch between them), the
    licons that fit each device's contacts, and whether every p finger is narrow enough for an upper pad.
    """
    found = devices(fingers)
    names = sorted(found)
    unequal = [[a, b] for index, a in enumerate(names) for b in names[index + 1:]
               if found[a][0] == found[b][0] and found[a][5] != found[b][5]]
    licons = {}
    for name in names:
        row, width = found[name][0], found[name][5]
        bottom = rules.nm("ndiff_bottom") if row == "n" else rules.nm("pdiff_top") - width
        try:
            licons[name] = len(licon_column(rules, row, 0, bottom, bottom + width))
        except PlanError:
            licons[name] = 0
    return {"structure": structure(fingers), "unequal": unequal, "licons": licons,
            "upper_pads": upper_pads(rules, fingers)}


# ------------------------------------------------------------------
# Store
# ------------------------------------------------------------------
class Cache:
    """Routed orderings of nominal cells in one JSON file, a build product that can be deleted at any time."""

    def __init__(self, path, writable=True):
        self.path, self.writable = Path(path), writable
        self.entries = []
        if self.path.exists():
            try:
                self.entries = json.loads(self.path.read_text())["orderings"]
                if not isinstance(self.entries, list):
                    raise TypeError("orderings is not a list")
                for entry in self.entries:
                    if not (isinstance(entry, dict) and isinstance(entry.get("key"), dict)
                            and isinstance(entry.get("rows"), dict) and isinstance(entry.get("sites"), int)
                            and isinstance(entry.get("proven"), bool)):
                        raise TypeError("an entry lacks its key, rows, sites or proven")
            except (ValueError, KeyError, TypeError) as error:
                raise CacheError(f"{self.path}: not an ordering cache ({error}); delete it to start anew") from None

    def find(self, fingers, rules):
        """The stored entry of this whole key, else the first of this structure, and whether the whole key
        matches; (None, False) where none is."""
        wanted, shape = key(fingers, rules), structure(fingers)
        for entry in self.entries:
            if entry["key"] == wanted:
                return entry, True
        for entry in self.entries:
            if entry["key"].get("structure") == shape:
                return entry, False
        return None, False

    def keep(self, name, fingers, rules, placement, proven):
        """Store a routed ordering under its whole key, in place of any stored there; a read-only cache keeps none."""
        if not self.writable:
            return
        wanted = key(fingers, rules)
        self.entries = [entry for entry in self.entries if entry["key"] != wanted]
        self.entries.append({"cell": name, "key": wanted, "rows": rows_of(placement), "sites": placement.sites,
                             "proven": proven})
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.path.write_text(json.dumps({"orderings": self.entries}, indent=1) + "\n")


# ------------------------------------------------------------------
# Seeds of folded cells
# ------------------------------------------------------------------
def shared_count(fingers):
    """The finger count that every device shares, or None where they differ."""
    counts = {entry[4] for entry in devices(fingers).values()}
    return counts.pop() if len(counts) == 1 else None


def single(fingers):
    """One finger of each device, at its finger width, for the one-finger ordering."""
    seen, found = set(), []
    for finger in fingers:
        if finger.device not in seen:
            seen.add(finger.device)
            found.append(Finger(finger.device, finger.row, finger.gate, finger.drain, finger.source, finger.width,
                                finger.device, 0))
    return found


def seeds(fingers, one_finger_rows):
    """Orderings built from the one-finger ordering, best first: fewest diffusion breaks, then most columns shared.

    With two fingers a device, each row also comes as the one-finger row split at a device boundary, with
    each part followed by its mirror image on its outer side (as Y [B1] n1 [B2] VGND [B2] n1 [B1] Y), which
    keeps every contact of a net of one row together. The side-by-side seed is always among them.
    """
    count = shared_count(fingers)
    options = {row: [side_by_side(fingers, {row: ordering})[row]] for row, ordering in one_finger_rows.items()}
    if count == 2:
        by_device = {}
        for n, finger in enumerate(fingers):
            by_device.setdefault(finger.device, []).append(n)
        for row, ordering in one_finger_rows.items():
            steps = [(device, bool(flipped)) for device, _, flipped in ordering]
            for split in range(len(steps) + 1):
                left, right = steps[:split], steps[split:]
                sequence = mirrored(left) + left + right + mirrored(right)
                seen, placed = {}, []
                for device, flipped in sequence:
                    index = seen.get(device, 0)
                    seen[device] = index + 1
                    members = sorted(by_device[device], key=lambda n: fingers[n].index)
                    placed.append((members[index], flipped))
                if placed not in options[row]:
                    options[row].append(placed)
    rows = sorted(options)
    found = []
    for combination in itertools.product(*(options[row] for row in rows)):
        candidate = dict(zip(rows, combination))
        found.append((breaks(fingers, candidate), -shared_columns(fingers, candidate), len(found), candidate))
    return [candidate for *_, candidate in sorted(found, key=lambda entry: entry[:3])]


def mirrored(steps):
    return [(device, not flipped) for device, flipped in reversed(steps)]


def breaks(fingers, rows):
    """Diffusion breaks of every row."""
    return sum(terminal(fingers[n], flipped, "right") != terminal(fingers[k], turned, "left")
               for ordering in rows.values() for (n, flipped), (k, turned) in zip(ordering, ordering[1:]))


def shared_columns(fingers, rows):
    """Positions where the p and n rows carry the same gate, a guess at the columns they can share."""
    if set(rows) != {"n", "p"}:
        return 0
    return sum(fingers[n].gate == fingers[k].gate for (n, _), (k, _) in zip(rows["p"], rows["n"]))


def side_by_side(fingers, one_finger_rows):
    """Each device's fingers side by side in the one-finger ordering, with the fewest diffusion breaks.

    Fingers of a device alternate their orientation, so neighbouring fingers share a terminal. A device of an
    even count ends on the net it starts on, so each device's first orientation is chosen by a walk along the
    row that keeps the fewest breaks.
    """
    by_device = {}
    for n, finger in enumerate(fingers):
        by_device.setdefault(finger.device, []).append(n)
    rows = {}
    for row, ordering in one_finger_rows.items():
        names = [device for device, _, _ in ordering]
        # states: first finger flipped or not; cost: breaks so far
        best = {False: (0, []), True: (0, [])}
        for position, name in enumerate(names):
            members = sorted(by_device[name], key=lambda n: fingers[n].index)
            step = {}
            for first in (False, True):
                placed = [(n, first ^ bool(i % 2)) for i, n in enumerate(members)]
                left = terminal(fingers[placed[0][0]], placed[0][1], "left")
                options = []
                for previous, (cost, sequence) in best.items():
                    if position and sequence:
                        right = terminal(fingers[sequence[-1][0]], sequence[-1][1], "right")
                        options.append((cost + (right != left), sequence + placed))
                    else:
                        options.append((cost, sequence + placed))
                step[first] = min(options, key=lambda option: option[0])
            best = step
        rows[row] = min(best.values(), key=lambda option: option[0])[1]
    return rows


def terminal(finger, flipped, side):
    left, right = (finger.source, finger.drain) if flipped else (finger.drain, finger.source)
    return left if side == "left" else right
