# ------------------------------------------------------------------
# test_generator_cli.py   Generator command line on bad and good input
# ------------------------------------------------------------------
import re
import subprocess
import sys

import pytest

from ogtop import rules as rule_table
from ogtop.layout.__main__ import main

from conftest import CASES, ROOT

NETLISTS = CASES / "netlists"
GENERATOR = CASES / "generator"
INV = ROOT / "cells" / "ogtop__inv_1.spice"

# netlist, what the one error line must hold after the file's name
BAD = [
    (NETLISTS / "bad_number.spice", r"line 3: '0\.7x4' is not a number"),
    (NETLISTS / "unknown_model.spice", r"line 3: unknown device model nokit__nfet_01v8"),
    (NETLISTS / "short_line.spice", r"line 3: a transistor needs drain, gate, source, body and model"),
    (GENERATOR / "ogtop__narrow_1.spice", r"line 3: XMN0: w = 0\.36 um is below the 0\.42 um floor"),
    (GENERATOR / "ogtop__tap_2.spice", r"ogtop__tap_2 is a tap cell, whose ports are VGND, VNB, VPB, VPWR only"),
    (GENERATOR / "ogtop__fill_8.spice", r"line 3: ogtop__fill_8 is a fill cell and may hold no transistor"),
    (GENERATOR / "sky130_fd_sc_hs__inv_1.spice", r"sky130_fd_sc_hs__inv_1 is a kit cell's name"),
    (GENERATOR / "ogtop__repeated_1.spice", r"line 4: w is given twice"),
    (GENERATOR / "ogtop__ends_1.spice", r"line 5: '\.ends ogtop__inv_1' closes '\.subckt ogtop__ends_1'"),
    (GENERATOR / "ogtop__twice_1.spice", r"line 7: a second '\.subckt ogtop__twice_1'"),
    (GENERATOR / "ogtop__nbody_1.spice", r"line 3: XMN0: body on VPB; the row ties every nfet body to VNB"),
    (GENERATOR / "ogtop__pbody_1.spice", r"line 4: XMP0: body on VNB; the row ties every pfet body to VPB"),
    (GENERATOR / "ogtop__empty_1.spice", r"holds no transistor and is named as neither a tap nor a fill cell"),
    (GENERATOR / "ogtop__fill.spice", r"a fill cell is named ogtop__fill_N"),
    (GENERATOR / "ogtop__tied_1.spice", r"line 3: XMN0: a gate on VPWR is not drawn"),
    (GENERATOR / "ogtop__unused_1.spice", r"ports B reach no device"),
    (GENERATOR / "ogtop__rail_1.spice", r"line 3: XMN0: VPWR on nfet diffusion"),
]


def snapshot(*folders):
    return {path: path.read_bytes() for folder in folders if folder.exists() for path in sorted(folder.rglob("*"))
            if path.is_file()}


@pytest.fixture
def outputs(tmp_path):
    """Output folders that already hold views of an earlier run."""
    gds, lef = tmp_path / "gds", tmp_path / "lef"
    gds.mkdir()
    lef.mkdir()
    (gds / "ogtop__inv_1.gds").write_bytes(b"earlier")
    (lef / "site.lef").write_text("earlier\n")
    return gds, lef


def one_error(capsys, path, words):
    printed = capsys.readouterr()
    lines = printed.err.splitlines()
    assert len(lines) == 1, printed.err
    assert lines[0].startswith(f"error: {path}: ")
    assert re.search(words, lines[0]), lines[0]
    assert not printed.out


@pytest.mark.parametrize("path, words", BAD, ids=[path.stem for path, _ in BAD])
def test_bad_netlist_fails_alone(capsys, outputs, path, words):
    before = snapshot(*outputs)
    assert main([str(path), "--gds", str(outputs[0]), "--lef", str(outputs[1])]) == 1
    one_error(capsys, path, words)
    assert snapshot(*outputs) == before


@pytest.mark.parametrize("path, words", BAD[:4], ids=[path.stem for path, _ in BAD[:4]])
def test_bad_netlist_after_a_good_one_writes_nothing(capsys, outputs, path, words):
    before = snapshot(*outputs)
    assert main([str(INV), str(path), "--gds", str(outputs[0]), "--lef", str(outputs[1])]) == 1
    one_error(capsys, path, words)
    assert snapshot(*outputs) == before


