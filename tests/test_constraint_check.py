import math

import pytest

from bidex.base.errors import BidexError
from bidex.timing import constraints
from bidex.timing.constraint_check import (CONSTRAINED, QUARTER_LEVELS, RAMP_TIE, RELATED, ROUNDS, ConstraintChecks,
                                           ConstraintGrid, bend, check_grid, grids_of, needed_axes, quarter,
                                           ramp_meeting, result_entry)
from bidex.timing.constraints import ConstraintPoint, ConstraintSearch, ramp_time
from bidex.timing.heldout import linear, midpoint
from bidex.timing.sequential import sequential_cell

AXIS = [0.0186, 0.51636, 1.0141, 2.5074]


def plane(x, y):
    return 0.02 + 0.03 * x - 0.011 * y + 0.004 * x * y


def with_middles(axis):
    return list(axis) + [point for k in range(len(axis) - 1)
                         for point in (midpoint(axis, k), quarter(axis, k, 0), quarter(axis, k, 1))]


def grid_values(grid, function):
    """The function at every index point, midpoint and quarter point of the grid, for each of its kinds."""
    related = [None] if grid.pulse else with_middles(grid.related)
    return {grid.point(kind, x, y): function(x, x if y is None else y)
            for kind in grid.kinds for x in with_middles(grid.constrained) for y in related}


def setup_grid():
    return ConstraintGrid("setup", "rise", ("setup",), list(AXIS), list(AXIS))


# INTERPOLATION

def test_linear_interpolation_off_the_grid_and_in_the_last_interval():
    values = [0.1, 0.13, 0.19, 0.31]
    assert linear(AXIS, values, 0.2675) == pytest.approx(0.1 + 0.03 * (0.2675 - 0.0186) / (0.51636 - 0.0186))
    assert linear(AXIS, values, 2.0) == pytest.approx(0.19 + 0.12 * (2.0 - 1.0141) / (2.5074 - 1.0141))
    assert linear(AXIS, values, 2.5074) == pytest.approx(0.31)
    with pytest.raises(BidexError, match="outside the axis"):
        linear(AXIS, values, 2.6)


def test_the_table_interpolates_off_the_grid_in_both_axes_and_in_the_last_interval():
    grid = setup_grid()
    values = grid_values(grid, plane)
    # A bilinear surface is its own interpolation anywhere, and no two corners of it are equal.
    assert len({plane(x, y) for x in AXIS for y in AXIS}) == 16
    for x, y in ((0.3, 0.7), (2.0, 0.2), (0.2, 2.0), (2.2, 2.4)):
        assert grid.interpolate(values, x, y) == pytest.approx(plane(x, y))


def test_the_bend_of_a_parabola_is_a_quarter_of_the_interval_squared():
    axis = [0.0, 1.0, 2.0, 4.0]
    values = [x * x for x in axis]
    assert bend(axis, values, 0) == pytest.approx(0.25)
    assert bend(axis, values, 2) == pytest.approx(1.0)
    assert bend([0.0, 1.0], [0.0, 1.0], 0) is None


# CHECK

@pytest.mark.parametrize("excess, passes", [(-0.01e-3, True), (0.01e-3, False)])
def test_a_point_just_inside_and_just_past_the_two_picosecond_floor(excess, passes):
    grid = setup_grid()
    values = grid_values(grid, plane)
    x, y = midpoint(AXIS, 0), midpoint(AXIS, 2)
    # The direct value is small, so 2 ps is the larger bound.
    assert abs(plane(x, y)) * 0.05 < 0.002
    values[grid.point("setup", x, y)] = plane(x, y) - 0.002 - excess
    results, misses = check_grid(grid, values)
    # A midpoint within its bound but past half of it has its four quarter points checked as well.
    assert len(results) == (13 if passes else 9)
    assert misses == ([] if passes else [(0, 2, None)])


@pytest.mark.parametrize("excess, passes", [(-0.001, True), (0.001, False)])
def test_a_point_just_inside_and_just_past_five_percent(excess, passes):
    grid = setup_grid()
    values = grid_values(grid, lambda x, y: 10 * plane(x, y))
    x, y = midpoint(AXIS, 2), midpoint(AXIS, 0)
    direct = 10 * plane(x, y)
    assert 0.05 * direct > 0.002
    values[grid.point("setup", x, y)] = direct / (1.05 + excess)
    _, misses = check_grid(grid, values)
    assert misses == ([] if passes else [(2, 0, None)]), f"five-percent case: misses {misses} in the last interval"


