# ------------------------------------------------------------------
# generator.py      CPU time of the cell generator, one cell each
# ------------------------------------------------------------------
import argparse
import importlib.metadata
import json
import os
import resource
import shlex
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import revision

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "cells"
CASES = ROOT / "tests" / "cases" / "cells"
REPORT = ROOT / "reports" / "generator.md"
PREFIX = "ogtop__"
FIXED_KINDS = ("tap", "fill")

# aims: greatest finger count, CPU seconds
AIMS = [(8, 20.0), (16, 120.0)]
VARIANT_AIM = 10.0

# sized variants, by name prefix, and the nominal cell whose stored ordering they start from
VARIANTS = {"ogtop__a22oi_out_": "ogtop__a22oi_1"}

STATS = {"fingers": int, "sites": int, "tries": int, "seconds": (int, float), "width": str, "licons_drawn": int,
         "licons_fit": int, "crossings": dict, "undecided": int, "start": str}


class ReportError(Exception):
    pass


@dataclass
class Row:
    name: str
    path: Path
    process_seconds: float = 0.0
    fingers: int | None = None
    stats: dict = field(default_factory=dict)
    failure: str = ""
    timed_out: bool = False

    @property
    def drawn(self):
        return not self.failure

    def aim(self):
        """CPU seconds allowed for this cell's finger count, or None where no aim applies."""
        if self.fingers is None:
            return None
        if nominal_of(self.name):
            return VARIANT_AIM
        return next((seconds for fingers, seconds in AIMS if self.fingers <= fingers), None)

    def met(self):
        aim = self.aim()
        return self.drawn and aim is not None and self.process_seconds < aim


# ------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------
def library_cells():
    found = []
    for path in sorted(LIBRARY.glob("*.spice")):
        kind = path.stem.removeprefix(PREFIX).split("_")[0]
        if kind not in FIXED_KINDS:
            found.append(path)
    return found


def nominal_of(name):
    return next((nominal for prefix, nominal in VARIANTS.items() if name.startswith(prefix)), None)


def default_cells():
    return library_cells() + sorted(CASES.glob("*.spice"))


def finger_count(path):
    """Fingers after folding, from the generator's own loader, for rows whose drawing gave no report."""
    # Imported here, so a generator that cannot be imported still leaves a report of failed rows
    from ogtop import rules
    from ogtop.layout.cell import load

    try:
        return len(load(path.stem, path, rules.load()).fingers)
    except Exception:
        return None


# ------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------
def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def pinned(command, core):
    if core is None or not shutil.which("taskset"):
        return command
    return ["taskset", "-c", str(core), *command]


def read_stats(report, name):
    try:
        table = json.loads(report.read_text())
    except FileNotFoundError:
        raise ReportError("no --report file written") from None
    except (OSError, ValueError) as error:
        raise ReportError(f"--report file unreadable ({error})") from None
    if not isinstance(table, dict) or name not in table:
        raise ReportError(f"--report file holds no entry for {name}")
    stats = table[name]
    if not isinstance(stats, dict):
        raise ReportError(f"--report entry of {name} is not a table")
    for key, kind in STATS.items():
        if key not in stats:
            raise ReportError(f"--report entry of {name} lacks {key}")
        if isinstance(stats[key], bool) or not isinstance(stats[key], kind):
            raise ReportError(f"--report entry of {name} has {key} = {stats[key]!r}")
    return stats


