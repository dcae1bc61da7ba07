# ------------------------------------------------------------------
# test_logic.py     Cells of two stages and the minimiser's cover
# ------------------------------------------------------------------
import itertools
import math
import re

import pytest

from ogtop import netlist
from ogtop.charlib import CharlibError, logic
from ogtop.layout.common import models
from ogtop.netlist import Device

from conftest import CASES

CELLS = CASES / "cells"


def table_of(inputs, rule):
    return {values: rule(*values) for values in itertools.product((0, 1), repeat=len(inputs))}


# ------------------------------------------------------------------
# Cells whose output stage is driven by an inner net
# ------------------------------------------------------------------
# The output's gates take a level only once the first stage has settled, so these cells fail with "floats"
# wherever the level that VPWR passes to its nets is anything but 1. A cell of one stage still passes with any
# other level that is truthy.
@pytest.mark.parametrize("name, inputs, output, rule", [
    ("ogtop__buf_2", ["A"], "X", lambda a: a),
    ("ogtop__xor2_1", ["A", "B"], "Y", lambda a, b: a ^ b),
    ("ogtop__mux2i_1", ["A0", "A1", "S"], "Y", lambda a0, a1, s: 1 - (a1 if s else a0)),
])
def test_truth_table_of_a_cell_of_two_stages(rules, name, inputs, output, rule):
    circuit = netlist.read(CELLS / f"{name}.spice", models(rules))
    assert logic.truth_table(circuit.devices, inputs, output, name) == table_of(inputs, rule)


def test_buf_2_is_x_equals_a_through_its_inner_net(rules):
    circuit = netlist.read(CELLS / "ogtop__buf_2.spice", models(rules))
    for level in (0, 1):
        levels = logic.evaluate(circuit.devices, ["A"], (level,), "ogtop__buf_2")
        assert (levels["m"], levels["X"]) == (1 - level, level)
    assert logic.function(logic.truth_table(circuit.devices, ["A"], "X", "ogtop__buf_2"), ["A"]) == "A"


def test_gates_tied_to_the_rails_take_the_rails_levels():
    """An inverter whose pull-down and pull-up each pass through a device held on by its gate on a rail."""
    devices = [Device("M0", "n", "Y", "A", "n0", "VNB", 0.74, 0.15, 1),
               Device("M1", "n", "n0", "VPWR", "VGND", "VNB", 0.74, 0.15, 2),
               Device("M2", "p", "Y", "A", "p0", "VPB", 1.12, 0.15, 3),
               Device("M3", "p", "p0", "VGND", "VPWR", "VPB", 1.12, 0.15, 4)]
    assert logic.truth_table(devices, ["A"], "Y", "ogtop__case_1") == {(0,): 1, (1,): 0}


# ------------------------------------------------------------------
# Cover
# ------------------------------------------------------------------
def test_mux2i_1_cover_keeps_only_its_essential_primes(rules):
    """Y is low at A0 & !S and at A1 & S. Each of those primes alone covers one minterm (A0 !A1 !S and !A0 A1 S), so
    both are essential and cover all four. The consensus term A0 & A1 covers two minterms too and is redundant."""
    circuit = netlist.read(CELLS / "ogtop__mux2i_1.spice", models(rules))
    table = logic.truth_table(circuit.devices, ["A0", "A1", "S"], "Y", "ogtop__mux2i_1")
    low = [values for values, level in table.items() if not level]
    assert logic.cover(low, 3) == [(1, None, 0), (None, 1, 1)]
    assert logic.function(table, ["A0", "A1", "S"]) == "!((A0&!S)|(A1&S))"


# A NaN equals nothing, itself included, so no prime covers a minterm that holds one and the cover never shrinks.
@pytest.mark.parametrize("minterms, picks", [
    ([(0, math.nan)], 1),
    ([(1, 1), (math.nan, 0)], 2),
    ([(math.nan, 0), (1, 1)], 2),
])
def test_a_cover_that_cannot_shrink_stops_at_one_pick_a_minterm(minterms, picks):
    says = f"case.spice: ogtop__case_1: the cover leaves 1 of {picks} minterms uncovered after {picks} picks"
    with pytest.raises(CharlibError, match=f"^{re.escape(says)}$"):
        logic.cover(minterms, 2, "ogtop__case_1", "case.spice")


def test_a_function_whose_cover_cannot_shrink_names_the_cell():
    with pytest.raises(CharlibError, match=r"^ogtop__case_1: the cover leaves 1 of 1 minterms uncovered after 1 "
                                           r"picks$"):
        logic.function({(0,): 1, (math.nan,): 0}, ["A"], "ogtop__case_1")

