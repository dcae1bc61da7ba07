# ------------------------------------------------------------------
# cells.py          Cell table of reports/cells.md
# ------------------------------------------------------------------
"""Writes reports/cells.md from the generator's report and the enumeration's reports (make report)."""
import argparse
import json
import os
import re
import sys
from pathlib import Path

from ogtop import rules as rule_table
from ogtop.errors import OgtopError
from ogtop.layout.cell import FIXED

HS_LEF = "platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef"
PREFIX = "ogtop__"
NUMBERS = ("sites", "seconds", "listed", "tries", "with_room")
SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", re.M)


class ReportError(Exception):
    pass


def hs_widths(lef_text, names, site_um):
    """Width in sites of the kit's hs cell of each name, None where the kit has no such cell."""
    found = {}
    for name in names:
        match = re.search(rf"^MACRO sky130_fd_sc_hs__{re.escape(name)}\s*$(.*?)^END sky130_fd_sc_hs__{re.escape(name)}",
                          lef_text, re.M | re.S)
        if not match:
            found[name] = None
            continue
        size = SIZE.search(match[1])
        if not size:
            raise ReportError(f"the kit's hs LEF gives sky130_fd_sc_hs__{name} no SIZE")
        sites = float(size[1]) / site_um
        if abs(sites - round(sites)) > 1e-6:
            raise ReportError(f"sky130_fd_sc_hs__{name} is {size[1]} um wide, not a whole count of {site_um} um sites")
        found[name] = round(sites)
    return found


