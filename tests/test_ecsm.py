import pytest

from bidex.base.decks import check_blocks, parse_blocks, ramp_end, time_step
from bidex.base.errors import MeasureError
from bidex.timing.arcs import NEGATIVE, NON_UNATE, POSITIVE, pin_arcs
from bidex.timing.ecsm import (CONVERGENCE_BOUND, TIE_BOUND, ArcDecks, RunPoint, converged, near_ties, run_names,
                               slowest_record, slowest_run)
from bidex.timing.model import FRACTIONS, ArcTable, Run


def record(delay, transition, energy=0.0, side=""):
    times = []
    for fraction in FRACTIONS:
        times.append(delay + (fraction - 0.5) * transition / 0.6)
    return Run("rise", 2.5074, 0.001, tuple(times), energy, 0.003, 0.0027, 1.2, side)


def table(when, delay, transition, energy):
    arc = ArcTable("A", NON_UNATE, when, "", (2.5074,), (0.001,))
    arc.runs[(0, 0, "rise")] = record(delay, transition, energy, when)
    return arc


# SLOWEST SIDE STATE

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unconditional_arc_copies_the_whole_record_of_the_slowest_state(order):
    # xnor2 A rising at 2.5074 ns and 0.001 pF: B gives 0.326 ns with 0.071 ns, !B gives 0.233 ns with 0.248 ns
    states = [table("B", 0.326, 0.071, 0.011), table("!B", 0.233, 0.248, 0.017)]
    merged = slowest_record([states[k] for k in order], "A", NON_UNATE)
    run = merged.runs[(0, 0, "rise")]
    assert run.side == "B"
    assert run.delay == pytest.approx(0.326)
    assert run.transition == pytest.approx(0.071)
    assert run.energy == pytest.approx(0.011)


def test_slowest_state_is_chosen_per_point_and_edge():
    fast, slow = table("B", 0.1, 0.05, 0.0), table("!B", 0.2, 0.07, 0.0)
    fast.runs[(0, 0, "fall")] = record(0.4, 0.09, side="B")
    slow.runs[(0, 0, "fall")] = record(0.3, 0.08, side="!B")
    merged = slowest_record([fast, slow], "A", NON_UNATE)
    assert merged.runs[(0, 0, "rise")].side == "!B"
    assert merged.runs[(0, 0, "fall")].side == "B"


# CONVERGENCE BOUND

def test_convergence_bound_just_inside_and_just_past():
    fine = 100.0
    assert converged(fine * (1 + CONVERGENCE_BOUND * 0.99), fine)
    assert converged(fine * (1 - CONVERGENCE_BOUND * 0.99), fine)
    assert not converged(fine * (1 + CONVERGENCE_BOUND * 1.01), fine)
    assert not converged(fine * (1 - CONVERGENCE_BOUND * 1.01), fine)


def test_time_step_follows_the_slew_and_is_capped():
    assert time_step(0.0186e-9) == pytest.approx(0.0186e-9 / 20)
    assert time_step(2.5074e-9) == pytest.approx(2e-12)
    assert ramp_end(0.6e-9) == pytest.approx(0.1e-9 + 1e-9)


# RESULT FILES

def test_result_blocks_are_read():
    text = "run 0 rise\n" + "".join(f"{name} = {k}.5e-10\n" for k, name in enumerate(run_names()))
    blocks = parse_blocks(text, "run", run_names())
    assert blocks[0]["header"] == ["0", "rise"]
    assert blocks[0]["values"]["t_in"] == pytest.approx(0.5e-10)


def test_a_failed_measurement_leaves_a_block_without_values_and_fails():
    text = "run 0 rise\nrun 1 fall\n" + "".join(f"{name} = 1e-10\n" for name in run_names())
    with pytest.raises(MeasureError, match="run 0 rise: no value for t_in"):
        parse_blocks(text, "run", run_names())


def test_a_garbled_result_line_fails():
    with pytest.raises(MeasureError, match="cannot read"):
        parse_blocks("run 0 rise\nt_in 1e-10\n", "run", run_names())
    with pytest.raises(MeasureError, match="not a number"):
        parse_blocks("run 0 rise\nt_in = nan?\n", "run", run_names())


