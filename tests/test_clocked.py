import re

import pytest
from liberty.parser import parse_liberty

from bidex.base.errors import BidexError, DeckError, MeasureError
from bidex.base.pool import Deck, Pool
from bidex.timing.clocked import (ClockedArc, ClockedDecks, ClockedModel, arc_end_state, arc_energies, arc_event,
                                  arc_start_state, constraint_points, edge_key, hidden_toggles, leakage_states,
                                  leakage_when, read_arc_runs, read_states, read_unloaded, shared_edges,
                                  shipped_arcs, started_event, state_deck, state_json, written_records)
from bidex.timing.constraint_check import grids_of
from bidex.timing.liberty import liberty_text
from bidex.timing.model import EDGES, FRACTIONS, ArcTable, Run
from bidex.timing.sequential import sequential_cell

SLEWS = (0.0186, 0.0966, 2.5074)
LOADS = (0.001, 0.0234, 0.3)


@pytest.fixture(scope="module")
def flop(kit):
    return sequential_cell(kit, "sg13g2_dfrbp_1")


def test_the_flop_has_the_kits_four_output_arcs(kit, flop):
    runs = shipped_arcs(kit, flop, "typ")
    assert len(runs) == 10 and {arc.side for arc in runs if arc.pin == "RESET_B"} == {
        (("CLK", 0), ("D", 0)), (("CLK", 0), ("D", 1)), (("CLK", 1), ("D", 0)), (("CLK", 1), ("D", 1))}
    arcs = {(arc.output, arc.pin, arc.timing_type, arc.sense, arc.edges) for arc in runs}
    assert arcs == {("Q", "CLK", "rising_edge", "non_unate", ("rise", "fall")),
                    ("Q", "RESET_B", "clear", "positive_unate", ("fall",)),
                    ("Q_N", "CLK", "rising_edge", "non_unate", ("rise", "fall")),
                    ("Q_N", "RESET_B", "preset", "negative_unate", ("rise",))}


def test_twelve_leakage_states_leave_out_a_stored_one_under_reset(flop):
    states = leakage_states(flop)
    assert len(states) == 12
    assert all(stored == 0 for inputs, stored in states if inputs["RESET_B"] == 0)
    assert leakage_when(flop, {"CLK": 0, "D": 1, "RESET_B": 1}, 1) == "!CLK&D&RESET_B&Q&!Q_N"


def test_each_hidden_toggle_leaves_the_stored_value_alone(flop):
    for toggle in hidden_toggles(flop):
        levels = dict(toggle.levels)
        if toggle.pin == "CLK":
            assert levels["D"] == toggle.stored and levels["RESET_B"] == 1
        if toggle.pin == "RESET_B":
            assert toggle.stored == 0


@pytest.mark.parametrize("output, edge, stored_before, data_after", [("Q", "rise", 0, 1), ("Q", "fall", 1, 0),
                                                                      ("Q_N", "rise", 1, 0), ("Q_N", "fall", 0, 1)])
def test_a_clock_arc_stores_the_opposite_value_and_ends_in_the_captured_state(flop, output, edge, stored_before,
                                                                               data_after):
    arc = ClockedArc(output, "CLK", "rising_edge", "non_unate", ("rise", "fall"))
    waves, input_edge = arc_event(flop, arc, edge, 0.0966, 0.0234, 1.2)
    assert input_edge == "rise"
    assert waves.corners["D"][0][1] == stored_before and waves.corners["D"][-1][1] == data_after
    inputs, stored = arc_end_state(flop, arc, edge)
    assert stored == data_after and inputs == {"CLK": 1, "D": data_after, "RESET_B": 1}


def test_a_clear_arc_starts_from_a_stored_one(flop):
    arc = ClockedArc("Q", "RESET_B", "clear", "positive_unate", ("fall",))
    waves, input_edge = arc_event(flop, arc, "fall", 0.0966, 0.0234, 1.2)
    assert input_edge == "fall" and waves.corners["D"][0][1] == 1 and waves.corners["RESET_B"][-1][1] == 0
    assert arc_end_state(flop, arc, "fall") == ({"CLK": 0, "D": 1, "RESET_B": 0}, 0)


@pytest.mark.parametrize("whole, size", [(True, 4), (False, 2)])
def test_ci_runs_the_first_and_last_index_point_of_each_axis(flop, whole, size):
    axis, points = constraint_points(flop, flop.constraint_slews, whole)
    assert axis == (flop.constraint_slews if whole else (0.0186, 2.5074))
    tables = {(point.kind, point.edge) for point in points}
    assert tables == {("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"), ("recovery", "rise"),
                      ("removal", "rise"), ("pulse_high", "rise"), ("pulse_low", "fall"), ("clear_pulse", "fall"),
                      ("clear_pulse_clock", "fall")}
    assert len(points) == 6 * size * size + 4 * size


