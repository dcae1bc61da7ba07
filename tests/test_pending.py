# ------------------------------------------------------------------
# test_pending.py   Listed misses against signoff/pending
# ------------------------------------------------------------------
import ast
import re

import pytest

from conftest import ROOT, pending_rows

LISTED = re.compile(r"listed miss \(([^)\s]+)\): \S")


def xfail_reasons(folder=ROOT / "tests"):
    """The reason of every xfail mark in the test files, with the file and line it stands on."""
    found = []
    for path in sorted(folder.rglob("test_*.py")):
        for node in ast.walk(ast.parse(path.read_text(encoding="utf-8"), str(path))):
            if not (isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute) and node.func.attr == "xfail"):
                continue
            reason = next((keyword.value for keyword in node.keywords if keyword.arg == "reason"), None)
            text = reason.value if isinstance(reason, ast.Constant) and isinstance(reason.value, str) else None
            found.append((f"{path.relative_to(folder.parent)}:{node.lineno}", text))
    return found


def listed_keys(reasons):
    """The pending key that each reason names; a reason without one is refused."""
    keys = {}
    for where, text in reasons:
        match = LISTED.match(text or "")
        if not match:
            raise ValueError(f"{where}: an xfail reason must read 'listed miss (KEY): ...', not {text!r}")
        keys.setdefault(match.group(1), []).append(where)
    return keys


def test_every_xfail_names_a_pending_row():
    rows = pending_rows()
    unknown = {key: where for key, where in listed_keys(xfail_reasons()).items() if key not in rows}
    assert not unknown, unknown


def test_every_listed_miss_of_pending_has_its_xfail():
    """A row whose reason begins with "listed miss (" is a test's miss, and that test must still exist."""
    listed = {key for key, reason in pending_rows().items() if reason.startswith("listed miss (")}
    assert listed == set(listed_keys(xfail_reasons()))


def test_a_reason_without_a_key_is_refused():
    with pytest.raises(ValueError, match=r"tests/test_x.py:3: an xfail reason must read"):
        listed_keys([("tests/test_x.py:3", "listed miss: nand2_1 draws 12 of 13 licons")])


def test_a_reason_built_at_run_time_is_refused():
    with pytest.raises(ValueError, match="not None"):
        listed_keys([("tests/test_x.py:3", None)])


def test_a_key_is_read_from_its_reason():
    keys = listed_keys([("a:1", "listed miss (plan:layout:licons:ogtop__nand2_1): 12 of 13"),
                        ("b:2", "listed miss (plan:study:gaio_forecast): 2051 against 1262")])
    assert keys == {"plan:layout:licons:ogtop__nand2_1": ["a:1"], "plan:study:gaio_forecast": ["b:2"]}


def test_the_test_files_are_read(tmp_path):
    (tmp_path / "test_one.py").write_text('import pytest\n\n@pytest.mark.xfail(strict=True, reason="listed miss (k:1): x")\n'
                                         'def test_one():\n    assert False\n')
    assert [text for _, text in xfail_reasons(tmp_path)] == ["listed miss (k:1): x"]