def read(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ReportError(f"{path} is missing") from None
    except UnicodeDecodeError:
        raise ReportError(f"{path}: is not UTF-8 text") from None
    except OSError as error:
        raise ReportError(f"{path}: cannot be read ({error.strerror})") from None


def load(path):
    """A report's figures by cell."""
    try:
        figures = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(figures, dict) or not all(isinstance(cell, dict) for cell in figures.values()):
        raise ReportError(f"{path}: not an object of each cell's figures")
    return figures


def figures(stats, keys, path, cell, nullable=()):
    """A cell's figures, once each of keys is there and its counts, times and rows are of their kind."""
    for key in keys:
        if key not in stats:
            raise ReportError(f"{path}: {cell} lacks {key}")
    for key in keys:
        value = stats[key]
        if key == "rows":
            if not isinstance(value, dict) or not all(isinstance(text, str) for text in value.values()):
                raise ReportError(f"{path}: {cell}: rows is not an object of row orderings")
        elif key in NUMBERS and not (value is None and key in nullable):
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ReportError(f"{path}: {cell}: {key} is {json.dumps(value)}, not a number")
    return stats


def rows(drawn, enumerated, hs, site_um, height_um, drawn_file, enumerated_files, drawn_files=None):
    """The table's rows, one a logic cell, from the drawing figures of drawn_file (or of the cell's file in
    drawn_files) and the enumeration figures of each cell's file in enumerated_files."""
    table = []
    for cell, stats in sorted(drawn.items()):
        if FIXED.fullmatch(cell):
            continue
        where = (drawn_files or {}).get(cell, drawn_file)
        stats = figures(stats, ("sites", "width", "seconds", "tries", "rows"), where, cell)
        if cell not in enumerated:
            raise ReportError(f"{where}: {cell} has no enumeration report")
        listed = figures(enumerated[cell], ("sites", "proven", "seconds", "listed", "tries", "with_room"),
                         enumerated_files[cell], cell, nullable=("sites",))
        short = cell.removeprefix(PREFIX)
        least = listed["sites"] if listed["sites"] is not None else "none"
        table.append({
            "cell": cell, "sites": stats["sites"], "area": stats["sites"] * site_um * height_um,
            "solver": f"{stats['seconds']:.1f}", "solver_width": stats["width"], "tries": stats["tries"],
            "least": least, "least_proven": "proven" if listed["proven"] else "not proven",
            "listed": listed["listed"], "routed": listed["tries"], "with_room": listed["with_room"],
            "enumeration": f"{listed['seconds']:.1f}",
            "hs": hs.get(short) if hs.get(short) is not None else "none", "equal": least == stats["sites"],
            "solver_rows": stats["rows"], "least_rows": listed.get("rows", {}),
        })
    if not table:
        raise ReportError(f"{drawn_file}: holds no logic cell")
    return table


def case_rows(enumerated, files):
    """One row a cell or case past eight fingers, from its enumeration report, which may be unproven."""
    table = []
    for cell, stats in sorted(enumerated.items()):
        listed = figures(stats, ("sites", "proven", "seconds", "listed", "visited", "tries", "with_room", "packed",
                                 "failure"), files[cell], cell, nullable=("sites",))
        for key in ("visited", "packed"):
            if not isinstance(listed[key], int) or isinstance(listed[key], bool):
                raise ReportError(f"{files[cell]}: {cell}: {key} is {json.dumps(listed[key])}, not a number")
        if listed["proven"] != (listed["failure"] is None):
            raise ReportError(f"{files[cell]}: {cell}: proven and failure disagree")
        table.append({"cell": cell, "least": listed["sites"] if listed["sites"] is not None else "none",
                      "listed": listed["listed"], "visited": listed["visited"], "packed": listed["packed"],
                      "routed": listed["tries"], "with_room": listed["with_room"],
                      "seconds": f"{listed['seconds']:.1f}", "result": listed["failure"] or "proven"})
    return table


def markdown(table, command, cases=(), drawn_cases=()):
    opening = ("Each logic cell's width as the CP-SAT placement drew it, beside the least width found by listing "
               "every ordering and orientation of its fingers (ogtop.layout.enumerate) and the width of the kit's "
               "sky130_fd_sc_hs cell of the same name, read from the hs platform's merged LEF. ")
    if drawn_cases:
        opening += (f"The table also holds the generator's {'case' if len(drawn_cases) == 1 else 'cases'} "
                    f"{', '.join(sorted(drawn_cases))}, drawn by `make cases`, which CI enumerates beside the "
                    "library. ")
    lines = [
        "# Cell widths",
        "",
        f"Generated by reports/cells.py, run by `{command}`; do not edit.",
        "",
        opening + "Times are CPU seconds of one process.",
        "",
        "Both searches try each ordering at a width packed and, where that does not route, once more with room "
        "where nets of both rows must pass the gate track, an arrangement that the enumeration takes from the "
        "placement model. A proven width is the least over every ordering and "
        "orientation of the fingers in those two arrangements. Other spreads of the slack are not tried, so an "
        "ordering that fails in both could still route narrower in a third.",
        "",
        "The following table gives the widths and times. Routed counts the enumeration's tries, and With room "
        "those of them arranged again with room.",
        "",
        "| Cell | Sites | Area (um2) | Solver (s) | Width | Tries | Enumeration | Listed | Routed | With room "
        "| Enumeration (s) | Equal | hs sites |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in table:
        lines.append(f"| {row['cell']} | {row['sites']} | {row['area']:.4f} | {row['solver']} | {row['solver_width']} "
                     f"| {row['tries']} | {row['least']} ({row['least_proven']}) | {row['listed']} | {row['routed']} "
                     f"| {row['with_room']} | {row['enumeration']} | {'yes' if row['equal'] else 'no'} "
                     f"| {row['hs']} |")
    lines += ["", "The following table gives each row's ordering, as diffusion nets and [gates] from left to right,"
              " with | at a diffusion break.", "",
              "| Cell | Row | Solver | Enumeration |", "|---|---|---|---|"]
    for row in table:
        for side in ("p", "n"):
            solved, least = (row[key].get(side, "").replace("|", "\\|") for key in ("solver_rows", "least_rows"))
            lines.append(f"| {row['cell']} | {side} | {solved} | {least} |")
    if cases:
        lines += ["", "Cells and cases of more than eight fingers are enumerated apart from CI (`make enumerate-cases`), "
                  "by branch and bound over each row's orderings, with equal fingers in a fixed order, within the "
                  "count limits of ogtop.layout.enumerate. The following table gives what each run listed, packed "
                  "and routed, and its result. Orderings counts every ordering and orientation of both rows, and "
                  "Reached the row orderings that the branch and bound reached at the widths it tried.", "",
                  "| Case | Least routed | Orderings | Reached | Packed | Routed | With room | Enumeration (s) "
                  "| Result |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for row in cases:
            lines.append(f"| {row['cell']} | {row['least']} | {row['listed']} | {row['visited']} | {row['packed']} "
                         f"| {row['routed']} | {row['with_room']} | {row['seconds']} | {row['result']} |")
    return "\n".join(lines) + "\n"


def reports_in(*folders):
    """Each cell's enumeration figures in folders of reports, and the file that holds them."""
    found, files = {}, {}
    for folder in map(Path, folders):
        if not folder.is_dir():
            raise ReportError(f"{folder}: no such folder of enumeration reports")
    for path in sorted(path for folder in map(Path, folders) for path in folder.glob("*.json")):
        for cell, stats in load(path).items():
            if cell in found:
                raise ReportError(f"{path}: {cell} is reported in {files[cell]} already")
            found[cell], files[cell] = stats, path
    return found, files


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the cell table of reports/cells.md.")
    parser.add_argument("drawn", help="the generator's --report file, build/report/cells.json")
    parser.add_argument("enumerated", help="folder of the enumeration's reports, build/enumerate")
    parser.add_argument("--cases", help="folder of the enumeration's reports of cells and cases past eight fingers")
    parser.add_argument("--case-drawn", action="append", default=[], metavar="FILE",
                        help="the generator's --report of a case that CI enumerates, whose rows join the table")
    options = parser.parse_args(argv)
    try:
        flow = os.environ.get("FLOW_HOME")
        if not flow:
            raise ReportError("FLOW_HOME is not set, so the kit's hs LEF cannot be read")
        hs_lef = Path(flow) / HS_LEF
        if not hs_lef.exists():
            raise ReportError(f"{hs_lef} is missing")
        drawn = load(options.drawn)
        drawn_cases, drawn_files = {}, {}
        for path in options.case_drawn:
            for cell, stats in load(path).items():
                if cell in drawn or cell in drawn_cases:
                    raise ReportError(f"{path}: {cell} is drawn in another report already")
                drawn_cases[cell], drawn_files[cell] = stats, path
        # a cell past eight fingers has its enumeration among the cases
        folders = [options.enumerated] + ([options.cases] if options.cases else [])
        enumerated, enumerated_files = reports_in(*folders)
        rules = rule_table.load()
        site, height = rules.site / rule_table.NM, rules.height / rule_table.NM
        names = [cell.removeprefix(PREFIX) for cell in drawn | drawn_cases]
        hs = hs_widths(read(hs_lef), names, site)
        table = rows(drawn | drawn_cases, enumerated, hs, site, height, options.drawn, enumerated_files, drawn_files)
        cases = []
        if options.cases:
            found, files = reports_in(options.cases)
            if not found:
                raise ReportError(f"{options.cases}: holds no enumeration report")
            cases = case_rows(found, files)
    except (ReportError, OgtopError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(markdown(table, "make report", cases, list(drawn_cases)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
