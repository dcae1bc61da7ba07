# ------------------------------------------------------------------
# test_compare.py   Comparison of drawings for the planted fault
# ------------------------------------------------------------------
import shutil

import gdstk
import pytest

from ogtop.layout.compare import CompareError, differences


def write(path, boxes, label="A"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(path.stem)
    for box in boxes:
        cell.add(gdstk.rectangle(box[:2], box[2:], layer=66, datatype=20))
    cell.add(gdstk.Label(label, (0.1, 0.1), layer=67, texttype=5))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def test_same_and_different(tmp_path):
    write(tmp_path / "a" / "one.gds", [(0, 0, 0.15, 1)])
    write(tmp_path / "a" / "two.gds", [(0, 0, 0.15, 1)])
    write(tmp_path / "b" / "one.gds", [(0, 0, 0.15, 1)])
    write(tmp_path / "b" / "two.gds", [(0, 0, 0.15, 1.005)])
    assert differences(tmp_path / "a", tmp_path / "b") == {"one": "same", "two": "differs"}


def test_a_moved_label_differs(tmp_path):
    write(tmp_path / "a" / "one.gds", [(0, 0, 0.15, 1)], "A")
    write(tmp_path / "b" / "one.gds", [(0, 0, 0.15, 1)], "B")
    assert differences(tmp_path / "a", tmp_path / "b") == {"one": "differs"}


def test_new_and_gone_in_either_order(tmp_path):
    write(tmp_path / "a" / "one.gds", [(0, 0, 0.15, 1)])
    write(tmp_path / "b" / "two.gds", [(0, 0, 0.15, 1)])
    assert differences(tmp_path / "a", tmp_path / "b") == {"one": "gone", "two": "new"}
    assert differences(tmp_path / "b", tmp_path / "a") == {"one": "new", "two": "gone"}


def test_missing_folder_fails(tmp_path):
    write(tmp_path / "a" / "one.gds", [(0, 0, 0.15, 1)])
    with pytest.raises(CompareError, match="no such folder"):
        differences(tmp_path / "a", tmp_path / "none")


def test_empty_folders_fail(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    with pytest.raises(CompareError, match="neither"):
        differences(tmp_path / "a", tmp_path / "b")


def test_garbled_gds_fails(tmp_path):
    write(tmp_path / "a" / "one.gds", [(0, 0, 0.15, 1)])
    (tmp_path / "b").mkdir()
    (tmp_path / "b" / "one.gds").write_bytes(b"not a layout")
    with pytest.raises(CompareError, match="not a readable GDS"):
        differences(tmp_path / "a", tmp_path / "b")
