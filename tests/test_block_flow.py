# ------------------------------------------------------------------
# test_block_flow.py  Platform folder and result of the block flow
# ------------------------------------------------------------------
import os
import re
import shutil

import pytest

from ogtop import rules as rule_table

from conftest import CASES, ROOT, script

block = script("flow/block.py")
FLOW_HOME = os.environ.get("FLOW_HOME", "")
LIBRARY = ["ogtop__a22oi_1", "ogtop__fill_1", "ogtop__inv_1", "ogtop__nand2_1", "ogtop__tap_1"]


def snapshot(folder):
    return {path.relative_to(folder): path.read_bytes() if path.is_file() else None for path in folder.rglob("*")}


@pytest.fixture
def views(tmp_path, monkeypatch):
    """A made-up flow of empty kit files, the committed LEF, empty GDS and an old platform folder."""
    flow = tmp_path / "flow"
    for relative in [*block.KIT_FILES.values(), block.KIT_TECH]:
        (flow / relative).parent.mkdir(parents=True, exist_ok=True)
        (flow / relative).write_text("")
    monkeypatch.setenv("FLOW_HOME", str(flow))
    lef, gds = tmp_path / "lef", tmp_path / "gds"
    lef.mkdir()
    gds.mkdir()
    for cell in LIBRARY:
        shutil.copyfile(ROOT / "lef" / f"{cell}.lef", lef / f"{cell}.lef")
        (gds / f"{cell}.gds").write_bytes(b"")
    old = tmp_path / "platform"
    (old / "lef").mkdir(parents=True)
    (old / "setup.tcl").write_text("# an earlier run's set-up\n")
    (old / "lef" / "ogtop__inv_1.lef").write_text("MACRO ogtop__inv_1\nEND ogtop__inv_1\n")
    return tmp_path


def run_fails(views, capsys, *options):
    before, listed = snapshot(views / "platform"), sorted(views.iterdir())
    assert block.main(["--out", str(views / "platform"), "--lef", str(views / "lef"), "--gds", str(views / "gds"),
                       *options]) == 1
    assert snapshot(views / "platform") == before and sorted(views.iterdir()) == listed
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.count("\n") == 1
    return captured.err


def test_platform_holds_the_kit_s_files_and_the_library_s(tmp_path):
    variables = block.platform(tmp_path / "platform", FLOW_HOME, rule_table.load())
    setup = (tmp_path / "platform" / "setup.tcl").read_text()
    assert "set tap_distance   [list {14.0}]" in setup
    assert "set rail_width     [list {0.48}]" in setup
    assert variables["tap_cell"] == "ogtop__tap_1" and variables["fill_cells"] == ["ogtop__fill_1"]
    assert {path.name for path in variables["gds_files"]} == {f"{path.stem}.gds" for path in variables["cell_lefs"]}
    assert all(path.is_relative_to(tmp_path) for path in variables["cell_lefs"] + [variables["tech_lef"]])


def test_routing_lands_on_the_kit_s_layers(tmp_path):
    """The KLayout technology must name the suffixes with the keys this KLayout reads, or routing lands on
    numbered layers that the sign-off extraction does not know."""
    variables = block.platform(tmp_path / "platform", FLOW_HOME, rule_table.load())
    text = variables["lyt"].read_text()
    assert "<routing-suffix-string>.drawing</routing-suffix-string>" in text
    assert "<special-routing-suffix-string>.drawing</special-routing-suffix-string>" in text
    assert not re.search(r"<routing-suffix>", text)
    assert "<produce-cell-outlines>false</produce-cell-outlines>" in text


def test_a_flow_without_the_kit_s_platform_fails(tmp_path):
    with pytest.raises(block.PinAccessError, match="missing from the flow"):
        block.platform(tmp_path / "platform", tmp_path / "nokit", rule_table.load())


def test_a_missing_liberty_leaves_the_platform_as_it_was(views, capsys):
    error = run_fails(views, capsys, "--config", str(CASES / "platform" / "no_liberty.toml"))
    liberty = CASES / "platform" / "ogtop_tt_025C_1v80.lib"
    assert error == f"error: {liberty} is missing; make views writes it\n"


def test_a_cell_missing_from_the_lef_leaves_the_platform_as_it_was(views, capsys):
    (views / "lef" / "ogtop__nand2_1.lef").unlink()
    error = run_fails(views, capsys)
    assert error == f"error: {views / 'lef' / 'ogtop__nand2_1.lef'} is missing; make cells draws ogtop__nand2_1\n"


def test_a_cell_missing_from_the_gds_leaves_the_platform_as_it_was(views, capsys):
    (views / "gds" / "ogtop__tap_1.gds").unlink()
    error = run_fails(views, capsys)
    assert error == f"error: {views / 'gds' / 'ogtop__tap_1.gds'} is missing; make cells draws ogtop__tap_1\n"


def test_a_kit_file_missing_from_the_flow_leaves_the_platform_as_it_was(views, capsys):
    (views / "flow" / block.KIT_FILES["set_rc"]).unlink()
    error = run_fails(views, capsys)
    assert error == f"error: {views / 'flow' / block.KIT_FILES['set_rc']} is missing from the flow\n"


def test_a_new_platform_replaces_the_old_one_whole(views):
    """The folder is swapped in whole, so a file of the earlier run does not survive."""
    (views / "platform" / "stale.tcl").write_text("")
    block.platform(views / "platform", FLOW_HOME, rule_table.load(), lef_folder=views / "lef",
                   gds_folder=views / "gds")
    assert not (views / "platform" / "stale.tcl").exists()
    assert "set_rc" in (views / "platform" / "setup.tcl").read_text()
    assert sorted(path.name for path in views.iterdir()) == ["flow", "gds", "lef", "platform"]


def test_command_needs_flow_home(monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert block.main(["--out", "build/unused"]) == 1
    assert "FLOW_HOME is not set" in capsys.readouterr().err


def test_routed_block_holds_every_row_cell():
    """The final netlist of make block, read by the same check as the synthesised one."""
    final = ROOT / "build" / "block" / "6_final.v"
    if not final.exists():
        pytest.fail(f"{final} is missing; make block writes it")
    from ogtop.block import every_row_cell
    counts = every_row_cell(final, sorted(path.stem for path in (ROOT / "cells").glob("*.spice")))
    assert all(count > 0 for count in counts.values())
