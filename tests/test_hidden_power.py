# ------------------------------------------------------------------
# test_hidden_power.py  Input pin energy of edges the output ignores
# ------------------------------------------------------------------
import itertools
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ogtop import netlist
from ogtop.charlib import CharlibError, bench, characterise, logic
from ogtop.charlib.__main__ import corners
from ogtop.charlib.verilog import read_liberty
from ogtop.layout.common import models

from conftest import ROOT

PDK = os.environ.get("PDK_ROOT", "")


def table_of(inputs, rule):
    return {values: rule(*values) for values in itertools.product((0, 1), repeat=len(inputs))}


# ------------------------------------------------------------------
# Side state
# ------------------------------------------------------------------
@pytest.mark.parametrize("name, inputs, states", [
    ("ogtop__inv_1", ["A"], {"A": None}),
    ("ogtop__nand2_1", ["A", "B"], {"A": {"B": 0}, "B": {"A": 0}}),
    ("ogtop__a22oi_1", ["A1", "A2", "B1", "B2"], {"A1": {"A2": 0, "B1": 0, "B2": 0},
                                                  "A2": {"A1": 0, "B1": 0, "B2": 0},
                                                  "B1": {"A1": 0, "A2": 0, "B2": 0},
                                                  "B2": {"A1": 0, "A2": 0, "B1": 0}}),
])
def test_side_state_of_the_library_cells(rules, name, inputs, states):
    circuit = netlist.read(ROOT / "cells" / f"{name}.spice", models(rules))
    table = logic.truth_table(circuit.devices, inputs, "Y", name)
    assert {pin: logic.quiet_state([table], inputs, pin) for pin in inputs} == states


@pytest.mark.parametrize("inputs, state", [
    (["A", "B", "C"], {"B": 0, "C": 1}),
    (["C", "B", "A"], {"C": 0, "B": 1}),
])
def test_the_first_qualifying_state_in_binary_order_where_all_low_does_not_qualify(inputs, state):
    """Y = A | B | C follows A only with B and C low. Of the three states that hold Y high, the first in binary
    order of the other inputs, taken in the given order, is the one with only the last of them high."""
    table = table_of(inputs, lambda *values: int(any(values)))
    assert logic.quiet_state([table], inputs, "A") == state


def test_all_low_is_taken_where_it_qualifies_before_later_states():
    """Y = A & B holds low for an edge of A at B = 0, the first state; Y = !(A & B) likewise."""
    inputs = ["A", "B"]
    assert logic.quiet_state([table_of(inputs, lambda a, b: a & b)], inputs, "A") == {"B": 0}
    assert logic.quiet_state([table_of(inputs, lambda a, b: 1 - (a & b))], inputs, "A") == {"B": 0}


def test_an_exclusive_or_has_no_side_state():
    inputs = ["A", "B"]
    table = table_of(inputs, lambda a, b: a ^ b)
    assert [logic.quiet_state([table], inputs, pin) for pin in inputs] == [None, None]


def test_every_output_must_hold():
    """Y = A & B holds at B = 0 and Z = A | B at B = 1, so no state holds both."""
    inputs = ["A", "B"]
    both = [table_of(inputs, lambda a, b: a & b), table_of(inputs, lambda a, b: a | b)]
    assert logic.quiet_state(both, inputs, "A") is None
    assert logic.quiet_state(both[1:], inputs, "A") == {"B": 1}


# ------------------------------------------------------------------
# Energy of one held edge, against a hand calculation
# ------------------------------------------------------------------
def window(output):
    time = np.linspace(0, 1e-9, 1001)
    source = np.clip((time - 10e-12) / 100e-12, 0, 1) * 1.8
    supply = np.full_like(time, -1e-6)
    return time, source, output(time), supply, np.zeros_like(time)


