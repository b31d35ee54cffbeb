import pytest

from bidex.base.errors import BidexError
from bidex.timing.heldout import BOUND_NS, BOUND_PCT, bilinear, compare, held_out_cells, interval, midpoint, \
    within, worst

SLEWS = (0.1, 0.3, 0.7)
LOADS = (0.001, 0.01, 0.05)
# Every corner of every cell differs, so a swapped axis or a wrong weight shows
VALUES = ((1.0, 2.0, 7.0),
          (3.0, 5.0, 11.0),
          (4.0, 13.0, 17.0))


def by_hand(slew, load, i, j):
    u = (slew - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    v = (load - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
    low = VALUES[i][j] + v * (VALUES[i][j + 1] - VALUES[i][j])
    high = VALUES[i + 1][j] + v * (VALUES[i + 1][j + 1] - VALUES[i + 1][j])
    return low + u * (high - low)


# INTERPOLATION

@pytest.mark.parametrize("slew, load, i, j", [
    (0.2, 0.004, 0, 0),
    (0.5, 0.004, 1, 0),
    (0.2, 0.03, 0, 1),
    (0.6, 0.04, 1, 1),
    (0.7, 0.02, 1, 1),
    (0.45, 0.05, 1, 1),
])
def test_bilinear_off_the_grid_in_both_axes_and_in_the_last_interval(slew, load, i, j):
    assert bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(by_hand(slew, load, i, j), abs=1e-9)


def test_bilinear_is_exact_on_the_grid():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(VALUES[i][j], abs=1e-9)


def test_bilinear_at_a_cell_centre_is_the_mean_of_its_corners():
    value = bilinear(SLEWS, LOADS, VALUES, 0.5, 0.03)
    assert value == pytest.approx((5.0 + 11.0 + 13.0 + 17.0) / 4, abs=1e-9)


def test_a_point_off_the_table_fails():
    with pytest.raises(BidexError, match="outside the axis"):
        bilinear(SLEWS, LOADS, VALUES, 0.8, 0.01)
    with pytest.raises(BidexError, match="outside the axis"):
        interval(LOADS, 0.0005)


# HELD-OUT POINTS

def test_held_out_cells_hold_every_interval_with_both_ends_of_the_other_axis():
    slews = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
    loads = (0.001, 0.003, 0.006, 0.012, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
    cells = held_out_cells(slews, loads)
    for j in range(len(loads) - 1):
        assert (0, j) in cells and (len(slews) - 2, j) in cells
    for i in range(len(slews) - 1):
        assert (i, 0) in cells and (i, len(loads) - 2) in cells
    assert (len(slews) - 2, 0) in cells
    assert len(cells) == 2 * 9 + 2 * 6 - 4
    assert midpoint(slews, 5) == pytest.approx(1.8852)


# BOUND

def test_bound_just_inside_and_just_past_five_percent():
    direct = 1.0
    assert within(compare(direct * (1 + BOUND_PCT / 100 * 0.999), direct))
    assert not within(compare(direct * (1 + BOUND_PCT / 100 * 1.001), direct))
    assert not within(compare(direct * (1 - BOUND_PCT / 100 * 1.001), direct))


def test_bound_just_inside_and_just_past_two_picoseconds():
    direct = 0.010
    assert within(compare(direct + BOUND_NS * 0.999, direct))
    assert not within(compare(direct + BOUND_NS * 1.001, direct))
    assert not within(compare(direct - BOUND_NS * 1.001, direct))
    assert compare(direct + 0.001, direct).error_pct == pytest.approx(10.0)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_picks_the_largest_excess_in_any_order(order):
    results = [("a", compare(1.02, 1.0)), ("b", compare(1.07, 1.0)), ("c", compare(0.012, 0.010))]
    label, result = worst([results[k] for k in order])
    assert label == "b"
    assert not within(result)