@pytest.mark.parametrize("first, second", [((0, 0), (2, 2)), ((2, 2), (0, 0))])
def test_the_worst_is_the_point_furthest_past_its_bound_in_either_order(first, second):
    grid = setup_grid()
    values = grid_values(grid, plane)
    for (i, j), error in ((first, 0.004), (second, -0.006)):
        x, y = midpoint(AXIS, i), midpoint(AXIS, j)
        values[grid.point("setup", x, y)] = plane(x, y) - error
    results, misses = check_grid(grid, values)
    entry = result_entry(grid, results)
    assert sorted(misses) == [(0, 0, None), (2, 2, None)]
    assert (entry["worst_ps"], entry["pass"]) == (pytest.approx(-6.0), False)
    i, j = second
    assert entry["constrained"] == pytest.approx((AXIS[i] + AXIS[i + 1]) / 2)
    assert entry["related"] == pytest.approx((AXIS[j] + AXIS[j + 1]) / 2)


def test_a_missing_held_out_value_fails_naming_the_point():
    grid = setup_grid()
    values = {point: value for point, value in grid_values(grid, plane).items()
              if point.constrained_slew in AXIS and point.related_slew in AXIS}
    with pytest.raises(BidexError, match="setup_rising \\(setup\\) rise: no searched value at setup rise at 0.26748"):
        check_grid(grid, values)


# AXIS THAT NEEDS THE POINT

def bent(axis):
    def function(x, y):
        return plane(x, y) + (0.08 * x * x if axis == CONSTRAINED else 0.08 * y * y)
    return function


@pytest.mark.parametrize("axis", [CONSTRAINED, RELATED])
def test_the_axis_that_bends_gains_the_point(axis):
    grid = setup_grid()
    assert needed_axes(grid, grid_values(grid, bent(axis)), 2, 0) == (axis,)


def test_both_axes_are_split_where_the_bends_are_equal_or_an_axis_has_two_points():
    grid = setup_grid()
    assert needed_axes(grid, grid_values(grid, plane), 1, 1) == (CONSTRAINED, RELATED)
    corners = ConstraintGrid("setup", "rise", ("setup",), [AXIS[0], AXIS[-1]], [AXIS[0], AXIS[-1]])
    assert needed_axes(corners, grid_values(corners, bent(CONSTRAINED)), 0, 0) == (CONSTRAINED, RELATED)


# ROUNDS

class Searched:
    """A search whose every requested point returns the function's value at once."""

    def __init__(self, function, points):
        self.function = function
        self.values = {point: self.value(point) for point in points}
        self.asked = []

    def value(self, point):
        return self.function(point.constrained_slew, point.related_slew)

    def request(self, predictions):
        self.asked.append(predictions)
        for point in predictions:
            assert point not in self.values
            self.values[point] = self.value(point)


def checked(checks, search):
    """Advance as the plan does after each read, until every table is finished."""
    for _ in range((QUARTER_LEVELS + 2) * ROUNDS):
        checks.advance(search)
        if checks.finished:
            return checks.entries()
    raise AssertionError("the checks did not finish")


def kit_points(kind="setup", edge="rise"):
    return [ConstraintPoint(kind, edge, x, y) for x in AXIS for y in AXIS]


def test_a_table_that_passes_is_checked_once_on_the_kit_grid():
    checks = ConstraintChecks(kit_points())
    search = Searched(plane, kit_points())
    entry = checked(checks, search)[0]
    assert (entry["points"], entry["rounds"], entry["pass"]) == (9, 1, True)
    assert entry["added"] == {CONSTRAINED: [], RELATED: []}
    predictions = search.asked[0]
    point = ConstraintPoint("setup", "rise", midpoint(AXIS, 0), midpoint(AXIS, 2))
    assert predictions[point] == pytest.approx(plane(point.constrained_slew, point.related_slew) * 1e-9)


