# ------------------------------------------------------------------
# test_report.py    Cell table of reports/cells.md
# ------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from conftest import CASES, script

cells = script("reports/cells.py")

LEF = """MACRO sky130_fd_sc_hs__inv_1
  CLASS CORE ;
  SIZE  1.440000 BY  3.330000 ;
END sky130_fd_sc_hs__inv_1
MACRO sky130_fd_sc_hs__odd_1
  SIZE  1.000000 BY  3.330000 ;
END sky130_fd_sc_hs__odd_1
MACRO sky130_fd_sc_hs__bare_1
  CLASS CORE ;
END sky130_fd_sc_hs__bare_1
"""


def drawn(sites=2, width="proven"):
    return {"ogtop__inv_1": {"sites": sites, "width": width, "seconds": 0.5, "tries": 1,
                             "rows": {"p": "Y [A] VPWR", "n": "Y [A] VGND"}},
            "ogtop__tap_1": {"sites": 1}}


def listed(sites=2, proven=True):
    return {"ogtop__inv_1": {"sites": sites, "proven": proven, "seconds": 0.2, "listed": 4, "tries": 1,
                             "with_room": 0, "rows": {"p": "Y [A] VPWR", "n": "Y [A] VGND"}}}


def table(drawn_figures, listed_figures, hs=None):
    files = {cell: Path(f"{cell}.json") for cell in listed_figures}
    return cells.rows(drawn_figures, listed_figures, hs or {}, 0.48, 3.33, Path("cells.json"), files)


def test_hs_width_in_sites():
    assert cells.hs_widths(LEF, ["inv_1", "gone_1"], 0.48) == {"inv_1": 3, "gone_1": None}


@pytest.mark.parametrize("name, message", [("odd_1", "not a whole count"), ("bare_1", "no SIZE")])
def test_a_bad_hs_macro_fails(name, message):
    with pytest.raises(cells.ReportError, match=message):
        cells.hs_widths(LEF, [name], 0.48)


def test_area_is_sites_by_row_height():
    """Two sites of 0.48 um in a 3.33 um row: 3.1968 um2."""
    row = table(drawn(), listed(), {"inv_1": 3})[0]
    assert row["area"] == pytest.approx(3.1968)
    assert (row["sites"], row["least"], row["hs"], row["equal"]) == (2, 2, 3, True)


@pytest.mark.parametrize("solver, least", [(3, 2), (2, 3)])
def test_unequal_widths_are_told_either_way(solver, least):
    row = table(drawn(solver), listed(least))[0]
    assert not row["equal"] and row["hs"] == "none"
    assert "| no |" in cells.markdown([row], "make report")


def test_a_diffusion_break_does_not_split_the_table():
    rows = table(drawn(), listed())
    rows[0]["solver_rows"] = {"p": "Y [A] VPWR | Y [B] VPWR", "n": "Y [A] VGND"}
    line = next(line for line in cells.markdown(rows, "make report").splitlines() if "Y [B] VPWR" in line)
    assert line.count("|") - line.count("\\|") == 5


def test_a_cell_without_enumeration_fails():
    with pytest.raises(cells.ReportError, match=r"^cells\.json: ogtop__inv_1 has no enumeration report$"):
        table(drawn(), {})


@pytest.mark.parametrize("key", ["proven", "with_room"])
def test_a_missing_figure_fails(key):
    figures = listed()
    del figures["ogtop__inv_1"][key]
    with pytest.raises(cells.ReportError, match=rf"^ogtop__inv_1\.json: ogtop__inv_1 lacks {key}$"):
        table(drawn(), figures)


def test_the_tries_with_room_stand_beside_the_tries():
    figures = listed()
    figures["ogtop__inv_1"]["tries"], figures["ogtop__inv_1"]["with_room"] = 5, 4
    text = cells.markdown(table(drawn(), figures), "make report")
    assert "| 2 (proven) | 4 | 5 | 4 | 0.2 | yes |" in text


def test_proven_is_told_as_least_in_two_arrangements():
    text = " ".join(cells.markdown(table(drawn(), listed()), "make report").split())
    assert ("A proven width is the least over every ordering and orientation of the fingers in those two "
            "arrangements. Other spreads of the slack are not tried") in text


def test_a_case_drawn_apart_is_named_and_joins_the_table():
    case_drawn = {"ogtop__nor4_1": dict(drawn()["ogtop__inv_1"], sites=6)}
    figures = listed() | {"ogtop__nor4_1": dict(listed(6)["ogtop__inv_1"])}
    files = {cell: Path(f"{cell}.json") for cell in figures}
    rows = cells.rows(drawn() | case_drawn, figures, {}, 0.48, 3.33, Path("cells.json"), files,
                      {"ogtop__nor4_1": Path("nor4_1.json")})
    assert [row["cell"] for row in rows] == ["ogtop__inv_1", "ogtop__nor4_1"]
    text = cells.markdown(rows, "make report", drawn_cases=["ogtop__nor4_1"])
    assert "the generator's case ogtop__nor4_1, drawn by `make cases`" in " ".join(text.split())


