import math
import re
from dataclasses import replace

import pytest

from bidex.base.errors import BidexError, MeasureError
from bidex.base.pool import Deck, Pool
from bidex.timing import constraints
from bidex.timing.clocked import start_voltages
from bidex.timing.constraints import (BISECT_WIDTH, BRACKET, END_STEP, KINDS, PAIR_MARGIN, RECORD, RESOLUTION, ROOT, ROOT_STEPS,
                                      SETTLE, ConstraintPoint, ConstraintSearch, Search, SearchPath, Step,
                                      check_convergence, constraint_deck, holds, predecessors, predicted,
                                      predicted_search, ramp_time, reaches, read_steps, reading, search_result,
                                      settle_from, start_key, start_state, stimulus, sub_bracket, whole_bracket,
                                      STARTS)
from bidex.timing.sequential import sequential_cell

VDD = 1.2
MIDDLE = VDD / 2
REFERENCE = 100e-12


def step(index=0, offset=0.0, delay=REFERENCE, v_pause=VDD, v_end=VDD, v_far=VDD, phase=ROOT, stopped=False,
         v_start=0.0, reading_value=None, passed=None, settle=SETTLE, t_settled=1e-9 + 2 * SETTLE, t_edge=1e-9,
         kind="setup", target=1):
    made = Step(index, phase, offset, 1e-9, 1e-9 + delay, delay, REFERENCE, 1e-9 + 1.1 * REFERENCE, v_start, v_pause,
                v_end, v_far, 0.0, False, settle, t_settled, t_edge, stopped)
    value = reading(made, kind, target, VDD) if reading_value is None else reading_value
    return replace(made, reading=value, passed=value >= 0 if passed is None else passed)


@pytest.fixture(scope="module")
def flop(kit):
    return sequential_cell(kit, "sg13g2_dfrbp_1")


@pytest.fixture(scope="module")
def flop_states(kit, flop, tmp_path_factory):
    pool = Pool(kit, tmp_path_factory.mktemp("states"), jobs=2, quiet=True)
    return start_voltages(kit, flop, kit.corner("typ"), pool)


# PASS RULES

def test_a_delay_just_inside_and_just_past_the_pushout_limit():
    assert reaches(step(delay=109.9e-12), 1, VDD)
    assert not reaches(step(delay=110.1e-12), 1, VDD)


def test_an_output_just_short_of_its_rail_by_more_than_a_tenth_fails_to_reach():
    assert reaches(step(v_end=VDD - 0.119), 1, VDD)
    assert not reaches(step(v_end=VDD - 0.121), 1, VDD)
    assert reaches(step(v_end=0.119), 0, VDD)
    assert not reaches(step(v_end=0.121), 0, VDD)


def test_a_removal_point_where_q_must_stay_low_and_one_where_it_may_not():
    assert holds(step(v_end=0.001, v_far=0.119), 0, VDD)
    assert not holds(step(v_end=0.001, v_far=0.121), 0, VDD)
    assert not holds(step(v_end=VDD, v_far=VDD), 0, VDD)


def test_an_output_that_must_hold_high_is_judged_toward_the_low_rail():
    assert holds(step(v_end=VDD, v_far=VDD - 0.119), 1, VDD)
    assert not holds(step(v_end=VDD, v_far=VDD - 0.121), 1, VDD)


# READINGS

def test_the_reach_reading_is_the_smaller_of_the_pause_and_the_late_margin():
    assert reading(step(v_pause=MIDDLE + 0.3, v_end=VDD - 0.02), "setup", 1, VDD) == pytest.approx(0.1)
    assert reading(step(v_pause=MIDDLE + 0.05, v_end=VDD), "setup", 1, VDD) == pytest.approx(0.05)
    assert reading(step(v_pause=MIDDLE - 0.05, v_end=0.0, stopped=True), "setup", 1, VDD) == pytest.approx(-0.05)
    assert reading(step(v_pause=MIDDLE - 0.05, v_end=VDD), "hold", 0, VDD) == pytest.approx(0.12 - VDD)


def test_an_output_that_crosses_in_time_and_then_falls_back_fails():
    # Past 50 % at the pause, back at 0.3 V by the window's end (review item U2).
    fallen = step(v_pause=MIDDLE + 0.2, v_end=0.3)
    assert reading(fallen, "setup", 1, VDD) == pytest.approx(0.12 - 0.9)
    assert not fallen.passed and not reaches(fallen, 1, VDD)


def test_the_hold_reading_is_a_tenth_of_the_swing_less_the_excursion_in_both_directions():
    assert reading(step(v_far=0.119, v_end=0.0), "removal", 0, VDD) == pytest.approx(0.001)
    assert reading(step(v_far=0.121, v_end=0.0), "removal", 0, VDD) == pytest.approx(-0.001)
    assert reading(step(v_far=VDD - 0.119, v_end=VDD), "latch_hold", 1, VDD) == pytest.approx(0.001)
    assert reading(step(v_far=VDD - 0.121, v_end=VDD), "latch_hold", 1, VDD) == pytest.approx(-0.001)


# PATHS

def run_path(function, search, reach=True, pulse=False):
    """The offsets and readings of a search on a reading function of the offset in seconds."""
    path = SearchPath(search, reach, pulse)
    seen = []
    while (offset := path.next_offset()) is not None:
        seen.append((path.phase, offset))
        path.feed(function(offset))
    return path, seen


def linear_reading(root, below, above):
    """A reading of slope `below` under the root and `above` over it, in volts per picosecond."""
    return lambda offset: (offset - root) * 1e12 * (above if offset >= root else below)


