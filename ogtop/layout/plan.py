# ------------------------------------------------------------------
# plan.py           Front-end geometry of a placed cell
# ------------------------------------------------------------------
from dataclasses import dataclass, field

from ..rules import NM
from .common import GROUND, POWER, SHIFTS, internal_nets, licon_column


@dataclass(frozen=True)
class Shape:
    """A rectangle in nm, on a named layer, with the net it carries where that is known."""

    layer: str
    box: tuple  # (left, bottom, right, top)
    net: str = ""


@dataclass(frozen=True)
class Variant:
    """One way to draw a terminal: its li1, the cuts under it, and a cost for what it leaves out."""

    li: tuple
    cuts: tuple = ()
    cost: int = 0  # licons left out
    poly: tuple = ()  # a gate pad, whose place the router chooses


@dataclass
class Terminal:
    net: str
    x: int
    variants: list
    fits: int = 0  # diffusion licons that fit its contact


@dataclass
class Plan:
    name: str
    width: int
    height: int
    shapes: list = field(default_factory=list)  # everything but li1 and the licons of terminals
    fixed: list = field(default_factory=list)  # li1 of the rails
    terminals: list = field(default_factory=list)


def rails(rules, width):
    """Supply rails on the rail layer with li1 beneath and one mcon per site."""
    height, half_rail, half_li = rules.height, rules.row_nm("rail_width_um") // 2, rules.nm("rail_li_half")
    half_cut, site = rules.nm("ct.1") // 2, rules.site
    shapes = []
    for net, y in ((GROUND, 0), (POWER, height)):
        shapes.append(Shape(rules.row["rail_layer"], (0, y - half_rail, width, y + half_rail), net))
        shapes.append(Shape("li1", (0, y - half_li, width, y + half_li), net))
        for x in range(site // 2, width, site):
            shapes.append(Shape("mcon", (x - half_cut, y - half_cut, x + half_cut, y + half_cut), net))
    return shapes


def wells(rules, width):
    """N well and implant bands of the row, shared by every logic and fill cell."""
    height, nwell, side, edge = rules.height, rules.nm("nwell_bottom"), rules.nm("nwell_side"), rules.nm("implant_edge")
    return [Shape("nwell", (-side, nwell, width + side, height)), Shape("nsdm", (0, -edge, width, nwell)),
            Shape("psdm", (0, nwell, width, height + edge)), Shape("areaid_sc", (0, 0, width, height)),
            Shape("boundary", (0, 0, width, height))]


def build(name, placement, ports, rules):
    """Diffusion, poly, contacts and pads of a placement, and the li1 that routing must join."""
    width, height = placement.width, rules.height
    plan = Plan(name, width, height)
    shapes, fixed = plan.shapes, plan.fixed
    for shape in rails(rules, width):
        (fixed if shape.layer == "li1" else shapes).append(shape)
    shapes += wells(rules, width)
    fingers = [one.finger for one in placement.fingers]
    internal = internal_nets(fingers, set(ports))
    half_gate, gate_end = rules.nm("poly.1a") // 2, rules.nm("contacted_end")
    contact_gap = rules.nm("licon.11") + rules.nm("licon.1") // 2
    reach, half_li = rules.nm("li.5"), rules.nm("li.1") // 2
    rows = {"n": (rules.nm("ndiff_bottom"), None), "p": (None, rules.nm("pdiff_top"))}

    def span(row, finger_width):
        bottom, top = rows[row]
        return (bottom, bottom + finger_width) if row == "n" else (top - finger_width, top)

    def contact(row, x, net, finger_width):
        bottom, top = span(row, finger_width)
        cuts = licon_column(rules, row, x, bottom, top)
        if row == "p":
            cuts = cuts[::-1]
        variants, choices = [], []
        for count in range(len(cuts), 0, -1):
            choices.append(cuts[:count])
            if net not in (GROUND, POWER) and count < len(cuts):
                choices.append(cuts[len(cuts) - count:])
        for chosen in choices:
            kept = sorted(chosen, key=lambda cut: cut[1])
            count = len(kept)
            low, high = kept[0][1] - reach, kept[-1][3] + reach
            if net == GROUND:
                low = -rules.nm("rail_li_half")
            elif net == POWER:
                high = height + rules.nm("rail_li_half")
            for low, high in sorted({(a, b) for a in to_rows(low, -1) for b in to_rows(high, 1)}, key=lambda ends: ends[1] - ends[0]):
                variants.append(Variant((x - half_li, low, x + half_li, high), tuple(kept), len(cuts) - count))
        plan.terminals.append(Terminal(net, x, variants, len(cuts)))

    rows_y = [rules.li1_y(track) for track in rules.tracks["route_tracks"]]

    def to_rows(end, direction):
        """An end of a contact's li1 as drawn, and stretched to cover the routing row that it stops inside."""
        found = {end}
        for y in rows_y:
            if y - half_li < end < y + half_li:
                found.add(y + direction * half_li)
        return sorted(found)

    grid = rules.grid
    for row in ("n", "p"):
        members = sorted((one for one in placement.fingers if one.finger.row == row), key=lambda one: one.x)
        for index, one in enumerate(members):
            bottom, top = span(row, one.finger.width)
            shapes.append(Shape("diff", (one.x - half_gate, bottom, one.x + half_gate, top)))
            left = members[index - 1] if index else None
            right = members[index + 1] if index + 1 < len(members) else None
            if left is None or left.right != one.left:
                shapes.append(Shape("diff", (one.x - half_gate - gate_end, bottom, one.x - half_gate, top)))
                contact(row, one.x - half_gate - contact_gap, one.left, one.finger.width)
            if right is None or right.left != one.right:
                shapes.append(Shape("diff", (one.x + half_gate, bottom, one.x + half_gate + gate_end, top)))
                contact(row, one.x + half_gate + contact_gap, one.right, one.finger.width)
            elif right is not None:
                narrow = min(one.finger.width, right.finger.width)
                low, high = span(row, narrow)
                shapes.append(Shape("diff", (one.x + half_gate, low, right.x - half_gate, high)))
                if one.finger.width != right.finger.width:
                    wide_left = one.finger.width > right.finger.width
                    wide = one if wide_left else right
                    bottom, top = span(row, wide.finger.width)
                    reach_diff = rules.nm("poly.7")
                    box = ((one.x + half_gate, bottom, one.x + half_gate + reach_diff, top) if wide_left
                           else (right.x - half_gate - reach_diff, bottom, right.x - half_gate, top))
                    shapes.append(Shape("diff", box))
                if one.right not in internal:
                    middle = (one.x + right.x) // 2 // grid * grid
                    contact(row, middle, one.right, narrow)

    pad_half_w, pad_half_h = rules.nm("pad_width") // 2, rules.nm("pad_height") // 2
    gate_y, shift = rules.nm("gate_y"), rules.nm("pad_shift")
    half_cut = rules.nm("licon.1") // 2
    # Pads may also stand one li1 row up where every p finger leaves room, a choice of the router.
    rows_of_pads = [gate_y]
    if upper_pads(rules, fingers):
        rows_of_pads.append(rules.nm("upper_pad_y"))
    for column in placement.columns:
        x, net = column[0].x, column[0].finger.gate
        kinds = {one.finger.row for one in column}
        pad = column[0].pad
        reach_pad = pad_half_h if pad else half_gate
        low = rules.nm("poly_bottom") if "n" in kinds else gate_y - reach_pad
        high = rules.nm("poly_top") if "p" in kinds else gate_y + reach_pad
        shapes.append(Shape("poly", (x - half_gate, low, x + half_gate, high), net))
        if not pad:
            continue
        variants = []
        for pad_y in rows_of_pads:
            for centre in pad_centres(placement, column, shift):
                # an upper pad's poly reaches down over the gate track, so it joins any column
                poly = (centre - pad_half_w, gate_y - pad_half_h, centre + pad_half_w, pad_y + pad_half_h)
                cut = (centre - half_cut, pad_y - half_cut, centre + half_cut, pad_y + half_cut)
                tall = (centre - half_li, pad_y - half_cut - reach, centre + half_li, pad_y + half_cut + reach)
                wide = (centre - half_cut - reach, pad_y - half_li, centre + half_cut + reach, pad_y + half_li)
                variants += [Variant(tall, (cut,), poly=poly), Variant(wide, (cut,), poly=poly)]
        plan.terminals.append(Terminal(net, x, variants))

    # poly bars joining neighbours of one gate net along the gate track
    for row in ("n", "p"):
        members = sorted((one for one in placement.fingers if one.finger.row == row), key=lambda one: one.x)
        for one, right in zip(members, members[1:]):
            if one.joined:
                shapes.append(Shape("poly", (one.x, gate_y - half_gate, right.x, gate_y + half_gate), one.finger.gate))
    if placement.columns:
        top = rules.nm("npc_top_upper") if len(rows_of_pads) > 1 else rules.nm("npc_top")
        shapes.append(Shape("npc", (0, rules.nm("npc_bottom"), width, top)))
    return plan


def pad_centres(placement, column, shift):
    """Where the pad of a column may stand: at its gate, shifted either way, or at any column that poly bars join
    to it on the right, so that a group's pad need not sit beside the group's left neighbour."""
    found = []
    while True:
        x = column[0].x
        found += [x + step * shift for step in SHIFTS]
        joined = [one for one in column if one.joined]
        if not joined:
            return found
        row = joined[0].finger.row
        after = min(other.x for other in placement.fingers if other.finger.row == row and other.x > x)
        column = next(other for other in placement.columns if other[0].x == after)


def upper_pads(rules, fingers):
    """Whether every p finger is narrow enough for gate pads on the li1 row above the gate track."""
    widest = round(rules.devices["upper_pad_finger_um"] * NM)
    return all(finger.width <= widest for finger in fingers if finger.row == "p")


def describe(fingers, ordering):
    """A row as its diffusion nets and gates from left to right, a bar marking each diffusion break.

    ordering holds (index into fingers, flipped) from left to right.
    """
    words = []
    for k, flipped in ordering:
        finger = fingers[k]
        left, right = (finger.source, finger.drain) if flipped else (finger.drain, finger.source)
        if words and words[-1] != left:
            words.append("|")
        if not words or words[-1] != left:
            words.append(left)
        words += [f"[{finger.gate}]", right]
    return " ".join(words)