def test_a_case_drawn_without_its_enumeration_names_its_own_file():
    case_drawn = {"ogtop__nor4_1": drawn()["ogtop__inv_1"]}
    files = {"ogtop__inv_1": Path("ogtop__inv_1.json")}
    with pytest.raises(cells.ReportError, match=r"^nor4_1\.json: ogtop__nor4_1 has no enumeration report$"):
        cells.rows(drawn() | case_drawn, listed(), {}, 0.48, 3.33, Path("cells.json"), files,
                   {"ogtop__nor4_1": Path("nor4_1.json")})


def test_a_cell_enumerated_twice_fails(tmp_path):
    for folder in ("enumerate", "cases"):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "ogtop__inv_1.json").write_text(json.dumps(listed()))
    with pytest.raises(cells.ReportError, match="is reported in .* already"):
        cells.reports_in(tmp_path / "enumerate", tmp_path / "cases")


def test_a_library_cell_past_eight_fingers_is_read_among_the_cases(tmp_path):
    for folder in ("enumerate", "cases"):
        (tmp_path / folder).mkdir()
    (tmp_path / "cases" / "ogtop__inv_1.json").write_text(json.dumps(listed()))
    found, files = cells.reports_in(tmp_path / "enumerate", tmp_path / "cases")
    assert set(found) == {"ogtop__inv_1"} and files["ogtop__inv_1"].parent.name == "cases"


def test_a_missing_folder_of_reports_fails(tmp_path):
    with pytest.raises(cells.ReportError, match="no such folder"):
        cells.reports_in(tmp_path, tmp_path / "gone")


def test_a_logic_cell_without_tries_fails():
    """Only a cell named as a tap or fill cell may have no drawing tries."""
    figures = drawn()
    del figures["ogtop__inv_1"]["tries"]
    with pytest.raises(cells.ReportError, match=r"^cells\.json: ogtop__inv_1 lacks tries$"):
        table(figures, listed())


def test_a_figure_of_the_wrong_kind_fails():
    figures = drawn()
    figures["ogtop__inv_1"]["seconds"] = "0.5"
    with pytest.raises(cells.ReportError, match=r'^cells\.json: ogtop__inv_1: seconds is "0.5", not a number$'):
        table(figures, listed())


def test_missing_and_garbled_reports_fail(tmp_path):
    with pytest.raises(cells.ReportError, match="is missing"):
        cells.load(tmp_path / "cells.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"ogtop__inv_1\": ")
    with pytest.raises(cells.ReportError, match="not JSON"):
        cells.load(garbled)


def test_a_report_that_is_not_utf8_fails_in_one_line(tmp_path, monkeypatch, capsys):
    enumerated = tmp_path / "enumerate"
    enumerated.mkdir()
    latin = CASES / "report" / "latin1.json"
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    lef = tmp_path / cells.HS_LEF
    lef.parent.mkdir(parents=True)
    lef.write_text(LEF)
    assert cells.main([str(latin), str(enumerated)]) == 1
    assert capsys.readouterr().err == f"error: {latin}: is not UTF-8 text\n"


def test_command_line_needs_the_flow(tmp_path, monkeypatch, capsys):
    report = tmp_path / "cells.json"
    report.write_text(json.dumps(drawn()))
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert cells.main([str(report), str(tmp_path)]) == 1
    assert "FLOW_HOME is not set" in capsys.readouterr().err


# ------------------------------------------------------------------
# Cases past eight fingers
# ------------------------------------------------------------------
def case(proven=False, failure="not proven, the search stopped at its limit of 400 tries", packed=120):
    return {"ogtop__a22oi_2": {"sites": None, "proven": proven, "seconds": 10.0, "listed": 165150720000,
                               "visited": 5120, "tries": 400, "with_room": 380, "packed": packed, "failure": failure}}


def test_an_unproven_case_is_told_with_its_counts():
    files = {"ogtop__a22oi_2": Path("ogtop__a22oi_2.json")}
    rows = cells.case_rows(case(), files)
    assert rows == [{"cell": "ogtop__a22oi_2", "least": "none", "listed": 165150720000, "visited": 5120,
                     "packed": 120, "routed": 400, "with_room": 380, "seconds": "10.0",
                     "result": "not proven, the search stopped at its limit of 400 tries"}]
    assert ("| ogtop__a22oi_2 | none | 165150720000 | 5120 | 120 | 400 | 380 | 10.0 | not proven"
            in cells.markdown([], "make report", rows))


@pytest.mark.parametrize("figures, message", [
    (case(proven=True), "proven and failure disagree"),
    (case(failure=None), "proven and failure disagree"),
    (case(packed="many"), "packed is \"many\", not a number"),
    (case(packed=True), "packed is true, not a number"),
    ({"ogtop__a22oi_2": {"sites": None, "proven": False}}, "lacks seconds"),
])
def test_a_garbled_case_report_fails(figures, message):
    with pytest.raises(cells.ReportError, match=message):
        cells.case_rows(figures, {"ogtop__a22oi_2": Path("ogtop__a22oi_2.json")})
