# ------------------------------------------------------------------
# ci.py             CI stage times and their projection to step 9
# ------------------------------------------------------------------
import argparse
import json
import re
import sys
from pathlib import Path

from ogtop.layout.fingers import CI_MOST

# Library of step 9 of the build order: (cell, fingers, stand-in). A cell not yet drawn or characterised is
# costed as its stand-in, a drawn cell of at least its fingers and inputs. The x4 drives are taken to be an
# inverter and a buffer.
STEP9 = [
    ("ogtop__inv_1",    2, None),
    ("ogtop__nand2_1",  4, None),
    ("ogtop__a22oi_1",  8, None),
    ("ogtop__nand2_2",  8, "ogtop__a22oi_1"),
    ("ogtop__a22oi_2", 16, None),
    ("ogtop__nor2_1",   4, "ogtop__nand2_1"),
    ("ogtop__a21oi_1",  6, "ogtop__a22oi_1"),
    ("ogtop__o21ai_1",  6, "ogtop__a22oi_1"),
    ("ogtop__buf_2",    6, "ogtop__a22oi_1"),
    ("tie cell",        2, "ogtop__inv_1"),
    ("ogtop__o22ai_1",  8, "ogtop__a22oi_1"),
    ("ogtop__a211oi_1", 8, "ogtop__a22oi_1"),
    ("ogtop__inv_4",    8, "ogtop__a22oi_1"),
    ("ogtop__buf_4",   12, "ogtop__a22oi_2"),
]

# how each stage grows with the library
FIXED = ("environment", "cases", "block", "signoff-cases")
GROWTH = {"layout": "drawing", "characterisation": "characterisation", "tests": "enumeration",
          "signoff": "cells"}
LINE = 60 * 60  # s, CI's line on two cores
AIM = 55 * 60  # s, the projection's aim
LARGEST = ("ogtop__a22oi_2", 60)  # the cell whose characterisation is timed, and its line in s on two cores

# Other tools print lines that begin with "stage" too (the block flow's "stage 3_place written"), so a line is
# taken for CI's own once it begins as one.
STAGE_START = re.compile(r"^stage [a-z-]+: ")
STAGE = re.compile(r"^stage (?P<name>[a-z-]+): (?P<seconds>\d+) s of a (?P<budget>\d+) s budget\s*$")
HEADER = re.compile(r"^ci: commit (?P<commit>[0-9a-f]{7,40}) on (?P<cores>\d+) cores\s*$")
TOTAL = re.compile(r"^ci: total (?P<seconds>\d+) s\s*$")
DRAWN = re.compile(r"^(?P<cell>ogtop__\w+): [0-9.]+ um \(\d+ sites\) .*?, (?P<fingers>\d+) fingers, \d+ tries, "
                   r"(?P<seconds>[0-9.]+) s,")
CHARACTERISED = re.compile(r"^(?P<cell>ogtop__\w+) at (?P<corner>\w+): (?P<seconds>[0-9.]+) s of CPU with ngspice")
TIMED = re.compile(r"^charlib-speed: characterisation: (?P<seconds>[0-9.]+) s on (?P<workers>\d+) workers\s*$")


class ReportError(Exception):
    pass


# ------------------------------------------------------------------
# Log
# ------------------------------------------------------------------
def read_log(path):
    """Stages in order with their lines, the commit, cores and total of one CI log."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: cannot be read ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise ReportError(f"{path}: not a text log") from None
    stages, header, total, held = {}, None, None, []
    for number, line in enumerate(lines, 1):
        if STAGE_START.match(line):
            match = STAGE.match(line)
            if not match:
                raise ReportError(f"{path}: line {number}: a stage line that cannot be read: {line.strip()}")
            name = match["name"]
            if name in stages:
                raise ReportError(f"{path}: line {number}: stage {name} is timed twice")
            stages[name] = {"seconds": int(match["seconds"]), "budget": int(match["budget"]), "lines": held}
            held = []
        elif line.startswith("ci: "):
            if HEADER.match(line):
                header = HEADER.match(line)
            elif TOTAL.match(line):
                total = int(TOTAL.match(line)["seconds"])
            else:
                raise ReportError(f"{path}: line {number}: a ci line that cannot be read: {line.strip()}")
        else:
            held.append(line)
    if header is None:
        raise ReportError(f"{path}: no 'ci: commit ... on N cores' line")
    if total is None:
        raise ReportError(f"{path}: no 'ci: total N s' line, so the run did not end")
    missing = [name for name in (*FIXED, *GROWTH) if name not in stages]
    if missing:
        raise ReportError(f"{path}: no time for stage {', '.join(missing)}")
    return {"commit": header["commit"], "cores": int(header["cores"]), "total": total, "stages": stages}


def drawing_seconds(lines):
    """CPU seconds of each cell drawn in a stage's lines."""
    return {match["cell"]: float(match["seconds"]) for match in map(DRAWN.match, lines) if match}


