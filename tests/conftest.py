# ------------------------------------------------------------------
# conftest.py       Shared fixtures of the Ogtop tests
# ------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import pytest

from ogtop import rules as rule_table
from ogtop.layout.cell import generate

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CRITERIA = ROOT / "study" / "criteria.toml"


@pytest.fixture(scope="session")
def rules():
    return rule_table.load()


@pytest.fixture(scope="session")
def drawn(rules):
    """The library's cells, drawn once for the session."""
    names = ["ogtop__inv_1", "ogtop__nand2_1", "ogtop__tap_1", "ogtop__fill_1"]
    return {name: generate(name, ROOT / "cells" / f"{name}.spice", rules) for name in names}


def pending_rows():
    """The rows of signoff/pending by key."""
    rows = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


def script(path):
    """A script of the repository that is no module of ogtop, loaded by its path."""
    spec = importlib.util.spec_from_file_location(Path(path).stem, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def edited_criteria(key, value):
    """The study's criteria with the first entry of that key set to a new value."""
    text, count = re.subn(rf"^{re.escape(key)}\s*=[^#\n]*", f"{key} = {value} ", CRITERIA.read_text(), count=1,
                          flags=re.M)
    assert count == 1, key
    return text