def draw(path, timeout, core, cache=()):
    """Draw one cell in its own process and collect its statistics and CPU time."""
    row = Row(path.stem, path)
    with tempfile.TemporaryDirectory(prefix="ogtop-bench-") as folder:
        report = Path(folder) / "stats.json"
        command = pinned([sys.executable, "-m", "ogtop.layout", str(path), "--gds", folder, "--lef", folder,
                          "--report", str(report), *cache], core)
        before = children_seconds()
        try:
            finished = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            # run() kills and reaps the child, so its CPU time is still counted
            row.failure, row.timed_out = f"timeout {timeout:g} s", True
        row.process_seconds = children_seconds() - before
        if not row.failure:
            if finished.returncode:
                lines = finished.stderr.strip().splitlines()
                row.failure = f"exit {finished.returncode}: {lines[-1] if lines else 'nothing on stderr'}"
            else:
                try:
                    row.stats = read_stats(report, row.name)
                except ReportError as error:
                    row.failure = str(error)
    row.fingers = row.stats.get("fingers") if row.stats else finger_count(path)
    return row


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------
def cell_text(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def result(row):
    if row.drawn:
        told = "drawn"
        if row.stats["undecided"]:
            told += f" with {row.stats['undecided']} undecided tries"
    else:
        told = f"not drawn ({row.failure})"
    aim = row.aim()
    if aim is None:
        return f"{told}, no aim"
    if row.timed_out and row.process_seconds < aim:
        return f"{told}, stopped before the {aim:g} s aim"
    if not row.drawn:
        return f"{told}, {aim:g} s aim not met"
    return f"{told}, {'within' if row.met() else 'over'} the {aim:g} s aim"


def table_row(row):
    stats = row.stats
    fingers = "?" if row.fingers is None else str(row.fingers)
    if stats:
        crossings = ", ".join(f"{pin} {count}" for pin, count in sorted(stats["crossings"].items()))
        values = [stats["sites"], stats["width"], stats["start"], stats["tries"], f"{stats['seconds']:.1f}",
                  f"{row.process_seconds:.1f}", f"{stats['licons_drawn']} / {stats['licons_fit']}", crossings or "none"]
    else:
        values = ["", "", "", "", "", f"{row.process_seconds:.1f}", "", ""]
    return "| " + " | ".join(cell_text(value) for value in [row.name, fingers, *values, result(row)]) + " |"


def machine():
    try:
        cores = subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        cores = f"{os.cpu_count()} (os.cpu_count, no nproc)"
    try:
        ortools = importlib.metadata.version("ortools")
    except importlib.metadata.PackageNotFoundError:
        ortools = "not installed"
    return cores, ortools, revision.commit(untracked=False)


def report(rows, command, timeout, core, cores, ortools, commit):
    if core is None:
        pinning = "none"
    elif shutil.which("taskset"):
        pinning = f"core {core} (taskset -c {core})"
    else:
        pinning = "none, taskset not found"
    aims = " and ".join(f"under {seconds:g} s for up to {fingers} fingers" for fingers, seconds in AIMS)
    lines = [
        "# Generator bench",
        "",
        "Each cell is drawn alone by the cell generator, in its own process on one core. This report is generated "
        "by bench/generator.py and must not be edited.",
        "",
        "## 1 Run",
        "",
        "The run is described in the following table.",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Command | `{command}` |",
        f"| Commit | {commit} |",
        f"| nproc | {cores} |",
        f"| OR-Tools | {ortools} |",
        f"| Core of each drawing | {pinning} |",
        f"| Wall-clock limit of each drawing | {timeout:g} s |",
        "",
        "## 2 Cells",
        "",
        "The following table gives each cell's drawing statistics as the generator reports them (`--report`), "
        "with the CPU time of the whole process beside the drawing's own. Width reads proven where the drawn width "
        "is the least over every ordering and orientation of the fingers in two arrangements, packed and with room "
        "where nets of both rows must pass the gate track. Other spreads of the slack are not tried.",
        "",
        "| Cell | Fingers | Sites | Width | Start | Tries | CPU s (drawing) | CPU s (process) | Licons drawn / fit | "
        "Pin crossings | Result |",
        "|---|--:|--:|---|---|--:|--:|--:|--:|---|---|",
        *map(table_row, rows),
        "",
        "## 3 Aims",
        "",
        f"The generator must draw a cell on one core in CPU time {aims}. Each row is marked against the aim of its "
        "finger count, on the CPU seconds of its process, which include start-up and the writers. A cell that is "
        "not drawn does not meet its aim. A drawing stopped at its wall-clock limit is given with the CPU time it "
        "had used, and is not judged where that is still under its aim. A cell of more than 16 fingers has no aim. "
        f"A sized variant ({', '.join(prefix + '*' for prefix in VARIANTS)}) is drawn after its nominal cell has "
        f"stored its ordering, and its aim is {VARIANT_AIM:g} s. Start says where a drawing began: search, a seed "
        "from the one-finger ordering, or the stored ordering (cached).",
        "",
    ]
    return "\n".join(lines)


def write(text, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.partial")
    partial.write_text(text)
    os.replace(partial, path)


def shown(path):
    path = Path(path).absolute()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench/generator.py", description="Time the cell generator on each cell.")
    parser.add_argument("cells", nargs="*", type=Path, help="cell netlists (default: library cells and cases)")
    parser.add_argument("--timeout", type=float, default=900.0, help="wall-clock seconds for each cell")
    parser.add_argument("--core", type=int, default=0, help="core for taskset -c")
    parser.add_argument("--output", type=Path, default=REPORT, help="report file")
    args = parser.parse_args(argv)
    if args.timeout <= 0:
        parser.error("--timeout must be positive")
    cells = [path.resolve() for path in args.cells] or default_cells()
    if missing := [str(path) for path in cells if not path.is_file()]:
        parser.error(f"no such netlist: {', '.join(missing)}")

    command = shlex.join([shown(sys.executable), shown(__file__), *(argv if argv is not None else sys.argv[1:])])
    # Each nominal cell of a variant stores its ordering for them, and is drawn first.
    nominals = {nominal_of(path.stem) for path in cells} - {None}
    cells = sorted(cells, key=lambda path: (path.stem not in nominals, bool(nominal_of(path.stem))))
    for nominal in sorted(nominals - {path.stem for path in cells}):
        cells.insert(0, LIBRARY / f"{nominal}.spice")
    store = tempfile.TemporaryDirectory(prefix="ogtop-bench-cache-")
    orderings = Path(store.name) / "orderings.json"
    rows = []
    for path in cells:
        cache = (("--cache", str(orderings)) if path.stem in nominals
                 else ("--cache", str(orderings), "--read-only") if nominal_of(path.stem) else ())
        row = draw(path, args.timeout, args.core, cache)
        print(f"{row.name}: {row.process_seconds:.1f} CPU s, {result(row)}", flush=True)
        rows.append(row)

    store.cleanup()
    write(report(rows, command, args.timeout, args.core, *machine()), args.output)
    print(f"wrote {shown(args.output)}")
    missed = [row.name for row in rows if not row.drawn or (row.aim() is not None and not row.met())]
    if missed:
        print(f"not drawn or over the aim: {', '.join(missed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