def synthetic_flop(flop):
    arcs = []
    for output, pin, kind, sense, edges in (("Q", "CLK", "rising_edge", "non_unate", ("rise", "fall")),
                                            ("Q", "RESET_B", "clear", "positive_unate", ("fall",))):
        table = ArcTable(pin, sense, "", "", SLEWS, LOADS)
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                for edge in edges:
                    delay = 0.15 + slew * 0.4 + load * 3
                    times = tuple(delay + (fraction - 0.5) * (0.02 + load * 4) for fraction in FRACTIONS)
                    table.runs[(i, j, edge)] = Run(edge, slew, load, times, 0.02, 0.004, 0.004, 1.2)
        arcs.append((output, kind, edges, table))
    axis = (0.0186, 2.5074)
    constraints = [{"kind": "setup", "pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "edge": edge,
                    "index_1": list(axis), "index_2": list(axis), "values": [[0.12, -0.04], [0.57, 0.32]]}
                   for edge in EDGES]
    constraints.append({"kind": "pulse_high", "pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width",
                        "edge": "rise", "index_1": list(axis), "values": [0.109, 4.179]})
    power = [{"pin": pin, "when": "D&RESET_B&Q&!Q_N", "slews": list(SLEWS), "rise": [0.01] * 3, "fall": [0.01] * 3}
             for pin in ("CLK",)]
    return ClockedModel("sg13g2_dfrbp_1", "typ", 1.2, 25.0, flop.area, list(flop.inputs), {"Q": "IQ"},
                        state_json(flop), SLEWS, LOADS, arcs, axis, constraints, {"!CLK&!D&!RESET_B&!Q": 450.0},
                        {pin: (0.0025, 0.0025) for pin in flop.inputs}, {pin: (0.0025, 0.0025) for pin in flop.inputs},
                        {pin: (0.003, 0.003) for pin in flop.inputs},
                        {pin: (0.003, 0.003) for pin in flop.inputs}, power)


def test_the_written_flop_reads_back_with_its_ff_group_clock_and_constraints(kit, flop):
    model = synthetic_flop(flop)
    corner = kit.corner("typ")
    library = parse_liberty(liberty_text(kit.header("typ"), corner, [model], "a synthetic flop"))
    cell = library.get_groups("cell")[0]
    ff = cell.get_groups("ff")[0]
    assert [str(value).strip('"') for value in (ff.get("clocked_on"), ff.get("next_state"), ff.get("clear"))] == \
        ["CLK", "D", "!RESET_B"]
    pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}
    assert str(pins["CLK"].get("clock")) == "true" and pins["D"].get("clock") is None
    kinds = [str(timing.get("timing_type")) for timing in pins["Q"].get_groups("timing")]
    assert kinds == ["rising_edge", "clear"]
    clear = pins["Q"].get_groups("timing")[1]
    assert clear.get_groups("cell_fall") and not clear.get_groups("cell_rise")
    setup = pins["D"].get_groups("timing")
    assert [str(timing.get("timing_type")) for timing in setup] == ["setup_rising"]
    assert str(setup[0].get("related_pin")).strip('"') == "CLK"
    assert [str(table.args[0]) for table in setup[0].groups] == ["bidex_constraint_2x2"] * 2
    assert [table.group_name for table in setup[0].groups] == ["rise_constraint", "fall_constraint"]
    templates = {str(group.args[0]) for group in library.get_groups("lu_table_template")}
    assert {"bidex_constraint_2x2", "bidex_pulse_2"} <= templates


def test_refined_constraint_tables_of_unequal_sizes_each_name_a_template_of_their_own(kit, flop):
    model = synthetic_flop(flop)
    rise = model.constraints[0]
    rise["index_1"] = [0.0186, 1.263, 2.5074]
    rise["values"] = [[0.12, -0.04], [0.35, 0.14], [0.57, 0.32]]
    model.constraints[2]["index_1"] = [0.0186, 0.26748, 2.5074]
    model.constraints[2]["values"] = [0.109, 0.4458, 4.179]
    library = parse_liberty(liberty_text(kit.header("typ"), kit.corner("typ"), [model], "a synthetic flop"))
    templates = {str(group.args[0]): group for group in library.get_groups("lu_table_template")}
    assert {"bidex_constraint_3x2", "bidex_constraint_2x2", "bidex_pulse_3"} <= set(templates)
    refined = templates["bidex_constraint_3x2"]
    assert str(refined.get("variable_1")) == "constrained_pin_transition"
    assert [len(str(refined.get_attributes(f"index_{k}")[0]).split(",")) for k in (1, 2)] == [3, 2]
    pins = {str(pin.args[0]): pin for pin in library.get_groups("cell")[0].get_groups("pin")}
    tables = pins["D"].get_groups("timing")[0].groups
    assert [str(table.args[0]) for table in tables] == ["bidex_constraint_3x2", "bidex_constraint_2x2"]


