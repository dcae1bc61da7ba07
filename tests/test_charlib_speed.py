# ------------------------------------------------------------------
# test_charlib_speed.py  Raw files, crossings, ramps and stopped runs
# ------------------------------------------------------------------
import os
import struct

import numpy as np
import pytest

from ogtop.charlib import CharlibError, bench
from ogtop.charlib.__main__ import corners

from conftest import ROOT

PDK = os.environ.get("PDK_ROOT", "")


# ------------------------------------------------------------------
# Binary raw files
# ------------------------------------------------------------------
def raw_file(path, names, rows, flags="real", points=None, cut=0):
    header = ["Title: case", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
              "Variables:"] + [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)] + ["Binary:"]
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\n").encode() + body[:len(body) - cut])
    return path


def test_a_raw_file_gives_its_vectors(tmp_path):
    rows = [(k * 1e-12, 0.1 * k, -1e-6 * k) for k in range(12)]
    time, first, second = bench.raw(raw_file(tmp_path / "edge.raw", ["time", "v(a)", "i(v)"], rows), 2, "case")
    assert time.tolist() == [row[0] for row in rows]
    assert first.tolist() == [row[1] for row in rows] and second.tolist() == [row[2] for row in rows]


@pytest.mark.parametrize("names, options, says", [
    (["time", "v(a)"], {}, "holds 2 vectors of 12 points in 192 bytes, not 3 real vectors"),
    (["time", "v(a)", "v(y)"], {"flags": "complex"}, "holds 3 vectors of 12 points in 288 bytes, not 3 real vectors"),
    (["time", "v(a)", "v(y)"], {"cut": 8}, "holds 3 vectors of 12 points in 280 bytes, not 3 real vectors"),
    (["time", "v(a)", "v(y)"], {"points": 13}, "holds 3 vectors of 13 points in 288 bytes, not 3 real vectors"),
])
def test_a_garbled_raw_file_fails(tmp_path, names, options, says):
    rows = [tuple(float(k) for _ in names) for k in range(12)]
    with pytest.raises(CharlibError, match=f"^case: the waveform edge.raw {says}$"):
        bench.raw(raw_file(tmp_path / "edge.raw", names, rows, **options), 2, "case")


def test_a_raw_file_without_a_header_fails(tmp_path):
    (tmp_path / "edge.raw").write_bytes(b"\x00" * 64)
    with pytest.raises(CharlibError, match="^case: the waveform edge.raw has no readable header$"):
        bench.raw(tmp_path / "edge.raw", 2, "case")


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(CharlibError, match="^case: ngspice wrote no waveform$"):
        bench.raw(tmp_path / "edge.raw", 2, "case")


# ------------------------------------------------------------------
# Crossings and ramps
# ------------------------------------------------------------------
def test_the_cubic_crossing_of_a_curved_edge_is_nearer_than_the_straight_one():
    """1 - exp(-t / 100 ps) on 40 ps steps crosses 0.5 at 100 ln 2 = 69.31 ps. The chord misses by over 1 ps,
    the cubic through four points by under a tenth of that."""
    time = np.arange(0, 1e-9, 40e-12)
    wave = 1 - np.exp(-time / 100e-12)
    exact = 100e-12 * np.log(2)
    straight = bench.crossing(time, wave, 0.5, True, 0.0)
    cubic = bench.crossing(time, wave, 0.5, True, 0.0, smooth=True)
    assert abs(straight - exact) > 1e-12
    assert abs(cubic - exact) < 0.1e-12


def test_the_cubic_crossing_of_a_straight_edge_is_exact():
    time = np.arange(0, 1e-9, 10e-12)
    wave = np.clip((time - 100e-12) / 200e-12, 0, 1) * 1.8
    assert bench.crossing(time, wave, 0.9, True, 0.0, smooth=True) == pytest.approx(200e-12, rel=1e-9, abs=0)
    assert bench.crossing(time, 1.8 - wave, 0.9, False, 0.0, smooth=True) == pytest.approx(200e-12, rel=1e-9, abs=0)


def test_a_ramp_is_cut_into_segments_only_where_the_step_does_not_resolve_it():
    fast = bench.ramped(1e-9, 10e-12, 1e-12, 0, 1.8)
    assert [round(time * 1e12, 6) for time, _ in fast] == [1000, 1002.5, 1005, 1007.5, 1010]
    assert [value for _, value in fast] == [0, 0.45, 0.9, 1.35, 1.8]
    assert bench.ramped(1e-9, 20e-12, 1e-12, 1.8, 0) == [(1e-9, 1.8), (1.02e-9, 0)]
    assert len(bench.ramped(1e-9, 19.9e-12, 1e-12, 1.8, 0)) == bench.RAMP_SEGMENTS + 1


# ------------------------------------------------------------------
# Runs stopped after the edges that they need
# ------------------------------------------------------------------
@pytest.fixture(scope="module")
def nand2(tmp_path_factory):
    extracted = ROOT / "build" / "extracted" / "ogtop__nand2_1.spice"
    if not extracted.exists():
        pytest.fail(f"{extracted} is missing; signoff extract writes it")
    session = bench.Session("ogtop__nand2_1", extracted, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A", "B"],
                            "Y", corners()[0], tmp_path_factory.mktemp("run"), PDK)
    yield session
    session.close()


@pytest.mark.parametrize("rise_only", [False, True])
def test_a_stopped_run_gives_the_delays_of_the_whole_run_bit_for_bit(nand2, rise_only):
    """A rise of A at B high gives a falling Y, and the fall of A the rising Y that ends the whole run."""
    whole = nand2.edges("A", {"B": 1}, 50e-12, 10e-15, (0.0, 0.0), rise_only=rise_only)
    stopped = nand2.delays("A", {"B": 1}, 50e-12, 10e-15, rise_only, rising=not rise_only)
    assert stopped == {direction: edge.delay for direction, edge in whole.items()}
    assert sorted(stopped) == (["fall"] if rise_only else ["fall", "rise"])


def test_a_run_whose_output_never_passes_is_left_to_the_whole_run(nand2):
    """With B low, Y stays high whatever A does."""
    assert nand2.delays("A", {"B": 0}, 50e-12, 10e-15, False, rising=True) is None


# ------------------------------------------------------------------
# Model library section written into the deck
# ------------------------------------------------------------------
def test_a_section_names_its_included_files_in_full(tmp_path):
    (tmp_path / "models").mkdir()
    (tmp_path / "models" / "fet.spice").write_text("* models\n")
    library = tmp_path / "kit.lib.spice"
    library.write_text(".lib ff\n.param corner=2\n.endl ff\n\n.LIB tt\n.param corner=1\n"
                       ".include 'models/fet.spice'\n.endl tt\n")
    assert bench.section(library, "tt") == [".param corner=1", f'.include "{tmp_path / "models" / "fet.spice"}"']
    assert bench.section(library, "ff") == [".param corner=2"]


@pytest.mark.parametrize("text", [
    ".lib ff\n.endl ff\n",
    ".lib tt\n.include missing.spice\n.endl tt\n",
    ".lib tt\n.lib other.lib ff\n.endl tt\n",
    ".lib tt\n.param corner=1\n",
])
def test_a_section_that_is_missing_calls_another_or_includes_a_missing_file_is_left_to_ngspice(tmp_path, text):
    library = tmp_path / "kit.lib.spice"
    library.write_text(text)
    assert bench.section(library, "tt") is None
