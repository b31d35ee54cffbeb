import re

import pytest

from bidex.base.errors import MeasureError
from bidex.base.function import cell_truth_table, input_patterns
from bidex.timing.arcs import NEGATIVE, Arc
from bidex.timing.ecsm import (CONVERGENCE_BOUND, CROSSING_NAMES, RunPoint, check_convergence, leakage_names,
                               read_leakage, read_runs)
from bidex.timing.model import FRACTIONS

VDD = 1.2
SLEW = 0.0966
LOAD = 0.0234
STOP = 2.5e-9
ARC = Arc("A", (("B", 1),), NEGATIVE)
BOTH = [RunPoint(SLEW, LOAD, "rise", STOP), RunPoint(SLEW, LOAD, "fall", STOP)]


def run_text(points, headers=None, delay=0.03, transition=0.04, **changes):
    """Result text as the arc deck prints it, one block per point; changes maps a name to its value per edge."""
    lines = []
    for index, point in enumerate(points):
        lines.append(headers[index] if headers else f"run {index} {point.edge}")
        t_in = 1.155e-10
        values = {"t_in": t_in}
        for name, fraction in zip(CROSSING_NAMES, FRACTIONS):
            values[name] = t_in + (delay + (fraction - 0.5) * transition / 0.6) * 1e-9
        start, end = (0.0, VDD) if point.edge == "rise" else (VDD, 0.0)
        values.update(q_supply=-6.0e-15, q_ground=-8.7e-16, q_input=4.5e-15, q_input_ramp=3.4e-15,
                      i_supply_start=-4.5e-11, i_ground_start=6.6e-11, v_output_start=start, v_output_end=end)
        values.update({name: value[point.edge] for name, value in changes.items()})
        lines += [f"{name} = {value:.12e}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


# SETTLING

@pytest.mark.parametrize("edge, rail, away", [("rise", VDD, -1), ("fall", 0.0, 1)])
def test_an_output_further_than_2_percent_of_vdd_from_the_rail_fails(edge, rail, away):
    level = rail + away * 0.02 * VDD * 1.01
    text = run_text(BOTH, v_output_end={"rise": VDD, "fall": 0.0, edge: level})
    with pytest.raises(MeasureError, match=re.escape(f"arc A_when_B {edge} at 0.0966 ns, 0.0234 pF settles at "
                                                     f"{level:.4g} V")):
        read_runs(text, ARC, BOTH, VDD)


@pytest.mark.parametrize("edge, rail, away", [("rise", VDD, -1), ("fall", 0.0, 1)])
def test_an_output_within_2_percent_of_vdd_of_the_rail_is_read(edge, rail, away):
    level = rail + away * 0.02 * VDD * 0.99
    text = run_text(BOTH, v_output_end={"rise": VDD, "fall": 0.0, edge: level})
    runs = read_runs(text, ARC, BOTH, VDD)
    assert runs[(SLEW, LOAD, edge)].level == pytest.approx(level)


# LEAKAGE STATE

def leakage_text(cell, levels):
    lines = []
    for index, pattern in enumerate(input_patterns(cell.inputs)):
        values = {"i_supply": -3.4e-11, "v_output": levels[pattern]}
        values.update({name: 1.8e-11 for name in leakage_names(cell)[2:]})
        lines.append(f"state {index} {pattern}")
        lines += [f"{name} = {value:.12e}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("pattern", ["11", "01"])
@pytest.mark.parametrize("share, fails", [(1.01, True), (0.99, False)])
def test_a_leakage_state_against_the_function_just_past_and_just_inside_a_tenth_of_vdd(kit, pattern, share, fails):
    cell = kit.cell("sg13g2_nand2_1")
    expected = cell_truth_table(cell)
    levels = {key: value * VDD for key, value in expected.items()}
    away = 1 if expected[pattern] == 0 else -1
    levels[pattern] += away * 0.1 * VDD * share
    text = leakage_text(cell, levels)
    patterns = input_patterns(cell.inputs)
    if fails:
        message = (f"cell sg13g2_nand2_1: output {levels[pattern]:.3f} V at {pattern}, where the function gives "
                   f"{expected[pattern]}")
        with pytest.raises(MeasureError, match=re.escape(message)):
            read_leakage(text, cell, patterns, VDD)
    else:
        assert set(read_leakage(text, cell, patterns, VDD)) == set(patterns)


# CONVERGENCE DECK

@pytest.mark.parametrize("quantity", ["delay", "transition"])
def test_a_convergence_deck_just_past_its_bound_fails_and_just_inside_passes(quantity):
    fine = read_runs(run_text(BOTH), ARC, BOTH, VDD)
    for share, fails in ((1.01, True), (0.99, False)):
        scaled = {"delay": 0.03, "transition": 0.04}
        scaled[quantity] *= 1 + CONVERGENCE_BOUND * share
        coarse = read_runs(run_text(BOTH, **scaled), ARC, BOTH, VDD)
        if fails:
            with pytest.raises(MeasureError, match=f"arc A_when_B rise at 0.0966 ns, 0.0234 pF: {quantity} "
                                                   r"\S+ ps at the sweep step against \S+ ps at a step 10 times finer"):
                check_convergence(coarse, fine, ARC)
        else:
            check_convergence(coarse, fine, ARC)


# RUN HEADERS

def test_a_block_under_the_wrong_header_fails():
    points = [RunPoint(SLEW, LOAD, "fall", STOP), RunPoint(SLEW, LOAD, "rise", STOP)]
    with pytest.raises(MeasureError, match="run 1 fall where run 1 rise was written"):
        read_runs(run_text(points, headers=["run 0 fall", "run 1 fall"]), ARC, points, VDD)
    assert set(read_runs(run_text(points), ARC, points, VDD)) == {(SLEW, LOAD, "fall"), (SLEW, LOAD, "rise")}


def test_a_point_with_its_rise_run_only_fails():
    points = BOTH[:1]
    with pytest.raises(MeasureError, match="arc A_when_B at 0.0966 ns, 0.0234 pF has one edge only"):
        read_runs(run_text(points), ARC, points, VDD)
