# ------------------------------------------------------------------
# datasheet.py      Cell tables of doc/datasheet.rst and the README
# ------------------------------------------------------------------
"""Writes doc/datasheet.rst from the committed Liberty and LEF views, beside the kit's hs widths and hd figures
(make datasheet), and the README's cell table from the same views (make readme)."""
import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from ogtop import ROOT
from ogtop import rules as rule_table
from ogtop.charlib import CharlibError
from ogtop.errors import OgtopError
from ogtop.charlib.verilog import expression_tokens, grid, read_liberty
from ogtop.files import publish

CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
KIT_HS_LEF = Path("platforms") / "sky130hs" / "lef" / "sky130_fd_sc_hs_merged.lef"
KIT_HD_LEF = Path("platforms") / "sky130hd" / "lef" / "sky130_fd_sc_hd_merged.lef"
KIT_HD_LIB = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lib"
PREFIX = "ogtop__"
LIBRARY = ROOT / "signoff" / "ogtop.toml"

# the point at which one delay of each cell is read: input slew (ns) and load (pF)
SLEW_NS = 0.1
LOAD_PF = 0.005


def macro_sizes(lef_text):
    """(width, height) in um of every MACRO of a LEF text."""
    sizes = {}
    for match in re.finditer(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", lef_text, re.M | re.S):
        size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match[2], re.M)
        if size:
            sizes[match[1]] = (float(size[1]), float(size[2]))
    return sizes


def interpolate(table, slew, load):
    """Bilinear interpolation of a table at slew and load, as a timer reads it between grid points."""
    slews, loads, values = table
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise CharlibError(f"slew {slew} ns and load {load} pF lie outside the table")
    rows = [float(np.interp(load, loads, row)) for row in values]
    return float(np.interp(slew, slews, rows))


def cell_figures(library, name, path):
    """Function, inputs with capacitance, and the greatest rise and fall delay to the output at the point."""
    cells = {cell.args[0]: cell for cell in library.children("cell")}
    if name not in cells:
        return None
    cell = cells[name]
    figures = {"area": float(cell.simple.get("area", "nan")), "inputs": {}, "function": "", "rise": 0.0,
               "fall": 0.0}
    for pin in cell.children("pin"):
        direction = pin.simple.get("direction")
        if direction == "input":
            figures["inputs"][pin.args[0]] = float(pin.simple["capacitance"])
        elif direction == "output":
            figures["function"] = pin.simple.get("function", "")
            for timing in pin.children("timing"):
                for kind in ("rise", "fall"):
                    tables = timing.children(f"cell_{kind}")
                    if len(tables) != 1:
                        raise CharlibError(f"{path}: {name}: a timing group without one cell_{kind}")
                    delay = interpolate(grid(tables[0], path, f"{name} cell_{kind}"), SLEW_NS, LOAD_PF)
                    figures[kind] = max(figures[kind], delay)
    return figures


def read(path):
    try:
        return Path(path).read_text()
    except OSError:
        raise CharlibError(f"{path} is missing") from None


def tables(pdk_root, flow_home, site):
    ours = {corner: read_liberty(ROOT / "lib" / f"ogtop_{corner}.lib") for corner in CORNERS}
    hd = {corner: read_liberty(Path(pdk_root) / KIT_HD_LIB / f"sky130_fd_sc_hd__{corner}.lib") for corner in CORNERS}
    own_sizes = {}
    for path in sorted((ROOT / "lef").glob(f"{PREFIX}*.lef")):
        own_sizes |= macro_sizes(read(path))
    hs_sizes = macro_sizes(read(Path(flow_home) / KIT_HS_LEF))
    hd_sizes = macro_sizes(read(Path(flow_home) / KIT_HD_LEF))
    rows = []
    for name in sorted(own_sizes):
        short = name.removeprefix(PREFIX)
        width, height = own_sizes[name]
        figures = {corner: cell_figures(ours[corner], name, f"lib/ogtop_{corner}.lib") for corner in CORNERS}
        hd_name = f"sky130_fd_sc_hd__{short}"
        hd_figures = {corner: cell_figures(hd[corner], hd_name, hd_name) for corner in CORNERS}
        hs_width = hs_sizes.get(f"sky130_fd_sc_hs__{short}")
        hd_size = hd_sizes.get(hd_name)
        rows.append({"name": name, "short": short, "sites": round(width / site), "area": width * height,
                     "ours": figures, "hd": hd_figures, "hs_sites": round(hs_width[0] / site) if hs_width else None,
                     "hd_area": hd_size[0] * hd_size[1] if hd_size else None})
    return rows


