# ------------------------------------------------------------------
# test_measurements.py  Measurements on hand-made waveforms
# ------------------------------------------------------------------
import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ogtop.study import StudyError, objectives
from ogtop.study.objectives import (crossing, edges, integral, margins, settled, static_power, subcircuit,
                                    unity_gain, width_rows, windows)

from conftest import edited_criteria as edited

HERE        = Path(__file__).resolve().parent
ROOT        = HERE.parents[1]
STANDINS    = HERE / "cases" / "standins.spice"
MODELS      = HERE / "cases" / "models.lib"
TOPOLOGY    = ROOT / "study" / "topologies" / "a22oi_out.spice"
SUBCIRCUITS = ROOT / "tests" / "cases" / "study" / "subcircuits.spice"
CRITERIA    = ROOT / "study" / "criteria.toml"

PORTS   = ["A1", "A2", "B1", "B2", "VGND", "VNB", "VPB", "VPWR", "Y"]
DEVICES = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}


# ------------------------------------------------------------------
# Crossing
# ------------------------------------------------------------------
# A pulse from 0 to 1 between t = 1 and 2 and back between t = 3 and 4,
# so each edge crosses 0.5 halfway, at t = 1.5 and 3.5
PULSE_TIME = [0.0, 1.0, 2.0, 3.0, 4.0]
PULSE      = [0.0, 0.0, 1.0, 1.0, 0.0]


@pytest.mark.parametrize("rising, after, expected", [
    (True, 0.0, 1.5),
    (False, 0.0, 3.5),
    (True, 1.5, 1.5),             # at 'after' itself
    (False, 3.5, 3.5),
    (True, 1.5 + 1e-9, None),     # just past the only rising edge
    (False, 3.5 + 1e-9, None),
    (True, 1.0, 1.5),             # 'after' on the sample before the edge
])
def test_crossing_of_a_pulse(rising, after, expected):
    assert crossing(np.array(PULSE_TIME), np.array(PULSE), 0.5, rising, after) == expected


def test_crossing_takes_the_first_edge_after_the_start():
    """Rising edges cross 0.5 at t = 0.5 and 2.5, and the first one after each start is taken."""
    time, wave = np.arange(4.0), np.array([0.0, 1.0, 0.0, 1.0])
    assert crossing(time, wave, 0.5, True, 0.0) == 0.5
    assert crossing(time, wave, 0.5, True, 0.6) == 2.5
    assert crossing(time, wave, 0.5, False, 0.0) == 1.5


def test_crossing_on_a_sample_and_on_unequal_steps():
    # a sample at the level itself is the crossing, also where the wave turns back there
    assert crossing(np.array([0.0, 1.0, 2.0]), np.array([0.0, 0.5, 1.0]), 0.5, True, 0.0) == 1.0
    assert crossing(np.array([0.0, 1.0, 2.0]), np.array([1.0, 0.5, 0.0]), 0.5, False, 0.0) == 1.0
    assert crossing(np.array([0.0, 1.0, 2.0]), np.array([0.0, 0.5, 0.0]), 0.5, True, 0.0) == 1.0
    assert crossing(np.array([0.0, 1.0, 2.0]), np.array([1.0, 0.5, 1.0]), 0.5, False, 0.0) == 1.0

    # a repeated time point is a step of no length
    assert crossing(np.array([0.0, 1.0, 1.0, 2.0]), np.array([0.0, 0.0, 1.0, 1.0]), 0.5, True, 0.0) == 1.0

    # 0.25 is reached a quarter of the way from t = 1 to t = 5
    assert crossing(np.array([0.0, 1.0, 5.0]), np.array([0.0, 0.0, 1.0]), 0.25, True, 0.0) == 2.0


def test_a_wave_that_stays_on_one_side_has_no_crossing():
    time = np.array(PULSE_TIME)
    assert crossing(time, np.array(PULSE), 1.5, True, 0.0) is None
    assert crossing(time, np.array(PULSE), -0.5, False, 0.0) is None


@pytest.mark.parametrize("time, wave, says", [
    ([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.0], "wave has 3 points and time has 4"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0, 1.0], "wave has 4 points and time has 3"),
    ([0.0], [0.0], "time has 1 points"),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], "not finite"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "time runs backwards"),
    ([0.0, 1.0, 2.0], ["0", "high", "1"], "not a row of numbers"),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]], "must each be one row"),
    ([0.0, 1.0], [[0.0, 1.0], [0.0, 1.0]], "must each be one row"),
    ([[0.0, 1.0], [2.0, 3.0]], [0.0, 1.0], "must each be one row"),
    ([0.0, math.nan, 2.0], [0.0, 1.0, 0.0], "not finite"),
])
def test_a_garbled_wave_fails_to_cross(time, wave, says):
    with pytest.raises(StudyError, match=says):
        crossing(time, wave, 0.5, True, 0.0)


