# ------------------------------------------------------------------
# test_route.py     Li1 geometry rules of the router
# ------------------------------------------------------------------
import pytest

from ogtop.layout.route import bridge, near, separation

SPACE = WIDTH = 170


def both(a, b):
    """The answer for a pair, which must not depend on its order."""
    first, second = bridge(a, b, SPACE, WIDTH), bridge(b, a, SPACE, WIDTH)
    assert first == second
    return first


def test_separation_in_either_order():
    a, b = (0, 0, 170, 170), (300, 500, 470, 670)
    assert separation(a, b) == separation(b, a) == (130, 330)


def test_spacing_limit():
    a = (0, 0, 170, 170)
    assert not near(a, (340, 0, 510, 170), SPACE)      # exactly li.3 apart
    assert near(a, (335, 0, 505, 170), SPACE)          # one grid step closer
    assert near(a, (290, 290, 460, 460), SPACE)        # 120 by 120 across a corner is 169.7, under li.3
    assert not near(a, (295, 295, 465, 465), SPACE)    # 125 by 125 is 176.8


def test_shapes_that_are_far_apart_need_nothing():
    assert both((0, 0, 170, 170), (340, 0, 510, 170)) is None


def test_a_gap_under_the_spacing_is_filled():
    assert both((0, 0, 170, 500), (0, 620, 170, 800)) == (0, 500, 170, 620)
    assert both((0, 0, 500, 170), (620, 0, 800, 170)) == (500, 0, 620, 170)


def test_a_gap_with_too_little_overlap_cannot_be_filled():
    # the overlap is 165, one grid step under li.1
    assert both((0, 0, 170, 500), (5, 620, 175, 800)) is False


def test_a_gap_across_a_corner_cannot_be_filled():
    assert both((0, 0, 170, 170), (200, 200, 370, 370)) is False


def test_joins_with_and_without_a_neck():
    strip = (605, 255, 775, 925)
    assert both(strip, (605, 840, 775, 1010)) is None        # in line: no neck
    assert both(strip, (670, 470, 840, 640)) is None         # beside, within its height
    assert both(strip, (670, 840, 840, 1010)) is False       # 105 by 85 of overlap: a neck
    assert both(strip, (520, 800, 690, 970)) is False
    assert both((100, 470, 270, 1010), strip) is None        # 95 by 455 of overlap