# LATCH

@pytest.fixture(scope="module")
def latch(kit):
    return sequential_cell(kit, "sg13g2_dlhq_1")


def test_the_latch_writes_its_data_arc_only_while_open(kit, latch):
    arcs = shipped_arcs(kit, latch, "typ")
    data = [arc for arc in arcs if arc.timing_type == "combinational"]
    assert len(data) == 1 and data[0].pin == "D" and data[0].when() == "GATE"
    assert data[0].sdf_cond() == "GATE == 1'b1"
    assert [arc.timing_type for arc in arcs if not arc.side] == ["rising_edge"]


def test_the_latchs_leakage_states_store_the_data_while_open(latch):
    states = leakage_states(latch)
    assert len(states) == 6
    assert all(stored == inputs["D"] for inputs, stored in states if inputs["GATE"] == 1)


def test_the_latchs_data_edges_are_hidden_only_while_closed(latch):
    data = [toggle for toggle in hidden_toggles(latch) if toggle.pin == "D"]
    assert data and all(dict(toggle.levels)["GATE"] == 0 for toggle in data)


def test_the_latch_has_falling_constraints_and_one_pulse(latch):
    _, points = constraint_points(latch, latch.constraint_slews, False)
    assert {(point.kind, point.edge) for point in points} == {
        ("latch_setup", "rise"), ("latch_setup", "fall"), ("latch_hold", "rise"), ("latch_hold", "fall"),
        ("pulse_high", "rise")}


@pytest.mark.parametrize("edge, new", [("rise", 1), ("fall", 0)])
def test_a_latch_data_arc_starts_open_with_the_opposite_value(latch, edge, new):
    arc = ClockedArc("Q", "D", "combinational", "positive_unate", ("rise", "fall"), (("GATE", 1),))
    waves, input_edge = arc_event(latch, arc, edge, 0.0966, 0.0234, 1.2)
    assert input_edge == edge
    assert waves.corners["GATE"][-1][1] == 1 and len(waves.corners["GATE"]) == 3
    assert waves.corners["D"][0][1] == 1 - new and waves.corners["D"][-1][1] == new


# START STATE

@pytest.mark.parametrize("output, edge, stored, data", [("Q", "rise", 0, 1), ("Q_N", "rise", 1, 0)])
def test_a_clock_arc_starts_with_the_opposite_value_stored_and_the_new_data_set(flop, output, edge, stored, data):
    arc = ClockedArc(output, "CLK", "rising_edge", "non_unate", ("rise", "fall"))
    assert arc_start_state(flop, arc, edge) == ({"CLK": 0, "D": data, "RESET_B": 1}, stored)
    waves, input_edge = started_event(flop, arc, edge, 0.0966, 1.2)
    assert input_edge == "rise" and waves.corners["D"] == [("0", data)] and waves.corners["CLK"][-1][1] == 1


def test_a_clear_arc_starts_in_its_side_state(flop):
    arc = ClockedArc("Q", "RESET_B", "clear", "positive_unate", ("fall",), (("CLK", 1), ("D", 0)))
    assert arc_start_state(flop, arc, "fall") == ({"CLK": 1, "D": 0, "RESET_B": 1}, 1)


def run_start_deck(kit, flop, tmp_path, stored_voltages_of):
    """A CLK to Q rise run whose .nodeset comes from the loading transient of the given stored value."""
    corner = kit.corner("typ")
    text, states, nets = state_deck(kit, flop, corner)
    pool = Pool(kit, tmp_path / "build", jobs=1, quiet=True)
    voltages = read_states(pool.run([Deck("states", text)])[0], flop, states, nets, 1.2)
    by_state = {leakage_when(flop, *state): values for state, values in zip(states, voltages)}
    arc = ClockedArc("Q", "CLK", "rising_edge", "non_unate", ("rise", "fall"))
    inputs, _ = arc_start_state(flop, arc, "rise")
    deck = ClockedDecks(kit, flop, corner).arc_deck(arc, "rise", [(0.0966, 0.0234)],
                                                    by_state[leakage_when(flop, inputs, stored_voltages_of)])
    return arc, pool.run([Deck(f"start{stored_voltages_of}", deck)])[0]