def test_a_root_step_just_inside_and_just_past_the_stop_width():
    # One root step splits the pair exactly in two, so the bracket is 10 ps after it.
    for width, steps in ((RESOLUTION * 0.99, 0), (RESOLUTION * 1.01, 1)):
        search = Search(*BRACKET, predicted=0.0)
        path = SearchPath(search, True, False)
        path.low, path.high, path.f_low, path.f_high = -width / 2, width / 2, -0.01, 0.01
        path.phase = constraints.BOTTOM
        path.due = -width / 2
        path.feed(-0.01)
        assert path.phase == ROOT if steps else path.value == width / 2


def smooth_reading(root, below, above):
    """A smooth reading through the root whose slope runs from `below` at -10 ps to `above` at +10 ps, in volts
    per picosecond, flat beyond 12 ps from the root as a real reading is."""
    def function(offset):
        x = (offset - root) * 1e12
        if abs(x) > 12:
            return 0.12 if x > 0 else -0.6
        return below * x + (above - below) * x * (x + 20 + 2 * root * 1e12) / 40
    return function


@pytest.mark.parametrize("below, above", [(0.02, 0.005), (0.005, 0.02)])
def test_the_illinois_step_on_a_smooth_reading_with_unequal_slopes_in_both_orders(below, above):
    root = 3.21e-12
    function = smooth_reading(root, below, above)
    path, seen = run_path(function, Search(*BRACKET, predicted=0.0))
    assert [phase for phase, _ in seen[:4]] == [constraints.ANCHOR, constraints.TOP, constraints.BOTTOM, ROOT]

    # The first root step interpolates between the pair's readings, and the second between the new end and the
    # end kept.
    low, high = -PAIR_MARGIN, PAIR_MARGIN
    first = (low * function(high) - high * function(low)) / (function(high) - function(low))
    assert seen[3][1] == pytest.approx(first, abs=1e-18)
    low, high = (low, first) if function(first) >= 0 else (first, high)
    second = (low * function(high) - high * function(low)) / (function(high) - function(low))
    assert seen[4][1] == pytest.approx(second, abs=1e-18)
    assert root <= path.value <= root + RESOLUTION
    assert sum(1 for phase, _ in seen if phase == ROOT) <= ROOT_STEPS


def test_the_illinois_halves_the_end_kept_twice():
    path = SearchPath(Search(*BRACKET, predicted=0.0), True, False)
    path.low, path.high, path.f_low, path.f_high = -10e-12, 10e-12, -0.5, 0.1
    path.phase = constraints.BOTTOM
    path.due = -10e-12
    path.feed(-0.5)
    assert path.phase == ROOT and path.scaled_low == -0.5
    for _ in range(2):
        path.next_offset()
        path.feed(0.05)
    assert path.retained == "low" and path.scaled_low == -0.25


def test_a_root_step_near_an_end_moves_half_the_stop_width_inside_it():
    path = SearchPath(Search(*BRACKET, predicted=0.0), True, False)
    path.low, path.high, path.scaled_low, path.scaled_high = -10e-12, 10e-12, -1.0, 0.001
    path.widths = [20e-12]
    # The interpolation lands 0.02 ps under the top, and 0.06 ps under it with a larger top reading.
    assert path.root_offset() == pytest.approx(10e-12 - END_STEP)
    path.scaled_high = 0.003
    assert path.root_offset() == pytest.approx(10e-12 - 20e-12 * 0.003 / 1.003)
    path.scaled_low, path.scaled_high = -0.001, 1.0
    assert path.root_offset() == pytest.approx(-10e-12 + END_STEP)


def test_a_root_step_on_a_wide_or_slow_bracket_bisects():
    path = SearchPath(Search(*BRACKET, predicted=0.0), True, False)
    path.low, path.high, path.scaled_low, path.scaled_high = -10e-12, 10e-12, -1.0, 0.1
    path.widths = [20e-12]
    assert path.root_offset() != 0.0
    path.widths = [30e-12, 25e-12, 20e-12]
    assert path.root_offset() == 0.0
    path.widths = [41e-12, 25e-12, 20e-12]
    assert path.root_offset() != 0.0
    path.low, path.high = -BISECT_WIDTH * 0.51, BISECT_WIDTH * 0.51
    path.widths = [path.high - path.low]
    assert path.root_offset() == 0.0


def test_a_whole_bracket_bisects_down_to_about_the_width_of_the_pair():
    path, seen = run_path(linear_reading(0.4321e-9, 0.03, 0.03), Search(*BRACKET))
    roots = [offset for phase, offset in seen if phase == ROOT]
    assert roots[:3] == [0.0, 1e-9, 0.5e-9]
    assert 0.4321e-9 <= path.value <= 0.4321e-9 + RESOLUTION


def test_the_root_stops_the_cell_just_past_its_step_limit(monkeypatch):
    # A reading with a jump at its root, which only bisection brings within the stop width.
    root = 1.23456e-9

    def function(offset):
        return 0.12 if offset >= root else -0.6
    path, seen = run_path(function, Search(*BRACKET))
    needed = sum(1 for phase, _ in seen if phase == ROOT)
    assert path.value is not None and needed <= ROOT_STEPS
    monkeypatch.setattr(constraints, "ROOT_STEPS", needed)
    assert run_path(function, Search(*BRACKET))[0].value is not None
    monkeypatch.setattr(constraints, "ROOT_STEPS", needed - 1)
    path, _ = run_path(function, Search(*BRACKET))
    assert path.value is None and f"after {needed - 1} steps" in path.failure


