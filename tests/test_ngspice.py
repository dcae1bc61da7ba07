# ------------------------------------------------------------------
# test_ngspice.py   ngspice sessions that die, hang or fail to load
# ------------------------------------------------------------------
import os
import re
import shutil
import stat
from pathlib import Path

import pytest

from ogtop import ngspice
from ogtop.charlib import CharlibError
from ogtop.charlib.__main__ import corners
from ogtop.charlib.bench import MODELS, Session
from ogtop.errors import OgtopError
from ogtop.study import StudyError, resident

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases" / "ngspice"
LIMITS   = ROOT / "signoff" / "ogtop.limits.toml"
STANDINS = ROOT / "tests" / "study" / "cases" / "standins.spice"
SECTIONS = ROOT / "tests" / "study" / "cases" / "models.lib"
CUT      = CASES / "ogtop__a22oi_1_cut.spice"
UNLINKED = CASES / "missing_include.lib"

PORTS   = ["A1", "A2", "B1", "B2", "VGND", "VNB", "VPB", "VPWR", "Y"]
INPUTS  = ["A1", "A2", "B1", "B2"]
TYPICAL = "tt_025C_1v80"

# Echoes what ngspice would, ends on "die" and stops answering after "hang"
FAKE = """#!/bin/sh
quiet=0
while IFS= read -r line; do
    case "$line" in
        die) echo "fake: internal fault"; exit 3 ;;
        hang) quiet=1 ;;
        quit) exit 0 ;;
        "echo "*) [ "$quiet" = 1 ] || echo "${line#echo }" ;;
    esac
done
"""


@pytest.fixture
def fake(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(FAKE)
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    opened = []

    def start():
        opened.append(ngspice.Pipe("* fake deck\n.end\n", tmp_path / "run", "fake at tt", error=StudyError))
        return opened[-1]

    yield start
    for pipe in opened:
        pipe.close()


def kit(tmp_path, models):
    """A PDK_ROOT of one models file, so that a load fails within a second and not after the kit's library."""
    root = tmp_path / "pdk"
    (root / MODELS).parent.mkdir(parents=True)
    shutil.copy(models, root / MODELS)
    return root


def limits_with_process(tmp_path, process):
    text = LIMITS.read_text()
    edited, count = re.subn(r'^(process\s*=\s*)"tt"', rf'\g<1>"{process}"', text, count=1, flags=re.M)
    assert count == 1
    path = tmp_path / "ogtop.limits.toml"
    path.write_text(edited)
    return path


def characterise(tmp_path, netlist, corner, pdk_root):
    return Session("ogtop__a22oi_1", netlist, PORTS, INPUTS, "Y", corner, tmp_path / "run", pdk_root)


# ------------------------------------------------------------------
# Dead and stuck processes
# ------------------------------------------------------------------
def test_a_process_that_answers_returns_what_it_printed(fake):
    assert fake().command("echo hello") == ["hello"]


def test_a_process_that_exits_mid_command_names_the_cell_and_its_last_line(fake):
    pipe = fake()
    with pytest.raises(StudyError, match=r"^fake at tt: ngspice exited with status 3: fake: internal fault$"):
        pipe.command("die")
    with pytest.raises(StudyError, match=r"^fake at tt: ngspice exited with status 3: fake: internal fault$"):
        pipe.command("echo again")


def test_a_process_that_stops_answering_is_stopped_at_the_guard(fake, monkeypatch):
    monkeypatch.setattr(ngspice, "ANSWER_GUARD", 0.5)
    pipe = fake()
    pipe.command("echo ready")
    with pytest.raises(StudyError, match=r"^fake at tt: ngspice gave no answer within 0.5 s and was stopped "
                                         r"\(hang guard\); it printed last: ready$"):
        pipe.command("hang")
    assert pipe.process.poll() is not None
    with pytest.raises(StudyError, match=r"^fake at tt: the ngspice session is closed$"):
        pipe.command("echo again")


def test_a_missing_ngspice_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OgtopError, match=r"^fake at tt: ngspice is not on PATH$"):
        ngspice.Pipe("* deck\n.end\n", tmp_path / "run", "fake at tt")


# ------------------------------------------------------------------
# Load failures keep ngspice's cause
# ------------------------------------------------------------------
def test_a_corner_of_an_unknown_process_names_the_section(tmp_path):
    corner = next(entry for entry in corners(limits_with_process(tmp_path, "nokit")) if entry.name == TYPICAL)
    assert corner.process == "nokit"
    with pytest.raises(CharlibError, match=rf"^ogtop__a22oi_1 at {TYPICAL}: ngspice exited with status 1: "
                                           r"ERROR, library file .*sky130.lib.spice, section definition nokit not "
                                           r"found$"):
        characterise(tmp_path, ROOT / "cells" / "ogtop__a22oi_1.spice", corner, kit(tmp_path, SECTIONS))

    # the study refuses the section before ngspice starts, with the kit's own library
    limits = limits_with_process(tmp_path, "nokit")
    with pytest.raises(StudyError, match=r"^models file .*sky130.lib.spice has no section nokit_mm$"):
        resident.Resident(STANDINS, "switched", resident.corner(TYPICAL, limits), tmp_path / "study")


def test_a_cut_netlist_names_the_unclosed_subcircuit(tmp_path):
    corner = resident.corner(TYPICAL)
    says = r"ngspice exited with status 1: Error: Mismatch of \.subckt \.\.\. \.ends statements!"
    with pytest.raises(CharlibError, match=rf"^ogtop__a22oi_1 at {TYPICAL}: {says}"):
        characterise(tmp_path, CUT, corner, kit(tmp_path, SECTIONS))
    with pytest.raises(StudyError, match=rf"^ogtop__a22oi_1 at {TYPICAL}: {says} \(in file bench.sp; .*; "
                                         r"Check line \.subckt ogtop__a22oi_1 a1 a2 b1 b2 vgnd vnb vpb vpwr y\)$"):
        resident.Resident(CUT, "ogtop__a22oi_1", corner, tmp_path / "study", models=SECTIONS, mismatch=False)


def test_a_models_section_that_includes_a_missing_file_names_it(tmp_path):
    corner = resident.corner(TYPICAL)
    says = r"ngspice exited with status 1: Error: Could not find include file nokit_models.spice"
    with pytest.raises(CharlibError, match=rf"^ogtop__a22oi_1 at {TYPICAL}: {says}"):
        characterise(tmp_path, ROOT / "cells" / "ogtop__a22oi_1.spice", corner, kit(tmp_path, UNLINKED))
    with pytest.raises(StudyError, match=rf"^switched at {TYPICAL}: {says} \(While reading .*missing_include.lib\)$"):
        resident.Resident(STANDINS, "switched", corner, tmp_path / "study", models=UNLINKED)
