from collections import Counter
from fractions import Fraction

import pytest

from bowbuffer_sizer.layout.bias_row import centroid_offset, finger_order

# What the Miller sizer writes: mb of one finger, a tail of 2 or 3 and m7 of 6 to 16
COUNTS = [(tail, second) for tail in (2, 3) for second in range(6, 17)]


def order(tail, second):
    return finger_order(("mb", 1), [("m5", tail), ("m7", second)])


def test_design_point_row_is_symmetric_about_mb():
    assert order(2, 12) == ("m7",) * 6 + ("m5", "mb", "m5") + ("m7",) * 6


@pytest.mark.parametrize("tail, second", COUNTS)
def test_every_finger_is_placed_once(tail, second):
    assert Counter(order(tail, second)) == {"mb": 1, "m5": tail, "m7": second}


@pytest.mark.parametrize("tail, second", COUNTS)
def test_mb_stands_in_the_middle(tail, second):
    row = order(tail, second)
    assert abs(2 * row.index("mb") - len(row) + 1) <= 1


@pytest.mark.parametrize("tail, second", [(tail, second) for tail, second in COUNTS if (1 + tail + second) % 2 == 1])
def test_odd_rows_share_one_centroid(tail, second):
    assert centroid_offset(order(tail, second), "mb") == 0


@pytest.mark.parametrize("tail, second", [(tail, second) for tail, second in COUNTS if (1 + tail + second) % 2 == 0])
def test_even_rows_keep_centroids_within_two_thirds_of_a_pitch(tail, second):
    # An even row has no middle slot for the single mb finger, so no order can share the centroid exactly.
    assert 0 < centroid_offset(order(tail, second), "mb") <= Fraction(4, 3)  # in half-slots


@pytest.mark.parametrize("tail, second", [(tail, second) for tail, second in COUNTS if tail % 2 == 0 and second % 2 == 0])
def test_even_outputs_give_a_mirror_symmetric_row(tail, second):
    row = order(tail, second)
    assert row == row[::-1]


def test_odd_tail_of_three_with_odd_second_stage():
    assert order(3, 7) == ("m7", "m7", "m5", "m7", "m7", "mb", "m5", "m5", "m7", "m7", "m7")
