# ------------------------------------------------------------------
# netlist.py        Reader of sized SPICE cell netlists
# ------------------------------------------------------------------
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import OgtopError

PARAMETERS = {"w", "l", "nf"}
SCALES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1.0}


class NetlistError(OgtopError):
    pass


@dataclass(frozen=True)
class Device:
    """A transistor card. width_um is the total width over every finger, not the width of one finger."""

    name: str
    kind: str  # "n" or "p"
    drain: str
    gate: str
    source: str
    body: str
    width_um: float
    length_um: float
    line: int = 0  # file line of the device card
    fingers: int = 0  # nf of the card, 0 when the generator chooses


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    devices: tuple
    path: Path

    def where(self, device):
        return f"{self.path}: line {device.line}"


def number(word, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)", word.lower())
    if not match:
        raise NetlistError(f"{where}: '{word}' is not a number")
    return float(match[1]) * SCALES[match[2]]


def microns(word, where):
    """A size as the kit's netlists write it: plain microns, or metres with a unit suffix."""
    value = number(word, where)
    if value <= 0:
        raise NetlistError(f"{where}: size {word} is not positive")
    return value * 1e6 if value < 1e-3 else value


def count(word, where):
    """A finger count as nf gives it, a whole number of one or more."""
    if not re.fullmatch(r"\d+", word) or int(word) < 1:
        raise NetlistError(f"{where}: nf = {word} is not a finger count of one or more (w is the total width over "
                           f"all fingers)")
    return int(word)


def _cards(text, path):
    """Each card as its words with their file lines, continuation lines joined to the card they continue."""
    cards = []
    for number_, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        continued = line.startswith("+")
        words = [(number_, word) for word in re.sub(r"\s*=\s*", "=", line.removeprefix("+")).split()]
        if continued:
            if not cards:
                raise NetlistError(f"{path}: line {number_}: a continuation line has nothing to continue")
            cards[-1] += words
        else:
            cards.append(words)
    return cards


def _parameters(words, path):
    values = {}
    for number_, word in words:
        key, value = word.lower().split("=", 1)
        if key in values:
            raise NetlistError(f"{path}: line {number_}: {key} is given twice")
        values[key] = (number_, value)
    return values


def read(path, models, name=None):
    """The subcircuit NAME (or the only one) of a cell netlist. models maps a kit device name to 'n' or 'p'."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such netlist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot be read ({error})") from None
    found, current = {}, None
    for card in _cards(text, path):
        number_ = card[0][0]
        where = f"{path}: line {number_}"
        words = [word for _, word in card]
        line = " ".join(words)
        head = words[0].lower()
        if head == ".subckt":
            if current or len(words) < 2:
                raise NetlistError(f"{where}: '.subckt' needs a name and may not nest")
            if words[1] in found:
                raise NetlistError(f"{where}: a second '.subckt {words[1]}'")
            ports = [word for word in words[2:] if "=" not in word]
            if len(set(ports)) != len(ports):
                raise NetlistError(f"{where}: a port is named twice")
            current = {"name": words[1], "ports": ports, "devices": []}
        elif head == ".ends":
            if not current:
                raise NetlistError(f"{where}: '.ends' with no '.subckt'")
            if len(words) > 1 and words[1] != current["name"]:
                raise NetlistError(f"{where}: '.ends {words[1]}' closes '.subckt {current['name']}'")
            found[current["name"]] = Subckt(current["name"], tuple(current["ports"]), tuple(current["devices"]), path)
            current = None
        elif head[0] in "xm":
            if not current:
                raise NetlistError(f"{where}: a device outside any '.subckt'")
            nodes = [word for word in words[1:] if "=" not in word]
            values = _parameters([item for item in card[1:] if "=" in item[1]], path)
            if len(nodes) != 5:
                raise NetlistError(f"{where}: a transistor needs drain, gate, source, body and model")
            model = nodes[4]
            if model not in models:
                raise NetlistError(f"{where}: unknown device model {model}; the library draws {', '.join(sorted(models))}")
            for key, (place, _) in values.items():
                if key not in PARAMETERS:
                    raise NetlistError(f"{path}: line {place}: {key} is not read; a transistor takes w (its total "
                                       f"width), l and optionally nf")
            if missing := [key for key in ("w", "l") if key not in values]:
                raise NetlistError(f"{where}: a transistor needs {' and '.join(missing)}")
            if any(device.name == words[0] for device in current["devices"]):
                raise NetlistError(f"{where}: a second device named {words[0]}")
            sizes = [microns(values[key][1], f"{path}: line {values[key][0]}") for key in ("w", "l")]
            fingers = 0
            if "nf" in values:
                fingers = count(values["nf"][1], f"{path}: line {values['nf'][0]}")
            current["devices"].append(Device(words[0], models[model], *nodes[:4], *sizes, number_, fingers))
        elif head.startswith("."):
            raise NetlistError(f"{where}: '{words[0]}' is not read in a cell netlist")
        else:
            raise NetlistError(f"{where}: cannot read '{line}'")
    if current:
        raise NetlistError(f"{path}: '.subckt {current['name']}' has no '.ends'")
    if not found:
        raise NetlistError(f"{path}: no '.subckt'")
    if name is None:
        if len(found) != 1:
            raise NetlistError(f"{path}: {len(found)} subcircuits; name the one wanted")
        return next(iter(found.values()))
    if name not in found:
        raise NetlistError(f"{path}: no '.subckt {name}'")
    return found[name]