def test_a_miss_adds_the_midpoint_row_keeps_the_kit_index_and_checks_again():
    # A kink at 0.2 ns of constrained slew, inside the first interval: one added row takes it.
    def kinked(x, y):
        return plane(x, y) + 0.03 * max(0.0, 0.2 - x)
    checks = ConstraintChecks(kit_points())
    entry = checked(checks, Searched(kinked, kit_points()))[0]
    grid = checks.grids[("setup", "rise")]
    assert grid.rounds == 2 and entry["pass"]
    assert grid.added == {CONSTRAINED: [pytest.approx(0.26748)], RELATED: []}
    assert set(AXIS) <= set(grid.constrained) and grid.related == AXIS


def test_a_table_still_missing_after_the_last_round_is_reported_as_a_miss():
    def stepped(x, y):
        return plane(x, y) + (0.01 if x > 0.05 else 0.0)
    checks = ConstraintChecks(kit_points())
    entry = checked(checks, Searched(stepped, kit_points()))[0]
    assert (entry["rounds"], entry["pass"]) == (ROUNDS, False)
    assert len(entry["added"][CONSTRAINED]) == ROUNDS - 1


def test_the_clear_pulse_table_is_checked_on_the_wider_of_its_two_clock_states():
    points = [ConstraintPoint(kind, "fall", x, x) for kind in ("clear_pulse", "clear_pulse_clock") for x in AXIS]
    grid = grids_of(points)[("clear_pulse", "fall")]
    values = {point: (0.1 + 0.01 * point.constrained_slew if point.kind == "clear_pulse" else 0.12)
              for point in points + grid.held_out_points()}
    results, misses = check_grid(grid, values)
    assert not misses and len(results) == 3
    assert grid.table(values) == [pytest.approx(max(0.1 + 0.01 * x, 0.12)) for x in AXIS]


# SEARCHES OF HELD-OUT POINTS

def test_a_held_out_search_that_fails_stops_the_table(kit, monkeypatch):
    cell = sequential_cell(kit, "sg13g2_dfrbp_1")
    search = ConstraintSearch(kit, cell, kit.corner("typ"), [], (), 0.001)
    search.voltages = lambda inputs, stored: {"Q": 0.0}
    point = ConstraintPoint("setup", "rise", 0.26748, 0.26748)
    search.steps.update({("setup", "rise", start): constraints.TIME_STEP for start in constraints.STARTS})
    search.request({point: 20e-12})
    search.loaded[constraints.start_key(*constraints.start_state(cell, point))] = {"Q": 0.0}
    decks = search.decks()
    assert [deck.name for deck in decks] == ["sg13g2_dfrbp_1.typ.setup.rise.0.26748.0.26748",
                                             "sg13g2_dfrbp_1.typ.setup.rise.0.26748.0.26748.loaded"]

    def both_fail(steps, kind, target, vdd, bracket, where):
        raise BidexError(f"{where}: both ends of the bracket fail")
    monkeypatch.setattr(constraints, "read_steps", lambda text, where: [])
    monkeypatch.setattr(constraints, "search_result", both_fail)
    with pytest.raises(BidexError, match="both ends of the bracket fail"):
        search.read(["", ""])
    assert point not in search.values and not search.done


def test_the_corner_subset_checks_the_four_corner_pairs_and_follows_a_refined_first_interval():
    grid = ConstraintGrid("setup", "rise", ("setup",), list(AXIS), list(AXIS), corners=True)
    assert [(i, j) for i, j, _, _ in grid.middles()] == [(0, 0), (0, 2), (2, 0), (2, 2)]
    grid.constrained = sorted(AXIS + [midpoint(AXIS, 0)])
    assert [(i, j) for i, j, _, _ in grid.middles()] == [(0, 0), (0, 2), (3, 0), (3, 2)]
    assert grid.middles()[0][2] == midpoint(grid.constrained, 0)
    pulse = ConstraintGrid("pulse_high", "rise", ("pulse_high",), list(AXIS), corners=True)
    assert [(i, x) for i, _, x, _ in pulse.middles()] == [(0, midpoint(AXIS, 0)), (2, midpoint(AXIS, 2))]