def characterisation_seconds(lines):
    """CPU seconds of each cell over every corner."""
    found = {}
    for match in filter(None, map(CHARACTERISED.match, lines)):
        found[match["cell"]] = found.get(match["cell"], 0.0) + float(match["seconds"])
    return found


def timed_characterisation(lines):
    """Wall seconds and workers of the timed characterisation of the largest cell."""
    found = [match for match in map(TIMED.match, lines) if match]
    if len(found) != 1:
        raise ReportError(f"stage characterisation holds {len(found)} 'charlib-speed:' lines, not one")
    return float(found[0]["seconds"]), int(found[0]["workers"])


def enumeration_seconds(folder):
    found = {}
    for path in sorted(Path(folder).glob("*.json")):
        try:
            records = json.loads(path.read_text())
            for cell, record in records.items():
                found[cell] = float(record["seconds"])
        except (OSError, ValueError, KeyError, TypeError, AttributeError):
            raise ReportError(f"{path}: not an enumeration report with seconds") from None
    return found


# ------------------------------------------------------------------
# Projection
# ------------------------------------------------------------------
def cost(cell, stand_in, table):
    """A cell's figure, or its stand-in's, or the largest of the table; with the cell whose figure it is."""
    for name in (cell, stand_in):
        if name in table:
            return table[name], name
    if not table:
        raise ReportError(f"no figure of any cell to cost {cell}")
    largest = max(table, key=lambda name: (table[name], name))
    return table[largest], largest


def scaled(seconds, now, later):
    """A stage's time grown by the sum of per-cell costs from the library now to that of step 9."""
    if now <= 0:
        raise ReportError("the library's present cost is zero, so no scale")
    return seconds * later / now


def project(run, library, enumerated):
    """Each stage's projected seconds at step 9 with its basis, and the cell whose figure costs each cell.

    library holds the logic cells of the run's library; enumerated the enumeration seconds of each cell.
    """
    stages, cores = run["stages"], run["cores"]
    drawn = drawing_seconds(stages["layout"]["lines"])
    cases = {}
    for name, stage in stages.items():
        if name != "layout":
            cases.update(drawing_seconds(stage["lines"]))
    characterised = characterisation_seconds(stages["characterisation"]["lines"])
    for name, table in (("layout", drawn), ("characterisation", characterised), ("enumeration", enumerated)):
        absent = sorted(set(library) - set(table))
        if absent:
            raise ReportError(f"{name} gives no figure of {', '.join(absent)}")
    projected, costed = {}, {}
    for name in FIXED:
        projected[name] = (stages[name]["seconds"], "as measured; the stage does not grow with the library")

    # Drawing and characterisation grow with the sum of the cells' costs. A cell characterised beside the library,
    # such as the timed largest one, is taken to run again at step 9.
    for name, table, extra in (("layout", {**cases, **drawn}, []),
                               ("characterisation", characterised, sorted(set(characterised) - set(library)))):
        now = sum(table[cell] for cell in (*library, *extra))
        found = {cell: cost(cell, stand_in, table) for cell, _, stand_in in STEP9}
        later = sum(seconds for seconds, _ in found.values()) + sum(table[cell] for cell in extra)
        costed[name] = {cell: used for cell, (_, used) in found.items()}
        projected[name] = (scaled(stages[name]["seconds"], now, later),
                           f"{later:.0f} s of CPU at step 9 against {now:.0f} s now")

    # the tests grow by the enumeration of each new cell of at most eight fingers, spread over the cores
    found = {cell: cost(cell, stand_in, enumerated) for cell, fingers, stand_in in STEP9
             if fingers <= CI_MOST}
    costed["tests"] = {cell: used for cell, (_, used) in found.items()}
    added = sum(seconds for cell, (seconds, _) in found.items() if cell not in library)
    projected["tests"] = (stages["tests"]["seconds"] + added / cores,
                          f"{added:.0f} s of CPU of enumeration added over {cores} cores")

    # sign-off judges each cell, and its block, spec and fault checks are taken to grow alike
    projected["signoff"] = (stages["signoff"]["seconds"] * len(STEP9) / len(library),
                            f"{len(STEP9)} logic cells against {len(library)}")
    return projected, costed


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------
def minutes(seconds):
    return f"{seconds / 60:.1f}"


