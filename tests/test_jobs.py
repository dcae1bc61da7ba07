# ------------------------------------------------------------------
# test_jobs.py      Parts of a cell's pins, and the job count
# ------------------------------------------------------------------
import json

import pytest

from ogtop.charlib import CharlibError, characterise, liberty
from ogtop.charlib.__main__ import main

from conftest import ROOT


# ------------------------------------------------------------------
# Parts of a cell
# ------------------------------------------------------------------
PLAN = characterise.Plan("ogtop__case_1", ROOT / "cells" / "ogtop__nand2_1.spice", "logic", ["A", "B"], "Y",
                         {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0})
LEAKAGE = {(0, 0): 1e-12, (0, 1): 2e-12, (1, 0): 3e-12, (1, 1): 4e-12}


def parts(*pins):
    return [{"pin": pin, "leakage": dict(LEAKAGE), "arc": {"related_pin": pin}, "capacitance": {},
             "hidden_power": None} for pin in pins]


def record():
    return {"corner": {"name": "tt"}, "pins": {}, "leakage_nw": [], "arcs": []}


def test_parts_make_the_record_of_the_cell():
    found = characterise.assemble(record(), PLAN, parts("A", "B"))
    assert [arc["related_pin"] for arc in found["arcs"]] == ["A", "B"]
    assert found["leakage_nw"] == [{"when": "!A&!B", "value": 1e-3}, {"when": "!A&B", "value": 2e-3},
                                   {"when": "A&!B", "value": 3e-3}, {"when": "A&B", "value": 4e-3}]
    assert list(found["pins"]) == ["A", "B", "Y"]


def test_parts_whose_leakage_differs_are_refused():
    given = parts("A", "B")
    given[1]["leakage"][1, 1] = 4.000001e-12
    with pytest.raises(CharlibError, match=r"^ogtop__case_1 at tt: the leakage of the run of B differs from that "
                                           r"of A, so the runs do not repeat$"):
        characterise.assemble(record(), PLAN, given)


def test_parts_of_other_pins_are_refused():
    with pytest.raises(CharlibError, match=r"^ogtop__case_1: parts of A for the inputs A, B$"):
        characterise.assemble(record(), PLAN, parts("A"))


# ------------------------------------------------------------------
# The job count changes nothing
# ------------------------------------------------------------------
def test_one_and_three_jobs_give_the_same_liberty(tmp_path):
    extracted = ROOT / "build" / "extracted" / "ogtop__nand2_1.spice"
    if not extracted.exists():
        pytest.fail(f"{extracted} is missing; signoff extract writes it")
    texts = []
    for jobs in (1, 3):
        out = tmp_path / f"jobs{jobs}"
        assert main([str(ROOT / "cells" / "ogtop__nand2_1.spice"), "--corner", "tt_025C_1v80", "--jobs", str(jobs),
                     "--out", str(out)]) == 0
        record = out / "tt_025C_1v80" / "ogtop__nand2_1.json"
        cell = liberty.read(record)
        texts.append((record.read_text(), liberty.library([cell], cell["corner"], "jobs")))
    assert texts[0][0] == texts[1][0]
    assert texts[0][1] == texts[1][1]
    assert len(json.loads(texts[0][0])["arcs"]) == 2