def test_the_run_from_its_nodeset_state_reaches_the_captured_value(kit, flop, tmp_path):
    arc, text = run_start_deck(kit, flop, tmp_path, 0)
    runs = read_arc_runs(text, flop, arc, "rise", [(0.0966, 0.0234)], 1.2)
    run, values = runs[(0.0966, 0.0234, "rise")]
    assert values["v_output_start"] < 0.01 and 0.1 < run.delay < 0.3
    assert values["t_end"] > values["t_98"] + 0.1e-9 - 1e-12

    # An output that starts just past a tenth of the swing from its rail fails the read.
    for level, holds in (("1.19e-01", True), ("1.21e-01", False)):
        started = re.sub(r"(v_output_start = )\S+", rf"\g<1>{level}", text)
        if holds:
            read_arc_runs(started, flop, arc, "rise", [(0.0966, 0.0234)], 1.2)
            continue
        with pytest.raises(MeasureError, match="did not hold the start state"):
            read_arc_runs(started, flop, arc, "rise", [(0.0966, 0.0234)], 1.2)


def test_a_nodeset_that_does_not_give_the_start_state_fails(kit, flop, tmp_path):
    # The loading transient of Q = 1 holds Q high with CLK low, so the window's breakpoint on Q past 98 % stops the
    # run at its operating point and the deck fails.
    with pytest.raises(DeckError, match="deck start1 failed \\(error in the log\\)"):
        run_start_deck(kit, flop, tmp_path, 1)


@pytest.mark.parametrize("low, high", [(0.08, 0.09), (0.09, 0.08)])
def test_the_clear_pulse_is_the_wider_of_its_two_clock_states_in_either_order(flop, low, high):
    _, points = constraint_points(flop, flop.constraint_slews, False)
    rest = [point for point in points if point.kind == "clear_pulse"]
    clocked = [point for point in points if point.kind == "clear_pulse_clock"]
    assert len(rest) == len(clocked) == 2
    values = {**{point: low for point in rest}, **{point: high for point in clocked}}
    grid = grids_of(points)[("clear_pulse", "fall")]
    assert grid.kinds == ("clear_pulse", "clear_pulse_clock")
    assert grid.table(values) == [max(low, high)] * 2


# EDGES THAT SWITCH BOTH OUTPUTS

CAPTURE_Q = ClockedArc("Q", "CLK", "rising_edge", "non_unate", ("rise",))
CAPTURE_Q_N = ClockedArc("Q_N", "CLK", "rising_edge", "non_unate", ("fall",))


def test_each_capturing_edge_and_each_clear_of_the_flop_is_shared_by_q_and_q_n(kit, flop):
    shared = shared_edges(flop, shipped_arcs(kit, flop, "typ"))
    assert len(shared) == 6
    for key, sharers in shared.items():
        assert sorted(arc.output for arc, _ in sharers) == ["Q", "Q_N"]
        assert len({arc.pin for arc, _ in sharers}) == 1 and {edge for _, edge in sharers} == {"rise", "fall"}
    assert sum(key[0] == "RESET_B" for key in shared) == 4


@pytest.mark.parametrize("name", ["sg13g2_dfrbpq_1", "sg13g2_dlhq_1"])
def test_a_cell_with_one_output_shares_no_edge(kit, name):
    cell = sequential_cell(kit, name)
    assert shared_edges(cell, shipped_arcs(kit, cell, "typ")) == {}


def charge_values(charge, load_swing=1.2):
    """Results of a run with no leakage, whose edge draws the charge in C from VDD and returns it to VSS."""
    return {"t_in": 0.2e-9, "t_end": 1e-9, "q_supply": -charge, "q_ground": charge, "i_supply_start": 0.0,
            "i_ground_start": 0.0, "v_output_start": 0.0, "v_output_end": load_swing}


def energy_runs(arcs, charges, slew, load):
    return [{(slew, load, arc.edges[0]): (Run(arc.edges[0], slew, load, (), None, 0.0, 0.0, 1.2),
                                          charge_values(charge))} for arc, charge in zip(arcs, charges)]