def report(run, library, enumerated, command):
    projected, costed = project(run, library, enumerated)
    stages = run["stages"]
    rest = run["total"] - sum(stage["seconds"] for stage in stages.values())
    later = sum(seconds for seconds, _ in projected.values()) + rest
    lines = ["<!-- generated by reports/ci.py from the log of one .ci/run; make it again, don't edit it -->",
             "# CI time on two cores", "",
             f"The run was `{command}` on a clean clone of {run['commit']}, under `env -i` with an empty HOME, where nproc gave "
             f"{run['cores']}. It took {run['total']} s ({minutes(run['total'])} min) against CI's line of "
             f"{LINE // 60} minutes. Each stage's time is given in the following table with its budget and its "
             f"projection to the library of step 9 ({len(STEP9)} logic cells, against {len(library)} in this run).",
             "",
             "| Stage | Budget (s) | Measured (s) | Step 9 (s) | Basis of the projection |",
             "|---|---:|---:|---:|---|"]
    for name, stage in stages.items():
        seconds, basis = projected.get(name, (stage["seconds"], "as measured"))
        over = " (over budget)" if stage["seconds"] > stage["budget"] else ""
        lines.append(f"| {name}{over} | {stage['budget']} | {stage['seconds']} | {seconds:.0f} | {basis} |")
    seconds, workers = timed_characterisation(stages["characterisation"]["lines"])
    cell, line = LARGEST
    told = "within" if seconds <= line else "over"
    lines += [f"| outside the stages | | {rest} | {rest} | as measured |",
              f"| total | {LINE} | {run['total']} | {later:.0f} | {minutes(later)} min against the aim of "
              f"{AIM // 60} |", "",
              f"{cell}, the largest cell of the build order so far, was characterised at both corners in "
              f"{seconds:.1f} s on {workers} workers (`make charlib-speed`, in the characterisation stage), "
              f"{told} its line of {line} s on two cores.", ""]
    lines += ["A cell that this run did not draw, characterise or enumerate is costed as a stand-in of at least "
              "its fingers and inputs, as the following table gives, or else as the costliest cell of the run. "
              "The x4 drives are taken to be an inverter and a buffer. Cells of more than "
              f"{CI_MOST} fingers are not enumerated in CI. Sign-off is scaled by the count of logic "
              "cells, although its block and fault checks grow less.", "",
              "| Cell | Fingers | Drawing costed as | Characterisation costed as | Enumeration costed as |",
              "|---|---:|---|---|---|"]
    for cell, fingers, _ in STEP9:
        used = [costed[name].get(cell) for name in ("layout", "characterisation", "tests")]
        told = ["itself" if name == cell else name or "not in CI" for name in used]
        lines.append(f"| {cell} | {fingers} | {' | '.join(told)} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python reports/ci.py", description="CI stage times against budgets.")
    parser.add_argument("log", help="the output of one .ci/run")
    parser.add_argument("--build", default="build", help="the build folder of that run")
    parser.add_argument("--command", default="taskset -c 0,1 .ci/run", help="how the run was started")
    options = parser.parse_args(argv)
    try:
        run = read_log(options.log)
        library = sorted(drawing_seconds(run["stages"]["layout"]["lines"]))
        text = report(run, library, enumeration_seconds(Path(options.build) / "enumerate"), options.command)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
