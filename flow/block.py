# ------------------------------------------------------------------
# block.py          Platform folder of the block flow
# ------------------------------------------------------------------
"""Writes build/platform/: the kit's technology files taken from $FLOW_HOME at run time, the library's own views,
and setup.tcl, which the OpenROAD flow (flow/block.tcl) sources."""
import argparse
import os
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ogtop import ROOT
from ogtop import rules as rule_table
from ogtop.block import library as liberty_cells
from ogtop.errors import OgtopError, failed

# the pin access script beside this one reads the library's LEF
sys.path.insert(0, str(Path(__file__).resolve().parent))
from pin_access import PinAccessError, library, read_macros, tcl_word  # noqa: E402

CONFIG    = ROOT / "signoff" / "ogtop.toml"
CELL_LEFS = ROOT / "build" / "lef"
CELL_GDS  = ROOT / "build" / "gds"
SITE_LEF  = ROOT / "lef" / "site.lef"
KIT_TECH  = Path("util") / "generate_klayout_tech.py"
KIT       = Path("platforms") / "sky130hs"
KIT_FILES = {
    "tech_lef":   KIT / "lef" / "sky130_fd_sc_hs.tlef",
    "kit_tracks": KIT / "make_tracks.tcl",
    "set_rc":     KIT / "setRC.tcl",
    "rcx_rules":  KIT / "rcx_patterns.rules",
    "layers":     KIT / "sky130hs.lyp",
    "lyt":        KIT / "sky130hs.lyt",
}
TYPICAL = "tt_025C_1v80"
RENAMED_KEYS = {
    "routing-suffix":        "routing-suffix-string",
    "routing-datatype":      "routing-datatype-string",
    "via-geometry-suffix":   "via_geometry-suffix-string",
    "via-geometry-datatype": "via_geometry-datatype-string",
    "pins-suffix":           "pins-suffix-string",
    "pins-datatype":         "pins-datatype-string",
}


# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------
@dataclass
class Inputs:
    kit: dict          # key of KIT_FILES to its file under $FLOW_HOME
    klayout_tech: Path
    site_lef: Path
    lefs: dict         # cell to its LEF
    gds: dict          # cell to its GDS
    liberty: Path
    logic: list
    taps: list
    fills: list