def test_a_missing_run_fails_the_check():
    text = "run 0 rise\n" + "".join(f"{name} = 1e-10\n" for name in run_names())
    with pytest.raises(MeasureError, match="1 run blocks where 2"):
        check_blocks("run", run_names(), 2)(text)


# DECKS

def test_arc_deck_drives_the_pin_and_holds_the_side_state(kit):
    cell = kit.cell("sg13g2_a22oi_1")
    arc = pin_arcs(cell)[0].conditional[1]
    assert arc.when() == "A2&!B1&B2"
    decks = ArcDecks(kit, cell, "typ")
    text = decks.deck(arc, [RunPoint(0.0966, 0.006, "rise", 3e-9)])
    assert "vA2 A2 0 1.2" in text and "vB1 B1 0 0" in text and "vB2 B2 0 1.2" in text
    assert "xcell Y A1 A2 B1 B2 VDD VSS sg13g2_a22oi_1" in text
    assert "alter @vin[pwl] = [ 0 1.2 1e-10 1.2 2.61e-10 0 ]" in text
    assert "meas tran t_in when v(A1)=0.6 fall=1" in text
    assert "meas tran t_98 when v(Y)=1.176 rise=1" in text
    assert " m=" not in text


def test_refined_loads_in_the_deck_grid(kit):
    decks = ArcDecks(kit, kit.cell("sg13g2_inv_1"), "typ")
    assert decks.loads == (0.001, 0.003, 0.006, 0.012, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)