def test_each_group_of_a_shared_edge_gives_up_half_of_the_unloaded_edge_by_hand(flop):
    slew, load = 0.0966, 0.005
    runs = energy_runs([CAPTURE_Q, CAPTURE_Q_N], [30e-15, 25e-15], slew, load)
    key = edge_key(flop, CAPTURE_Q, "rise")
    assert key == edge_key(flop, CAPTURE_Q_N, "fall")
    leakage = {leakage_when(flop, *arc_end_state(flop, CAPTURE_Q, "rise")): 0.0}
    arc_energies(flop, [CAPTURE_Q, CAPTURE_Q_N], runs, {(key, slew): charge_values(20e-15)}, leakage, 1.2)
    # 1.2 V times 30 fC, less 5 fF times 1.2 V times 1.2 V over two, less half of 1.2 V times 20 fC
    q, q_n = (own[(slew, load, arc.edges[0])][0].energy for own, arc in zip(runs, [CAPTURE_Q, CAPTURE_Q_N]))
    assert q == pytest.approx(0.036 - 0.0036 - 0.012, rel=1e-9)
    assert q_n == pytest.approx(0.030 - 0.0036 - 0.012, rel=1e-9)


def test_an_edge_that_switches_one_output_keeps_its_whole_energy(flop):
    slew, load = 0.0966, 0.005
    runs = energy_runs([CAPTURE_Q], [30e-15], slew, load)
    leakage = {leakage_when(flop, *arc_end_state(flop, CAPTURE_Q, "rise")): 0.0}
    assert arc_energies(flop, [CAPTURE_Q], runs, {}, leakage, 1.2) == {}
    assert runs[0][(slew, load, "rise")][0].energy == pytest.approx(0.036 - 0.0036, rel=1e-9)


def test_a_shared_edge_without_its_unloaded_run_fails(flop):
    slew, load = 0.0966, 0.005
    runs = energy_runs([CAPTURE_Q, CAPTURE_Q_N], [30e-15, 25e-15], slew, load)
    leakage = {leakage_when(flop, *arc_end_state(flop, CAPTURE_Q, "rise")): 0.0}
    key = edge_key(flop, CAPTURE_Q, "rise")
    with pytest.raises(BidexError, match="no unloaded run"):
        arc_energies(flop, [CAPTURE_Q, CAPTURE_Q_N], runs, {(key, 2.5074): charge_values(20e-15)}, leakage, 1.2)


@pytest.mark.parametrize("text", ["", "run 0 rise\nt_in = 1e-10\n", "run 0 rise\nt_in = nan\n"])
def test_a_missing_or_garbled_unloaded_result_fails(flop, text):
    with pytest.raises(MeasureError):
        read_unloaded(text, flop, CAPTURE_Q, "rise", [0.0966], 1.2)


def merged_entries(shares, energies):
    """A per-state clear record and the merged clear and preset records, each of one run."""
    side = (("CLK", 0), ("D", 0))
    clear = ClockedArc("Q", "RESET_B", "clear", "positive_unate", ("fall",), side)
    preset = ClockedArc("Q_N", "RESET_B", "preset", "negative_unate", ("rise",), side)
    entries = []
    for label, arc, when, energy in (("state", clear, "!CLK&!D", energies[0]), (clear.written, clear, "", energies[1]),
                                     (preset.written, preset, "", energies[2])):
        table = ArcTable("RESET_B", arc.sense, when, "", (0.0966,), (0.005,))
        table.runs[(0, 0, arc.edges[0])] = Run(arc.edges[0], 0.0966, 0.005, (), energy, 0.0, 0.0, 1.2)
        shares[id(table.runs[(0, 0, arc.edges[0])])] = 0.01
        entries.append((label, arc, table, None))
    return entries


@pytest.mark.parametrize("left_out, energies", [(2, [0.02, 0.04]), (1, [0.02, 0.06])])
def test_a_merged_record_whose_partner_is_left_out_holds_the_whole_edge(flop, left_out, energies):
    shares = {}
    entries = merged_entries(shares, (0.02, 0.03, 0.05))
    records = written_records(entries, [entries[left_out][0]], shares)
    assert [table.runs[(0, 0, edges[0])].energy for _, _, edges, table in records] == pytest.approx(energies)
    assert entries[1][2].runs[(0, 0, "fall")].energy == 0.03


def test_merged_records_that_are_both_written_keep_their_shares(flop):
    shares = {}
    entries = merged_entries(shares, (0.02, 0.03, 0.05))
    records = written_records(entries, [], shares)
    assert [table.runs[(0, 0, edges[0])].energy for _, _, edges, table in records] == pytest.approx([0.02, 0.03, 0.05])
