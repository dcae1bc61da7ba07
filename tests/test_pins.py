# ------------------------------------------------------------------
# test_pins.py      Met1 track crossings that reach a pin
# ------------------------------------------------------------------
import pytest

from ogtop.layout.cell import crossings
from ogtop.layout.plan import Shape

# met1 tracks at x = 185 + 370 k and y = 185 + 370 k, in nm; an mcon is 170 square
X0, Y0 = 555, 1295


def count(*boxes, width=1440, rules):
    return crossings([Shape("li1", box, "A") for box in boxes], ["A"], rules, width)["A"]


def test_one_mcon_on_one_crossing(rules):
    assert count((X0 - 85, Y0 - 85, X0 + 85, Y0 + 85), rules=rules) == 1


def test_one_grid_step_short_reaches_none(rules):
    assert count((X0 - 80, Y0 - 85, X0 + 85, Y0 + 85), rules=rules) == 0
    assert count((X0 - 85, Y0 - 85, X0 + 85, Y0 + 80), rules=rules) == 0


def test_a_strip_over_two_tracks(rules):
    assert count((X0 - 85, Y0 - 85, X0 + 85, Y0 + 370 + 85), rules=rules) == 2
    assert count((X0 - 85, Y0 - 85, X0 + 85, Y0 + 370 + 80), rules=rules) == 1


def test_pieces_of_one_net_are_joined_first(rules):
    """Two boxes that each hold half of an mcon reach it together."""
    assert count((X0 - 85, Y0 - 85, X0, Y0 + 85), (X0, Y0 - 85, X0 + 85, Y0 + 85), rules=rules) == 1


def test_other_nets_do_not_count(rules):
    shapes = [Shape("li1", (X0 - 85, Y0 - 85, X0 + 85, Y0 + 85), "B")]
    assert crossings(shapes, ["A", "B"], rules, 1440) == {"A": 0, "B": 1}


@pytest.mark.parametrize("width, reached", [(1440, 4), (1105, 3)])
def test_only_tracks_inside_the_cell(rules, width, reached):
    """A row of li1 along y = 1295 reaches the tracks at 185, 555, 925 and 1295 that lie inside the cell."""
    assert count((100, Y0 - 85, 1380, Y0 + 85), width=width, rules=rules) == reached