@pytest.mark.parametrize("outcome", [0.1, -0.1])
def test_a_whole_bracket_whose_ends_agree_stops(outcome):
    reach = outcome > 0
    path, seen = run_path(lambda offset: outcome, Search(*BRACKET), reach=reach)
    assert path.value is None and len(seen) == 2
    assert f"both ends of the bracket -2 ns and 2 ns {'pass' if reach else 'fail'}" in path.failure


def test_a_pair_that_misses_widens_to_the_sub_bracket_and_then_the_whole_bracket():
    search = predicted_search(*BRACKET, 0.2e-9)
    bottom, top, _ = search.sub
    path, seen = run_path(linear_reading(0.3e-9, 0.03, 0.03), search)
    assert [phase for phase, _ in seen[:4]] == [0, 1, 3, ROOT] and seen[2][1] == top
    path, seen = run_path(linear_reading(-1.5e-9, 0.03, 0.03), search)
    assert [offset for _, offset in seen[:5]] == pytest.approx([BRACKET[1], 0.21e-9, 0.19e-9, bottom, BRACKET[0]],
                                                               abs=1e-18)
    assert -1.5e-9 <= path.value <= -1.5e-9 + RESOLUTION


def test_the_pulse_width_that_passes_at_its_ramp_time_is_written_there():
    low, high = whole_bracket(ConstraintPoint("pulse_high", "rise", 2.5074, 2.5074))
    assert low == pytest.approx(2.5074e-9 / 0.6) and high == pytest.approx(low + 2e-9)
    path, seen = run_path(lambda offset: 0.1, Search(low, high), pulse=True)
    assert path.value == low and [offset for _, offset in seen] == [high, low]
    path, seen = run_path(lambda offset: 0.1, predicted_search(low, high, low), pulse=True)
    assert path.value == low and [offset for _, offset in seen] == [high, low + 2 * PAIR_MARGIN, low]


def test_the_reference_end_runs_first_and_a_safe_end_that_fails_stops():
    path, seen = run_path(linear_reading(0.0, 0.03, 0.03), predicted_search(*BRACKET, 0.1e-9))
    assert seen[0] == (constraints.ANCHOR, BRACKET[1])
    path, seen = run_path(lambda offset: -0.1, predicted_search(*BRACKET, 0.1e-9))
    assert "fails at its safe end 2 ns" in path.failure and len(seen) == 1


# REPLAY

def deck_steps(function, search, kind="setup", target=1):
    """The steps a deck prints for a cell whose reading is the function, along the deck's own path."""
    path = SearchPath(search, KINDS[kind].rule == "reach", KINDS[kind].pulse)
    steps = []
    while (offset := path.next_offset()) is not None:
        value = max(min(function(offset), 0.12), -0.6)
        passed = value >= 0
        level = MIDDLE + value if target == 1 else MIDDLE - value
        made = step(len(steps), offset, delay=REFERENCE if passed else 2 * REFERENCE, v_pause=level,
                    v_end=target * VDD if passed else (1 - target) * VDD, phase=path.phase, stopped=not passed,
                    v_start=(1 - target) * VDD, kind=kind, target=target)
        steps.append(made)
        path.feed(made.reading)
    return steps


def test_the_replay_returns_the_passing_end():
    search = predicted_search(*BRACKET, 0.05e-9)
    steps = deck_steps(linear_reading(0.0567e-9, 0.03, 0.01), search)
    value = search_result(steps, "setup", 1, VDD, search, "test")
    assert 0.0567e-9 <= value <= 0.0567e-9 + RESOLUTION


def test_a_step_off_its_offset_a_missing_step_or_one_too_many_fails():
    search = predicted_search(*BRACKET, 0.05e-9)
    steps = deck_steps(linear_reading(0.0567e-9, 0.03, 0.01), search)
    moved = steps[:4] + [replace(steps[4], offset=steps[4].offset + 1e-15)] + steps[5:]
    with pytest.raises(MeasureError, match="where the root step at .* was due"):
        search_result(moved, "setup", 1, VDD, search, "test")
    with pytest.raises(MeasureError, match="ended before its root step"):
        search_result(steps[:-1], "setup", 1, VDD, search, "test")
    with pytest.raises(MeasureError, match="1 steps after the search had ended"):
        search_result(steps + [replace(steps[-1], index=len(steps))], "setup", 1, VDD, search, "test")


def test_a_reading_or_verdict_that_differs_from_the_voltages_fails():
    search = predicted_search(*BRACKET, 0.05e-9)
    steps = deck_steps(linear_reading(0.0567e-9, 0.03, 0.01), search)
    with pytest.raises(MeasureError, match="where its voltages give"):
        search_result(steps[:3] + [replace(steps[3], reading=steps[3].reading + 1e-6)] + steps[4:], "setup", 1, VDD,
                      search, "test")
    with pytest.raises(MeasureError, match="differs from its reading"):
        search_result(steps[:3] + [replace(steps[3], passed=not steps[3].passed)] + steps[4:], "setup", 1, VDD,
                      search, "test")


def test_a_written_end_that_misses_the_whole_rule_fails():
    search = predicted_search(*BRACKET, 0.05e-9)
    steps = deck_steps(linear_reading(0.0567e-9, 0.03, 0.01), search)
    last = max((s for s in steps if s.passed), key=lambda s: -s.offset)
    late = [replace(s, delay=1.2 * REFERENCE) if s is last else s for s in steps]
    with pytest.raises(MeasureError, match="does not meet the whole reach rule"):
        search_result(late, "setup", 1, VDD, search, "test")