def test_arcs_of_the_first_cells(kit):
    counts = {name: sum(len(pin.conditional) for pin in pin_arcs(kit.cell(name)))
              for name in ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a22oi_1")}
    assert counts == {"sg13g2_inv_1": 1, "sg13g2_nand2_1": 2, "sg13g2_a22oi_1": 12}
    a1 = pin_arcs(kit.cell("sg13g2_a22oi_1"))[0]
    assert [arc.when() for arc in a1.conditional] == ["A2&!B1&!B2", "A2&!B1&B2", "A2&B1&!B2"]
    assert a1.sense == NEGATIVE
    assert pin_arcs(kit.cell("sg13g2_buf_8"))[0].sense == POSITIVE
    assert pin_arcs(kit.cell("sg13g2_xnor2_1"))[0].sense == NON_UNATE


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_near_tie_goes_to_the_state_that_is_slowest_over_most_of_the_table(order):
    # Delays 0.27 % apart are inside the convergence bound, so the record must not flip to the other slew
    dominant = ArcTable("B1", NEGATIVE, "A1&!A2&B2", "", (0.5, 1.0, 2.0), (0.001,))
    other = ArcTable("B1", NEGATIVE, "!A1&!A2&B2", "", (0.5, 1.0, 2.0), (0.001,))
    dominant.runs[(0, 0, "fall")] = record(0.150, 0.201, side=dominant.when)
    other.runs[(0, 0, "fall")] = record(0.140, 0.170, side=other.when)
    dominant.runs[(1, 0, "fall")] = record(0.200, 0.257, side=dominant.when)
    other.runs[(1, 0, "fall")] = record(0.190, 0.208, side=other.when)
    dominant.runs[(2, 0, "fall")] = record(0.2229, 0.284, side=dominant.when)
    other.runs[(2, 0, "fall")] = record(0.2235, 0.231, side=other.when)
    for key in list(dominant.runs):
        dominant.runs[(key[0], key[1], "rise")] = dominant.runs[key]
        other.runs[(key[0], key[1], "rise")] = other.runs[key]
    tables = [dominant, other]
    merged = slowest_record([tables[k] for k in order], "B1", NEGATIVE)
    assert [merged.runs[(i, 0, "fall")].side for i in range(3)] == ["A1&!A2&B2"] * 3


def test_a_state_slower_by_more_than_the_bound_is_taken():
    dominant = ArcTable("B1", NEGATIVE, "A1&!A2&B2", "", (1.0, 2.0), (0.001,))
    other = ArcTable("B1", NEGATIVE, "!A1&!A2&B2", "", (1.0, 2.0), (0.001,))
    dominant.runs[(0, 0, "rise")] = record(0.200, 0.257, side=dominant.when)
    other.runs[(0, 0, "rise")] = record(0.190, 0.208, side=other.when)
    dominant.runs[(1, 0, "rise")] = record(0.2229, 0.284, side=dominant.when)
    other.runs[(1, 0, "rise")] = record(0.2229 * (1 + 1.01 * CONVERGENCE_BOUND), 0.231, side=other.when)
    merged = slowest_record([dominant, other], "B1", NEGATIVE)
    assert merged.runs[(1, 0, "rise")].side == "!A1&!A2&B2"


# The kit's tables hold no negative delay, so these are the xnor2 delays above mirrored through zero.
EARLY, EARLIER = -0.233, -0.326


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_of_two_negative_delays_the_less_negative_is_taken(order):
    runs = [record(EARLY, 0.248, side="!B"), record(EARLIER, 0.071, side="B")]
    for rank in ([0, 1], [1, 0]):
        assert slowest_run([runs[k] for k in order], rank).side == "!B"


@pytest.mark.parametrize("rank", [[0, 1], [1, 0]])
def test_negative_delays_inside_the_tie_band_go_by_the_order(rank):
    runs = [record(EARLY, 0.248, side="!B"), record(EARLY - abs(EARLY) * 0.99 * TIE_BOUND, 0.071, side="B")]
    assert slowest_run(runs, rank) is runs[rank[0]]


def test_a_negative_delay_just_past_the_tie_band_is_not_tied():
    runs = [record(EARLY, 0.248, side="!B"), record(EARLY - abs(EARLY) * 1.01 * TIE_BOUND, 0.071, side="B")]
    assert slowest_run(runs, [1, 0]).side == "!B"


def test_a_near_tie_of_negative_delays_reports_a_positive_shortfall():
    dominant = ArcTable("A", NON_UNATE, "!B", "", (0.5, 1.0, 2.0), (0.001,))
    other = ArcTable("A", NON_UNATE, "B", "", (0.5, 1.0, 2.0), (0.001,))
    dominant.runs[(0, 0, "rise")] = record(EARLY - abs(EARLY) * 0.99 * TIE_BOUND, 0.248, side="!B")
    other.runs[(0, 0, "rise")] = record(EARLY, 0.071, side="B")
    for i in (1, 2):
        dominant.runs[(i, 0, "rise")] = record(EARLY, 0.248, side="!B")
        other.runs[(i, 0, "rise")] = record(EARLIER, 0.071, side="B")
    count, shortfall = near_ties([other, dominant])
    assert count == 1
    assert shortfall == pytest.approx(100 * 0.99 * TIE_BOUND)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "NaN", "+Inf"])
def test_a_value_that_is_not_finite_fails(value):
    with pytest.raises(MeasureError, match="not a finite number"):
        parse_blocks(f"run 0 rise\nt_in = {value}\n", "run", ["t_in"])


# UNCONDITIONAL ARCS PER SENSE

def test_a_non_unate_pin_gets_one_unconditional_arc_of_each_sense(kit):
    from bidex.timing.ecsm import CellPlan

    plan = CellPlan(kit, kit.cell("sg13g2_xnor2_1"), "typ")
    tables = [arc.when() for arc in plan.arcs]
    groups = plan.unconditional(tables)
    assert [(label, pin, sense) for label, pin, sense, _ in groups] == [
        ("A (unconditional, positive_unate)", "A", POSITIVE), ("A (unconditional, negative_unate)", "A", NEGATIVE),
        ("B (unconditional, positive_unate)", "B", POSITIVE), ("B (unconditional, negative_unate)", "B", NEGATIVE)]
    senses = {arc.when(): arc.sense for arc in plan.arcs}
    for _, _, sense, chosen in groups:
        assert len(chosen) == 1 and senses[chosen[0][0]] == sense

    unate = CellPlan(kit, kit.cell("sg13g2_a22oi_1"), "typ")
    groups = unate.unconditional([arc.when() for arc in unate.arcs])
    assert [len(chosen) for _, _, _, chosen in groups] == [3, 3, 3, 3]
