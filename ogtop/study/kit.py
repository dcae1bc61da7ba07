# ------------------------------------------------------------------
# kit.py            The kit's a22oi_1, extracted as the reference
# ------------------------------------------------------------------
"""Writes a study configuration under build/study/ and extracts the kit's reference cell with `signoff extract`,
so that the kit's cell is simulated from the same kind of netlist as the library's."""
import argparse
import subprocess
import sys
from pathlib import Path

from .. import ROOT
from . import StudyError

REFERENCE = "sky130_fd_sc_hd__a22oi_1"
OUT = ROOT / "build" / "study"


def configuration(out=OUT):
    """The study's sign-off configuration: the specification's kind, kit and corners, and the reference cell
    extracted with resistance, as the library's cells are."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "kit.toml"
    path.write_text("# kit.toml: written by python -m ogtop.study.kit, to extract the kit's reference cell\n"
                    'include = "signoff/ogtop.limits.toml"\n\n[library]\ncells = []\n\n'
                    f'[[cell]]\nname       = "{REFERENCE}"\nparasitics = "rc"\n')
    return path


def c_only_configuration(cells, out=OUT):
    """A configuration that extracts library cells with capacitance alone, which is what the study's templates
    model, so that pre-layout runs are compared with it."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "c_only.toml"
    listed = ", ".join(f'"{cell}"' for cell in cells)
    path.write_text("# c_only.toml: written by ogtop.study.kit, to extract library cells with capacitance alone\n"
                    'include = "signoff/ogtop.limits.toml"\n\n[library]\n'
                    f'cells      = [{listed}]\nlayout     = "build/gds/{{cell}}.gds"\n'
                    'schematic  = "cells/{cell}.spice"\nparasitics = "c"\n')
    return path


def run_extract(config, cell, folder, out=OUT):
    done = subprocess.run(["signoff", "extract", str(config), cell, "--to", str(folder),
                           "--out", str(Path(out) / "signoff")], cwd=ROOT, capture_output=True, text=True)
    netlist = Path(folder) / f"{cell}.spice"
    if done.returncode or not netlist.exists():
        told = (done.stdout + done.stderr).strip().splitlines()
        raise StudyError(f"signoff extract of {cell} failed: {told[-1] if told else 'no output'}")
    return netlist


def extract(cell=REFERENCE, out=OUT):
    """The extracted netlist of a kit cell, with resistance, written by signoff extract into out/extracted."""
    return run_extract(configuration(out), cell, Path(out) / "extracted", out)


def extract_c_only(cell, out=OUT):
    """The C-only extracted netlist of a library cell, written into out/extracted_c."""
    return run_extract(c_only_configuration([cell], out), cell, Path(out) / "extracted_c", out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogtop.study.kit", description="Extract the kit's reference cell.")
    parser.add_argument("--cell", default=REFERENCE)
    options = parser.parse_args(argv)
    try:
        netlist = extract(options.cell)
    except (StudyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{options.cell}: {netlist.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