def test_a_start_state_that_the_operating_point_does_not_hold_fails():
    search = predicted_search(*BRACKET, 0.05e-9)
    steps = deck_steps(linear_reading(0.0567e-9, 0.03, 0.01), search)
    moved = [replace(steps[0], v_start=0.13)] + steps[1:]
    search_result([replace(steps[0], v_start=0.11)] + steps[1:], "setup", 1, VDD, search, "test")
    with pytest.raises(MeasureError, match="did not hold the start state"):
        search_result(moved, "setup", 1, VDD, search, "test")


def test_a_step_stopped_early_may_not_pass_and_every_step_keeps_the_anchor_settle():
    search = predicted_search(*BRACKET, 0.05e-9)
    steps = deck_steps(linear_reading(0.0567e-9, 0.03, 0.01), search)
    with pytest.raises(MeasureError, match="stopped early and passed"):
        search_result([replace(steps[0], stopped=True, reading=0.12)] + steps[1:], "setup", 1, VDD, search, "test")
    with pytest.raises(MeasureError, match="settling time"):
        search_result(steps[:3] + [replace(steps[3], settle=1e-9)] + steps[4:], "setup", 1, VDD, search, "test")


def test_garbled_missing_or_not_a_number_step_lines_fail():
    with pytest.raises(MeasureError, match="cannot read"):
        read_steps("step 0 0\noffset = 2e-9\npassed = yes please\n", "test")
    with pytest.raises(MeasureError, match="no value for"):
        read_steps("step 0 0\noffset = 2e-9\n", "test")
    with pytest.raises(MeasureError, match="garbled step line"):
        read_steps("step 0\n" + "".join(f"{name} = 1\n" for name in RECORD), "test")
    with pytest.raises(MeasureError, match="is not a finite number"):
        read_steps("step 0 0\n" + "".join(f"{name} = {'nan' if name == 'reading' else 1}\n" for name in RECORD),
                   "test")
    with pytest.raises(MeasureError, match="ended before its anchor"):
        search_result([], "setup", 1, VDD, Search(*BRACKET), "test")


def test_the_settle_is_twice_the_anchor_time_to_the_rail_within_its_floor_and_the_anchor_own():
    assert settle_from(step(t_settled=1.2e-9, t_edge=1e-9)) == pytest.approx(0.4e-9)
    assert settle_from(step(t_settled=2e-9, t_edge=1e-9)) == SETTLE
    assert settle_from(step(t_settled=1.01e-9, t_edge=1e-9)) == pytest.approx(0.1e-9)


# BRACKETS AND PREDICTIONS

def test_a_sub_bracket_holds_its_prediction_and_its_ends_are_midpoints_of_the_whole_search():
    low, high, level = sub_bracket(*BRACKET, 0.1e-9)
    assert (low, high) == (0.0625e-9, 0.125e-9) and level == 6
    assert sub_bracket(*BRACKET, 0.125e-9) == (0.0, 0.25e-9, 4)
    assert sub_bracket(*BRACKET, 1.999e-9) is None


def test_the_pair_stays_inside_the_bracket():
    assert Search(*BRACKET, predicted=0.1e-9).pair() == pytest.approx((0.09e-9, 0.11e-9))
    assert Search(*BRACKET, predicted=-1.995e-9).pair() == (BRACKET[0], BRACKET[0] + 2 * PAIR_MARGIN)
    assert Search(*BRACKET, predicted=2.5e-9).pair() == (BRACKET[1] - 2 * PAIR_MARGIN, BRACKET[1])


def test_a_prediction_extrapolates_from_the_points_behind():
    values = {(0, 0): 1.0, (0, 1): 2.0, (1, 0): 4.0, (0, 2): 3.5}
    assert predicted(values, 1, 1) == 5.0
    assert predicted(values, 0, 3) == 5.0
    assert predecessors(1, 1) == [(1, 0), (0, 1), (0, 0)] and predecessors(0, 0) == []


@pytest.mark.parametrize("half, passes", [(0.1e-9 + 0.49e-12, True), (0.1e-9 + 0.51e-12, False),
                                          (0.1e-9 - 0.51e-12, False)])
def test_the_convergence_check_fails_just_past_half_a_picosecond(flop, half, passes):
    point = ConstraintPoint("setup", "rise", 0.0186, 0.0186)
    if passes:
        check_convergence(flop, point, 0.1, half * 1e9)
    else:
        with pytest.raises(MeasureError, match="past the convergence limit of 0.5 ps"):
            check_convergence(flop, point, 0.1, half * 1e9)


def fake_states(inputs, stored):
    return {"Q": float(stored) * VDD}


def ready(search, points):
    """The settled voltages and every loaded start of the points, as if their loading decks had run."""
    search.voltages = fake_states
    for point in points:
        levels, stored = start_state(search.cell, point)
        search.loaded[start_key(levels, stored)] = fake_states(levels, stored)


def requested(kit, flop, point, prediction):
    """A search of one requested point from both starts, ready to write its decks."""
    search = ConstraintSearch(kit, flop, kit.corner("typ"), [], (), 0.001)
    ready(search, [point])
    search.steps.update({(point.kind, point.edge, start): constraints.TIME_STEP for start in STARTS})
    search.request({point: prediction})
    return search


