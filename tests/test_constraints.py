import math
import re
from dataclasses import replace

import pytest

from bidex.base.errors import BidexError, MeasureError
from bidex.base.pool import Deck, Pool
from bidex.timing import constraints
from bidex.timing.constraints import (BRACKET, KINDS, RECORD, SETTLE, STEPS, ConstraintPoint, ConstraintSearch, Search,
                                      Step, check_convergence, constraint_deck, holds, predecessors, predicted,
                                      ramp_time, reaches, read_steps, rule_lines, search_result, settle_from,
                                      stimulus, sub_bracket, whole_bracket)
from bidex.timing.sequential import sequential_cell

VDD = 1.2


def step(index=0, offset=0.0, delay=100e-12, reference=100e-12, v_end=VDD, v_far=VDD, passed=True, phase=4,
         settle=SETTLE, t_settled=1e-9 + 2 * SETTLE, t_edge=1e-9, stopped=False):
    return Step(index, phase, offset, 1e-9, 1e-9 + delay, delay, reference, v_end, v_far, passed, settle, t_settled,
                t_edge, stopped)


@pytest.fixture(scope="module")
def flop(kit):
    return sequential_cell(kit, "sg13g2_dfrbp_1")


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


# BISECTION

def cell_step(index, phase, offset, boundary, reference=100e-12):
    """A step of a cell that passes at offsets of the boundary and above, slowing as the offset nears it."""
    passed = offset >= boundary
    delay = reference * (1 + 0.05 * math.exp(-(offset - boundary) / 50e-12)) if passed else 3 * reference
    return step(index, offset, delay=delay, reference=reference, v_end=VDD if passed else 0.0, passed=passed,
                phase=phase)


def deck_steps(kind, boundary, search):
    """The steps a deck prints for that cell, along the deck's own path."""
    steps = []

    def run(phase, offset):
        steps.append(cell_step(len(steps), phase, offset, boundary))
        return steps[-1].passed

    anchor = run(0, search.high)
    low, high, count = search.low, search.high, STEPS
    if search.sub and anchor:
        bottom, top, level = search.sub
        at_top, at_bottom = run(1, top), run(2, bottom)
        if at_top and not at_bottom:
            low, high, count = bottom, top, STEPS - level
        elif run(3, search.low) == anchor:
            return steps
    elif run(3, search.low) == anchor:
        return steps
    for _ in range(count):
        middle = (low + high) / 2
        low, high = (low, middle) if run(4, middle) else (middle, high)
    return steps


@pytest.mark.parametrize("boundary", [0.1234e-9, -0.0567e-9, 1.2e-9])
def test_the_bisection_ends_within_one_step_above_the_boundary(boundary):
    search = Search(*BRACKET)
    value = search_result(deck_steps("setup", boundary, search), "setup", 1, VDD, search, "test")
    assert boundary <= value <= boundary + (BRACKET[1] - BRACKET[0]) / 2 ** STEPS


def test_a_sub_bracket_holds_its_prediction_and_its_ends_are_midpoints_of_the_whole_search():
    low, high, level = sub_bracket(*BRACKET, 0.1e-9)
    assert (low, high) == (0.0625e-9, 0.125e-9) and level == 6
    assert sub_bracket(*BRACKET, 0.125e-9) == (0.0, 0.25e-9, 4)
    assert sub_bracket(*BRACKET, 1.999e-9) is None


@pytest.mark.parametrize("boundary", [0.2499e-9, 0.2490e-9, 0.1876e-9])
def test_a_boundary_just_under_a_sub_bracket_top_gives_the_whole_search_value(boundary):
    whole = Search(*BRACKET)
    narrowed = Search(*BRACKET, sub=sub_bracket(*BRACKET, 0.2e-9))
    assert narrowed.sub[1] == 0.25e-9
    full = search_result(deck_steps("setup", boundary, whole), "setup", 1, VDD, whole, "test")
    steps = deck_steps("setup", boundary, narrowed)
    assert [step.offset for step in steps][:3] == [BRACKET[1], 0.25e-9, narrowed.sub[0]]
    assert search_result(steps, "setup", 1, VDD, narrowed, "test") == full
    assert len(steps) == 3 + narrowed.levels < 2 + STEPS