def library_config(config):
    """The library's cells and the typical corner's Liberty, as the sign-off configuration names them."""
    config = Path(config)
    try:
        table = tomllib.loads(config.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise PinAccessError(f"{config} is missing") from None
    except UnicodeDecodeError:
        raise PinAccessError(f"{config}: is not UTF-8 text") from None
    except tomllib.TOMLDecodeError as error:
        raise PinAccessError(f"{config}: not TOML ({error})") from None
    section = table.get("library")
    cells = section.get("cells") if isinstance(section, dict) else None
    if not cells or not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
        raise PinAccessError(f"{config}: [library] names no cells")
    corners = table.get("corner") if isinstance(table.get("corner"), list) else []
    corner = next((corner for corner in corners if isinstance(corner, dict) and corner.get("name") == TYPICAL), {})
    libs = corner.get("lib")
    if not isinstance(libs, list) or len(libs) != 1 or not isinstance(libs[0], str):
        raise PinAccessError(f"{config}: no corner {TYPICAL} with one Liberty file")
    return cells, ROOT / libs[0]


def inputs(flow_home, config=CONFIG, lef_folder=CELL_LEFS, gds_folder=CELL_GDS, site_lef=SITE_LEF):
    """Every file the platform folder is made of, each found and read before anything is written."""
    flow_home = Path(flow_home)
    kit = {}
    for key, relative in KIT_FILES.items():
        kit[key] = flow_home / relative
        if not kit[key].is_file():
            raise PinAccessError(f"{kit[key]} is missing from the flow")
    klayout_tech = flow_home / KIT_TECH
    if not klayout_tech.is_file():
        raise PinAccessError(f"{klayout_tech} is missing from the flow")
    if not Path(site_lef).is_file():
        raise PinAccessError(f"{site_lef} is missing")

    # the library's own views
    cells, liberty = library_config(config)
    lefs = {cell: Path(lef_folder) / f"{cell}.lef" for cell in cells}
    gds = {cell: Path(gds_folder) / f"{cell}.gds" for cell in cells}
    for cell in cells:
        if not lefs[cell].is_file():
            raise PinAccessError(f"{lefs[cell]} is missing; make cells draws {cell}")
    macros = {}
    for cell in cells:
        try:
            found = read_macros([lefs[cell]])
        except UnicodeDecodeError:
            raise PinAccessError(f"{lefs[cell]}: is not UTF-8 text") from None
        if cell not in found:
            raise PinAccessError(f"{lefs[cell]}: holds no macro {cell}")
        macros[cell] = found[cell]
    for cell in cells:
        if not gds[cell].is_file():
            raise PinAccessError(f"{gds[cell]} is missing; make cells draws {cell}")
    if not liberty.is_file():
        raise PinAccessError(f"{liberty} is missing; make views writes it")
    timed = liberty_cells(liberty)
    missing = [cell for cell in cells if cell not in timed]
    if missing:
        raise PinAccessError(f"{liberty}: has no cell {', '.join(missing)}")
    logic, taps, fills = library(macros)
    return Inputs(kit, klayout_tech, Path(site_lef), dict(sorted(lefs.items())), dict(sorted(gds.items())),
                  liberty, logic, taps, fills)


# ------------------------------------------------------------------
# Platform folder
# ------------------------------------------------------------------
def klayout_technology(found, template, output, lef_files):
    """The kit's KLayout technology, reading the kit's technology LEF and the library's LEF."""
    command = [sys.executable, str(found.klayout_tech), "--template", str(template), "--output", str(output),
               "--lef-files", *map(str, lef_files), "--reference-dir", str(ROOT / "build" / "block")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode or not output.exists():
        told = " ".join((done.stderr or done.stdout).split()) or f"exit status {done.returncode}"
        raise PinAccessError(f"the KLayout technology was not written: {told}")
    # The kit's template names the LEF/DEF suffixes with keys that this KLayout no longer reads, so
    # routing and vias would land on numbered layers; they are renamed to the keys it reads.
    text = output.read_text()
    for old, new in RENAMED_KEYS.items():
        text = text.replace(f"<{old}>", f"<{new}>").replace(f"</{old}>", f"</{new}>")
    if "<special-routing-suffix-string>" not in text:
        text = text.replace("<produce-routing>", "<special-routing-suffix-string>.drawing</special-routing-suffix-string>"
                            "<special-routing-datatype-string>0</special-routing-datatype-string><produce-routing>")
    # outlines, placement blockages and regions have no layer of the kit
    for kind in ("cell-outlines", "placement-blockages", "regions"):
        text = text.replace(f"<produce-{kind}>true</produce-{kind}>", f"<produce-{kind}>false</produce-{kind}>")
    output.write_text(text)


def write(found, out, folder, rules):
    """The platform folder written into folder, its paths naming out, where it will be moved."""
    (folder / "lef").mkdir(parents=True)
    (folder / "gds").mkdir()
    kit = {}
    for key, source in found.kit.items():
        shutil.copyfile(source, folder / source.name)
        kit[key] = out / source.name
    shutil.copyfile(found.site_lef, folder / "lef" / "site.lef")
    for path in found.lefs.values():
        shutil.copyfile(path, folder / "lef" / path.name)
    for path in found.gds.values():
        shutil.copyfile(path, folder / "gds" / path.name)
    shutil.copyfile(found.liberty, folder / found.liberty.name)

    site_lef = out / "lef" / "site.lef"
    cell_lefs = [out / "lef" / path.name for path in found.lefs.values()]
    klayout_technology(found, folder / kit["lyt"].name, folder / "ogtop.lyt",
                       [kit["tech_lef"], site_lef, *cell_lefs])

    tracks = rules.tracks
    variables = {
        "tech_lef": kit["tech_lef"], "site_lef": site_lef, "cell_lefs": cell_lefs,
        "liberty": out / found.liberty.name, "gds_files": [out / "gds" / path.name for path in found.gds.values()],
        "kit_tracks": kit["kit_tracks"], "set_rc": kit["set_rc"], "lyt": out / "ogtop.lyt",
        "site_name": rules.row["site"], "logic_cells": found.logic, "tap_cell": found.taps[0],
        "fill_cells": found.fills, "tap_distance": rules.row["tap_spacing_um"],
        "rail_width": rules.row["rail_width_um"], "row_height": rules.row["height_um"],
        "met1_tracks": ["-x_offset", tracks["met1_x_offset_um"], "-x_pitch", tracks["met1_x_pitch_um"],
                        "-y_offset", tracks["met1_y_offset_um"], "-y_pitch", tracks["met1_y_pitch_um"]],
    }
    lines = ["# setup.tcl: written by flow/block.py from $FLOW_HOME, rules/row.toml and the library's views"]
    for name, value in variables.items():
        values = value if isinstance(value, list) else [value]
        lines.append(f"set {name:<14} [list {' '.join(tcl_word(item) for item in values)}]")
    (folder / "setup.tcl").write_text("\n".join(lines) + "\n")
    return variables


def platform(out, flow_home, rules, **sources):
    """Copy the kit's and the library's files into out, and write setup.tcl; returns its variables.

    Every input is checked first, and the folder is written under a temporary name and then swapped into
    place, so a failure leaves out as it was.
    """
    out = Path(out).absolute()
    if out.exists() and not out.is_dir():
        raise PinAccessError(f"{out}: is not a folder")
    found = inputs(flow_home, **sources)

    made = [part for part in (out.parent, *out.parent.parents) if not part.exists()]
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.parent / f".{out.name}.{os.getpid()}.partial"
    previous = out.parent / f".{out.name}.{os.getpid()}.previous"
    # folders of these names are left only by a killed run of the same process id
    for stale in (temporary, previous):
        shutil.rmtree(stale, ignore_errors=True)
    try:
        variables = write(found, out, temporary, rules)
        if out.exists():
            os.replace(out, previous)
        try:
            os.replace(temporary, out)
        except BaseException:
            if previous.exists():
                os.replace(previous, out)
            raise
    except BaseException:
        shutil.rmtree(temporary, ignore_errors=True)
        for folder in made:
            if not any(folder.iterdir()):
                folder.rmdir()
        raise
    shutil.rmtree(previous, ignore_errors=True)
    return variables


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow/block.py", description="Write the block flow's platform folder.")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "platform")
    parser.add_argument("--config", type=Path, default=CONFIG,
                        help="sign-off configuration that names the library's cells and corners")
    parser.add_argument("--lef", type=Path, default=CELL_LEFS, help="folder of the cells' LEF")
    parser.add_argument("--gds", type=Path, default=CELL_GDS, help="folder of the cells' GDS")
    options = parser.parse_args(argv)
    flow_home = os.environ.get("FLOW_HOME")
    try:
        if not flow_home:
            raise PinAccessError("FLOW_HOME is not set, so the kit's platform cannot be read")
        variables = platform(options.out, flow_home, rule_table.load(), config=options.config,
                             lef_folder=options.lef, gds_folder=options.gds)
    except (OgtopError, OSError) as error:
        return failed(error)
    print(f"{options.out}: {len(variables['cell_lefs'])} cells, tap {variables['tap_cell']}, "
          f"fill {' '.join(variables['fill_cells'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