def test_the_searches_run_in_waves_from_the_first_point_of_each_table(kit, flop):
    axis, points = (0.0186, 0.51636, 1.263), [ConstraintPoint("setup", "rise", c, r) for c in (0.0186, 0.51636, 1.263)
                                             for r in (0.0186, 0.51636, 1.263)]
    search = ConstraintSearch(kit, flop, kit.corner("typ"), points, axis, 0.001)
    with pytest.raises(BidexError, match="no start voltages"):
        search.decks()
    search.voltages = fake_states
    loading = search.decks()
    assert [deck.name.split(".", 2)[2] for deck in loading] == ["start.CLK0.D0.RESET_B1.0", "setup.rise.0.0186.0.0186"]
    assert f"tran 4.925e-12 {constraints.LOADED_END!r}" in loading[0].text and constraints.LOADED_END == pytest.approx(2.8e-9)
    ready(search, points)
    search.starting = []
    first = search.decks()
    assert [deck.name.split(".", 2)[2] for deck in first] == ["setup.rise.0.0186.0.0186",
                                                              "setup.rise.0.0186.0.0186.loaded"]
    assert "tran 4.925e-12" in first[0].text and "let pair = 0" in first[0].text
    assert ".nodeset v(Q)=0" in first[0].text and ".ic v(Q)=0" in first[1].text
    for start in STARTS:
        search.first[(points[0], start)] = 0.1
    search.running = []
    half = search.decks()
    assert [deck.name.split(".", 2)[2] for deck in half] == ["setup.rise.0.0186.0.0186.half_step",
                                                             "setup.rise.0.0186.0.0186.half_step.loaded"]
    assert "tran 2.4625e-12" in half[0].text and "let pair = 1" in half[0].text
    for start in STARTS:
        search.found[(points[0], start)] = 0.1
    search.first.clear()
    search.running = []
    assert {deck.name.split(".", 2)[2] for deck in search.decks()} == {
        "setup.rise.0.0186.0.51636", "setup.rise.0.51636.0.0186", "setup.rise.0.0186.0.51636.loaded",
        "setup.rise.0.51636.0.0186.loaded"}


@pytest.mark.parametrize("settled, loaded", [(0.12, 0.15), (0.15, 0.12)])
def test_the_written_value_is_the_more_constraining_of_the_two_starts(kit, flop, monkeypatch, settled, loaded):
    point = ConstraintPoint("hold", "rise", 1.263, 0.26748)
    search = requested(kit, flop, point, 0.1e-9)
    decks = search.decks()
    assert [deck.name.endswith(".loaded") for deck in decks] == [False, True]
    monkeypatch.setattr(constraints, "read_steps", lambda text, where: [])
    readings = iter([settled, loaded])
    monkeypatch.setattr(constraints, "search_result",
                        lambda steps, kind, target, vdd, search, where: next(readings) * 1e-9)
    search.read(["", ""])
    assert search.values[point] == pytest.approx(max(settled, loaded)) and search.done
    assert search.governed() == ({point: pytest.approx(loaded - settled)} if loaded > settled else {})


def test_a_value_from_one_start_only_is_not_written(kit, flop, monkeypatch):
    point = ConstraintPoint("removal", "rise", 1.263, 0.26748)
    search = requested(kit, flop, point, -0.3e-9)
    search.decks()
    monkeypatch.setattr(constraints, "read_steps", lambda text, where: [])
    monkeypatch.setattr(constraints, "search_result", lambda steps, kind, target, vdd, search, where: -0.3e-9)
    search.read(["", stopped_deck("loaded")])
    assert point not in search.values and not search.done
    [again] = search.decks()
    assert again.name.endswith(".loaded.again")
    search.read([""])
    assert search.values[point] == pytest.approx(-0.3) and search.done


def test_a_table_whose_check_misses_starts_again_at_half_the_step_and_stops_after_three_halvings(kit, flop,
                                                                                                  monkeypatch):
    point = ConstraintPoint("setup", "rise", 0.0186, 0.0186)
    search = ConstraintSearch(kit, flop, kit.corner("typ"), [point], (0.0186,), 0.001)
    ready(search, [point])
    # Each run returns its own step in ps as its value, so a run and its half-step run always differ.
    monkeypatch.setattr(constraints, "read_steps", lambda text, where: [])
    monkeypatch.setattr(constraints, "search_result", lambda steps, kind, target, vdd, search, where: search.time_step * 1e3)
    search.decks()
    search.read(["", ""])
    for step in (4.925e-12, 2.4625e-12, 1.23125e-12):
        decks = search.decks()
        assert len(decks) == 2 and all(f"tran {step / 2!r}" in deck.text for deck in decks)
        search.read(["", ""])
        assert point not in search.values
        assert search.steps[("setup", "rise", "settled")] == search.steps[("setup", "rise", "loaded")] == \
            pytest.approx(step / 2)
    search.decks()
    with pytest.raises(MeasureError, match="at the step 0.615625 ps .* past the convergence limit"):
        search.read(["", ""])
    assert len(search.halved) == 6


# SIGNS AND EDGES

def run_lets(lines, offset):
    """The control lines that place the edges, run for one offset."""
    values = {"offset": offset, "settle": SETTLE}
    skipping = []
    for line in (line.strip() for line in lines):
        if line.startswith("if "):
            left, sign, right = re.fullmatch(r"if (.+) (gt|lt) (.+)", line).groups()
            left, right = eval(left, {}, values), eval(right, {}, values)
            holds_now = left > right if sign == "gt" else left < right
            skipping.append(not holds_now)
        elif line == "end":
            skipping.pop()
        elif line.startswith("let ") and not any(skipping):
            name, _, expression = line[4:].partition(" = ")
            values[name] = eval(expression, {}, values)
    return values


