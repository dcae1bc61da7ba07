# ------------------------------------------------------------------
# pin_access.py     Set-up and check of the OpenROAD pin access run
# ------------------------------------------------------------------
import argparse
import os
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from ogtop import ROOT
from ogtop import rules as rule_table
from ogtop.errors import OgtopError, failed

OUT          = ROOT / "build" / "pin_access"
CELL_LEFS    = ROOT / "build" / "lef"
SITE_LEF     = ROOT / "lef" / "site.lef"
KIT          = Path("platforms") / "sky130hs"
TECH_LEF     = KIT / "lef" / "sky130_fd_sc_hs.tlef"
KIT_TRACKS   = KIT / "make_tracks.tcl"

# one row of each, bottom to top, so N and FS rows alternate as in a block
ORIENTATIONS = ("N", "FS", "FN", "S")
SUPPLY       = {"POWER", "GROUND"}
FIELDS       = ("instance", "cell", "orient", "pin", "direction", "access_points", "preferred", "via", "left",
                "right")
COUNTS       = ("access_points", "preferred", "via")

# Messages of the detailed router's pin access that leave a pin without access. DRT-0073,
# DRT-0085, DRT-0086 and DRT-0276 are errors, DRT-0066 and DRT-0087 are warnings.
UNREACHED = {
    "DRT-0066": "a cell skipped for want of pin shapes",
    "DRT-0073": "no access point for an instance pin",
    "DRT-0085": "no access pattern for a row of instances",
    "DRT-0086": "a pin without any access point",
    "DRT-0087": "no access pattern for a unique instance",
    "DRT-0276": "no access pattern for a row of instances",
}
FINISHED     = "DRT-0166"
NO_ACCESS    = re.compile(r"#stdCellPinNoAp\s*=\s*(\S*)")


class PinAccessError(OgtopError):
    pass


# ------------------------------------------------------------------
# Library
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Macro:
    name: str
    kind: str
    pins: dict        # signal pin name to its direction


def read_macros(paths):
    """The macros of LEF files by name, with their signal pins."""
    macros = {}
    for path in map(Path, paths):
        try:
            text = path.read_text()
        except OSError as error:
            raise PinAccessError(f"{path}: {error.strerror}") from None
        name, kind, pins, pin = None, "", {}, None
        for number, line in enumerate(text.splitlines(), 1):
            words = line.replace(";", " ").split()
            if not words:
                continue
            if words[0] == "MACRO" and len(words) == 2:
                name, kind, pins, pin = words[1], "", {}, None
            elif name is None:
                continue
            elif words[0] == "CLASS" and pin is None:
                kind = " ".join(words[1:])
            elif words[0] == "PIN" and len(words) == 2:
                pin = {"name": words[1], "direction": "INOUT", "use": "SIGNAL"}
            elif words[0] == "DIRECTION" and pin is not None and len(words) >= 2:
                pin["direction"] = words[1]
            elif words[0] == "USE" and pin is not None and len(words) >= 2:
                pin["use"] = words[1]
            elif words[0] == "END" and pin is not None and words[1:] == [pin["name"]]:
                if pin["use"] not in SUPPLY:
                    pins[pin["name"]] = pin["direction"]
                pin = None
            elif words[0] == "END" and words[1:] == [name]:
                if name in macros:
                    raise PinAccessError(f"{path}:{number}: macro {name} is defined twice")
                macros[name] = Macro(name, kind, dict(pins))
                name = None
        if name is not None:
            raise PinAccessError(f"{path}: macro {name} has no END line")
    return macros


def cell_lefs(folder):
    """The LEF files of a folder that hold a macro, in name order."""
    return [path for path in sorted(Path(folder).glob("*.lef"))
            if any(line.startswith("MACRO ") for line in path.read_text().splitlines())]


def library(macros):
    """(logic cells, tap cells, fill cells) by name."""
    logic = sorted(name for name, macro in macros.items() if macro.pins)
    taps  = sorted(name for name, macro in macros.items() if not macro.pins and macro.kind == "CORE WELLTAP")
    fills = sorted(name for name, macro in macros.items() if not macro.pins and macro.kind == "CORE SPACER")
    for label, names in (("logic cell", logic), ("tap cell", taps), ("fill cell", fills)):
        if not names:
            raise PinAccessError(f"no {label} among the macros {', '.join(sorted(macros)) or '(none)'}")
    return logic, taps, fills


# ------------------------------------------------------------------
# Set-up of the OpenROAD run
# ------------------------------------------------------------------

