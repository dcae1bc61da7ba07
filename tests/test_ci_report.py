# ------------------------------------------------------------------
# test_ci_report.py CI stage times and their step 9 projection
# ------------------------------------------------------------------
import pytest

from conftest import CASES, script

ci = script("reports/ci.py")

LOG = CASES / "ci" / "two_cores.txt"
ENUMERATED = CASES / "ci" / "enumerate"


def edited(tmp_path, old, new):
    text = LOG.read_text()
    assert old in text, old
    path = tmp_path / "ci.log"
    path.write_text(text.replace(old, new, 1))
    return path


# ------------------------------------------------------------------
# Log
# ------------------------------------------------------------------
def test_the_case_log_is_read_whole():
    run = ci.read_log(LOG)
    assert (run["commit"], run["cores"], run["total"]) == ("0123abc", 2, 900)
    assert list(run["stages"]) == ["environment", "layout", "characterisation", "cases", "block", "tests", "signoff",
                                   "signoff-cases"]
    assert run["stages"]["characterisation"]["budget"] == 1080
    assert ci.drawing_seconds(run["stages"]["layout"]["lines"]) == {
        "ogtop__a22oi_1": 10.0, "ogtop__inv_1": 0.5, "ogtop__nand2_1": 3.5}
    assert ci.characterisation_seconds(run["stages"]["characterisation"]["lines"]) == {
        "ogtop__a22oi_1": 90.0, "ogtop__nand2_1": 20.0, "ogtop__inv_1": 10.0, "ogtop__tap_1": 0.0,
        "ogtop__a22oi_2": 110.0}


@pytest.mark.parametrize("old, new, told", [
    ("stage block: 140 s of a 480 s budget\n", "", "no time for stage block"),
    ("stage block: 140 s of a 480 s budget", "stage block: 140 s of 480", "line 27: a stage line that cannot be read"),
    ("stage block: 140 s", "stage block: 14x s", "a stage line that cannot be read"),
    ("stage cases: 150 s of a 300 s budget", "stage block: 150 s of a 300 s budget", "stage block is timed twice"),
    ("ci: commit 0123abc on 2 cores\n", "", "no 'ci: commit"),
    ("ci: commit 0123abc on 2 cores", "ci: commit on 2 cores", "line 1: a ci line that cannot be read"),
    ("ci: total 900 s\n", "", "the run did not end"),
])
def test_a_garbled_or_short_log_is_refused(tmp_path, old, new, told):
    with pytest.raises(ci.ReportError, match=told):
        ci.read_log(edited(tmp_path, old, new))


def test_another_tool_s_stage_line_is_no_ci_stage(tmp_path):
    run = ci.read_log(edited(tmp_path, "stage block: 140 s", "stage 3_place written\nstage block: 140 s"))
    assert "stage 3_place written" in run["stages"]["block"]["lines"]
    assert run["stages"]["block"]["seconds"] == 140


def test_a_missing_log_is_refused(tmp_path):
    with pytest.raises(ci.ReportError, match="cannot be read"):
        ci.read_log(tmp_path / "none.log")


def test_a_log_that_is_not_text_is_refused(tmp_path):
    path = tmp_path / "ci.log"
    path.write_bytes(b"stage layout: \xff\xfe")
    with pytest.raises(ci.ReportError, match="not a text log"):
        ci.read_log(path)


def test_an_enumeration_report_without_seconds_is_refused(tmp_path):
    (tmp_path / "ogtop__inv_1.json").write_text('{"ogtop__inv_1": {"sites": 2}}')
    with pytest.raises(ci.ReportError, match="not an enumeration report with seconds"):
        ci.enumeration_seconds(tmp_path)
    (tmp_path / "ogtop__inv_1.json").write_text("{")
    with pytest.raises(ci.ReportError, match="not an enumeration report with seconds"):
        ci.enumeration_seconds(tmp_path)


# ------------------------------------------------------------------
# Projection
# ------------------------------------------------------------------
def test_a_cell_is_costed_as_itself_then_its_stand_in():
    table = {"a": 3.0, "b": 5.0}
    assert ci.cost("a", "b", table) == (3.0, "a")
    assert ci.cost("c", "a", table) == (3.0, "a")


@pytest.mark.parametrize("table", [{"a": 3.0, "b": 5.0}, {"b": 5.0, "a": 3.0}])
def test_a_cell_without_a_stand_in_is_costed_as_the_costliest_in_either_order(table):
    assert ci.cost("c", None, table) == (5.0, "b")
    assert ci.cost("c", "d", table) == (5.0, "b")


def test_nothing_to_cost_from_is_refused():
    with pytest.raises(ci.ReportError, match="no figure of any cell"):
        ci.cost("c", None, {})