def last_edge(waves, pin, values):
    corners = waves.corners[pin]
    start = values[corners[-2][0].removeprefix("$&")]
    end = values[corners[-1][0].removeprefix("$&")]
    return (start + end) / 2, corners[-2][1], corners[-1][1]


@pytest.mark.parametrize("offset", [0.3e-9, -0.2e-9])
def test_a_positive_recovery_means_reset_b_rises_that_long_before_clk(flop, offset):
    waves, lets, target = stimulus(flop, ConstraintPoint("recovery", "rise", 0.51636, 0.0186), VDD)
    values = run_lets(lets + [line for line in waves.lines() if line.strip().startswith("let")], offset)
    reset_time, before, after = last_edge(waves, "RESET_B", values)
    clock_time, _, clock_after = last_edge(waves, "CLK", values)
    assert (before, after, clock_after) == (0, 1, 1) and target == 1
    assert clock_time - reset_time == pytest.approx(offset, abs=1e-15)


@pytest.mark.parametrize("edge, old, new", [("rise", 0, 1), ("fall", 1, 0)])
def test_a_positive_hold_means_d_moves_that_long_after_clk(flop, edge, old, new):
    waves, lets, target = stimulus(flop, ConstraintPoint("hold", edge, 0.0186, 0.51636), VDD)
    values = run_lets(lets + [line for line in waves.lines() if line.strip().startswith("let")], 0.25e-9)
    data_time, before, after = last_edge(waves, "D", values)
    clock_time, _, _ = last_edge(waves, "CLK", values)
    assert (before, after) == (old, new) and target == old
    assert data_time - clock_time == pytest.approx(0.25e-9, abs=1e-15)


@pytest.mark.parametrize("kind, edge, stored", [("setup", "rise", 0), ("setup", "fall", 1), ("hold", "rise", 1),
                                                ("hold", "fall", 0), ("recovery", "rise", 0), ("pulse_low", "fall", 0),
                                                ("clear_pulse_clock", "fall", 1)])
def test_every_deck_starts_with_the_old_data_in_place_and_no_input_moving_before_the_event(flop, kind, edge, stored):
    point = ConstraintPoint(kind, edge, 0.0186, 0.0186)
    levels, start = start_state(flop, point)
    waves, lets, target = stimulus(flop, point, VDD)
    assert start == stored and target == (start if KINDS[kind].rule == "hold" else 1 - start)
    for pin, corners in waves.corners.items():
        assert corners[0] == ("0", levels[pin])
    # Every edge of the deck is an edge of the event, at 0.1 ns or later.
    values = run_lets(lets + [line for line in waves.lines() if line.strip().startswith("let")],
                      whole_bracket(point)[0])
    moments = [values[name.removeprefix("$&")] for corners in waves.corners.values() for name, _ in corners[1:]]
    assert min(moments) >= 0.1e-9 - 1e-18


def test_every_kind_writes_one_deck_with_its_loop(kit, flop):
    corner = kit.corner("typ")
    for kind, edge in [("setup", "rise"), ("hold", "fall"), ("recovery", "rise"), ("removal", "rise"),
                       ("pulse_high", "rise"), ("pulse_low", "fall"), ("clear_pulse", "fall")]:
        text, _ = constraint_deck(kit, flop, corner, ConstraintPoint(kind, edge, 0.0186, 0.0186), 0.001,
                                  {"net1": 0.5, "Q": 0.0})
        assert text.count("\ntran ") + text.count("  tran ") == 1
        assert "while phase lt 6" in text and "${" not in text
        assert ".nodeset v(xcell.net1)=0.5 v(Q)=0" in text


# LATCH

@pytest.fixture(scope="module")
def latch(kit):
    return sequential_cell(kit, "sg13g2_dlhq_1")


@pytest.mark.parametrize("offset", [0.15e-9, -0.1e-9])
def test_a_positive_latch_setup_means_d_moves_that_long_before_gate_falls(latch, offset):
    waves, lets, target = stimulus(latch, ConstraintPoint("latch_setup", "rise", 0.0186, 0.51636), VDD)
    values = run_lets(lets + [line for line in waves.lines() if line.strip().startswith("let")], offset)
    data_time, before, after = last_edge(waves, "D", values)
    gate_time, gate_before, gate_after = last_edge(waves, "GATE", values)
    assert (before, after, gate_before, gate_after, target) == (0, 1, 1, 0, 1)
    assert gate_time - data_time == pytest.approx(offset, abs=1e-15)
    assert values["t_related"] == values["t_data"]


def test_a_positive_latch_hold_means_d_moves_that_long_after_gate_falls(latch):
    waves, lets, target = stimulus(latch, ConstraintPoint("latch_hold", "fall", 0.51636, 0.0186), VDD)
    values = run_lets(lets + [line for line in waves.lines() if line.strip().startswith("let")], 0.2e-9)
    data_time, before, after = last_edge(waves, "D", values)
    gate_time, _, _ = last_edge(waves, "GATE", values)
    assert (before, after, target) == (1, 0, 1)
    assert data_time - gate_time == pytest.approx(0.2e-9, abs=1e-15)
    assert values["t_related"] == values["t_clock"]


@pytest.mark.parametrize("vdd, tolerance", [(1.2, "0.12"), (1.32, "0.132"), (1.08, "0.108")])
def test_the_reading_is_written_at_every_corner_supply(vdd, tolerance):
    assert f"let late = {tolerance} - abs" in "\n".join(constraints.reading_lines("setup", "Q", 1, vdd, 1e-12))
    assert f"let reading = {tolerance} - (v_far)" in "\n".join(constraints.reading_lines("removal", "Q", 0, vdd, 1e-12))