def site_size(path, name):
    """(width, height) in um of a SITE in a LEF file."""
    words, inside = [], False
    for line in Path(path).read_text().splitlines():
        parts = line.replace(";", " ").split()
        if parts[:2] == ["SITE", name]:
            inside = True
        elif inside and parts[:1] == ["SIZE"] and len(parts) == 4 and parts[2] == "BY":
            words = parts
        elif inside and parts[:2] == ["END", name]:
            break
    if not words:
        raise PinAccessError(f"{path}: no SIZE of site {name}")
    return float(words[1]), float(words[3])


def tcl_word(value):
    text = str(value)
    if any(mark in text for mark in "{}\\\n"):
        raise PinAccessError(f"cannot quote {text!r} for Tcl")
    return "{" + text + "}"


def setup(out=OUT, lef_folder=CELL_LEFS, site_lef=SITE_LEF, flow_home=None, rules=None):
    """Write setup.tcl for flow/pin_access.tcl, and return its path."""
    rules = rules or rule_table.load()
    flow_home = flow_home or os.environ.get("FLOW_HOME")
    if not flow_home:
        raise PinAccessError("FLOW_HOME is not set; it names the flow folder of OpenROAD-flow-scripts")
    tech_lef, kit_tracks = Path(flow_home) / TECH_LEF, Path(flow_home) / KIT_TRACKS
    for path in (tech_lef, kit_tracks, site_lef):
        if not Path(path).is_file():
            raise PinAccessError(f"{path}: no such file")

    lefs = cell_lefs(lef_folder)
    if not lefs:
        raise PinAccessError(f"{lef_folder}: no cell LEF; make cells draws them")
    logic, taps, fills = library(read_macros(lefs))

    # lef/site.lef is the committed copy, so a site left behind by a change of row.toml is caught here
    site = rules.row["site"]
    width, height = site_size(site_lef, site)
    if (round(width * rule_table.NM), round(height * rule_table.NM)) != (rules.site, rules.height):
        raise PinAccessError(f"{site_lef}: site {site} is {width:g} by {height:g} um, rules/row.toml has "
                             f"{rules.row['site_width_um']:g} by {rules.row['height_um']:g} um")

    tracks = rules.tracks
    met1 = (f"-x_offset {tracks['met1_x_offset_um']:g} -x_pitch {tracks['met1_x_pitch_um']:g} "
            f"-y_offset {tracks['met1_y_offset_um']:g} -y_pitch {tracks['met1_y_pitch_um']:g}")
    out = Path(out)
    values = [
        ("tech_lef",     tcl_word(tech_lef)),
        ("kit_tracks",   tcl_word(kit_tracks)),
        ("site_lef",     tcl_word(Path(site_lef).resolve())),
        ("cell_lefs",    " ".join(tcl_word(path.resolve()) for path in lefs)),
        ("site_name",    tcl_word(site)),
        ("logic_cells",  " ".join(logic)),
        ("tap_cells",    " ".join(taps)),
        ("fill_cells",   " ".join(fills)),
        ("orientations", " ".join(ORIENTATIONS)),
        ("met1_tracks",  met1),
        ("report",       tcl_word((out / "report.txt").resolve())),
        ("def_file",     tcl_word((out / "placement.def").resolve())),
    ]
    lines = ["# setup.tcl: written by flow/pin_access.py setup from rules/row.toml and the LEFs"]
    lines += [f"set {name:<13} [list {value}]" for name, value in values]
    out.mkdir(parents=True, exist_ok=True)
    path = out / "setup.tcl"
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Access:
    instance: str
    cell: str
    orient: str
    pin: str
    direction: str
    access_points: int
    preferred: int
    via: int
    left: str
    right: str


def read_report(path):
    """The instance pins of a pin access report, every line read or an error."""
    path = Path(path)
    if not path.is_file():
        raise PinAccessError(f"{path}: no pin access report; make pin-access writes it")
    entries, end = [], None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        if end is not None:
            raise PinAccessError(f"{where}: a line after the end line")
        if words[0] == "end":
            if len(words) != 2 or not words[1].isdigit():
                raise PinAccessError(f"{where}: cannot read the end line {line.strip()!r}")
            end = int(words[1])
            continue
        if len(words) != len(FIELDS):
            raise PinAccessError(f"{where}: {len(words)} fields where {len(FIELDS)} are expected: {line.strip()!r}")
        entry = dict(zip(FIELDS, words))
        for name in COUNTS:
            if not (entry[name].isascii() and entry[name].isdigit()):
                raise PinAccessError(f"{where}: {name} is {entry[name]!r}, not a whole number: {line.strip()!r}")
            entry[name] = int(entry[name])
        if entry["orient"] not in ORIENTATIONS:
            raise PinAccessError(f"{where}: orientation {entry['orient']!r} is none of {', '.join(ORIENTATIONS)}")
        entries.append(Access(**entry))
    if end is None:
        raise PinAccessError(f"{path}: no end line, so the report was cut short")
    if end != len(entries):
        raise PinAccessError(f"{path}: the end line counts {end} instance pins, the report holds {len(entries)}")
    return entries