def test_the_reference_delay_comes_from_the_safe_end_and_not_the_sub_bracket_top():
    # Taking the top's slower delay as the reference would move the boundary down by 10.7 ps (review item M2).
    search = Search(*BRACKET, sub=sub_bracket(*BRACKET, 0.2e-9))
    steps = deck_steps("setup", 0.208e-9, search)
    assert steps[0].offset == BRACKET[1] and steps[0].phase == 0
    assert all(step.reference == steps[0].delay for step in steps)
    with pytest.raises(MeasureError, match="where the anchor at 2e-09 s was due"):
        search_result([replace(step, index=index) for index, step in enumerate(steps[1:])], "setup", 1, VDD,
                      search, "test")


@pytest.mark.parametrize("boundary", [0.3e-9, 0.05e-9])
def test_a_sub_bracket_whose_ends_agree_falls_back_to_the_whole_bracket(boundary):
    search = Search(*BRACKET, sub=sub_bracket(*BRACKET, 0.2e-9))
    steps = deck_steps("setup", boundary, search)
    assert [step.phase for step in steps[:4]] == [0, 1, 2, 3] and len(steps) == 4 + STEPS
    full = search_result(deck_steps("setup", boundary, Search(*BRACKET)), "setup", 1, VDD, Search(*BRACKET), "test")
    assert search_result(steps, "setup", 1, VDD, search, "test") == full


@pytest.mark.parametrize("ends, outcome", [((True, True), "pass"), ((False, False), "fail")])
def test_a_bracket_whose_ends_agree_fails_naming_the_point(ends, outcome):
    steps = [step(0, BRACKET[1], passed=ends[0], delay=100e-12 if ends[0] else 200e-12, phase=0),
             step(1, BRACKET[0], passed=ends[1], delay=100e-12 if ends[1] else 200e-12, phase=3)]
    with pytest.raises(BidexError, match=rf"sg13g2_dfrbp_1 setup rise: both ends of the bracket -2 ns and 2 ns {outcome}"):
        search_result(steps, "setup", 1, VDD, Search(*BRACKET), "sg13g2_dfrbp_1 setup rise")


def test_a_verdict_that_differs_from_the_rule_fails():
    steps = deck_steps("setup", 0.1e-9, Search(*BRACKET))
    steps[5] = replace(steps[5], delay=200e-12, passed=True)
    with pytest.raises(MeasureError, match="differs from the reach rule"):
        search_result(steps, "setup", 1, VDD, Search(*BRACKET), "test")


def test_a_step_off_the_midpoint_a_missing_step_or_one_too_many_fails():
    steps = deck_steps("setup", 0.1e-9, Search(*BRACKET))
    moved = steps[:4] + [replace(steps[4], offset=steps[4].offset + 1e-12)] + steps[5:]
    with pytest.raises(MeasureError, match="where the bisection at .* was due"):
        search_result(moved, "setup", 1, VDD, Search(*BRACKET), "test")
    with pytest.raises(MeasureError, match="ended before its bisection"):
        search_result(steps[:-1], "setup", 1, VDD, Search(*BRACKET), "test")
    with pytest.raises(MeasureError, match="1 steps after the search had ended"):
        search_result(steps + [replace(steps[-1], index=len(steps))], "setup", 1, VDD, Search(*BRACKET), "test")


def test_a_step_stopped_early_may_not_pass_and_every_step_keeps_the_anchor_settle():
    steps = deck_steps("setup", 0.1e-9, Search(*BRACKET))
    with pytest.raises(MeasureError, match="stopped early and passed"):
        search_result([replace(steps[0], stopped=True)] + steps[1:], "setup", 1, VDD, Search(*BRACKET), "test")
    with pytest.raises(MeasureError, match="settling time"):
        search_result(steps[:3] + [replace(steps[3], settle=1e-9)] + steps[4:], "setup", 1, VDD, Search(*BRACKET), "test")


def test_the_settle_is_twice_the_anchor_time_to_the_rail_within_its_floor_and_the_anchor_own():
    assert settle_from(step(t_settled=1.2e-9, t_edge=1e-9)) == pytest.approx(0.4e-9)
    assert settle_from(step(t_settled=2e-9, t_edge=1e-9)) == SETTLE
    assert settle_from(step(t_settled=1.01e-9, t_edge=1e-9)) == pytest.approx(0.1e-9)


