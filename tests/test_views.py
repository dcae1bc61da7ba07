# ------------------------------------------------------------------
# test_views.py     Committed views made equal to the built ones
# ------------------------------------------------------------------
import os
import shutil

import pytest

from conftest import ROOT, script

views = script("flow/views.py")
FOLDERS = ("lef", "lib", "verilog")


@pytest.fixture
def scratch(tmp_path):
    """A copy of the committed views, and a build of the same views with a22oi_1's LEF redrawn."""
    committed, built = tmp_path / "committed", tmp_path / "build"
    for folder in FOLDERS:
        shutil.copytree(ROOT / folder, committed / folder)
        shutil.copytree(ROOT / folder, built / folder)
    for path in committed.rglob("*"):
        os.utime(path, (1_000_000, 1_000_000))
    lef = built / "lef" / "ogtop__a22oi_1.lef"
    lef.write_text(lef.read_text().replace("SIZE 2.400 BY", "SIZE 2.880 BY"))
    return committed, built


def arguments(committed, built):
    words = []
    for folder in FOLDERS:
        words += ["--into", str(committed / folder), *map(str, sorted((built / folder).iterdir()))]
    return words


def test_stale_views_go_and_the_rest_stay(scratch, capsys):
    committed, built = scratch
    stale = [committed / "lef" / "ogtop__nor2_1.lef", committed / "lib" / "ogtop_ff_n40C_1v95.lib",
             committed / "verilog" / "ogtop__nor2_1.v"]
    for path in stale:
        path.write_text("written by an earlier build\n")
    other = committed / "lef" / "notes.txt"
    other.write_text("no view\n")

    assert views.main(arguments(committed, built)) == 0
    for path in stale:
        assert not path.exists()
    assert other.exists()
    for folder in FOLDERS:
        assert sorted(path.name for path in (committed / folder).iterdir() if path != other) == \
               sorted(path.name for path in (built / folder).iterdir())
    assert "SIZE 2.880 BY" in (committed / "lef" / "ogtop__a22oi_1.lef").read_text()
    assert "removed" in capsys.readouterr().out


def test_site_and_unchanged_views_keep_their_files(scratch):
    committed, built = scratch
    assert views.main(arguments(committed, built)) == 0
    assert (committed / "lef" / "site.lef").read_text() == (ROOT / "lef" / "site.lef").read_text()
    kept = [path for path in committed.rglob("*") if path.is_file() and path.name != "ogtop__a22oi_1.lef"]
    assert len(kept) == 12
    assert all(path.stat().st_mtime == 1_000_000 for path in kept)
    assert (committed / "lef" / "ogtop__a22oi_1.lef").stat().st_mtime > 1_000_000


def test_a_cell_dropped_from_the_build_loses_its_views(scratch):
    committed, built = scratch
    for path in (built / "lef" / "ogtop__nand2_1.lef", built / "verilog" / "ogtop__nand2_1.v"):
        path.unlink()
    assert views.main(arguments(committed, built)) == 0
    assert not (committed / "lef" / "ogtop__nand2_1.lef").exists()
    assert not (committed / "verilog" / "ogtop__nand2_1.v").exists()
    assert (committed / "lef" / "ogtop__inv_1.lef").exists()


def everything(folder):
    return {path: path.read_bytes() for path in folder.rglob("*") if path.is_file()}


def test_a_missing_build_folder_fails_and_removes_nothing(scratch, capsys):
    committed, built = scratch
    before = everything(committed)
    words = arguments(committed, built)
    shutil.rmtree(built / "verilog")
    assert views.main(words) == 1
    assert "ogtop__a22oi_1.v is missing" in capsys.readouterr().err
    assert everything(committed) == before


def test_an_empty_build_folder_fails_and_removes_nothing(scratch, capsys):
    committed, built = scratch
    before = everything(committed)
    assert views.main(["--into", str(committed / "lef"), str(built / "lef" / "site.lef"),
                       "--into", str(committed / "verilog")]) == 1
    assert "no built view is given" in capsys.readouterr().err
    assert everything(committed) == before


def test_an_unmatched_glob_fails(scratch, capsys):
    """The shell passes build/verilog/*.v as it stands when the folder holds no model."""
    committed, built = scratch
    assert views.main(["--into", str(committed / "verilog"), str(built / "verilog" / "*.v")]) == 1
    assert "*.v is missing" in capsys.readouterr().err


def test_an_empty_view_fails(scratch, capsys):
    committed, built = scratch
    before = everything(committed)
    (built / "lib" / "ogtop_ss_100C_1v60.lib").write_text("")
    assert views.main(arguments(committed, built)) == 1
    assert "ogtop_ss_100C_1v60.lib is empty" in capsys.readouterr().err
    assert everything(committed) == before


def test_two_views_of_one_name_fail(scratch, capsys):
    committed, built = scratch
    other = built / "lib" / "corner"
    other.mkdir()
    shutil.copy(built / "lib" / "ogtop_tt_025C_1v80.lib", other)
    assert views.main(["--into", str(committed / "lib"), str(built / "lib" / "ogtop_tt_025C_1v80.lib"),
                       str(other / "ogtop_tt_025C_1v80.lib")]) == 1
    assert "are both built as" in capsys.readouterr().err


def test_a_folder_named_twice_keeps_the_views_of_both(scratch):
    committed, built = scratch
    lefs = sorted((built / "lef").iterdir())
    assert views.main(["--into", str(committed / "lef"), *map(str, lefs[:3]),
                       "--into", str(committed / "lef"), *map(str, lefs[3:])]) == 0
    assert sorted(path.name for path in (committed / "lef").iterdir()) == [path.name for path in lefs]