def rst_table(caption, header, lines, widths):
    text = [caption, "", ".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + lines:
        text.append(f"   * - {row[0]}")
        text += [f"     - {value}" for value in row[1:]]
    return text + [""]


def document(rows, command, row):
    logic = [row for row in rows if row["ours"][CORNERS[0]] and row["ours"][CORNERS[0]]["inputs"]]
    text = [".. " + "-" * 66, ".. datasheet.rst  Ogtop cells: function, size, capacitance and delay",
            ".. " + "-" * 66, f".. Generated by doc/datasheet.py ({command}); do not edit.", "",
            "=================", "Ogtop datasheet", "=================", "",
            f"The Ogtop cells sit in a row {row['height_um']:g} um high on sites {row['site_width_um']:g} um wide, "
            f"with {row['rail_layer']} rails of {row['rail_width_um']:g} um.",
            "Every figure below is read from the committed views: LEF sizes from lef/, capacitance and delay",
            "from lib/, which the characterisation of ``make libs`` wrote from ngspice runs on the netlists",
            "that ``signoff extract`` gives. The kit's figures are read from the sky130_fd_sc_hs LEF and the",
            "sky130_fd_sc_hd LEF and Liberty of the same corner. The kit's hd cells use pfet_01v8_hvt, where",
            "Ogtop uses pfet_01v8.", "", "",
            "1 Cells", "=======", ""]
    lines = []
    for row in rows:
        figures = row["ours"][CORNERS[0]]
        function = f"Y = {figures['function']}" if figures and figures["function"] else "no logic"
        pins = ", ".join(list(figures["inputs"]) + ["Y"]) if figures and figures["inputs"] else "VPWR, VGND"
        lines.append([row["name"], function, pins, str(row["sites"]), f"{row['area']:.3f}",
                      str(row["hs_sites"]) if row["hs_sites"] is not None else "none",
                      f"{row['hd_area']:.3f}" if row["hd_area"] is not None else "none"])
    text += rst_table("The following table gives each cell's function, pins and size beside the kit's.",
                      ["Cell", "Function", "Pins", "Sites", "Area (um2)", "hs sites", "hd area (um2)"],
                      lines, [18, 22, 16, 7, 10, 8, 10])
    text += ["", "2 Input capacitance", "===================", ""]
    lines = []
    for row in logic:
        for pin, value in row["ours"][CORNERS[0]]["inputs"].items():
            hd = row["hd"][CORNERS[0]]
            kit = hd["inputs"].get(pin) if hd else None
            lines.append([row["name"], pin, f"{value * 1000:.2f}", f"{kit * 1000:.2f}" if kit else "none"])
    text += rst_table(f"The following table gives the capacitance of each input at {CORNERS[0]}, the greater of "
                      "rise and fall, in fF.", ["Cell", "Pin", "Ogtop (fF)", "hd (fF)"], lines, [30, 10, 15, 15])
    text += ["", "3 Delay", "=======", ""]
    lines = []
    for row in logic:
        for corner in CORNERS:
            ours, hd = row["ours"][corner], row["hd"][corner]
            lines.append([row["name"], corner, f"{ours['rise'] * 1000:.1f}", f"{ours['fall'] * 1000:.1f}",
                          f"{hd['rise'] * 1000:.1f}" if hd else "none", f"{hd['fall'] * 1000:.1f}" if hd else "none"])
    text += rst_table(f"The following table gives the greatest delay from any input to Y at an input slew of "
                      f"{SLEW_NS * 1000:g} ps and a load of {LOAD_PF * 1000:g} fF, read from each Liberty's "
                      "tables as a timer reads them between grid points.",
                      ["Cell", "Corner", "Rise (ps)", "Fall (ps)", "hd rise (ps)", "hd fall (ps)"], lines,
                      [22, 16, 12, 12, 12, 12])
    return "\n".join(text).rstrip() + "\n"


# ------------------------------------------------------------------
# README cell table
# ------------------------------------------------------------------
TABLE_START = "<!-- cell table: written by make readme from lef/, lib/ and the kit's hs LEF; do not edit -->"
TABLE_END = "<!-- end of the cell table -->"


def whole_sites(width, site, where):
    """A width in sites, which must be a whole number of them."""
    width_nm, site_nm = round(width * rule_table.NM), round(site * rule_table.NM)
    if width_nm % site_nm:
        raise CharlibError(f"{where}: a width of {width:g} um is not a whole number of {site:g} um sites")
    return width_nm // site_nm


def spaced(function, where):
    """A Liberty function with a space on each side of every binary operator."""
    return "".join(f" {token} " if token in "&|^" else token for token in expression_tokens(function, where))


def title(netlist, name):
    """The text after NAME: on the first line of a cell's netlist."""
    first = read(netlist).partition("\n")[0]
    match = re.fullmatch(rf"\*\s*{re.escape(name)}:\s*(\S.*?)\s*", first)
    if not match:
        raise CharlibError(f"{netlist}: line 1 is not a title '* {name}: ...'")
    return match[1]


def library_order(config=LIBRARY):
    """The cells in the order of the library's list in the sign-off configuration."""
    try:
        with open(config, "rb") as file:
            return tomllib.load(file)["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise CharlibError(f"{config}: no [library] list of cells ({error})") from None


def cell_table(flow_home, site, root=ROOT, order=None):
    """The README's cell table with the sentence above it, between its markers."""
    typical = CORNERS[0]
    liberty = read_liberty(root / "lib" / f"ogtop_{typical}.lib")
    own = {}
    for path in sorted((root / "lef").glob(f"{PREFIX}*.lef")):
        sizes = macro_sizes(read(path))
        if path.stem not in sizes:
            raise CharlibError(f"{path}: no MACRO {path.stem} with a SIZE")
        own[path.stem] = whole_sites(sizes[path.stem][0], site, path)
    if not own:
        raise CharlibError(f"{root / 'lef'} holds no {PREFIX}*.lef")
    hs_path = Path(flow_home) / KIT_HS_LEF
    hs = macro_sizes(read(hs_path))
    order = library_order() if order is None else order
    names = sorted(own, key=lambda name: (order.index(name) if name in order else len(order), name))

    lines = [TABLE_START,
             f"The library holds the following cells. Widths are in sites of {site:g} um, read",
             "from the LEF views in lef/, with the width of the kit's high-speed (hs) cell of",
             "the same name beside them. A logic cell's function is the one given in",
             f"lib/ogtop_{typical}.lib, and a cell without logic is described by the title",
             "line of its netlist.", "",
             "| Cell | Function | Sites | hs sites |", "|---|---|---|---|"]
    for name in names:
        figures = cell_figures(liberty, name, f"lib/ogtop_{typical}.lib")
        if figures is None:
            raise CharlibError(f"lib/ogtop_{typical}.lib has no cell {name}, whose LEF is in lef/")
        if figures["function"]:
            function = f"Y = {spaced(figures['function'], f'lib/ogtop_{typical}.lib: {name}')}"
        else:
            function = title(root / "cells" / f"{name}.spice", name)
        short = name.removeprefix(PREFIX)
        kit = hs.get(f"sky130_fd_sc_hs__{short}")
        kit_sites = whole_sites(kit[0], site, f"{hs_path}: sky130_fd_sc_hs__{short}") if kit else "none"
        escaped = function.replace("|", r"\|")
        lines.append(f"| {name} | {escaped} | {own[name]} | {kit_sites} |")
    return "\n".join(lines + ["", TABLE_END])


def table_span(text, path):
    """Start and end offsets of the cell table in a README, markers included."""
    starts, ends = text.count(TABLE_START), text.count(TABLE_END)
    if starts != 1 or ends != 1:
        raise CharlibError(f"{path}: {starts} start and {ends} end markers of the cell table, where one of each "
                           "belongs")
    start, end = text.index(TABLE_START), text.index(TABLE_END)
    if end < start:
        raise CharlibError(f"{path}: the end marker of the cell table comes before its start")
    return start, end + len(TABLE_END)


def readme_table(text, path):
    start, end = table_span(text, path)
    return text[start:end]


def with_table(text, table, path):
    start, end = table_span(text, path)
    return text[:start] + table + text[end:]


def table_rows(table, path):
    """Function, sites and hs sites of every cell row of the README's table."""
    rows = {}
    for line in table.splitlines():
        if not line.startswith(f"| {PREFIX}"):
            continue
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 4 or not cells[2].isdigit() or not (cells[3].isdigit() or cells[3] == "none"):
            raise CharlibError(f"{path}: cannot read the row {line!r}")
        rows[cells[0]] = (cells[1], int(cells[2]), int(cells[3]) if cells[3].isdigit() else None)
    if not rows:
        raise CharlibError(f"{path}: the cell table has no row")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.rst, or the README's cell table.")
    parser.add_argument("--readme", help="rewrite the cell table of this README in place")
    args = parser.parse_args(argv)
    try:
        pdk_root, flow_home = os.environ.get("PDK_ROOT"), os.environ.get("FLOW_HOME")
        row = rule_table.load().row
        if args.readme:
            if not flow_home:
                raise CharlibError("FLOW_HOME must be set to read the kit's hs widths")
            text = read(args.readme)
            table = cell_table(flow_home, row["site_width_um"])
            publish({Path(args.readme): with_table(text, table, args.readme)})
            return 0
        if not pdk_root or not flow_home:
            raise CharlibError("PDK_ROOT and FLOW_HOME must be set to read the kit's figures")
        sys.stdout.write(document(tables(pdk_root, flow_home, row["site_width_um"]), "make datasheet", row))
    except OgtopError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
