# ------------------------------------------------------------------
# test_files.py     Views written whole or not at all
# ------------------------------------------------------------------
import os

import pytest

from ogtop.files import publish


def test_an_unchanged_view_keeps_its_time(tmp_path):
    path = tmp_path / "view.lef"
    publish({path: "MACRO a\n"})
    os.utime(path, (1_000_000, 1_000_000))
    publish({path: "MACRO a\n"})
    assert path.stat().st_mtime == 1_000_000
    publish({path: "MACRO b\n"})
    assert path.read_text() == "MACRO b\n" and path.stat().st_mtime > 1_000_000
    assert sorted(item.name for item in tmp_path.iterdir()) == ["view.lef"]


def test_a_view_written_by_a_function(tmp_path):
    publish({tmp_path / "cell.gds": lambda target: target.write_bytes(b"\x00\x06")})
    assert (tmp_path / "cell.gds").read_bytes() == b"\x00\x06"


def test_a_failing_view_leaves_nothing(tmp_path):
    def broken(target):
        target.write_text("half")
        raise OSError("disk full")

    with pytest.raises(OSError, match="disk full"):
        publish({tmp_path / "new" / "a.lib": "whole\n", tmp_path / "new" / "b.lib": broken})
    assert not (tmp_path / "new").exists()


def test_a_path_under_a_file_reports_its_own_error(tmp_path):
    (tmp_path / "plain").write_text("not a folder\n")
    with pytest.raises(NotADirectoryError, match="plain/.a.lib"):
        publish({tmp_path / "plain" / "a.lib": "whole\n"})
    assert (tmp_path / "plain").read_text() == "not a folder\n"