# ------------------------------------------------------------------
# Integral
# ------------------------------------------------------------------
def test_integral_is_the_trapezoid_sum_on_unequal_steps():
    """(0 + 2) / 2 x 1 + (2 + 2) / 2 x 2 + (2 - 4) / 2 x 0.5 = 1 + 4 - 0.5."""
    assert integral(np.array([0.0, 1.0, 3.0, 3.5]), np.array([0.0, 2.0, 2.0, -4.0])) == 4.5
    assert integral(np.array([1.0, 2.0]), np.array([3.0, 3.0])) == 3.0


@pytest.mark.parametrize("time, values, says", [
    ([0.0, 1.0], [1.0, 1.0, 1.0, 1.0], "values has 4 points and time has 2"),
    ([0.0, 1.0, 2.0, 3.0], [1.0, 1.0], "values has 2 points and time has 4"),
    ([0.0, 1.0, 2.0], [1.0, math.inf, 1.0], "not finite"),
    ([], [], "time has 0 points"),
])
def test_a_garbled_integral_fails(time, values, says):
    with pytest.raises(StudyError, match=says):
        integral(np.array(time), np.array(values))


# ------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------
# 2 % of 1.8 V is 36 mV from either rail, and 2 % of 50 V is exactly 1 V in floats
@pytest.mark.parametrize("level, vdd, expected", [
    (0.0, 1.8, True),
    (0.036 - 1e-6, 1.8, True),
    (0.036 + 1e-6, 1.8, False),
    (1.8, 1.8, True),
    (1.8 - 0.036 + 1e-6, 1.8, True),
    (1.8 - 0.036 - 1e-6, 1.8, False),
    (-0.036 + 1e-6, 1.8, True),        # below the low rail
    (1.8 + 0.036 + 1e-6, 1.8, False),  # above the high rail
    (0.9, 1.8, False),
    (-1.0, 1.8, False),                # far below the low rail
    (math.nan, 1.8, False),
    (1.0, 50.0, True),
    (49.0, 50.0, True),
])
def test_settled_within_two_percent_of_either_rail(level, vdd, expected):
    assert settled(level, vdd) is expected


# ------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------
# VDD = 2 V and the delay threshold is 50 %, so every edge is timed at 1 V.
# A1 rises between t = 1 and 2 (1 V at 1.5) and falls between t = 5 and 6
# (1 V at 5.5), with back = 5. Copy 0 falls at 2.5 and rises at 7.5, so its
# delays are 1 after the rise and 2 after the fall; copy 1 falls at 4.5 and
# rises at 6.5, so 3 and 1.
VDD    = 2.0
SHARE  = 0.5
BACK   = 5.0
TIME   = np.arange(11.0)
SOURCE = [0, 0, 2, 2, 2, 2, 0, 0, 0, 0, 0]
INVERTED = [
    [2, 2, 2, 0, 0, 0, 0, 0, 2, 2, 2],
    [2, 2, 2, 2, 2, 0, 0, 2, 2, 2, 2],
]

# Copy 0 draws 0.1 A for 10 s from 2 V, 2 J. A1 is high from 1.5 to 5.5,
# 4 s, so its static power of 0.02 W low and 0.1 W high is 0.02 x 6 + 0.1 x 4
# = 0.52 J. Its A1 current is a triangle of 0.2 A peak over t = 1 to 3, 0.2 C
# or 0.4 J at 2 V, and the return pulse at t = 6 comes after back and is not
# counted. E = 2 - 0.52 + 0.4 = 1.88 J.
# Copy 1 draws 0.2 A, 4 J, leaks 0.1 W low and 0.02 W high, 0.68 J, and its
# A1 current of 0.3 A over t = 1 to 2 with ramps of 1 s each side carries
# 0.6 C, and the ramp to 0.1 A at back itself 0.05 C, so 1.3 J in all.
# E = 4 - 0.68 + 1.3 = 4.62 J.
SUPPLIES = [[-0.1] * 11, [-0.2] * 11]
INPUTS   = [
    [0, 0, 0.2, 0, 0, 0, -0.2, 0, 0, 0, 0],
    [0, 0.3, 0.3, 0, 0, 0.1, -0.3, 0, 0, 0, 0],
]
STATIC   = [[0.02, 0.1], [0.1, 0.02]]


def measured(source=SOURCE, outputs=INVERTED, supplies=SUPPLIES, inputs=INPUTS, static=STATIC, back=BACK,
             time=TIME, vdd=VDD):
    return edges(np.array(time, dtype=float), np.array(source, dtype=float), np.array(outputs, dtype=float),
                 np.array(supplies, dtype=float), np.array(inputs, dtype=float), vdd, back,
                 np.array(static, dtype=float), SHARE)