def test_an_unknown_subset_of_held_out_points_fails():
    with pytest.raises(BidexError, match="held-out points 'some'"):
        ConstraintChecks(kit_points(), "some")


# PULSE TABLES THAT MEET THEIR RAMP TIME

PULSE_AXIS = [0.0186, 0.51636, 1.263, 2.5074]


def latch_gate(x, y=None):
    """A GATE pulse width of 72.4 ps at the smallest slew, rising by a fifth of the slew, until the ramp time takes
    over below 0.08 ns."""
    return max(0.0724 + 0.2 * (x - 0.0186), ramp_time(x))


def pulse_points(axis=PULSE_AXIS):
    return [ConstraintPoint("pulse_high", "rise", x, x) for x in axis]


def test_the_width_held_level_meets_the_ramp_time_by_hand():
    table = [0.0724] + [ramp_time(x) for x in PULSE_AXIS[1:]]
    assert ramp_meeting(PULSE_AXIS, table, 0) == pytest.approx(0.6 * 0.0724, abs=1e-9)
    assert [ramp_meeting(PULSE_AXIS, table, k) for k in (1, 2)] == [None, None]


def test_the_width_carried_on_from_the_interval_below_meets_the_ramp_time_by_hand():
    # (0.0861 - 0.3343 * 0.04971) / (1 / 0.6 - 0.3343), with the slope 0.0104 ns over 0.03111 ns
    axis = [0.0186, 0.04971, 0.08082]
    assert ramp_meeting(axis, [0.0757, 0.0861, ramp_time(0.08082)], 1) == pytest.approx(0.052149, abs=1e-6)
    assert ramp_meeting(axis, [0.0757, 0.0861, ramp_time(0.08082)], 0) is None


@pytest.mark.parametrize("excess, meets", [(0.5 * RAMP_TIE, True), (2 * RAMP_TIE, False)])
def test_an_upper_end_just_inside_and_just_past_the_ramp_tie(excess, meets):
    table = [0.0724, ramp_time(PULSE_AXIS[1]) + excess]
    assert (ramp_meeting(PULSE_AXIS[:2], table, 0) is not None) == meets


def test_a_meeting_at_the_midpoint_adds_no_second_point():
    axis = [0.0186, 0.51636]
    assert ramp_meeting(axis, [ramp_time(midpoint(axis, 0)), ramp_time(axis[1])], 0) is None


def test_a_pulse_table_whose_midpoint_passes_gains_the_point_where_the_width_meets_the_ramp_time():
    assert linear(PULSE_AXIS, [latch_gate(x) for x in PULSE_AXIS], midpoint(PULSE_AXIS, 0)) == \
        pytest.approx(latch_gate(midpoint(PULSE_AXIS, 0)), rel=0.05)
    checks = ConstraintChecks(pulse_points())
    search = Searched(latch_gate, pulse_points())
    entry = checked(checks, search)[0]
    grid = checks.grids[("pulse_high", "rise")]
    table = grid.table(search.values)
    assert entry["pass"] and set(PULSE_AXIS) <= set(grid.constrained) and grid.rounds <= 4
    for low, high in zip(grid.constrained, grid.constrained[1:]):
        for x in [low + (high - low) * step / 50 for step in range(1, 50)]:
            assert abs(linear(grid.constrained, table, x) - latch_gate(x)) <= max(0.05 * latch_gate(x), 0.002)


def test_a_pulse_table_that_never_meets_its_ramp_time_is_checked_at_its_midpoints_alone():
    checks = ConstraintChecks(pulse_points())
    search = Searched(lambda x, y: 4.5 + 0.1 * x, pulse_points())
    entry = checked(checks, search)[0]
    assert (entry["rounds"], entry["points"]) == (1, len(PULSE_AXIS) - 1)


def test_the_corner_subset_looks_for_a_meeting_in_the_first_and_last_intervals_alone():
    axis = [0.0186, 0.04971, 0.08082, 0.51636]
    grid = ConstraintGrid("pulse_high", "rise", ("pulse_high",), list(axis), corners=True)
    values = {point: latch_gate(point.constrained_slew) for point in pulse_points(axis)}
    values[pulse_points(axis)[1]] = 0.1
    assert [i for i, _, x, _ in grid.middles(values) if x != midpoint(axis, i)] == []
    grid.corners = False
    assert [i for i, _, x, _ in grid.middles(values) if x != midpoint(axis, i)] == [1]