def test_two_netlists_of_one_name_fail(capsys, outputs):
    other = GENERATOR / "twice" / "ogtop__inv_1.spice"
    before = snapshot(*outputs)
    assert main([str(INV), str(other), "--gds", str(outputs[0]), "--lef", str(outputs[1])]) == 1
    one_error(capsys, other, rf"ogtop__inv_1 is drawn from {INV} already")
    assert snapshot(*outputs) == before


def test_missing_output_folders_are_not_made_on_failure(capsys, tmp_path):
    path, words = BAD[0]
    assert main([str(path), "--gds", str(tmp_path / "new" / "gds"), "--lef", str(tmp_path / "new" / "lef")]) == 1
    one_error(capsys, path, words)
    assert not (tmp_path / "new").exists()


@pytest.mark.parametrize("old, new, words", [
    ("grid_um          = 0.005", "grid_um          = 0", r"grid_um = 0\.0 is not a positive length"),
    ('value = 0.085\nfrom  = "ct.1 / 2"', 'value = 0.085\nfrom  = "ct.1 / (li.1 - li.3)"', "divides by zero"),
])
def test_bad_rule_table_fails(capsys, outputs, tmp_path, old, new, words):
    text = rule_table.TABLE.read_text()
    assert old in text
    table = tmp_path / "row.toml"
    table.write_text(text.replace(old, new, 1))
    before = snapshot(*outputs)
    assert main([str(INV), "--rules", str(table), "--gds", str(outputs[0]), "--lef", str(outputs[1])]) == 1
    one_error(capsys, table, words)
    assert snapshot(*outputs) == before


def test_a_failed_write_leaves_the_folders_as_they_were(capsys, outputs, tmp_path):
    blocked = tmp_path / "blocked"
    blocked.write_text("a file where the GDS folder should be\n")
    before = snapshot(outputs[1])
    assert main([str(INV), "--gds", str(blocked / "gds"), "--lef", str(outputs[1])]) == 1
    printed = capsys.readouterr()
    assert len(printed.err.splitlines()) == 1 and printed.err.startswith("error: ")
    assert snapshot(outputs[1]) == before
    assert blocked.read_text() == "a file where the GDS folder should be\n"


def test_good_run_replaces_every_view(capsys, outputs):
    fill, tap = GENERATOR / "good" / "ogtop__fill_4.spice", GENERATOR / "good" / "ogtop__tap_2.spice"
    assert main([str(fill), str(tap), "--gds", str(outputs[0]), "--lef", str(outputs[1])]) == 0
    printed = capsys.readouterr()
    assert "ogtop__fill_4: 1.92 um (4 sites)" in printed.out and "ogtop__tap_2: 0.96 um (2 sites)" in printed.out
    assert not printed.err
    assert sorted(path.name for path in outputs[0].iterdir()) == ["ogtop__fill_4.gds", "ogtop__inv_1.gds", "ogtop__tap_2.gds"]
    assert sorted(path.name for path in outputs[1].iterdir()) == ["ogtop__fill_4.lef", "ogtop__tap_2.lef", "site.lef"]
    assert (outputs[1] / "site.lef").read_text() != "earlier\n"


def test_command_from_another_folder_prints_no_traceback(tmp_path):
    path, words = BAD[0]
    run = subprocess.run([sys.executable, "-m", "ogtop.layout", str(path), "--gds", "gds", "--lef", "lef"],
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 1
    assert "Traceback" not in run.stderr and len(run.stderr.splitlines()) == 1, run.stderr
    assert list(tmp_path.iterdir()) == []


# ------------------------------------------------------------------
# Worker count
# ------------------------------------------------------------------
def test_cells_drawn_side_by_side_equal_those_drawn_in_turn(tmp_path):
    netlists = [str(INV), str(ROOT / "cells" / "ogtop__nand2_1.spice"), str(ROOT / "cells" / "ogtop__tap_1.spice")]
    views = {}
    for workers in (1, 3):
        out = tmp_path / f"jobs{workers}"
        assert main([*netlists, "--gds", str(out / "gds"), "--lef", str(out / "lef"), "--jobs", str(workers)]) == 0
        views[workers] = {path.relative_to(out): data for path, data in snapshot(out).items()}
    assert len(views[1]) == 7
    assert views[1] == views[3]


@pytest.mark.parametrize("text", ["0", "-2", "two", ""])
def test_a_worker_count_below_one_is_refused(text, capsys):
    with pytest.raises(SystemExit):
        main([str(INV), "--jobs", text])
    assert "is not a count of one or more" in capsys.readouterr().err