def test_delays_and_energy_of_two_inverting_copies():
    found = measured()
    assert found.rise_delay.tolist() == [1.0, 3.0]
    assert found.fall_delay.tolist() == [2.0, 1.0]
    assert found.t_pd.tolist() == [2.0, 3.0]
    assert found.energy == pytest.approx([1.88, 4.62], abs=1e-12)


def test_copies_in_the_other_order_swap_their_figures():
    found = measured(outputs=INVERTED[::-1], supplies=SUPPLIES[::-1], inputs=INPUTS[::-1], static=STATIC[::-1])
    assert found.t_pd.tolist() == [3.0, 2.0]
    assert found.energy == pytest.approx([4.62, 1.88], abs=1e-12)


def test_a_window_that_starts_later_gives_the_same_figures():
    found = measured(time=TIME + 100.0, back=BACK + 100.0)
    assert found.t_pd.tolist() == [2.0, 3.0]
    assert found.energy == pytest.approx([1.88, 4.62], abs=1e-12)


def test_an_input_that_rises_in_the_first_step():
    """A1 crosses 1 V at 0.5 and is high for 5 s, so copy 0 leaks 0.02 x 5 + 0.1 x 5 = 0.6 J and copy 1
    0.1 x 5 + 0.02 x 5 = 0.6 J."""
    found = measured(source=[0, 2, 2, 2, 2, 2, 0, 0, 0, 0, 0])
    assert found.rise_delay.tolist() == [2.0, 4.0] and found.fall_delay.tolist() == [2.0, 1.0]
    assert found.energy == pytest.approx([2.0 - 0.6 + 0.4, 4.0 - 0.6 + 1.3], abs=1e-12)


def test_a_buffer_is_timed_on_its_own_edges():
    """Y rises at 2.5 and falls at 7.5, 1 and 2 after the input edges."""
    found = measured(outputs=[[0, 0, 0, 2, 2, 2, 2, 2, 0, 0, 0]], supplies=SUPPLIES[:1], inputs=INPUTS[:1],
                     static=STATIC[:1])
    assert found.rise_delay.tolist() == [1.0] and found.fall_delay.tolist() == [2.0]


def test_an_output_that_settles_on_the_last_sample():
    """Y rises between t = 9 and 10, 4 after A1 falls."""
    found = measured(outputs=[[2, 2, 2, 0, 0, 0, 0, 0, 0, 0, 2], INVERTED[1]])
    assert found.fall_delay.tolist() == [4.0, 1.0]


def test_an_output_at_the_edge_of_both_settle_windows_has_switched():
    """At VDD = 50 V each rail's window is exactly 1 V wide in floats, so Y at 49 V and 1 V swings by 48 V, exactly
    the 96 % of VDD that a switch needs."""
    other = [value * 25 for value in INVERTED[1]]
    found = measured(source=[value * 25 for value in SOURCE], outputs=[[49, 49, 49, 1, 1, 1, 1, 1, 49, 49, 49], other],
                     vdd=50.0)
    assert found.rise_delay.tolist() == [1.0, 3.0] and found.fall_delay.tolist() == [2.0, 1.0]


def test_the_input_must_fall_after_back():
    """A1 crosses 1 V on its falling edge at t = 5.5, so a window that turns back at 5.5 still finds it and one
    that turns back just after does not."""
    assert measured(back=5.5).fall_delay.tolist() == [2.0, 1.0]
    with pytest.raises(StudyError, match="the input did not cross its delay threshold on both edges"):
        measured(back=5.5 + 1e-9)


@pytest.mark.parametrize("source", [
    [0] * 11,                              # never rises
    [2, 2, 2, 2, 2, 2, 0, 0, 0, 0, 0],     # high from the start
    [0, 0, 2, 2, 2, 2, 2, 2, 2, 2, 2],     # never falls
    [0, 0, 2, 2, 0, 0, 0, 0, 0, 0, 0],     # falls before back
    [0, 0, 0.9, 0.9, 0.9, 0.9, 0, 0, 0, 0, 0],  # stops short of 1 V
])
def test_an_input_that_misses_an_edge_fails(source):
    with pytest.raises(StudyError, match="the input did not cross its delay threshold on both edges"):
        measured(source=source)


# 2 % of 2 V is 40 mV from a rail, so 1.961 V has settled and 1.959 V has not
@pytest.mark.parametrize("position, level, settles", [
    (0, 1.961, True),
    (0, 1.959, False),
    (5, 0.039, True),
    (5, 0.041, False),
    (-1, 1.961, True),
    (-1, 1.959, False),
])
def test_each_end_of_each_half_window_must_settle(position, level, settles):
    outputs = np.array(INVERTED, dtype=float)
    outputs[0, position] = level
    if settles:
        assert measured(outputs=outputs).t_pd.size == 2
    else:
        with pytest.raises(StudyError, match="copy 0: Y did not settle within 2% of a rail in its window"):
            measured(outputs=outputs)