# DECKS IN NGSPICE

def test_early_stopped_verdicts_equal_those_of_whole_runs(kit, flop, flop_states, tmp_path):
    point = ConstraintPoint("setup", "rise", 0.0186, 0.0186)
    search = predicted_search(*BRACKET, 0.1e-9)
    text, target = constraint_deck(kit, flop, kit.corner("typ"), point, 0.001, flop_states(*start_state(flop, point)),
                                   search)
    whole = "\n".join(line for line in text.splitlines() if "stop when" not in line) + "\n"
    pool = Pool(kit, tmp_path / "build", jobs=2, quiet=True)
    stopped, unstopped = (read_steps(result, "setup") for result in pool.run([Deck("stopped", text),
                                                                              Deck("whole", whole)]))
    assert any(step.stopped for step in stopped) and not any(step.stopped for step in unstopped)
    # The pause adds a time point, so the interpolated readings, and the offsets computed from them, agree to a
    # few attoseconds only.
    assert [step.passed for step in stopped] == [step.passed for step in unstopped]
    assert [step.offset for step in stopped] == pytest.approx([step.offset for step in unstopped], abs=1e-15)
    assert search_result(stopped, "setup", target, VDD, search, "setup") == \
        pytest.approx(search_result(unstopped, "setup", target, VDD, search, "setup"), abs=1e-14)


def test_a_deck_whose_start_state_the_operating_point_does_not_hold_fails(kit, flop, flop_states, tmp_path):
    # The .nodeset of the opposite stored value starts Q at its target, where no step can show the setup.
    point = ConstraintPoint("setup", "rise", 0.0186, 0.0186)
    levels, stored = start_state(flop, point)
    search = predicted_search(*BRACKET, 0.1e-9)
    text, target = constraint_deck(kit, flop, kit.corner("typ"), point, 0.001, flop_states(levels, 1 - stored),
                                   search)
    result = Pool(kit, tmp_path / "build", jobs=1, quiet=True).run([Deck("wrong_state", text)])[0]
    with pytest.raises(MeasureError, match="did not hold the start state"):
        search_result(read_steps(result, "setup"), "setup", target, VDD, search, "setup")


# TIMING EDGES

DOC_ROWS = {"setup": ("`setup_rising`", "flip-flops"), "hold": ("`hold_rising`", "flip-flops"),
            "recovery": ("`recovery_rising`", "flip-flops"), "removal": ("`removal_rising`", "flip-flops"),
            "pulse_high": ("`min_pulse_width`, clock high", "flip-flops, latches"),
            "pulse_low": ("`min_pulse_width`, clock low", "flip-flops"),
            "clear_pulse": ("`min_pulse_width`, RESET_B low", "flip-flops"),
            "latch_setup": ("`setup_falling`", "latches"), "latch_hold": ("`hold_falling`", "latches")}
EDGE_WORDS = {"related": {"the clock edge", "the closing GATE edge"}, "constrained": {"the D edge"},
              "first": {"the first clock edge", "the asserting RESET_B edge"}, "second": {"the second clock edge"}}


def timing_table():
    from pathlib import Path
    text = (Path(__file__).resolve().parents[1] / "doc" / "sequential.md").read_text()
    section = text.split("### Timing edge, rule and watched output of each kind", 1)[1].split("\n### ", 1)[0]
    rows = {}
    for line in section.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 5 and cells[0] not in ("kind", "---"):
            rows[(cells[0], cells[1])] = cells[2:]
    return rows


@pytest.mark.parametrize("kind", sorted(DOC_ROWS))
def test_the_table_of_timing_edges_names_the_edge_and_rule_the_code_uses(kind):
    edge, rule, output = timing_table()[DOC_ROWS[kind]]
    assert edge in EDGE_WORDS[KINDS[kind].timing_edge]
    assert rule.split(",")[0] == KINDS[kind].rule and output == "Q"


def test_the_timing_edge_is_the_related_edge_of_the_deck(flop, latch):
    for cell, kind, expected in ((flop, "setup", "t_clock"), (flop, "pulse_low", "t_second"),
                                 (flop, "clear_pulse", "t_first"), (latch, "latch_setup", "t_data"),
                                 (latch, "latch_hold", "t_clock")):
        _, lets, _ = stimulus(cell, ConstraintPoint(kind, "rise" if kind != "clear_pulse" else "fall", 0.0186,
                                                    0.0186), VDD)
        assert f"let t_related = {expected}" in [line.strip() for line in lets]


# DECKS THAT NGSPICE STOPS

def stopped_deck(name, reason="doAnalyses: TRAN:  Timestep too small; time = 3.03798e-09"):
    from bidex.base.errors import DeckError
    return DeckError(f"deck {name} failed (error in the log): {name}.sp\n    {reason}", deck=f"{name}.sp")


def test_a_deck_stopped_on_a_timestep_too_small_runs_once_more_with_a_shorter_step(kit, flop, monkeypatch):
    point = ConstraintPoint("removal", "rise", 1.263, 0.26748)
    search = requested(kit, flop, point, -0.3e-9)
    decks = search.decks()
    search.read([stopped_deck(deck.name) for deck in decks])
    assert point not in search.values and len(search.stopped) == 2 and not search.done
    again = search.decks()
    assert [deck.name for deck in again] == [deck.name + ".again" for deck in decks]
    assert all(f"tran {constraints.TIME_STEP * 0.985!r}" in deck.text for deck in again)
    with pytest.raises(MeasureError, match="Timestep too small"):
        search.read([stopped_deck(deck.name) for deck in again])


