# ------------------------------------------------------------------
# test_jobs.py      Worker threads, sessions and the job count
# ------------------------------------------------------------------
import json
import threading
from concurrent.futures import CancelledError, Future

import pytest

from ogtop.charlib import CharlibError, characterise, liberty
from ogtop.charlib.__main__ import main
from ogtop.charlib.jobs import Workers

from conftest import ROOT


class Session:
    """A stand-in session that counts its own CPU seconds."""

    def __init__(self, key, index, log):
        self.key, self.index, self.log = key, index, log
        self.seconds = 1.0
        self.closed = False
        log.append(("open", key, index))

    def cpu(self):
        return self.seconds

    def close(self):
        self.closed = True
        self.log.append(("close", self.key, self.index))


def stand_ins():
    log, sessions = [], []

    def open(key, index):
        sessions.append(Session(key, index, log))
        return sessions[-1]

    return open, log, sessions


# ------------------------------------------------------------------
# Choice of the next task
# ------------------------------------------------------------------
def choose(pending, held, index):
    """The key of the task that thread index takes, with the given keys pending and held."""
    workers = Workers.__new__(Workers)
    workers.pending = [(key, None, (), Future()) for key in pending]
    workers.held = dict(held)
    return workers.pick(index)[0]


def test_a_thread_keeps_to_its_own_key():
    assert choose(["a", "b", "b", "a"], {0: "b", 1: "a"}, 0) == "b"
    assert choose(["a", "b", "b", "a"], {0: "b", 1: "a"}, 1) == "a"


def test_a_thread_takes_a_key_that_no_other_thread_holds_first():
    assert choose(["a", "a", "a", "b"], {1: "a"}, 0) == "b"
    assert choose(["b", "a", "a", "a"], {1: "b"}, 0) == "a"


@pytest.mark.parametrize("pending, taken", [
    (["a", "b", "b"], "b"),
    (["a", "a", "b"], "a"),
    # equal counts go to the key met first
    (["b", "a", "a", "b"], "b"),
])
def test_with_every_key_held_a_thread_shares_the_one_with_most_tasks_left(pending, taken):
    assert choose(pending, {1: "a", 2: "b"}, 0) == taken


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------
def test_every_task_runs_once_with_a_session_of_its_key():
    open, log, sessions = stand_ins()
    with Workers(3, open) as workers:
        futures = [workers.submit(key, lambda session, number: (session.key, number), number)
                   for number, key in enumerate("aabbbc")]
        found = [future.result() for future in futures]
    assert found == [(key, number) for number, key in enumerate("aabbbc")]
    assert all(session.closed for session in sessions)
    assert {key for _, key, _ in log} == {"a", "b", "c"}


def test_one_thread_opens_each_key_once_and_counts_its_seconds():
    open, log, _ = stand_ins()

    def task(session):
        session.seconds += 2.0
        return session.key

    with Workers(1, open) as workers:
        futures = [workers.submit(key, task) for key in "aabba"]
        assert [future.result() for future in futures] == list("aabba")
    # the thread keeps to a until its tasks are done
    assert [entry for entry in log if entry[0] == "open"] == [("open", "a", 0), ("open", "b", 0)]
    assert workers.seconds == {"a": 1.0 + 3 * 2.0, "b": 1.0 + 2 * 2.0}


def test_a_failed_task_reaches_its_future_and_its_session_is_not_used_again():
    open, log, sessions = stand_ins()

    def task(session, fail):
        if fail:
            raise CharlibError("ogtop__case_1 at tt: ngspice: Error: no such device")
        return session.index

    with Workers(1, open) as workers:
        failed = workers.submit("a", task, True)
        after = workers.submit("a", task, False)
        with pytest.raises(CharlibError, match="no such device"):
            failed.result()
        after.result()
    assert sessions[0].closed and len(sessions) == 2


def test_cancelled_tasks_do_not_run():
    open, _, _ = stand_ins()
    started, release = threading.Event(), threading.Event()

    def blocking(session):
        started.set()
        release.wait(60)
        return "ran"

    with Workers(1, open) as workers:
        first = workers.submit("a", blocking)
        started.wait(60)
        second = workers.submit("a", lambda session: "ran")
        workers.cancel()
        release.set()
        assert first.result() == "ran"
        with pytest.raises(CancelledError):
            second.result()


def test_a_session_that_cannot_open_fails_its_task():
    def open(key, index):
        raise CharlibError(f"{key} is missing; signoff extract writes it")

    with Workers(2, open) as workers:
        with pytest.raises(CharlibError, match="^gone.spice is missing"):
            workers.submit("gone.spice", lambda session: None).result()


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
                                           r"of A, so a run depends on what its session ran before$"):
        characterise.assemble(record(), PLAN, given)


def test_parts_of_other_pins_are_refused():
    with pytest.raises(CharlibError, match=r"^ogtop__case_1: parts of A for the inputs A, B$"):
        characterise.assemble(record(), PLAN, parts("A"))


# ------------------------------------------------------------------
# The job count changes nothing
# ------------------------------------------------------------------
def test_one_and_three_jobs_give_the_same_liberty(tmp_path):
    """nand2_1 at tt: one job runs both pins in one session, three run each in a session of its own."""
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