@pytest.mark.parametrize("output", [
    [2] * 11,                                # stuck high
    [2, 2, 2, 0, 0, 0, 0, 0, 0, 0, 0],       # switches on the rise only
    [2, 2, 2, 2, 2, 2, 2, 2, 0, 0, 0],       # switches on the fall only
    [0, 0, 0, 2, 2, 2, 2, 2, 2, 2, 2],       # rises with A1 and stays high
])
def test_an_output_that_misses_an_edge_fails(output):
    with pytest.raises(StudyError, match="copy 1: Y did not switch on both edges of A1"):
        measured(outputs=[INVERTED[0], output])


@pytest.mark.parametrize("source, output", [
    (SOURCE, [2, 0, 0, 0, 0, 0, 0, 0, 2, 2, 2]),      # Y falls at 0.5, before A1 rises at 1.5
    (SOURCE, [2, 0, 0, 0, 0, 0, 2, 0, 2, 2, 2]),      # its first fall after A1 rose, at 6.5, comes after back
    (SOURCE, [2, 2, -8e-9, 0, 0, 0, 0, 0, 2, 2, 2]),  # Y falls at 1 + 1 / 2.000000008, 2e-9 before A1 rises
    ([0, 0, 2, 2, 2, 2, 2, 0, 0, 0, 0], [2, 2, 2, 0, 0, 0, 2, 2, 2, 2, 2]),  # Y rises at 5.5, before A1 falls at 6.5
])
def test_an_output_edge_outside_its_half_window_fails(source, output):
    with pytest.raises(StudyError, match="copy 0: Y did not cross 50% of VDD after both edges of A1"):
        measured(source=source, outputs=[output, INVERTED[1]])


def test_an_output_edge_with_the_input_edge_has_no_delay():
    """Y falls between t = 1 and 2 and rises between 5 and 6, so it crosses 1 V at 1.5 and 5.5 with A1."""
    found = measured(outputs=[[2, 2, 0, 0, 0, 0, 2, 2, 2, 2, 2], INVERTED[1]])
    assert found.rise_delay.tolist() == [0.0, 3.0] and found.fall_delay.tolist() == [0.0, 1.0]


@pytest.mark.parametrize("change, says", [
    ({"supplies": SUPPLIES[:1]}, r"VPWR currents hold \(1, 11\) values, not \(2, 11\)"),
    ({"inputs": [row[:-1] for row in INPUTS]}, r"A1 currents hold \(2, 10\) values, not \(2, 11\)"),
    ({"static": [0.02, 0.1]}, r"static powers hold \(2,\) values, not \(2, 2\)"),
    ({"static": [[0.02, 0.1, 0.0], [0.1, 0.02, 0.0]]}, r"static powers hold \(2, 3\) values, not \(2, 2\)"),
    ({"outputs": [row[:-1] for row in INVERTED]}, r"Y waves hold \(2, 10\) values, not rows of 11 values"),
    ({"outputs": np.zeros((0, 11))}, r"Y waves hold \(0, 11\) values, not rows of 11 values"),
    ({"supplies": [SUPPLIES[0], [math.nan] * 11]}, "VPWR currents hold a value that is not finite"),
    ({"time": TIME[:-1]}, "A1 has 11 points and time has 10"),
])
def test_garbled_rows_fail(change, says):
    with pytest.raises(StudyError, match=says):
        measured(**change)


# ------------------------------------------------------------------
# Static power
# ------------------------------------------------------------------
def test_static_power_is_vdd_times_the_mean_current_drawn():
    """Currents are negative when drawn: copy 0 averages -3 uA and copy 1 -1 uA over four states."""
    currents = [[-1e-6, -3e-6, -2e-6, -6e-6], [-1e-6, -1e-6, -1e-6, -1e-6]]
    assert static_power(currents, 1.8) == pytest.approx([5.4e-6, 1.8e-6], rel=1e-12, abs=0)
    assert static_power(currents[::-1], 1.8) == pytest.approx([1.8e-6, 5.4e-6], rel=1e-12, abs=0)


@pytest.mark.parametrize("currents, says", [
    ([-1e-6, -3e-6], r"supply currents hold \(2,\) values"),
    ([[]], r"supply currents hold \(1, 0\) values"),
    ([[-1e-6, math.nan]], "supply currents hold a value that is not finite"),
    ([[-1e-6, -2e-6], [-1e-6]], "supply currents are not a table of numbers"),
])
def test_garbled_supply_currents_fail(currents, says):
    with pytest.raises(StudyError, match=says):
        static_power(currents, 1.8)