@pytest.mark.parametrize("rising_input", [True, False])
def test_held_edge_energy_by_hand(rising_input):
    """1 uA from VPWR over 1 ns at 1.8 V is 1.8 fJ, less 0.5 uW of static power over the same 1 ns."""
    energy = bench.held(window(lambda time: np.full_like(time, 1.8)), 1.8, rising_input, 0.5e-6, "case", "A")
    assert energy == pytest.approx(1.8e-15 - 0.5e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("moved, refused", [(0.071, False), (0.073, True)])
def test_an_output_that_moves_just_past_twice_the_settling_share_is_refused(moved, refused):
    """Twice the 2 % settling share of 1.8 V is 0.072 V."""
    output = window(lambda time: 1.8 - moved * time / 1e-9)
    if refused:
        with pytest.raises(CharlibError, match=r"^case: the output switched when A rose, where it should hold$"):
            bench.held(output, 1.8, True, 0.0, "case", "A")
    else:
        assert bench.held(output, 1.8, True, 0.0, "case", "A") == pytest.approx(1.8e-15, rel=1e-6, abs=0)


# ------------------------------------------------------------------
# Tables of one pin, with a stand-in session
# ------------------------------------------------------------------
class StandIn:
    """Records each call and answers a rise of -(3 + slew in ns) fJ and a fall of (4 + slew in ns) fJ."""

    cell = "ogtop__case_1"

    def __init__(self):
        self.calls = []

    def hidden(self, pin, side, slew, load, leak):
        self.calls.append((pin, side, slew, load, leak))
        return {"rise": -(3 + slew * 1e9) * 1e-15, "fall": (4 + slew * 1e9) * 1e-15}


def test_a_pin_without_side_state_runs_nothing():
    session = StandIn()
    assert characterise.hidden_power(session, table_of(["A"], lambda a: 1 - a), ["A"], "A", {}) is None
    assert session.calls == []


def test_tables_of_one_pin_over_the_grid_slews_at_the_least_load():
    inputs = ["A", "B"]
    leakage = {(0, 0): 1e-12, (0, 1): 2e-12, (1, 0): 3e-12, (1, 1): 4e-12}
    session = StandIn()
    found = characterise.hidden_power(session, table_of(inputs, lambda a, b: 1 - (a & b)), inputs, "A", leakage)
    slews = [0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5]
    assert [(pin, side, leak) for pin, side, _, _, leak in session.calls] == [("A", {"B": 0}, (3e-12, 1e-12))] * 7
    assert [call[2] for call in session.calls] == pytest.approx([slew * 1e-9 for slew in slews], rel=1e-12, abs=0)
    assert [call[3] for call in session.calls] == pytest.approx([0.5e-15] * 7, rel=1e-12, abs=0)
    assert found["side_state"] == {"B": 0} and found["slews_ns"] == slews
    assert found["rise_power_pj"] == pytest.approx([-(3 + slew) * 1e-3 for slew in slews], rel=1e-9)
    assert found["fall_power_pj"] == pytest.approx([(4 + slew) * 1e-3 for slew in slews], rel=1e-9)


def test_an_edge_that_switches_the_output_is_refused(tmp_path):
    session = bench.Session("ogtop__inv_1", ROOT / "build" / "extracted" / "ogtop__inv_1.spice",
                            ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A"], "Y", corners()[0], tmp_path, PDK)
    try:
        with pytest.raises(CharlibError, match=r"^ogtop__inv_1: the output switched when A rose, where it should "
                                               r"hold$"):
            session.hidden("A", {}, 100e-12, 0.5e-15, (0.0, 0.0))
    finally:
        session.close()


# ------------------------------------------------------------------
# Second simulation against lib/
# ------------------------------------------------------------------
LIBERTY = ROOT / "lib" / "ogtop_tt_025C_1v80.lib"
EXTRACTED = ROOT / "build" / "extracted" / "ogtop__a22oi_1.spice"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
EDGE_NS = 2.0  # each edge's window, about twice the characterisation's at the middle slew


def library_figures(path):
    """(slew in ns, rise and fall energy in fJ) of a22oi_1 A1 at the middle slew of its hidden-power table."""
    cell = next((group for group in read_liberty(path).children("cell") if group.args == ["ogtop__a22oi_1"]), None)
    assert cell is not None, f"{path} holds no ogtop__a22oi_1"
    pin = next(group for group in cell.children("pin") if group.args == ["A1"])
    groups = pin.children("internal_power")
    assert len(groups) == 1, (f"{path}: A1 of ogtop__a22oi_1 has {len(groups)} internal_power groups, not one; "
                              f"lib/ needs writing again with the characterisation of hidden power")
    figures = {}
    for key in ("rise_power", "fall_power"):
        tables = groups[0].children(key)
        assert len(tables) == 1, f"{path}: A1 of ogtop__a22oi_1 has no single {key}"
        slews = [float(value) for value in tables[0].complex["index_1"][0][0].split(",")]
        values = [float(value) for value in tables[0].complex["values"][0][0].split(",")]
        assert len(slews) == len(values) == 7
        figures[key] = (slews[3], values[3] * 1e3)
    assert figures["rise_power"][0] == figures["fall_power"][0]
    return figures["rise_power"][0], figures["rise_power"][1], figures["fall_power"][1]


def measured(folder, slew_ns):
    """Rise and fall energy in fJ of A1 with A2, B1 and B2 low, from a deck of its own.

    A1 ramps over slew / 0.6, since a straight ramp crosses 20 % and 80 % in 0.6 of its length, with Y loaded
    by 0.5 fF. Two more copies of the cell, one held with A1 high and one with every input low, draw the leakage
    of the state each edge enters from supplies of their own, which is taken off over the same window.
    """
    ports = re.search(r"^\.subckt\s+ogtop__a22oi_1\s+(.*)$", EXTRACTED.read_text(), re.M | re.I)
    assert ports, f"{EXTRACTED} holds no subcircuit ogtop__a22oi_1"

    def instance(name, nets):
        return f"{name} {' '.join(nets[port] for port in ports[1].split())} ogtop__a22oi_1"

    shared = {"A2": "LOW", "B1": "LOW", "B2": "LOW", "VGND": "VGND", "VNB": "VNB", "VPB": "VPB"}
    ramp, first, second = slew_ns / 0.6, 0.1, 0.1 + EDGE_NS
    end = second + EDGE_NS
    deck = "\n".join([
        "* ogtop__a22oi_1 A1 edges with A2, B1 and B2 low",
        f'.lib "{Path(PDK) / "sky130A/libs.tech/combined/sky130.lib.spice"}" tt',
        f'.include "{EXTRACTED}"',
        ".temp 25",
        "vpwr VPWR 0 1.8", "vhpwr HPWR 0 1.8", "vlpwr LPWR 0 1.8",
        "vgnd VGND 0 0", "vpb VPB 0 1.8", "vnb VNB 0 0", "vlow LOW 0 0", "vhigh HIGH 0 1.8",
        f"va1 A1 0 pwl(0 0 {first}n 0 {first + ramp}n 1.8 {second}n 1.8 {second + ramp}n 0)",
        "cy Y 0 0.5f",
        instance("xdut", shared | {"A1": "A1", "VPWR": "VPWR", "Y": "Y"}),
        instance("xhigh", shared | {"A1": "HIGH", "VPWR": "HPWR", "Y": "YH"}),
        instance("xlow", shared | {"A1": "LOW", "VPWR": "LPWR", "Y": "YL"}),
        f".tran 1p {end}n 0 2p",
        f".meas tran qrise integ i(vpwr) from={first}n to={second}n",
        f".meas tran qfall integ i(vpwr) from={second}n to={end}n",
        f".meas tran lrise integ i(vhpwr) from={first}n to={second}n",
        f".meas tran lfall integ i(vlpwr) from={second}n to={end}n",
        ".end", ""])
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "hidden.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "hidden.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    printed = run.stdout + run.stderr
    assert run.returncode == 0, printed
    found = dict(re.findall(r"^(qrise|qfall|lrise|lfall)\s*=\s*(\S+)", printed, re.M))
    assert sorted(found) == ["lfall", "lrise", "qfall", "qrise"], printed
    charge = {key: float(value) for key, value in found.items()}
    return (-1.8 * (charge["qrise"] - charge["lrise"]) * 1e15, -1.8 * (charge["qfall"] - charge["lfall"]) * 1e15)


def test_a22oi_1_a1_hidden_power_against_a_second_simulation(tmp_path):
    """The characterisation gives the rise near -3 fJ and the fall near +4.4 fJ, so a swapped edge or a factor of
    2 falls outside 5 %. The rise keeps drawing a little charge below threshold after its window, about 2 % of it
    between the characterisation's window and this one's."""
    if not EXTRACTED.exists():
        pytest.fail(f"{EXTRACTED} is missing; signoff extract writes it")
    slew, rise, fall = library_figures(LIBERTY)
    own_rise, own_fall = measured(tmp_path, slew)
    assert own_rise == pytest.approx(rise, abs=max(0.05 * abs(rise), 0.1))
    assert own_fall == pytest.approx(fall, abs=max(0.05 * abs(fall), 0.1))
