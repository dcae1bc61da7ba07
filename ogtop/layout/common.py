# ------------------------------------------------------------------
# common.py         Nets and contacts that placement and plan share
# ------------------------------------------------------------------
from ..rules import NM
from . import LayoutError

GROUND, POWER = "VGND", "VPWR"
SHIFTS = (-1, 0, 1)  # gate pad offsets, in pad_shift steps


def models(rules):
    """The kit's device models by the row each belongs in."""
    return {rules.devices["nfet"]: "n", rules.devices["pfet"]: "p"}


class PlanError(LayoutError):
    pass


def internal_nets(fingers, ports):
    """Nets that join exactly two diffusion terminals and nothing else, so a shared diffusion needs no contact."""
    count = {}
    for finger in fingers:
        for net in (finger.drain, finger.source):
            count[net] = count.get(net, 0) + 1
    gates = {finger.gate for finger in fingers}
    return {net for net, seen in count.items() if seen == 2 and net not in gates and net not in ports}


def licon_column(rules, row, x, bottom, top):
    """The licons of a diffusion contact between bottom and top of its diffusion, from the rail side inward."""
    half, size, step = rules.nm("licon.1") // 2, rules.nm("licon.1"), rules.nm("licon_pitch")
    inset, reach = rules.nm("licon.5c"), rules.nm("li.5")
    cuts = []
    if row == "n":
        limit = min(top - inset, rules.nm("ncontact_li_top") - reach)
        y = bottom + inset
        while y + size <= limit:
            cuts.append((x - half, y, x + half, y + size))
            y += step
    else:
        limit = max(bottom + inset, rules.nm("pcontact_li_bottom") + reach)
        y = top - inset
        while y - size >= limit:
            cuts.append((x - half, y - size, x + half, y))
            y -= step
    if not cuts:
        raise PlanError(f"no licon fits the {row} diffusion at x = {x / NM:g} um")
    return sorted(cuts, key=lambda cut: cut[1])


def walled(rules, row, finger_width):
    """Whether every contact of a finger this wide leaves no li1 row free between itself and its rail.

    Each drawing of a contact keeps at least the licon nearest the gate track, so the outermost routing row is
    free only where that licon alone stands li.3 clear of it.
    """
    bottom = rules.nm("ndiff_bottom") if row == "n" else rules.nm("pdiff_top") - finger_width
    cuts = licon_column(rules, row, 0, bottom, bottom + finger_width)
    reach, half_li, space = rules.nm("li.5"), rules.nm("li.1") // 2, rules.nm("li.3")
    tracks = rules.tracks["route_tracks"]
    if row == "n":
        return cuts[-1][1] - reach - (rules.li1_y(min(tracks)) + half_li) < space
    return rules.li1_y(max(tracks)) - half_li - (cuts[0][3] + reach) < space