def read_log(path):
    """(faults, other warnings) in an OpenROAD log of the pin access run."""
    path = Path(path)
    if not path.is_file():
        return [f"{path}: no OpenROAD log"], []
    faults, warnings, finished = [], [], False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        where = f"{path}:{number}"
        named = [code for code in UNREACHED if code in text]
        if named:
            faults.append(f"{where}: {UNREACHED[named[0]]}: {text}")
        elif text.startswith(("[ERROR", "[CRITICAL", "Error:")):
            faults.append(f"{where}: OpenROAD error: {text}")
        elif text.startswith("[WARNING"):
            warnings.append(text)
        elif found := NO_ACCESS.match(text):
            if found.group(1) != "0":
                faults.append(f"{where}: standard cell pins without an access point: {text}")
        if FINISHED in text:
            finished = True
    if not finished:
        faults.append(f"{path}: pin access did not finish ({FINISHED} is missing)")
    return faults, warnings


def check(report, log, lefs):
    """(entries, warnings) of a run whose every logic pin is reached, or PinAccessError with every fault."""
    macros = read_macros(lefs)
    logic, _, _ = library(macros)
    faults, warnings = read_log(log)
    try:
        entries = read_report(report)
    except PinAccessError as error:
        raise PinAccessError("\n".join([str(error)] + faults)) from None

    # each instance pin
    for entry in entries:
        told = f"{entry.instance} ({entry.cell} {entry.orient}) pin {entry.pin}"
        macro = macros.get(entry.cell)
        if entry.cell not in logic or entry.pin not in macro.pins:
            faults.append(f"{told}: not a signal pin of a logic cell in the LEFs")
            continue
        if entry.direction != macro.pins[entry.pin]:
            faults.append(f"{told}: direction {entry.direction}, where the LEF has {macro.pins[entry.pin]}")
        if entry.access_points < 1:
            faults.append(f"{told}: no access point")
        if entry.preferred < 1:
            faults.append(f"{told}: no access point chosen in its row")
        if entry.via < 1:
            faults.append(f"{told}: its chosen access point takes no via from met1")

    # each logic pin in each orientation
    placed = {(entry.cell, entry.orient, entry.pin) for entry in entries}
    for cell in logic:
        for orient in ORIENTATIONS:
            for pin in macros[cell].pins:
                if (cell, orient, pin) not in placed:
                    faults.append(f"{cell} {orient} pin {pin}: missing from the report")

    if faults:
        raise PinAccessError("\n".join(faults))
    return entries, warnings


def summary(entries):
    """The least counts of each cell pin in each orientation, as table lines."""
    least = {}
    for entry in entries:
        key = (entry.cell, entry.orient, entry.pin)
        count, instances = least.get(key, (entry.access_points, 0))
        least[key] = (min(count, entry.access_points), instances + 1)
    order = {orient: index for index, orient in enumerate(ORIENTATIONS)}
    lines = [f"{'cell':<18} {'orient':<6} {'pin':<5} {'instances':>9} {'access points':>13}"]
    for (cell, orient, pin), (count, instances) in sorted(least.items(),
                                                          key=lambda item: (item[0][0], order[item[0][1]], item[0][2])):
        lines.append(f"{cell:<18} {orient:<6} {pin:<5} {instances:>9} {count:>13}")
    return lines


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow/pin_access.py",
                                     description="Set up and check the OpenROAD pin access run.")
    parser.add_argument("step", choices=["setup", "check"])
    parser.add_argument("--out", default=str(OUT), help="folder of setup.tcl, report.txt and openroad.log")
    parser.add_argument("--lef", default=str(CELL_LEFS), help="folder of the cell LEFs")
    parser.add_argument("--site", default=str(SITE_LEF), help="LEF file of the site")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        if args.step == "setup":
            print(f"pin access set-up: {setup(out, args.lef, args.site)}")
            return 0
        lefs = cell_lefs(args.lef)
        entries, warnings = check(out / "report.txt", out / "openroad.log", lefs)
    except PinAccessError as error:
        print(f"error: {error}".replace("\n", "\nerror: "), file=sys.stderr)
        return 1
    except OSError as error:
        return failed(error)
    for warning, times in Counter(warnings).items():
        print(f"note: OpenROAD warned{f' {times} times' if times > 1 else ''}: {warning}")
    print("\n".join(summary(entries)))
    print(f"pin access: {len(entries)} instance pins, each with an access point")
    return 0


if __name__ == "__main__":
    sys.exit(main())