def test_the_pulse_width_at_the_slowest_clock_slew_is_the_ramp_time(flop):
    point = ConstraintPoint("pulse_high", "rise", 2.5074, 2.5074)
    low, high = whole_bracket(point)
    assert low == pytest.approx(2.5074e-9 / 0.6) and high == pytest.approx(low + 2e-9)
    steps = [step(0, high, phase=0), step(1, low, phase=3)]
    assert search_result(steps, "pulse_high", 1, VDD, Search(low, high), "test") == low


def test_a_pulse_that_fails_at_its_widest_fails():
    low, high = ramp_time(0.0186e-9), ramp_time(0.0186e-9) + 2e-9
    steps = [step(0, high, v_end=0.0, passed=False, phase=0), step(1, low, v_end=0.0, passed=False, phase=3)]
    with pytest.raises(BidexError, match="both ends of the bracket"):
        search_result(steps, "pulse_high", 1, VDD, Search(low, high), "test")


def test_garbled_or_missing_step_lines_fail():
    with pytest.raises(MeasureError, match="cannot read"):
        read_steps("step 0 0\noffset = 2e-9\npassed = yes please\n", "test")
    with pytest.raises(MeasureError, match="no value for"):
        read_steps("step 0 0\noffset = 2e-9\n", "test")
    with pytest.raises(MeasureError, match="garbled step line"):
        read_steps("step 0\n" + "".join(f"{name} = 1\n" for name in RECORD), "test")
    with pytest.raises(MeasureError, match="ended before its anchor"):
        search_result([], "setup", 1, VDD, Search(*BRACKET), "test")


@pytest.mark.parametrize("half, passes", [(0.1e-9 + 0.49e-12, True), (0.1e-9 + 0.51e-12, False),
                                          (0.1e-9 - 0.51e-12, False)])
def test_the_convergence_check_fails_just_past_half_a_picosecond(flop, half, passes):
    point = ConstraintPoint("setup", "rise", 0.0186, 0.0186)
    if passes:
        check_convergence(flop, point, 0.1, half * 1e9)
    else:
        with pytest.raises(MeasureError, match="past the convergence limit of 0.5 ps"):
            check_convergence(flop, point, 0.1, half * 1e9)


def test_the_searches_run_in_waves_from_the_first_point_of_each_table(kit, flop):
    axis, points = (0.0186, 0.51636, 1.263), [ConstraintPoint("setup", "rise", c, r) for c in (0.0186, 0.51636, 1.263)
                                             for r in (0.0186, 0.51636, 1.263)]
    search = ConstraintSearch(kit, flop, kit.corner("typ"), points, axis, 0.001)
    first = search.decks()
    assert [deck.name.split(".", 2)[2] for deck in first] == ["setup.rise.0.0186.0.0186",
                                                             "setup.rise.0.0186.0.0186.half_step"]
    assert "tran 2.4625e-12" in first[1].text and "tran 4.925e-12" in first[0].text
    search.values[points[0]] = 0.1
    search.running = []
    assert {deck.name.split(".", 2)[2] for deck in search.decks()} == {"setup.rise.0.0186.0.51636",
                                                                       "setup.rise.0.51636.0.0186"}


def test_a_prediction_extrapolates_from_the_points_behind():
    values = {(0, 0): 1.0, (0, 1): 2.0, (1, 0): 4.0, (0, 2): 3.5}
    assert predicted(values, 1, 1) == 5.0
    assert predicted(values, 0, 3) == 5.0
    assert predecessors(1, 1) == [(1, 0), (0, 1), (0, 0)] and predecessors(0, 0) == []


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


def test_every_kind_writes_one_deck_with_its_loop(kit, flop):
    corner = kit.corner("typ")
    for kind, edge in [("setup", "rise"), ("hold", "fall"), ("recovery", "rise"), ("removal", "rise"),
                       ("pulse_high", "rise"), ("pulse_low", "fall"), ("clear_pulse", "fall")]:
        text, _ = constraint_deck(kit, flop, corner, ConstraintPoint(kind, edge, 0.0186, 0.0186), 0.001)
        assert text.count("\ntran ") + text.count("  tran ") == 1
        assert "while phase lt 5" in text and "${" not in text
        assert KINDS[kind].timing_type in ("setup_rising", "hold_rising", "recovery_rising", "removal_rising",
                                           "min_pulse_width")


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