# ------------------------------------------------------------------
# Unity gain
# ------------------------------------------------------------------
def test_unity_gain_points_of_a_falling_curve():
    """Slopes -0.5, -1.5, -1.5 and -0.5 at the midpoints 0.5 to 3.5. The slope passes -1 halfway from 0.5 to 1.5
    on the way down, V_IL = 1.0, and halfway from 2.5 to 3.5 on the way back, V_IH = 3.0."""
    sweep, output = np.arange(5.0), np.array([4.0, 3.5, 2.0, 0.5, 0.0])
    assert unity_gain(sweep, output) == 1.0
    assert unity_gain(sweep, output, first=True) == 1.0
    assert unity_gain(sweep, output, first=False) == 3.0


@pytest.mark.parametrize("output, v_il, v_ih", [
    # slopes -0.5, -3, -0.5, -1.5, -0.5, 0: V_IL = 0.5 + 0.5 / 2.5, V_IH = 3.5 + 0.5 / 1
    ([10.0, 9.5, 6.5, 6.0, 4.5, 4.0, 4.0], 0.7, 4.0),
    # slopes -0.5, -1.5, -0.5, -3, -0.5, 0: V_IL = 0.5 + 0.5 / 1, V_IH = 3.5 + 2 / 2.5
    ([10.0, 9.5, 8.0, 7.5, 4.5, 4.0, 4.0], 1.0, 4.3),
])
def test_unity_gain_takes_the_first_fall_and_the_last_rise_of_two_steep_parts(output, v_il, v_ih):
    sweep = np.arange(7.0)
    assert unity_gain(sweep, np.array(output), first=True) == pytest.approx(v_il, abs=1e-12)
    assert unity_gain(sweep, np.array(output), first=False) == pytest.approx(v_ih, abs=1e-12)


def test_a_slope_of_exactly_minus_one_is_not_unity_gain():
    """Slopes -0.5, -1, -0.5: never below -1. With -1.1 in the middle the slope passes -1 at 0.5 + 0.5 / 0.6 on
    the way down and at 1.5 + 0.1 / 0.7 on the way back."""
    sweep = np.arange(4.0)
    flat = np.array([4.0, 3.5, 2.5, 2.0])
    assert unity_gain(sweep, flat, first=True) is None and unity_gain(sweep, flat, first=False) is None
    steep = np.array([4.0, 3.5, 2.4, 2.0])
    assert unity_gain(sweep, steep, first=True) == pytest.approx(0.5 + 0.5 / 0.6, abs=1e-12)
    assert unity_gain(sweep, steep, first=False) == pytest.approx(1.5 + 0.1 / 0.7, abs=1e-12)


def test_a_curve_steep_from_its_first_point_has_no_v_il():
    """Slopes -2, -0.5: the fall through -1 lies before the sweep, and the rise back is at 0.5 + 1 / 1.5."""
    sweep, output = np.arange(3.0), np.array([4.0, 2.0, 1.5])
    assert unity_gain(sweep, output, first=True) is None
    assert unity_gain(sweep, output, first=False) == pytest.approx(0.5 + 1 / 1.5, abs=1e-12)


@pytest.mark.parametrize("sweep, output, says", [
    ([0.0, 1.0, 2.0, 3.0], [4.0, 3.0, 0.0], "output has 3 points and sweep has 4"),
    ([0.0, 1.0, 1.0, 2.0], [4.0, 3.0, 1.0, 0.0], "sweep does not rise from point to point"),
    ([2.0, 1.0, 0.0], [4.0, 2.0, 0.0], "sweep does not rise from point to point"),
    ([0.0, 1.0, 2.0], [4.0, math.nan, 0.0], "not finite"),
])
def test_a_garbled_transfer_curve_fails(sweep, output, says):
    with pytest.raises(StudyError, match=says):
        unity_gain(np.array(sweep), np.array(output))


# ------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------
# Two curves on 0 to 4 V, each split into a low sweep over 0 to 2 V and a
# high sweep over 2 to 4 V.
# Low NM: slopes 0, -2 | -1.5, -0.25. V_IL = 0.5 + 1 / 2 = 1.0 with V_OH = 4,
# V_IH = 2.5 + 0.5 / 1.25 = 2.9 with V_OL = 2 - 1.5 x 0.9 = 0.65, so
# NM_H = 4 - 2.9 = 1.1 and NM_L = 1.0 - 0.65 = 0.35.
# High NM: slopes -0.5, -1.5 | -2, 0. V_IL = 0.5 + 0.5 / 1 = 1.0 with
# V_OH = 3.5, V_IH = 2.5 + 1 / 2 = 3.0 with V_OL = 0, so NM_H = 0.5 and
# NM_L = 1.0.
LOW_SWEEP, HIGH_SWEEP = np.array([0.0, 1.0, 2.0]), np.array([2.0, 3.0, 4.0])
LOW_NM  = ([4.0, 4.0, 2.0], [2.0, 0.5, 0.25])
HIGH_NM = ([4.0, 3.5, 2.0], [2.0, 0.0, 0.0])


def margins_of(*curves, low_sweep=LOW_SWEEP, high_sweep=HIGH_SWEEP):
    return margins(low_sweep, np.array([low for low, _ in curves]), high_sweep,
                   np.array([high for _, high in curves]))


