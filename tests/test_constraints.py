import re

import pytest

from bidex.base.errors import BidexError, MeasureError
from bidex.timing.constraints import (BRACKET, KINDS, STEPS, ConstraintPoint, Step, bracket, constraint_deck, holds,
                                      ramp_time, reaches, read_steps, rule_lines, search_result, stimulus)
from bidex.timing.sequential import sequential_cell

VDD = 1.2


def step(index=0, offset=0.0, delay=100e-12, reference=100e-12, v_end=VDD, v_far=VDD, passed=True):
    return Step(index, offset, 1e-9, 1e-9 + delay, delay, reference, v_end, v_far, passed)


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

def replayed(kind, boundary, low, high, bracket_ends=(True, False)):
    """Steps as a deck would print them for a cell that passes at offsets of the boundary and above."""
    steps = [step(-2, high, delay=100e-12 if bracket_ends[0] else 200e-12, passed=bracket_ends[0]),
             step(-1, low, delay=100e-12 if bracket_ends[1] else 200e-12, passed=bracket_ends[1])]
    for index in range(STEPS):
        middle = (low + high) / 2
        passed = middle >= boundary
        steps.append(step(index, middle, delay=100e-12 if passed else 200e-12, passed=passed))
        low, high = (low, middle) if passed else (middle, high)
    return steps


@pytest.mark.parametrize("boundary", [0.1234e-9, -0.0567e-9])
def test_the_bisection_ends_within_one_step_above_the_boundary(boundary):
    value = search_result(replayed("setup", boundary, *BRACKET), "setup", 1, VDD, BRACKET, "test")
    assert boundary <= value <= boundary + (BRACKET[1] - BRACKET[0]) / 2 ** STEPS


@pytest.mark.parametrize("ends, outcome", [((True, True), "pass"), ((False, False), "fail")])
def test_a_bracket_whose_ends_agree_fails_naming_the_point(ends, outcome):
    steps = [step(-2, BRACKET[1], passed=ends[0], delay=100e-12 if ends[0] else 200e-12),
             step(-1, BRACKET[0], passed=ends[1], delay=100e-12 if ends[1] else 200e-12)]
    with pytest.raises(BidexError, match=rf"sg13g2_dfrbp_1 setup rise: both ends of the bracket -2 ns and 2 ns {outcome}"):
        search_result(steps, "setup", 1, VDD, BRACKET, "sg13g2_dfrbp_1 setup rise")


def test_a_verdict_that_differs_from_the_rule_fails():
    steps = replayed("setup", 0.1e-9, *BRACKET)
    steps[5] = step(steps[5].index, steps[5].offset, delay=200e-12, passed=True)
    with pytest.raises(MeasureError, match="differs from the reach rule"):
        search_result(steps, "setup", 1, VDD, BRACKET, "test")


def test_a_step_off_the_midpoint_or_a_missing_step_fails():
    steps = replayed("setup", 0.1e-9, *BRACKET)
    moved = steps[:4] + [step(steps[4].index, steps[4].offset + 1e-12, delay=steps[4].delay,
                              passed=steps[4].passed)] + steps[5:]
    with pytest.raises(MeasureError, match="not the midpoint"):
        search_result(moved, "setup", 1, VDD, BRACKET, "test")
    with pytest.raises(MeasureError, match="bisection steps where 12 were written"):
        search_result(steps[:-1], "setup", 1, VDD, BRACKET, "test")


def test_the_pulse_width_at_the_slowest_clock_slew_is_the_ramp_time(flop):
    point = ConstraintPoint("pulse_high", "rise", 2.5074, 2.5074)
    low, high = bracket(point)
    assert low == pytest.approx(2.5074e-9 / 0.6) and high == pytest.approx(low + 2e-9)
    steps = [step(-2, high), step(-1, low)]
    assert search_result(steps, "pulse_high", 1, VDD, (low, high), "test") == low


def test_a_pulse_that_fails_at_its_widest_fails():
    low, high = ramp_time(0.0186e-9), ramp_time(0.0186e-9) + 2e-9
    steps = [step(-2, high, v_end=0.0, passed=False), step(-1, low, v_end=0.0, passed=False)]
    with pytest.raises(BidexError, match="both ends of the bracket"):
        search_result(steps, "pulse_high", 1, VDD, (low, high), "test")


def test_garbled_or_missing_step_lines_fail():
    with pytest.raises(MeasureError, match="cannot read"):
        read_steps("step -2\noffset = 2e-9\npassed = yes please\n", "test")
    with pytest.raises(MeasureError, match="no value for"):
        read_steps("step -2\noffset = 2e-9\n", "test")
    with pytest.raises(MeasureError, match="did not run both ends"):
        search_result([], "setup", 1, VDD, BRACKET, "test")


# SIGNS AND EDGES

def run_lets(lines, offset):
    """The control lines that place the edges, run for one offset."""
    values = {"offset": offset}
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
        assert re.search(rf"while step lt {STEPS}\b", text) and "${" not in text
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
    steps = [step(-2, high, v_end=target * VDD, v_far=target * VDD, passed=True),
             step(-1, low, v_end=(1 - target) * VDD, v_far=(1 - target) * VDD, passed=False)]
    for index in range(STEPS):
        middle = (low + high) / 2
        passed = middle >= 0.05e-9 if index else passes
        level = far if index == 0 else (target if passed else 1 - target) * VDD
        steps.append(step(index, middle, v_end=target * VDD if passed or index == 0 else (1 - target) * VDD,
                          v_far=level, passed=passed))
        low, high = (low, middle) if passed else (middle, high)
    value = search_result(steps, "latch_hold", target, VDD, BRACKET, "sg13g2_dlhq_1 hold_falling")
    assert (value == 0.0) == passes


@pytest.mark.parametrize("vdd, tolerance", [(1.2, "0.12"), (1.32, "0.132"), (1.08, "0.108")])
def test_the_pass_rule_is_written_at_every_corner_supply(vdd, tolerance):
    for kind in ("setup", "removal"):
        assert f"le {tolerance}" in "\n".join(rule_lines(kind, 1, vdd))