def test_the_case_log_projects_as_worked_by_hand():
    run = ci.read_log(LOG)
    library = ["ogtop__a22oi_1", "ogtop__inv_1", "ogtop__nand2_1"]
    projected, costed = ci.project(run, library, ci.enumeration_seconds(ENUMERATED))

    # drawing: library 10 + 0.5 + 3.5 = 14 s; step 9 adds nand2_2, a21oi_1, o21ai_1 at a22oi_1's 10 s, a22oi_2 40,
    # nor2_1 3.5, buf_2 5, tie 0.5, o22ai_1 22, a211oi_1 7, inv_4 5 and buf_4 at a22oi_2's 40
    later = 14 + 3 * 10 + 40 + 3.5 + 5 + 0.5 + 22 + 7 + 5 + 40
    assert later == 167
    assert projected["layout"][0] == pytest.approx(16 * 167 / 14, rel=1e-9)
    assert costed["layout"]["ogtop__a22oi_2"] == "ogtop__a22oi_2"

    # characterisation: the library's 120 s and the timed a22oi_2's 110 s now; step 9 adds seven cells at
    # a22oi_1's 90 s, a22oi_2 and buf_4 at a22oi_2's 110 s, nor2_1 20 and tie 10, and times a22oi_2 again
    assert projected["characterisation"][0] == pytest.approx(120 * (120 + 7 * 90 + 2 * 110 + 20 + 10 + 110) / 230,
                                                             rel=1e-9)
    assert costed["characterisation"]["ogtop__buf_4"] == "ogtop__a22oi_2"

    # tests: nand2_2, a21oi_1, o21ai_1, buf_2, o22ai_1, a211oi_1, inv_4 at 6 s, nor2_1 1.5 and tie 0.5 over two cores
    assert projected["tests"][0] == pytest.approx(301 + (7 * 6 + 1.5 + 0.5) / 2, rel=1e-9)
    assert "ogtop__buf_4" not in costed["tests"]

    assert projected["signoff"][0] == pytest.approx(120 * 14 / 3, rel=1e-9)
    assert projected["block"][0] == 140


def test_a_library_cell_without_its_own_figure_is_refused():
    run = ci.read_log(LOG)
    with pytest.raises(ci.ReportError, match="layout gives no figure of ogtop__nor2_1"):
        ci.project(run, ["ogtop__inv_1", "ogtop__nor2_1"], {"ogtop__inv_1": 0.5})
    with pytest.raises(ci.ReportError, match="enumeration gives no figure of ogtop__inv_1"):
        ci.project(run, ["ogtop__inv_1"], {"ogtop__nand2_1": 1.5})


def test_a_stage_just_past_its_budget_is_marked_and_one_at_it_is_not(tmp_path):
    library = ["ogtop__a22oi_1", "ogtop__inv_1", "ogtop__nand2_1"]
    enumerated = ci.enumeration_seconds(ENUMERATED)
    text = ci.report(ci.read_log(LOG), library, enumerated, "run")
    assert "| tests (over budget) | 300 | 301 |" in text
    assert "| block | 480 | 140 |" in text
    at = ci.read_log(edited(tmp_path, "stage tests: 301 s", "stage tests: 300 s"))
    assert "| tests | 300 | 300 |" in ci.report(at, library, enumerated, "run")


@pytest.mark.parametrize("seconds, told", [("60.0", "within"), ("60.1", "over")])
def test_the_largest_cell_is_timed_against_its_line(tmp_path, seconds, told):
    run = ci.read_log(edited(tmp_path, "charlib-speed: characterisation: 56.0 s", f"charlib-speed: characterisation: "
                                                                               f"{seconds} s"))
    text = ci.report(run, ["ogtop__a22oi_1", "ogtop__inv_1", "ogtop__nand2_1"], ci.enumeration_seconds(ENUMERATED),
                     "run")
    assert f"both corners in {seconds} s on 2 workers (`make charlib-speed`" in text
    assert f"{told} its line of 60 s on two cores" in text


@pytest.mark.parametrize("old, new", [
    ("charlib-speed: characterisation: 56.0 s on 2 workers\n", ""),
    ("charlib-speed: characterisation: 56.0 s on 2 workers\n", "charlib-speed: characterisation: 56.0 s on 2 workers\n"
                                                               "charlib-speed: characterisation: 57.0 s on 2 workers\n"),
    ("charlib-speed: characterisation: 56.0 s on 2 workers", "charlib-speed: characterisation: 56.0 s"),
])
def test_the_timed_characterisation_must_be_there_once(tmp_path, old, new):
    run = ci.read_log(edited(tmp_path, old, new))
    with pytest.raises(ci.ReportError, match="'charlib-speed:' lines, not one"):
        ci.timed_characterisation(run["stages"]["characterisation"]["lines"])


def test_the_command_line_writes_the_report(capsys):
    assert ci.main([str(LOG), "--build", str(CASES / "ci")]) == 0
    assert "| total | 3600 | 900 |" in capsys.readouterr().out
    assert ci.main([str(CASES / "ci" / "none.log")]) == 1
    assert "error:" in capsys.readouterr().err