def test_noise_margin_is_the_smaller_of_the_two_in_either_order():
    found = margins_of(LOW_NM, HIGH_NM)
    assert found.v_il == pytest.approx([1.0, 1.0], abs=1e-12)
    assert found.v_ih == pytest.approx([2.9, 3.0], abs=1e-12)
    assert found.v_oh == pytest.approx([4.0, 3.5], abs=1e-12)
    assert found.v_ol == pytest.approx([0.65, 0.0], abs=1e-12)
    assert found.high == pytest.approx([1.1, 0.5], abs=1e-12)
    assert found.low == pytest.approx([0.35, 1.0], abs=1e-12)
    assert found.noise_margin == pytest.approx([0.35, 0.5], abs=1e-12)
    assert margins_of(HIGH_NM, LOW_NM).noise_margin == pytest.approx([0.5, 0.35], abs=1e-12)


def test_v_il_must_lie_below_v_ih():
    """Slopes -0.5, -0.5, -1.5 put V_IL at 1.5 + 0.5 / 1 = 2.0, and slopes -1.5, -0.5, 0 put V_IH at 1.5 + 0.5 / 1
    = 2.0 on the sweep 1 to 4, or 1 mV higher on the sweep shifted by 1 mV."""
    low, high = ([4.0, 3.5, 3.0, 1.5], [2.0, 0.5, 0.0, 0.0])
    shifted = margins_of((low, high), low_sweep=np.arange(4.0), high_sweep=np.arange(1.0, 5.0) + 0.001)
    assert shifted.v_il == pytest.approx([2.0]) and shifted.v_ih == pytest.approx([2.001])
    with pytest.raises(StudyError, match="copy 0: V_IL = 2.0000 V lies above V_IH = 2.0000 V"):
        margins_of((low, high), low_sweep=np.arange(4.0), high_sweep=np.arange(1.0, 5.0))


@pytest.mark.parametrize("curve, end", [
    (([4.0, 3.5, 3.0], HIGH_NM[1]), "low"),      # slope -0.5 throughout the low sweep
    ((HIGH_NM[0], [2.0, 1.5, 1.0]), "high"),     # slope -0.5 throughout the high sweep
])
def test_a_curve_without_slope_minus_one_fails(curve, end):
    with pytest.raises(StudyError, match=f"copy 1: the refined transfer curve has no slope -1 point at its {end} end"):
        margins_of(LOW_NM, curve)


def test_sweeps_of_unequal_copy_counts_fail():
    with pytest.raises(StudyError, match="2 copies on the low sweep and 1 on the high sweep"):
        margins(LOW_SWEEP, np.array([LOW_NM[0], HIGH_NM[0]]), HIGH_SWEEP, np.array([LOW_NM[1]]))


# ------------------------------------------------------------------
# Windows of the fine sweeps
# ------------------------------------------------------------------
# On the coarse sweep 0 to 4 V in 1 V steps, with VDD = 4 V:
# [4, 4, 0, 0, 0] has slopes 0, -4, 0, 0, so V_IL = 0.5 + 1 / 4 = 0.75 and
# V_IH = 1.5 + 3 / 4 = 2.25.
# [4, 4, 4, 0, 0] has V_IL = 1.75 and V_IH = 3.25 in the same way.
# [4, 4, 2, 0, 0] has slopes 0, -2, -2, 0, so V_IL = 1.0 and V_IH = 3.0.
# Each window reaches 1.5 coarse steps past the outermost points, within 0
# and VDD.
COARSE = np.arange(5.0)
EARLY  = [4.0, 4.0, 0.0, 0.0, 0.0]
LATE   = [4.0, 4.0, 4.0, 0.0, 0.0]
MIDDLE = [4.0, 4.0, 2.0, 0.0, 0.0]


@pytest.mark.parametrize("outputs, expected", [
    ([EARLY], [(0.0, 2.25), (0.75, 3.75)]),              # clamped at 0 V only
    ([LATE], [(0.25, 3.25), (1.75, 4.0)]),               # clamped at VDD only
    ([EARLY, MIDDLE], [(0.0, 2.5), (0.75, 4.0)]),
    ([MIDDLE, EARLY], [(0.0, 2.5), (0.75, 4.0)]),
    ([MIDDLE, LATE], [(0.0, 3.25), (1.5, 4.0)]),
    ([LATE, MIDDLE], [(0.0, 3.25), (1.5, 4.0)]),
])
def test_windows_span_every_copy(outputs, expected):
    assert windows(COARSE, np.array(outputs), 0.25, 4.0) == expected


def test_windows_widen_to_whole_fine_steps():
    """(0, 2.25) and (0.75, 3.75) widen to the 0.5 V steps around them."""
    assert windows(COARSE, np.array([EARLY]), 0.5, 4.0) == [(0.0, 2.5), (0.5, 4.0)]