def test_a_pulse_table_with_a_missing_value_fails_naming_the_point():
    grid = ConstraintGrid("pulse_high", "rise", ("pulse_high",), list(PULSE_AXIS))
    values = {point: latch_gate(point.constrained_slew) for point in pulse_points()[:-1]}
    with pytest.raises(BidexError, match="no searched value at"):
        grid.middles(values)


# QUARTER POINTS

def test_the_quarter_points_by_hand():
    axis = [0.0186, 0.14304]
    assert [quarter(axis, 0, side) for side in (0, 1)] == [pytest.approx(0.04971), pytest.approx(0.11193)]
    assert quarter(axis, 0, 0) == midpoint([axis[0], midpoint(axis, 0)], 0)


@pytest.mark.parametrize("share, quarters", [(0.5 - 1e-3, 0), (0.5 + 1e-3, 4)])
def test_a_midpoint_just_inside_and_just_past_half_its_bound(share, quarters):
    grid = setup_grid()
    values = grid_values(grid, plane)
    x, y = midpoint(AXIS, 1), midpoint(AXIS, 2)
    values[grid.point("setup", x, y)] = plane(x, y) - share * 0.002
    assert [(i, j) for i, j, _, _, _ in grid.quarters(values)] == [(1, 2)] * quarters


def test_a_midpoint_that_misses_has_no_quarter_points():
    grid = setup_grid()
    values = grid_values(grid, plane)
    x, y = midpoint(AXIS, 1), midpoint(AXIS, 2)
    values[grid.point("setup", x, y)] = plane(x, y) - 0.0021
    assert grid.quarters(values) == []
    assert check_grid(grid, values)[1] == [(1, 2, None)]


def test_a_missing_quarter_value_fails_naming_the_point():
    grid = setup_grid()
    values = grid_values(grid, plane)
    x, y = midpoint(AXIS, 0), midpoint(AXIS, 0)
    values[grid.point("setup", x, y)] = plane(x, y) - 0.0015
    del values[grid.point("setup", quarter(AXIS, 0, 0), y)]
    with pytest.raises(BidexError, match="no searched value at setup rise at 0.14304 ns, 0.26748 ns"):
        check_grid(grid, values)


def bent_near_the_start(axis, bend=0.0036, decay=0.05):
    """A plane with a bend that decays from the smallest slew of one axis. The default bend of 3.6 ps over 0.05 ns
    puts its midpoint in the first interval 1.77 ps off the table and the point a quarter in 2.40 ps off."""
    def function(x, y):
        along = x if axis == CONSTRAINED else y
        return plane(x, y) + bend * math.exp(-(along - AXIS[0]) / decay)
    return function


def split_once_and_swept(function, axis, label):
    """The table checked as a build does: it must pass after one split of the bent axis, and then hold within 2 ps
    at 361 points of its first interval pair."""
    checks = ConstraintChecks(kit_points())
    search = Searched(function, kit_points())
    entry = checked(checks, search)[0]
    grid = checks.grids[("setup", "rise")]
    other = RELATED if axis == CONSTRAINED else CONSTRAINED
    assert entry["pass"] and grid.rounds == 2, f"{label}: {grid.rounds} checks, added {grid.added}"
    assert grid.added == {axis: [pytest.approx(0.26748)], other: []}
    steps = [AXIS[0] + (AXIS[1] - AXIS[0]) * step / 20 for step in range(1, 20)]
    for x in steps:
        for y in steps:
            assert abs(grid.interpolate(search.values, x, y) - function(x, y)) <= 0.002


@pytest.mark.parametrize("axis", [CONSTRAINED, RELATED])
def test_a_quarter_point_that_misses_splits_its_own_axis_until_the_interval_holds(axis):
    function = bent_near_the_start(axis)
    first = setup_grid()
    values = grid_values(first, function)
    x, y = midpoint(AXIS, 0), midpoint(AXIS, 0)
    assert abs(first.interpolate(values, x, y) - function(x, y)) == pytest.approx(0.00177, abs=2e-5)
    inside = (0.1, 0.3) if axis == CONSTRAINED else (0.3, 0.1)
    assert abs(first.interpolate(values, *inside) - function(*inside)) > 0.002

    split_once_and_swept(function, axis, "bent table")


