# ------------------------------------------------------------------
# test_compare.py   Comparison of drawings for the planted fault
# ------------------------------------------------------------------
import os
import struct
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from ogtop.errors import OgtopError
from ogtop.layout.compare import CompareError, differences, main

ROOT = Path(__file__).resolve().parent.parent


def write(path, boxes, label="A"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(path.stem)
    for box in boxes:
        cell.add(gdstk.rectangle(box[:2], box[2:], layer=66, datatype=20))
    cell.add(gdstk.Label(label, (0.1, 0.1), layer=67, texttype=5))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def save(path, *shapes, name=None, unit=1e-6, precision=1e-9, cells=()):
    """A library whose top cell holds the shapes, with extra cells for references."""
    library = gdstk.Library(unit=unit, precision=precision)
    top = library.new_cell(name or path.stem)
    top.add(*shapes)
    library.add(*cells)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def both(tmp_path):
    """The state of cell one, compared a to b and b to a."""
    return differences(tmp_path / "a", tmp_path / "b")["one"], differences(tmp_path / "b", tmp_path / "a")["one"]


def box(*corners, layer=66):
    return gdstk.rectangle(corners[:2], corners[2:], layer=layer, datatype=20)


def sub(name, *shapes):
    cell = gdstk.Cell(name)
    cell.add(*shapes)
    return cell


def command(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "ogtop.layout.compare", *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


# ------------------------------------------------------------------
# Cell names and coordinates
# ------------------------------------------------------------------

def test_same_and_different(tmp_path):
    write(tmp_path / "a" / "one.gds", [(0, 0, 0.15, 1)])
    write(tmp_path / "a" / "two.gds", [(0, 0, 0.15, 1)])
    write(tmp_path / "b" / "one.gds", [(0, 0, 0.15, 1)])
    write(tmp_path / "b" / "two.gds", [(0, 0, 0.15, 1.005)])
    assert differences(tmp_path / "a", tmp_path / "b") == {"one": "same", "two": "differs"}


def test_a_renamed_top_cell_differs(tmp_path):
    save(tmp_path / "a" / "one.gds", box(0, 0, 0.15, 1), name="ogtop__inv_1")
    save(tmp_path / "b" / "one.gds", box(0, 0, 0.15, 1), name="ogtop__inv_2")
    assert both(tmp_path) == ("differs", "differs")


@pytest.mark.parametrize("precision, top", [(1e-9, 1.001), (5e-10, 1.0005), (1e-12, 1.000001)])
def test_a_move_of_one_database_unit_differs(tmp_path, precision, top):
    save(tmp_path / "a" / "one.gds", box(0, 0, 0.15, 1), precision=precision)
    save(tmp_path / "b" / "one.gds", box(0, 0, 0.15, top), precision=precision)
    assert both(tmp_path) == ("differs", "differs")


@pytest.mark.parametrize("unit, precision, scale", [(1e-6, 5e-10, 1), (1e-9, 1e-9, 1000), (1e-9, 1e-12, 1000)])
def test_other_database_units_with_the_same_drawing_compare_same(tmp_path, unit, precision, scale):
    save(tmp_path / "a" / "one.gds", box(0, 0, 0.15, 1.005), gdstk.Label("A", (0.1, 0.2), layer=67, texttype=5))
    save(tmp_path / "b" / "one.gds", box(0, 0, 0.15 * scale, 1.005 * scale),
         gdstk.Label("A", (0.1 * scale, 0.2 * scale), layer=67, texttype=5), unit=unit, precision=precision)
    assert both(tmp_path) == ("same", "same")


def test_a_database_unit_of_one_picometre_is_read(tmp_path):
    save(tmp_path / "a" / "one.gds", box(0, 0, 0.15, 1), precision=1e-12)
    save(tmp_path / "b" / "one.gds", box(0, 0, 0.15, 1), precision=1e-12)
    assert differences(tmp_path / "a", tmp_path / "b") == {"one": "same"}


@pytest.mark.parametrize("precision", [1e-13, 1.5e-12, 1.000001e-9])
def test_a_database_unit_off_the_picometre_fails(tmp_path, precision):
    save(tmp_path / "a" / "one.gds", box(0, 0, 0.15, 1))
    save(tmp_path / "b" / "one.gds", box(0, 0, 0.15, 1), precision=precision)
    with pytest.raises(CompareError, match="not a whole number of picometres"):
        differences(tmp_path / "a", tmp_path / "b")


# ------------------------------------------------------------------
# Polygon outlines
# ------------------------------------------------------------------

def test_a_bow_tie_differs_from_a_rectangle_of_the_same_corners(tmp_path):
    save(tmp_path / "a" / "one.gds", gdstk.Polygon([(0, 0), (2, 0), (2, 1), (0, 1)]))
    save(tmp_path / "b" / "one.gds", gdstk.Polygon([(0, 0), (2, 1), (2, 0), (0, 1)]))
    assert both(tmp_path) == ("differs", "differs")


def test_start_point_and_winding_do_not_matter(tmp_path):
    save(tmp_path / "a" / "one.gds", gdstk.Polygon([(0, 0), (2, 0), (2, 1), (0, 1)]))
    save(tmp_path / "b" / "one.gds", gdstk.Polygon([(2, 1), (2, 0), (0, 0), (0, 1)]))
    assert both(tmp_path) == ("same", "same")


def test_an_outline_through_its_least_point_twice_compares_from_either_visit(tmp_path):
    outline = [(0, 0), (2, 0), (2, 1), (0, 0), (1, 2), (0, 2)]
    save(tmp_path / "a" / "one.gds", gdstk.Polygon(outline))
    save(tmp_path / "b" / "one.gds", gdstk.Polygon(outline[3:] + outline[:3]))
    save(tmp_path / "c" / "one.gds", gdstk.Polygon(outline[3::-1] + outline[:3:-1]))
    assert both(tmp_path) == ("same", "same")
    assert differences(tmp_path / "a", tmp_path / "c") == {"one": "same"}


def test_a_layer_or_datatype_change_differs(tmp_path):
    save(tmp_path / "a" / "one.gds", box(0, 0, 0.15, 1))
    save(tmp_path / "b" / "one.gds", box(0, 0, 0.15, 1, layer=67))
    save(tmp_path / "c" / "one.gds", gdstk.rectangle((0, 0), (0.15, 1), layer=66, datatype=44))
    assert both(tmp_path) == ("differs", "differs")
    assert differences(tmp_path / "a", tmp_path / "c") == {"one": "differs"}


# ------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------

@pytest.mark.parametrize("label", [
    gdstk.Label("B", (0.1, 0.2), layer=67, texttype=5),
    gdstk.Label("A", (0.1, 0.201), layer=67, texttype=5),
    gdstk.Label("A", (0.1, 0.2), layer=68, texttype=5),
    gdstk.Label("A", (0.1, 0.2), layer=67, texttype=16),
    gdstk.Label("A", (0.1, 0.2), layer=67, texttype=5, rotation=1.5707963267948966),
], ids=["renamed", "moved", "layer", "texttype", "rotated"])
def test_a_changed_label_differs(tmp_path, label):
    save(tmp_path / "a" / "one.gds", box(0, 0, 0.15, 1), gdstk.Label("A", (0.1, 0.2), layer=67, texttype=5))
    save(tmp_path / "b" / "one.gds", box(0, 0, 0.15, 1), label)
    assert both(tmp_path) == ("differs", "differs")


def test_a_renamed_label_differs(tmp_path):
    write(tmp_path / "a" / "one.gds", [(0, 0, 0.15, 1)], "A")
    write(tmp_path / "b" / "one.gds", [(0, 0, 0.15, 1)], "B")
    assert differences(tmp_path / "a", tmp_path / "b") == {"one": "differs"}


# ------------------------------------------------------------------
# References and paths
# ------------------------------------------------------------------

def test_a_reference_compares_same_as_its_flat_shapes(tmp_path):
    save(tmp_path / "a" / "one.gds", box(1, 2, 1.15, 3), gdstk.Label("A", (1.1, 2.2), layer=67, texttype=5))
    part = sub("part", box(0, 0, 0.15, 1), gdstk.Label("A", (0.1, 0.2), layer=67, texttype=5))
    save(tmp_path / "b" / "one.gds", gdstk.Reference(part, (1, 2)), cells=[part])
    assert both(tmp_path) == ("same", "same")


def test_a_rotated_array_compares_same_as_its_flat_shapes(tmp_path):
    save(tmp_path / "a" / "one.gds", box(-1, 0, 0, 0.15), box(-1, 0.5, 0, 0.65))
    part = sub("part", box(0, 0, 0.15, 1))
    save(tmp_path / "b" / "one.gds", gdstk.Reference(part, rotation=1.5707963267948966, columns=2, spacing=(0.5, 0)),
         cells=[part])
    assert differences(tmp_path / "a", tmp_path / "b") == {"one": "same"}


@pytest.mark.parametrize("growth, state", [(5e-13, "same"), (2e-12, "differs")])
def test_a_flattened_point_off_the_grid_by_more_than_the_snap_differs(tmp_path, growth, state):
    save(tmp_path / "a" / "one.gds", box(0, 0, 1, 1), precision=1e-12)
    part = sub("part", box(0, 0, 1, 1))
    save(tmp_path / "b" / "one.gds", gdstk.Reference(part, magnification=1 + growth), cells=[part], precision=1e-12)
    assert both(tmp_path) == (state, state)


@pytest.mark.parametrize("origin, top", [((1, 2.001), 1), ((1, 2), 1.001)], ids=["origin", "shape"])
def test_a_changed_reference_differs(tmp_path, origin, top):
    part = sub("part", box(0, 0, 0.15, 1))
    save(tmp_path / "a" / "one.gds", gdstk.Reference(part, (1, 2)), cells=[part])
    changed = sub("part", box(0, 0, 0.15, top))
    save(tmp_path / "b" / "one.gds", gdstk.Reference(changed, origin), cells=[changed])
    assert both(tmp_path) == ("differs", "differs")


def test_a_path_compares_same_as_its_outline(tmp_path):
    save(tmp_path / "a" / "one.gds", box(0, 0, 1, 0.2, layer=68))
    path = gdstk.FlexPath([(0, 0.1), (1, 0.1)], 0.2, layer=68, datatype=20, simple_path=True)
    save(tmp_path / "b" / "one.gds", path)
    assert both(tmp_path) == ("same", "same")


def test_a_wider_path_differs(tmp_path):
    for folder, width in (("a", 0.2), ("b", 0.202)):
        path = gdstk.FlexPath([(0, 0.1), (1, 0.1)], width, layer=68, datatype=20, simple_path=True)
        save(tmp_path / folder / "one.gds", path)
    assert both(tmp_path) == ("differs", "differs")


# ------------------------------------------------------------------
# Folders and files
# ------------------------------------------------------------------

def test_new_and_gone_in_either_order(tmp_path):
    write(tmp_path / "a" / "one.gds", [(0, 0, 0.15, 1)])
    write(tmp_path / "b" / "two.gds", [(0, 0, 0.15, 1)])
    assert differences(tmp_path / "a", tmp_path / "b") == {"one": "gone", "two": "new"}
    assert differences(tmp_path / "b", tmp_path / "a") == {"one": "new", "two": "gone"}


def test_missing_folder_fails(tmp_path):
    write(tmp_path / "a" / "one.gds", [(0, 0, 0.15, 1)])
    with pytest.raises(CompareError, match="none: no such folder"):
        differences(tmp_path / "a", tmp_path / "none")
    with pytest.raises(CompareError, match="none: no such folder"):
        differences(tmp_path / "none", tmp_path / "a")


def test_empty_folders_fail(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    with pytest.raises(CompareError, match="neither .* holds a GDS file"):
        differences(tmp_path / "a", tmp_path / "b")


@pytest.mark.parametrize("content", [b"not a layout", b"", None], ids=["garbled", "empty", "truncated"])
def test_garbled_gds_fails(tmp_path, content):
    write(tmp_path / "a" / "one.gds", [(0, 0, 0.15, 1)])
    whole = (tmp_path / "a" / "one.gds").read_bytes()
    (tmp_path / "b").mkdir()
    (tmp_path / "b" / "one.gds").write_bytes(whole[:len(whole) // 2] if content is None else content)
    with pytest.raises(CompareError, match=r"one\.gds: not a readable GDS \(.+\)"):
        differences(tmp_path / "a", tmp_path / "b")


def test_a_garbled_new_file_fails(tmp_path):
    write(tmp_path / "a" / "one.gds", [(0, 0, 0.15, 1)])
    write(tmp_path / "b" / "one.gds", [(0, 0, 0.15, 1)])
    (tmp_path / "b" / "two.gds").write_bytes(b"not a layout")
    with pytest.raises(CompareError, match=r"two\.gds: not a readable GDS"):
        differences(tmp_path / "a", tmp_path / "b")


@pytest.mark.parametrize("count", [0, 2])
def test_other_than_one_top_cell_fails(tmp_path, count):
    write(tmp_path / "a" / "one.gds", [(0, 0, 0.15, 1)])
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for index in range(count):
        library.new_cell(f"top{index}").add(box(0, 0, 0.15, 1))
    (tmp_path / "b").mkdir()
    library.write_gds(str(tmp_path / "b" / "one.gds"))
    with pytest.raises(CompareError, match=f"one.gds: {count} top cells"):
        differences(tmp_path / "a", tmp_path / "b")


def test_a_reference_to_a_missing_cell_fails(tmp_path):
    write(tmp_path / "a" / "one.gds", [(0, 0, 0.15, 1)])
    save(tmp_path / "b" / "one.gds", box(0, 0, 0.15, 1), gdstk.Reference("missing", (1, 2)))
    with pytest.raises(CompareError, match="one.gds: not read in full .*missing"):
        differences(tmp_path / "a", tmp_path / "b")


def test_a_record_that_gdstk_skips_fails(tmp_path):
    write(tmp_path / "a" / "one.gds", [(0, 0, 0.15, 1)])
    write(tmp_path / "b" / "one.gds", [(0, 0, 0.15, 1)])
    whole = (tmp_path / "b" / "one.gds").read_bytes()

    # NODE element spliced in ahead of ENDSTR
    def record(kind, data_type, payload=b""):
        return struct.pack(">HBB", 4 + len(payload), kind, data_type) + payload
    node = (record(0x15, 0) + record(0x0D, 2, struct.pack(">h", 5)) + record(0x2A, 2, struct.pack(">h", 0))
            + record(0x10, 3, struct.pack(">ii", 0, 0)) + record(0x11, 0))
    end = whole.rindex(record(0x07, 0))
    (tmp_path / "b" / "one.gds").write_bytes(whole[:end] + node + whole[end:])
    with pytest.raises(CompareError, match="one.gds: not read in full .*NODE"):
        differences(tmp_path / "a", tmp_path / "b")


@pytest.mark.parametrize("old, new, attribute", [(b"ONE", b"ON\xff", "name"), (b"LBL", b"LB\xfe", "text")])
def test_a_name_that_is_not_text_fails(tmp_path, old, new, attribute):
    save(tmp_path / "a" / "one.gds", box(0, 0, 0.15, 1), gdstk.Label("LBL", (0, 0)), name="ONE")
    (tmp_path / "b").mkdir()
    (tmp_path / "b" / "one.gds").write_bytes((tmp_path / "a" / "one.gds").read_bytes().replace(old, new))
    with pytest.raises(CompareError, match=f"one.gds: {attribute} is not readable text"):
        differences(tmp_path / "a", tmp_path / "b")


def test_compare_error_is_an_ogtop_error(tmp_path):
    with pytest.raises(OgtopError, match="no such folder"):
        differences(tmp_path / "none", tmp_path / "none")


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def test_all_same_exits_zero(tmp_path, capsys):
    write(tmp_path / "a" / "one.gds", [(0, 0, 0.15, 1)])
    write(tmp_path / "b" / "one.gds", [(0, 0, 0.15, 1)])
    assert main([str(tmp_path / "a"), str(tmp_path / "b")]) == 0
    assert capsys.readouterr().out == "one: drawing same\n"


def test_no_change_with_expect_change_exits_one(tmp_path, capsys):
    write(tmp_path / "a" / "one.gds", [(0, 0, 0.15, 1)])
    write(tmp_path / "b" / "one.gds", [(0, 0, 0.15, 1)])
    assert main([str(tmp_path / "a"), str(tmp_path / "b"), "--expect-change"]) == 1
    assert capsys.readouterr().out == "one: drawing same\n"


def test_a_change_with_expect_change_exits_zero(tmp_path, capsys):
    write(tmp_path / "a" / "one.gds", [(0, 0, 0.15, 1)])
    write(tmp_path / "a" / "two.gds", [(0, 0, 0.15, 1)])
    write(tmp_path / "b" / "one.gds", [(0, 0, 0.15, 1)])
    write(tmp_path / "b" / "two.gds", [(0, 0, 0.15, 1.001)])
    assert main([str(tmp_path / "a"), str(tmp_path / "b"), "--expect-change"]) == 0
    assert capsys.readouterr().out == "one: drawing same\ntwo: drawing differs\n"


@pytest.mark.parametrize("flag", [[], ["--expect-change"]])
def test_a_gone_cell_exits_one(tmp_path, capsys, flag):
    write(tmp_path / "a" / "one.gds", [(0, 0, 0.15, 1)])
    write(tmp_path / "a" / "two.gds", [(0, 0, 0.15, 1)])
    write(tmp_path / "b" / "one.gds", [(0, 0, 0.15, 1.001)])
    assert main([str(tmp_path / "a"), str(tmp_path / "b"), *flag]) == 1
    assert capsys.readouterr().out == "one: drawing differs\ntwo: drawing gone\n"


def test_a_new_cell_alone_is_no_change(tmp_path):
    write(tmp_path / "a" / "one.gds", [(0, 0, 0.15, 1)])
    write(tmp_path / "b" / "one.gds", [(0, 0, 0.15, 1)])
    write(tmp_path / "b" / "two.gds", [(0, 0, 0.15, 1)])
    assert main([str(tmp_path / "a"), str(tmp_path / "b")]) == 0
    assert main([str(tmp_path / "a"), str(tmp_path / "b"), "--expect-change"]) == 1


def test_the_command_exit_codes(tmp_path):
    write(tmp_path / "a" / "one.gds", [(0, 0, 0.15, 1)])
    write(tmp_path / "b" / "one.gds", [(0, 0, 0.15, 1)])
    write(tmp_path / "c" / "one.gds", [(0, 0, 0.15, 1.001)])
    assert command(tmp_path / "a", tmp_path / "b").returncode == 0
    assert command(tmp_path / "a", tmp_path / "b", "--expect-change").returncode == 1
    assert command(tmp_path / "a", tmp_path / "c", "--expect-change").returncode == 0
    assert command(tmp_path / "a", tmp_path / "none").returncode == 2


def test_a_garbled_file_gives_one_error_line(tmp_path):
    write(tmp_path / "a" / "one.gds", [(0, 0, 0.15, 1)])
    (tmp_path / "b").mkdir()
    (tmp_path / "b" / "one.gds").write_bytes(b"not a layout")
    result = command(tmp_path / "a", tmp_path / "b")
    assert result.returncode == 2
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(f"error: {tmp_path / 'b' / 'one.gds'}: not a readable GDS (")
    assert "Traceback" not in result.stderr


def test_a_missing_folder_gives_one_error_line(tmp_path):
    write(tmp_path / "a" / "one.gds", [(0, 0, 0.15, 1)])
    result = command(tmp_path / "a", tmp_path / "none")
    assert result.returncode == 2
    assert result.stderr == f"error: {tmp_path / 'none'}: no such folder\n"