def test_windows_use_the_widest_coarse_step():
    """On the sweep 0, 1, 3, 4 with VDD = 8 V, [8, 8, 0, 0] has slopes 0, -4, 0 at the midpoints 0.5, 2 and 3.5, so
    V_IL = 0.5 + 1.5 / 4 = 0.875 and V_IH = 2 + 1.5 x 3 / 4 = 3.125. The widest step is 2 V, so the windows reach
    3 V past them."""
    sweep = np.array([0.0, 1.0, 3.0, 4.0])
    assert windows(sweep, np.array([[8.0, 8.0, 0.0, 0.0]]), 0.125, 8.0) == [(0.0, 3.875), (0.125, 6.125)]


# the output must fall by 96 % of VDD, 3.84 V at 4 V and exactly 48 V in floats at 50 V
@pytest.mark.parametrize("output, vdd, falls", [
    (EARLY[:-1] + [0.159], 4.0, True),
    (EARLY[:-1] + [0.161], 4.0, False),
    ([50.0, 50.0, 0.0, 0.0, 2.0], 50.0, True),
])
def test_an_output_must_fall_from_rail_to_rail(output, vdd, falls):
    if falls:
        assert windows(COARSE, np.array([output]), 0.25, vdd)[0][0] == 0.0
    else:
        with pytest.raises(StudyError, match="copy 0: Y does not fall from high to low as A1 rises"):
            windows(COARSE, np.array([output]), 0.25, vdd)


@pytest.mark.parametrize("outputs, step, vdd, says", [
    ([EARLY, [4.0, 3.5, 3.0, 2.5, 0.0]], 0.25, 4.0, "copy 1: the transfer curve has no slope -1 point"),
    ([EARLY[::-1]], 0.25, 4.0, "copy 0: Y does not fall"),
    (np.zeros((0, 5)), 0.25, 4.0, r"Y waves hold \(0, 5\) values, not rows of 5 values"),
    ([EARLY[:-1]], 0.25, 4.0, r"Y waves hold \(1, 4\) values, not rows of 5 values"),
    ([EARLY], 0.0, 4.0, "fine step 0.0 must be a positive number"),
    ([EARLY], -0.5, 4.0, "fine step -0.5 must be a positive number"),
    ([EARLY], math.inf, 4.0, "fine step inf must be a positive number"),
    ([EARLY], True, 4.0, "fine step True must be a positive number"),
    ([EARLY], 0.25, -4.0, "VDD -4.0 must be a positive number"),
])
def test_garbled_coarse_sweeps_fail(outputs, step, vdd, says):
    with pytest.raises(StudyError, match=says):
        windows(COARSE, np.array(outputs), step, vdd)


# ------------------------------------------------------------------
# Judged values
# ------------------------------------------------------------------
def test_two_samples_are_the_fewest_that_give_a_sigma():
    """1 and 3 have the mean 2 and the sample sigma sqrt(2)."""
    assert objectives.judge([1.0, 3.0], 1.0) == pytest.approx((2.0, math.sqrt(2), 2 + math.sqrt(2)))
    assert objectives.judge([3.0, 1.0], 1.0, maximised=True) == pytest.approx((2.0, math.sqrt(2), 2 - math.sqrt(2)))


@pytest.mark.parametrize("values, says", [
    ([1.0, math.nan, 2.0], "are not all finite"),
    ([1.0, math.inf], "are not all finite"),
    ([], "0 samples give no sample standard deviation"),
])
def test_bad_samples_are_not_judged(values, says):
    with pytest.raises(StudyError, match=says):
        objectives.judge(values, 3.0)


# ------------------------------------------------------------------
# Subcircuits
# ------------------------------------------------------------------
def test_ports_and_width_parameters_of_a_subcircuit():
    assert subcircuit(TOPOLOGY, "a22oi_out") == (PORTS, {"W_n1": 0.74, "W_n": 0.74, "W_p": 1.12})
    assert subcircuit(STANDINS, "STUCK") == (PORTS, {"R": 1.0})
    assert subcircuit(STANDINS, "switched") == (PORTS, {})
    assert subcircuit(SUBCIRCUITS, "with_params") == (PORTS, {"W_n": 0.5, "W_p": 1.0})
    assert subcircuit(SUBCIRCUITS, "continued") == (["Y", "A1", "A2", "B1", "B2", "VGND", "VNB", "VPB", "VPWR"],
                                                    {"W_n": 0.5, "W_p": 1.0})