def rising(x, y):
    return 0.08 + 0.02 * x + 0.01 * y


def falling(x, y):
    return 0.18 - 0.02 * x - 0.01 * y


def through_zero(x, y):
    return 0.4 * (x - midpoint(AXIS, 1))


@pytest.mark.parametrize("function, least", [(rising, 0.05 * rising(AXIS[1], AXIS[2])),
                                             (falling, 0.05 * falling(AXIS[2], AXIS[3])),
                                             (through_zero, 0.002)])
def test_the_least_bound_of_an_interval_pair_by_hand(function, least):
    grid = setup_grid()
    values = grid_values(grid, function)
    assert grid.least_bound(values, 1, 2) == pytest.approx(least)


@pytest.mark.parametrize("share, quarters", [(0.5 - 1e-3, 0), (0.5 + 1e-3, 4)])
def test_a_midpoint_just_inside_and_just_past_half_the_least_bound_of_its_pair(share, quarters):
    grid = setup_grid()
    values = grid_values(grid, rising)
    x, y = midpoint(AXIS, 1), midpoint(AXIS, 2)
    least = 0.05 * rising(AXIS[1], AXIS[2])
    assert least < 0.9 * 0.05 * rising(x, y)
    values[grid.point("setup", x, y)] = rising(x, y) - share * least
    found = [(i, j) for i, j, _, _, _ in grid.quarters(values)]
    assert found == [(1, 2)] * quarters, f"quarter points past the least bound: {len(found)}"


@pytest.mark.parametrize("share, eighths", [(0.5 - 1e-3, 0), (0.5 + 1e-3, 1)])
def test_a_quarter_point_just_inside_and_just_past_half_its_bound(share, eighths):
    grid = setup_grid()
    values = grid_values(grid, plane)
    x, y = midpoint(AXIS, 1), midpoint(AXIS, 2)
    values[grid.point("setup", x, y)] = plane(x, y) - 0.0012
    low = quarter(AXIS, 1, 0)
    values[grid.point("setup", low, y)] = plane(low, y) - share * 0.002
    along = sorted(x for _, _, x, _, axis in grid.quarters(values) if axis == CONSTRAINED)
    assert len(along) == 2 + eighths
    if eighths:
        assert along[:2] == [pytest.approx(0.5785775), pytest.approx(0.640795)]


def test_the_points_past_half_their_bound_are_followed_toward_their_side_down_to_the_sixteenth_points():
    grid = setup_grid()
    values = grid_values(grid, plane)
    y = midpoint(AXIS, 2)
    sixteenths = [round(AXIS[1] + (AXIS[2] - AXIS[1]) * k / 16, 9) for k in range(1, 16)]
    for x in sixteenths:
        values[grid.point("setup", x, y)] = plane(x, y) - 0.0012
    quarters = grid.quarters(values)
    outer = [sixteenths[k - 1] for k in (1, 2, 4, 12, 14, 15)]
    assert sorted(x for _, _, x, _, axis in quarters if axis == CONSTRAINED) == outer
    assert len([axis for *_, axis in quarters if axis == RELATED]) == 2


@pytest.mark.parametrize("axis", [CONSTRAINED, RELATED])
def test_an_eighth_point_that_misses_beyond_a_passing_quarter_point_splits_its_own_axis(axis):
    # A bend of 2.5 ps over 0.02 ns, harder near the start than the quarter point shows
    function = bent_near_the_start(axis, 0.0025, 0.02)
    first = setup_grid()
    values = grid_values(first, function)
    middle = midpoint(AXIS, 0)
    eighth = midpoint([AXIS[0], quarter(AXIS, 0, 0)], 0)
    for share, error in ((middle, 0.00125), (quarter(AXIS, 0, 0), 0.00187), (eighth, 0.00208)):
        at = (share, middle) if axis == CONSTRAINED else (middle, share)
        assert abs(first.interpolate(values, *at) - function(*at)) == pytest.approx(error, abs=1e-5)

    split_once_and_swept(function, axis, "table bent hard")