def test_a_deck_stopped_for_another_reason_stops_the_cell(kit, flop):
    point = ConstraintPoint("removal", "rise", 1.263, 0.26748)
    search = requested(kit, flop, point, -0.3e-9)
    decks = search.decks()
    with pytest.raises(MeasureError, match="singular matrix"):
        search.read([stopped_deck(decks[0].name), stopped_deck(decks[1].name, "doAnalyses: singular matrix")])


# LOADED STARTS

@pytest.mark.parametrize("kind, edge, loading, value", [
    ("hold", "rise", {"CLK": 0, "D": 1, "RESET_B": 1}, 1), ("hold", "fall", {"CLK": 0, "D": 0, "RESET_B": 1}, 0),
    ("setup", "rise", {"CLK": 0, "D": 0, "RESET_B": 1}, 0), ("removal", "rise", {"CLK": 0, "D": 1, "RESET_B": 1}, 1),
    ("pulse_low", "fall", {"CLK": 0, "D": 0, "RESET_B": 1}, 0)])
def test_a_flop_is_loaded_with_the_value_that_its_start_holds_or_that_its_clear_overrides(flop, kind, edge, loading,
                                                                                         value):
    point = ConstraintPoint(kind, edge, 0.0186, 0.0186)
    assert constraints.loading_state(flop, *start_state(flop, point)) == (loading, value)


def test_a_latch_is_loaded_with_the_opposite_of_its_start_data(latch):
    levels, stored = start_state(latch, ConstraintPoint("latch_hold", "fall", 0.0186, 0.0186))
    assert (levels, stored) == ({"D": 1, "GATE": 1}, 1)
    assert constraints.loading_state(latch, levels, stored) == ({"D": 0, "GATE": 0}, 0)


def corner_times(waves, pin):
    """A pin's corners as times in ps, rounded, and levels."""
    values = run_lets([line for line in waves.lines() if line.strip().startswith("let")], 0.0)
    return [(round((values[name.removeprefix("$&")] if name != "0" else 0.0) * 1e12, 3), level)
            for name, level in waves.corners[pin]]


def test_a_hold_is_loaded_by_a_clock_pulse_and_gets_its_old_data_2_ns_before_the_event(flop):
    levels, stored = start_state(flop, ConstraintPoint("hold", "rise", 0.0186, 0.0186))
    waves = constraints.loading_waves(flop, levels, stored, VDD)
    assert corner_times(waves, "CLK") == [(0.0, 0), (184.5, 0), (215.5, 1), (584.5, 1), (615.5, 0)]
    assert corner_times(waves, "D") == [(0.0, 1), (784.5, 1), (815.5, 0)]
    assert corner_times(waves, "RESET_B") == [(0.0, 1)]
    assert constraints.LOADED_END - constraints.LAST_CHANGE == pytest.approx(2e-9)


def test_a_start_with_the_clock_active_keeps_the_clock_high_after_loading(flop):
    levels, stored = start_state(flop, ConstraintPoint("pulse_low", "fall", 0.0186, 0.0186))
    waves = constraints.loading_waves(flop, levels, stored, VDD)
    assert [level for _, level in corner_times(waves, "CLK")] == [0, 0, 1]
    assert [level for _, level in corner_times(waves, "D")] == [0, 0, 1]


LOADED_NETS = ["Q", "Q_N", "net1"]


@pytest.mark.parametrize("text, message", [
    ("start 0\nn_q = 0.0\nn_q_n = 1.2\nn_net1 = 0.5\n", None),
    ("start 0\nn_q = 0.0\nn_q_n = 1.2\n", "no value for n_net1"),
    ("start 0\nn_q = 0.0\nn_q_n = nan\nn_net1 = 0.5\n", "not a"),
    ("n_q = 0.0\n", "cannot read"),
    ("start 0\nn_q = 0.6\nn_q_n = 1.2\nn_net1 = 0.5\n", "Q reads 0.600 V in the state .* loaded through the pins"),
    ("", "0 start blocks")])
def test_a_loaded_start_is_read_only_when_its_outputs_show_the_stored_value(flop, text, message):
    levels = {"CLK": 0, "D": 0, "RESET_B": 1}
    if message is None:
        assert constraints.read_loaded(text, flop, LOADED_NETS, levels, 0, VDD, "test") == \
            {"Q": 0.0, "Q_N": 1.2, "net1": 0.5}
        return
    with pytest.raises(MeasureError, match=message):
        constraints.read_loaded(text, flop, LOADED_NETS, levels, 0, VDD, "test")


def test_a_loading_deck_in_ngspice_leaves_the_stored_value_after_its_last_change(kit, flop, flop_states, tmp_path):
    point = ConstraintPoint("hold", "fall", 0.0186, 0.0186)
    levels, stored = start_state(flop, point)
    corner = kit.corner("typ")
    text, nets = constraints.loaded_deck(kit, flop, corner, levels, stored, 0.001,
                                         flop_states(*constraints.loading_state(flop, levels, stored)))
    result = Pool(kit, tmp_path / "build", jobs=1, quiet=True).run([Deck("loading", text)])[0]
    values = constraints.read_loaded(result, flop, nets, levels, stored, VDD, "loading")
    assert values["Q"] == pytest.approx(0.0, abs=0.01) and values["Q_N"] == pytest.approx(VDD, abs=0.01)
    assert set(values) == set(flop_states(levels, stored))