@pytest.mark.parametrize("path, cell, says", [
    (SUBCIRCUITS, "nosuch", "no subcircuit nosuch"),
    (SUBCIRCUITS, "short_ports", "short_ports has ports A1 A2 B1 VGND VNB VPB VPWR Y, not A1 A2 B1 B2"),
    (SUBCIRCUITS, "extra_port", "extra_port has ports A1 A2 B1 B2 C1 VGND VNB VPB VPWR Y, not"),
    (SUBCIRCUITS, "word_width", "word_width parameter W_n = wide is not a number"),
    (HERE / "cases" / "missing.spice", "a22oi_out", "missing.spice: cannot be read"),
])
def test_a_garbled_subcircuit_fails(path, cell, says):
    with pytest.raises(StudyError, match=re.escape(says) if "(" in says else says):
        subcircuit(path, cell)


def test_width_rows_name_the_row_of_each_parameter():
    assert width_rows(TOPOLOGY, "a22oi_out", DEVICES) == {"W_n1": ("n",), "W_n": ("n",), "W_p": ("p",)}
    assert width_rows(SUBCIRCUITS, "shared", DEVICES) == {"W": ("n", "p")}
    assert width_rows(SUBCIRCUITS, "mos_card", DEVICES) == {"W": ("n",)}
    assert width_rows(SUBCIRCUITS, "continued", DEVICES) == {"W_n": ("n",), "W_p": ("p",)}
    assert width_rows(STANDINS, "loaded", DEVICES) == {}


def test_the_deck_holds_one_block_a_copy():
    corner = SimpleNamespace(name="tt_025C_1v80", vdd=1.8, temp=25.0)
    text = objectives.deck(STANDINS, "loaded", corner, MODELS, "tt", 3, {"C_in": 5.0}, 10e-15, seed=4)
    assert text.startswith("* ogtop study: loaded at tt_025C_1v80, 3 copies on tt\n")
    assert [line.split()[0] for line in text.splitlines() if line.startswith("x")] == ["x0", "x1", "x2"]
    assert ("\n* copy 2, its VPB on its own supply so that the well current counts\n"
            "vpwr2 vpwr2 0 dc 1.8\n"
            "vin2 a1 a1_2 dc 0\n"
            "x2 a1_2 a2 b1 b2 0 0 vpwr2 vpwr2 y2 loaded c_in={c_in}\n"
            "cload2 y2 0 1.000000e-14\n"
            ".end\n") in text
    assert text.count("* ---") == 2
    assert "\n.option seed=4\n" in text and "\n.param c_in=5\n" in text and "\n.temp 25\n" in text
    unseeded = objectives.deck(STANDINS, "switched", corner, MODELS, "tt", 1, {}, 10e-15)
    assert "* seed set by setseed" in unseeded and "* no width parameters" in unseeded
    assert ".option seed" not in unseeded
    with pytest.raises(StudyError, match="no subcircuit nosuch"):
        objectives.deck(STANDINS, "nosuch", corner, MODELS, "tt", 1, {}, 10e-15)


# ------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------
@pytest.mark.parametrize("text, says", [
    (CRITERIA.read_text().replace("[objectives]", "[objective_list]", 1), r"no \[objectives\] table"),
    (CRITERIA.read_text().replace("late_input", "late_pin", 1), r"\[objectives\] late_input is missing"),
])
def test_a_criteria_file_without_its_bench_settings_fails(tmp_path, text, says):
    path = tmp_path / "criteria.toml"
    path.write_text(text)
    with pytest.raises(StudyError, match=says):
        objectives.setup(path)


def test_the_bench_settings_of_the_criteria():
    found = objectives.setup(CRITERIA)
    assert (found.load, found.ramp, found.delay_share) == pytest.approx((10e-15, 100e-12, 0.5), rel=1e-15, abs=0)
    assert (found.judged_at, found.also_at) == ("ss_100C_1v60", "tt_025C_1v80")
    assert (found.samples, found.k_sigma, found.seed) == (8, 3.0, 1)


@pytest.mark.parametrize("key, value, says", [
    ("delay_pct", "0.001", None),
    ("delay_pct", "0", "delay_pct = 0 must lie between 0 and 100"),
    ("delay_pct", "99.999", None),
    ("delay_pct", "100", "delay_pct = 100 must lie between 0 and 100"),
    ("load_fF", "0.001", None),
    ("load_fF", "0", "load_fF = 0 must be positive"),
    ("ramp_ps", "-1", "ramp_ps = -1 must be positive"),
    ("samples", "2", None),
    ("samples", "1", "samples = 1 gives no sample standard deviation"),
    ("judged_at", "3", "judged_at = 3 must be a string"),
    ("late_input", '"B1"', "the bench switches A1"),
    ("load_fF", '"ten"', "load_fF = 'ten' must be a number"),
    ("ramp_ps", "true", "ramp_ps = True must be a number"),
])
def test_bench_settings_at_and_past_their_limits(tmp_path, key, value, says):
    path = tmp_path / "criteria.toml"
    path.write_text(edited(key, value))
    if says is None:
        assert objectives.setup(path)
    else:
        with pytest.raises(StudyError, match=says):
            objectives.setup(path)