def test_a_positive_latch_hold_means_d_moves_that_long_after_gate_falls(latch):
    waves, lets, target = stimulus(latch, ConstraintPoint("latch_hold", "fall", 0.51636, 0.0186), VDD)
    values = run_lets(lets + [line for line in waves.lines() if line.strip().startswith("let")], 0.2e-9)
    data_time, before, after = last_edge(waves, "D", values)
    gate_time, _, _ = last_edge(waves, "GATE", values)
    assert (before, after, target) == (1, 0, 1)
    assert data_time - gate_time == pytest.approx(0.2e-9, abs=1e-15)


@pytest.mark.parametrize("target, far, passes", [(1, VDD - 0.119, True), (1, VDD - 0.121, False),
                                                 (0, 0.119, True), (0, 0.121, False)])
def test_a_latch_hold_point_just_inside_and_just_past_the_rule(target, far, passes):
    point = step(v_end=target * VDD, v_far=far, passed=passes)
    assert holds(point, target, VDD) == passes
    low, high = BRACKET
    # The hold rule runs the failing end first, where the output moves and gives the settling time.
    steps = [step(0, low, v_end=(1 - target) * VDD, v_far=(1 - target) * VDD, passed=False, phase=0),
             step(1, high, v_end=target * VDD, v_far=target * VDD, passed=True, phase=3)]
    for index in range(STEPS):
        middle = (low + high) / 2
        passed = middle >= 0.05e-9 if index else passes
        level = far if index == 0 else (target if passed else 1 - target) * VDD
        steps.append(step(index + 2, middle, v_end=target * VDD if passed or index == 0 else (1 - target) * VDD,
                          v_far=level, passed=passed))
        low, high = (low, middle) if passed else (middle, high)
    value = search_result(steps, "latch_hold", target, VDD, Search(*BRACKET), "sg13g2_dlhq_1 hold_falling")
    assert (value == 0.0) == passes


@pytest.mark.parametrize("vdd, tolerance", [(1.2, "0.12"), (1.32, "0.132"), (1.08, "0.108")])
def test_the_pass_rule_is_written_at_every_corner_supply(vdd, tolerance):
    for kind in ("setup", "removal"):
        assert f"le {tolerance}" in "\n".join(rule_lines(kind, 1, vdd))


# EARLY STOPS

@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("removal", "rise")])
def test_early_stopped_verdicts_equal_those_of_whole_runs(kit, flop, tmp_path, kind, edge):
    point = ConstraintPoint(kind, edge, 0.0186, 0.0186)
    text, target = constraint_deck(kit, flop, kit.corner("typ"), point, 0.001)
    whole = "\n".join(line for line in text.splitlines() if "stop when" not in line) + "\n"
    pool = Pool(kit, tmp_path / "build", jobs=2, quiet=True)
    stopped, unstopped = (read_steps(result, kind) for result in pool.run([Deck("stopped", text),
                                                                           Deck("whole", whole)]))
    assert any(step.stopped for step in stopped) and not any(step.stopped for step in unstopped)
    assert [(step.offset, step.passed) for step in stopped] == [(step.offset, step.passed) for step in unstopped]
    search = Search(*whole_bracket(point))
    assert search_result(stopped, kind, target, 1.2, search, kind) == search_result(unstopped, kind, target, 1.2,
                                                                                     search, kind)


def test_a_table_whose_check_misses_starts_again_at_half_the_step_and_stops_after_three_halvings(kit, flop,
                                                                                                  monkeypatch):
    point = ConstraintPoint("setup", "rise", 0.0186, 0.0186)
    search = ConstraintSearch(kit, flop, kit.corner("typ"), [point], (0.0186,), 0.001)
    # Each run returns its own step in ps as its value, so a run and its half-step run always differ.
    monkeypatch.setattr(constraints, "read_steps", lambda text, where: [])
    monkeypatch.setattr(constraints, "search_result", lambda steps, kind, target, vdd, search, where: search.time_step * 1e3)
    for expected in (4.925e-12, 2.4625e-12, 1.23125e-12):
        decks = search.decks()
        assert [f"tran {expected!r}" in deck.text for deck in decks] == [True, False]
        search.read(["", ""])
        assert point not in search.values and search.steps[("setup", "rise")] == pytest.approx(expected / 2)
    search.decks()
    with pytest.raises(MeasureError, match="at the step 0.615625 ps .* past the convergence limit"):
        search.read(["", ""])
    assert len(search.halved) == 3
