import tomllib
from pathlib import Path

import pytest

from bidex.base.errors import BidexError, DeckError, MeasureError
from bidex.base.pool import Pool
from bidex.cellaware.defects import defect_list
from bidex.cellaware.sequences import (FRAME, RETENTION, Hold, SequenceEntry, SequenceMatrix, SequenceRow,
                                       SequenceTransition, behave, check_good_sequences, classify, covers,
                                       data_inputs, frame_strings, frames, frames_from_strings, good_outputs,
                                       hold_frames, holds, parse_sequence, read_sequence_matrix, read_sequences,
                                       resimulate_sequences, retention_row, retention_times, sequence_faults,
                                       sequence_matrix, sequence_names, sequence_row, sequence_transitions,
                                       sequence_udfm_text, sequences, slowed, run_each, stopped_reason, export_time,
                                       target_rows, udfm_frames)
from bidex.cellaware.udfm import read_udfm
from bidex.timing.sequential import sequential_cell
from tests.test_second_simulation import hand_deck

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def flop(kit):
    return sequential_cell(kit, "sg13g2_dfrbp_1")


@pytest.fixture(scope="module")
def latch(kit):
    return sequential_cell(kit, "sg13g2_dlhq_1")


# SEQUENCES AND FRAMES

def test_sequences_cover_every_start_and_input(flop, latch):
    assert [s.text for s in sequences(flop)] == ["0/00", "0/01", "0/10", "0/11", "1/00", "1/01", "1/10", "1/11"]
    assert [s.text for s in sequences(latch)] == ["0/0", "0/1", "1/0", "1/1"]


def test_flop_frames_clear_then_load_then_cycle(flop):
    levels, loaded = frames(flop, parse_sequence(flop, "1/01"))
    strings = frame_strings(flop, levels)
    assert strings == {"CLK": "0010010", "D": "1111000", "RESET_B": "0111111"}
    assert loaded == 3
    assert frames_from_strings(flop, strings) == levels


def test_latch_frames_have_no_clear(latch):
    levels, loaded = frames(latch, parse_sequence(latch, "0/1"))
    assert frame_strings(latch, levels) == {"D": "000111", "GATE": "010010"}
    assert loaded == 2


@pytest.mark.parametrize("text", ["2/01", "1/0", "1/011", "101", "1/0a", "", "1/01 "])
def test_garbled_sequence_fails(flop, text):
    with pytest.raises(BidexError, match="is not a starting state"):
        parse_sequence(flop, text)


@pytest.mark.parametrize("strings", [
    {"CLK": "0010010", "D": "111100", "RESET_B": "0111111"},
    {"CLK": "0010010", "D": "1111000"},
    {"CLK": "0010010", "D": "1111002", "RESET_B": "0111111"},
    {"CLK": "", "D": "", "RESET_B": ""},
])
def test_garbled_frames_fail(flop, strings):
    with pytest.raises(BidexError, match="same number of 0 and 1 frames"):
        frames_from_strings(flop, strings)


# BEHAVIOUR AND PIN FAULTS

def test_good_outputs_follow_the_clear_and_the_clock(flop, latch):
    good = good_outputs(flop)
    assert {text for text, out in good.items() if out["Q"] == 1} == {"0/11", "1/11"}
    assert all(out["Q_N"] == 1 - out["Q"] for out in good.values())
    assert {text: out["Q"] for text, out in good_outputs(latch).items()} == {"0/0": 0, "0/1": 1, "1/0": 0, "1/1": 1}


def test_a_clock_stuck_active_gives_no_edge(flop):
    levels, _ = frames(flop, parse_sequence(flop, "0/11"))
    assert behave(flop, levels, ("CLK", 1)) == {"Q": 0, "Q_N": 1}


def test_a_state_nothing_sets_is_unknown(latch):
    levels, _ = frames(latch, parse_sequence(latch, "1/1"))
    assert behave(latch, levels, ("GATE", 0)) == {"Q": None}


def test_flop_pin_fault_rows(flop):
    rows = {fault.name: fault.row for fault in sequence_faults(flop)}
    both = lambda texts: frozenset((t, o) for t in texts for o in ("Q", "Q_N"))
    assert rows["D/1"] == both(["0/01", "1/01"])
    assert rows["RESET_B/1"] == both(["0/10", "1/10"])
    assert rows["CLK/0"] == rows["D/0"] == rows["RESET_B/0"] == both(["0/11", "1/11"])
    assert rows["Q/0"] == {("0/11", "Q"), ("1/11", "Q")}
    assert rows["Q_N/0"] == {(t, "Q_N") for t in ("0/00", "0/01", "0/10", "1/00", "1/01", "1/10")}


# SUBSET TEST AND CLASSES

def test_subset_over_pairs_in_both_orders():
    small = frozenset({("1/01", "Q")})
    large = frozenset({("1/01", "Q"), ("1/01", "Q_N")})
    assert covers(small, large)
    assert not covers(large, small)
    assert not covers(frozenset(), large)


def test_subset_compares_like_outputs():
    assert not covers(frozenset({("1/01", "Q")}), frozenset({("1/01", "Q_N"), ("0/01", "Q")}))


def entries_for(cell, good, wrong=()):
    result = {}
    for sequence in sequences(cell):
        result[sequence.text] = {}
        for output in cell.outputs:
            value = good[sequence.text][output]
            if (sequence.text, output) in wrong:
                value = 1 - value
            result[sequence.text][output] = SequenceEntry("good", value, 1.2 * value)
    return result


def loading_for(cell, missed=()):
    result = {}
    for sequence in sequences(cell):
        start = 0 if sequence.text in missed else sequence.start
        result[sequence.text] = {output: cell.output_value(output, start) for output in cell.outputs}
    return result


def test_a_start_the_cell_never_reaches_is_its_own_class(flop):
    good = good_outputs(flop)
    faults = sequence_faults(flop)
    wrong = {("1/01", "Q"), ("1/01", "Q_N")}
    row, unreached = sequence_row(entries_for(flop, good, wrong), loading_for(flop, {"1/01", "1/11"}), flop, good)
    assert row == wrong
    assert unreached == {("1/01", "Q=0 Q_N=1"), ("1/11", "Q=0 Q_N=1")}
    assert classify(row, unreached, faults) == ("loading broken", [])
    covered = row | {("0/11", "Q"), ("1/11", "Q")}
    assert classify(covered, unreached, faults) == ("covered", ["Q/0"])
    row, unreached = sequence_row(entries_for(flop, good, wrong), loading_for(flop), flop, good)
    assert (unreached, classify(row, unreached, faults)) == (frozenset(), ("uncovered", []))


def test_classes_of_rows(flop):
    faults = sequence_faults(flop)
    q0 = frozenset({("0/11", "Q"), ("1/11", "Q")})
    assert classify(q0 | {("0/00", "Q")}, frozenset(), faults) == ("covered", ["Q/0"])
    assert classify(frozenset(), frozenset(), faults) == ("never wrong", [])


# RESULTS

def result_text(cell, vdd, changes=None, drop=None):
    values = {}
    good = good_outputs(cell)
    for index, sequence in enumerate(sequences(cell)):
        for output in cell.outputs:
            values[f"l_s{index}_{output}".lower()] = vdd * cell.output_value(output, sequence.start)
            values[f"f_s{index}_{output}".lower()] = vdd * good[sequence.text][output]
    for name in sequence_names(cell):
        values.setdefault(name, 0.0)
    values.update(changes or {})
    lines = ["sequences 0 1000"] + [f"{name} = {value!r}" for name, value in values.items() if name != drop]
    return "\n".join(lines) + "\n"


def test_good_cell_result_is_read(flop):
    labels = {(s.text, o): "good" for s in sequences(flop) for o in flop.outputs}
    entries, loading = read_sequences(result_text(flop, 1.2), flop, 1.2, labels, "deck")
    check_good_sequences(entries, loading, flop, good_outputs(flop))


def test_good_cell_with_a_wrong_read_stops(flop):
    labels = {(s.text, o): "good" for s in sequences(flop) for o in flop.outputs}
    entries, loading = read_sequences(result_text(flop, 1.2, {"f_s3_q": 0.1}), flop, 1.2, labels, "deck")
    with pytest.raises(MeasureError, match="after 0/11"):
        check_good_sequences(entries, loading, flop, good_outputs(flop))
    entries, loading = read_sequences(result_text(flop, 1.2, {"l_s5_q": 0.0, "l_s5_q_n": 1.2}), flop, 1.2, labels,
                                      "deck")
    with pytest.raises(MeasureError, match="after loading 1/01"):
        check_good_sequences(entries, loading, flop, good_outputs(flop))


def test_missing_or_garbled_result_fails(flop):
    labels = {(s.text, o): "good" for s in sequences(flop) for o in flop.outputs}
    with pytest.raises(MeasureError, match="no value for f_s7_q_n"):
        read_sequences(result_text(flop, 1.2, drop="f_s7_q_n"), flop, 1.2, labels, "deck")
    with pytest.raises(MeasureError, match="cannot read"):
        read_sequences(result_text(flop, 1.2) + "f_s0_q: 1.2\n", flop, 1.2, labels, "deck")
    with pytest.raises(MeasureError, match="0 result blocks"):
        read_sequences("", flop, 1.2, labels, "deck")


def test_marginal_band_reads_the_watched_nets(flop):
    labels = {(s.text, o): "good" for s in sequences(flop) for o in flop.outputs}
    entries, _ = read_sequences(result_text(flop, 1.2, {"f_s0_net5": 0.55}), flop, 1.2, labels, "deck")
    assert entries["0/00"]["Q"].marginal == ("net5",)
    entries, _ = read_sequences(result_text(flop, 1.2, {"f_s0_net5": 0.47}), flop, 1.2, labels, "deck")
    assert entries["0/00"]["Q"].marginal == ()


# THE CASE AND ITS RUN

def case():
    return tomllib.loads((CASES / "dfrbp_open_mp1.toml").read_text())


@pytest.fixture(scope="module")
def case_matrix(kit, flop, tmp_path_factory):
    data = case()
    defects = [d for d in defect_list(flop, r_short=data["resistances"]) if d.name == data["defect"]]
    pool = Pool(kit, tmp_path_factory.mktemp("sequences") / "build", jobs=2, quiet=True)
    return sequence_matrix(kit, flop, "typ", defects, tuple(data["resistances"]), pool)


def test_case_row_and_class(case_matrix):
    data = case()
    expected = {tuple(pair.split(":")) for pair in data["row"]}
    for resistance in data["resistances"]:
        rows = case_matrix.rows[resistance]
        assert [row.defects for row in rows] == [[data["defect"]]]
        assert rows[0].row == expected, f"dfrbp_1 case: row of {data['defect']}"
        assert rows[0].cls == data["class"], f"dfrbp_1 case: class of {data['defect']}"
        assert rows[0].covering == data["covering"]
        assert classify(rows[0].row, rows[0].unreached, case_matrix.faults)[0] == data["stuck_at_class"]
    assert target_rows(case_matrix, 1e3) == []


def test_case_matrix_json_round_trip(flop, case_matrix, tmp_path):
    import json

    path = tmp_path / "matrix.json"
    path.write_text(json.dumps(case_matrix.to_json()))
    again = read_sequence_matrix(path)
    assert again.rows[1e3][0].row == case_matrix.rows[1e3][0].row
    path.write_text(json.dumps({**case_matrix.to_json(), "kind": "patterns"}))
    with pytest.raises(BidexError, match="not a matrix over sequences"):
        read_sequence_matrix(path)


def test_frame_is_one_nanosecond():
    assert FRAME == 1e-9


# SECOND SIMULATION

def hand_cell(kit, name, device, net):
    """The kit's subcircuit as text, with the drain of one device moved behind a 1 GOhm resistor."""
    text = kit.spice.read_text()
    start = text.index(f".subckt {name} ")
    body = text[start:text.index(".ends", start) + len(".ends")]
    line = next(line for line in body.splitlines() if line.startswith(device + " "))
    words = line.split()
    assert words[1] == net
    opened = " ".join([words[0], "cut"] + words[2:]) + f"\nrcut {net} cut 1g"
    return body.replace(line, opened).replace(f".subckt {name} ", ".subckt hand_cell ", 1)


def test_flop_entry_against_a_plain_deck(kit, flop, case_matrix, tmp_path):
    entry = case_matrix.entries["open MP1"][1e3]["1/01"]["Q"]
    load = flop.grid.loads[0]
    # Clear until 1.1 ns, load 1 at the 2.1 ns edge, D falls at 4.1 ns, capture at 5.1 ns
    body = "\n".join([hand_cell(kit, "sg13g2_dfrbp_1", "XP1", "Db"),
                      "vdd VDD 0 1.2", "vss VSS 0 0",
                      "vr RESET_B 0 pwl(0 0 1.1n 0 1.131n 1.2)",
                      "vd D 0 pwl(0 1.2 4.1n 1.2 4.131n 0)",
                      "vc CLK 0 pulse(0 1.2 2.1n 31p 31p 1n 3n)",
                      "x1 Q Q_N CLK D RESET_B VDD VSS hand_cell",
                      f"cq Q 0 {load}p", f"cqn Q_N 0 {load}p", ".tran 10p 7.2n"])
    hand = hand_deck(kit, tmp_path, body, ".meas tran q find v(q) at=7n\n.meas tran qn find v(q_n) at=7n")
    assert hand["q"] > 0.6 and hand["qn"] < 0.6
    assert entry.value == 1 and entry.voltage == pytest.approx(hand["q"], abs=0.02)


def test_latch_entry_against_a_plain_deck(kit, latch, tmp_path):
    defects = [d for d in defect_list(latch) if d.name == "open MP2"]
    pool = Pool(kit, tmp_path / "build", jobs=1, quiet=True)
    matrix = sequence_matrix(kit, latch, "typ", defects, (1e3,), pool)
    entry = matrix.entries["open MP2"][1e3]["1/0"]["Q"]
    load = latch.grid.loads[0]
    # Load 1 at the 1.1 ns pulse, D falls at 3.1 ns, the second pulse opens the latch at 4.1 ns
    body = "\n".join([hand_cell(kit, "sg13g2_dlhq_1", "XP2", "Db"),
                      "vdd VDD 0 1.2", "vss VSS 0 0",
                      "vd D 0 pwl(0 1.2 3.1n 1.2 3.131n 0)",
                      "vg GATE 0 pulse(0 1.2 1.1n 31p 31p 1n 3n)",
                      "x1 Q D GATE VDD VSS hand_cell", f"cq Q 0 {load}p", ".tran 10p 6.2n"])
    hand = hand_deck(kit, tmp_path, body, ".meas tran q find v(q) at=6n")
    assert hand["q"] > 0.6
    assert entry.value == 1 and entry.voltage == pytest.approx(hand["q"], abs=0.02)
    assert matrix.rows[1e3][0].row == {("1/0", "Q")} and matrix.rows[1e3][0].cls == "transition covered"


def test_the_sequence_resistances_default_to_the_others():
    from bidex.cli import _parser

    assert _parser().parse_args(["qa", "cells.txt"]).sequence_r_short is None
    assert _parser().parse_args(["qa", "cells.txt", "--sequence-r-short", "1k"]).sequence_r_short == (1000.0,)


# TRANSITION FAULTS

def test_slowed_keeps_the_old_value_to_the_end_of_the_cycle():
    values = [0, 1, 1, 0, 0, 1, 0]
    ends = (3, 6)
    assert slowed(values, ends, "rise") == [0, 0, 0, 0, 0, 0, 0]
    assert slowed(values, ends, "fall") == [0, 1, 1, 1, 0, 1, 1]
    assert slowed([1, 1, 1, 1, 0, 0, 0], ends, "fall") == [1, 1, 1, 1, 1, 1, 1]
    assert slowed([0, 0, 0, 0, 1, 1, 1], ends, "fall") == [0, 0, 0, 0, 1, 1, 1]
    assert slowed([None, 1, 1, 0], (3,), "rise") == [None, 1, 1, 0]


def test_flop_transition_rows_are_those_of_the_frame_program(flop):
    rows = {fault.name: fault.row for fault in sequence_transitions(flop)}
    both = lambda texts: frozenset((t, o) for t in texts for o in ("Q", "Q_N"))
    assert rows["D/slow-to-fall"] == both(["1/01"])
    assert rows["D/slow-to-rise"] == both(["0/11"])
    assert rows["Q/slow-to-fall"] == {(t, "Q") for t in ("1/00", "1/01", "1/10")}
    assert rows["Q_N/slow-to-rise"] == {(t, "Q_N") for t in ("1/00", "1/01", "1/10")}
    assert rows["CLK/slow-to-rise"] == both(["0/11", "1/11"])
    assert rows["CLK/slow-to-fall"] == frozenset()


def test_latch_transition_rows(latch):
    rows = {fault.name: fault.row for fault in sequence_transitions(latch)}
    assert rows["D/slow-to-fall"] == {("1/0", "Q")} and rows["D/slow-to-rise"] == {("0/1", "Q")}
    assert rows["Q/slow-to-fall"] == {("1/0", "Q")}


@pytest.mark.parametrize("order", [1, -1])
def test_a_transition_row_inside_the_defects_row_covers_it_and_one_outside_does_not(flop, order):
    inside = SequenceTransition("D", "fall", frozenset({("1/01", "Q"), ("1/01", "Q_N")}))
    outside = SequenceTransition("Q", "fall", frozenset({("1/00", "Q"), ("1/01", "Q"), ("1/10", "Q")}))
    row = frozenset({("1/01", "Q"), ("1/01", "Q_N"), ("1/00", "Q_N")})
    assert classify(row, frozenset(), [], [inside, outside][::order]) == ("transition covered", ["D/slow-to-fall"])
    assert classify(row - {("1/01", "Q_N")}, frozenset(), [], [inside, outside][::order]) == ("uncovered", [])


def test_a_stuck_at_fault_comes_before_a_transition_fault(flop):
    faults = sequence_faults(flop)
    q0 = frozenset({("0/11", "Q"), ("1/11", "Q")})
    inside = SequenceTransition("Q", "rise", q0)
    assert classify(q0, frozenset(), faults, [inside]) == ("covered", ["Q/0"])


# RETENTION

def held_reads(cell, wrong_at=None, hold_time=RETENTION):
    reads = {}
    for hold in holds():
        series = []
        for at in retention_times(hold_time) + ([wrong_at] if wrong_at else []):
            volts = {output: 1.2 * cell.output_value(output, hold.start) for output in cell.outputs}
            if wrong_at is not None and at == wrong_at and hold.text(cell) == "1/CLK=0":
                volts["Q"] = 0.1
            series.append((at, volts))
        reads[hold.text(cell)] = series
    return reads


def test_a_state_lost_at_the_hold_counts_and_one_lost_just_after_does_not(flop):
    assert retention_row(held_reads(flop, RETENTION), flop, 1.2, RETENTION) == {("1/CLK=0", "Q", RETENTION)}
    assert retention_row(held_reads(flop, RETENTION * 1.0001), flop, 1.2, RETENTION) == frozenset()
    assert retention_row(held_reads(flop), flop, 1.2, RETENTION) == frozenset()


def test_retention_only_splits_rows_that_are_empty_over_the_frames(flop):
    lost = frozenset({("1/CLK=0", "Q", RETENTION)})
    assert classify(frozenset(), frozenset(), [], [], lost) == ("retention", [])
    assert classify(frozenset({("1/11", "Q")}), frozenset(), [], [], lost) == ("uncovered", [])
    assert classify(frozenset(), frozenset({("1/01", "Q=0 Q_N=1")}), [], [], lost) == ("loading broken", [])


def test_hold_frames_load_then_hold_the_clock(flop, latch):
    levels, loaded = hold_frames(flop, Hold(1, 1))
    assert frame_strings(flop, levels) == {"CLK": "00101", "D": "11111", "RESET_B": "01111"} and loaded == 3
    levels, loaded = hold_frames(latch, Hold(0, 0))
    assert frame_strings(latch, levels) == {"D": "0000", "GATE": "0100"} and loaded == 2


@pytest.mark.parametrize("text", ["10", "ten us", "-1us", "0us", "2ms", "10 uss", ""])
def test_a_garbled_or_out_of_range_retention_fails(text):
    from bidex.cli import _parser

    with pytest.raises(SystemExit):
        _parser().parse_args(["matrix", "sg13g2_dfrbp_1", "--retention", text])


@pytest.mark.parametrize("text, seconds", [("10us", 1e-5), ("1ms", 1e-3), ("500n", 5e-7)])
def test_a_stated_retention_is_read(text, seconds):
    from bidex.cli import _parser

    assert _parser().parse_args(["qa", "cells.txt", "--retention", text]).retention == pytest.approx(seconds)


@pytest.mark.parametrize("text", ["5", "101ns", "0ns", "five ns"])
def test_a_garbled_or_out_of_range_wait_fails(text):
    from bidex.cli import _parser

    with pytest.raises(SystemExit):
        _parser().parse_args(["qa", "cells.txt", "--read-wait", text])


def test_a_read_that_moves_after_the_wait_is_marked(flop):
    labels = {(s.text, o): "good" for s in sequences(flop) for o in flop.outputs}
    entries, _ = read_sequences(result_text(flop, 1.2, {"w_s3_q": 0.55}), flop, 1.2, labels, "deck")
    assert entries["0/11"]["Q"].moved and not entries["0/11"]["Q_N"].moved
    entries, _ = read_sequences(result_text(flop, 1.2, {"w_s3_q": 0.65}), flop, 1.2, labels, "deck")
    assert not entries["0/11"]["Q"].moved
    with pytest.raises(MeasureError, match="no value for w_s7_q_n"):
        read_sequences(result_text(flop, 1.2, drop="w_s7_q_n"), flop, 1.2, labels, "deck")


# THE HOLD CASE

def hold_case():
    return tomllib.loads((CASES / "dfrbp_open_mp11_hold.toml").read_text())


@pytest.fixture(scope="module")
def hold_matrix(kit, flop, tmp_path_factory):
    data = hold_case()
    defects = [d for d in defect_list(flop, r_short=data["resistances"]) if d.name == data["defect"]]
    pool = Pool(kit, tmp_path_factory.mktemp("hold") / "build", jobs=2, quiet=True)
    return sequence_matrix(kit, flop, "typ", defects, tuple(data["resistances"]), pool, data["retention"])


def test_hold_case_is_never_wrong_in_any_hold(hold_matrix):
    data = hold_case()
    for resistance in data["resistances"]:
        [row] = hold_matrix.rows[resistance]
        assert sorted(f"{s}:{o}" for s, o in row.row) == data["row"]
        assert sorted(f"{h}:{o}" for h, o, _ in row.retained) == data["lost"]
        assert row.cls == data["class"]
        assert set(hold_matrix.retention[data["defect"]][resistance]) == {"0/CLK=0", "0/CLK=1", "1/CLK=0",
                                                                          "1/CLK=1"}


# UDFM

def made_up_matrix(flop):
    good = good_outputs(flop)
    dependent = SequenceRow(["open MP1"], frozenset({("1/01", "Q"), ("1/01", "Q_N")}), frozenset(), "uncovered")
    plain = SequenceRow(["short Q-net10"], frozenset({("0/11", "Q"), ("1/11", "Q")}), frozenset(), "uncovered")
    lost = SequenceRow(["open MP11"], frozenset(), frozenset(), "retention",
                       retained=frozenset({("1/CLK=0", "Q", 1e-6), ("1/CLK=0", "Q_N", 1e-5)}))
    # Q drifts low by 1 us, and Q_N reads wrong only at 10 us, so the test is exported at 10 us
    reads = [(1e-7, {"Q": 1.2, "Q_N": 0.0}), (1e-6, {"Q": 0.3, "Q_N": 0.5}), (1e-5, {"Q": 0.1, "Q_N": 1.1})]
    return SequenceMatrix(flop.name, data_inputs(flop), list(flop.outputs), (1e3,), good, {}, {}, [],
                          {1e3: [dependent, plain, lost]}, retention={"open MP11": {1e3: {"1/CLK=0": reads}}})


def test_udfm_tests_mark_the_loading_the_cycles_and_the_hold(flop, tmp_path):
    path = tmp_path / "made_up.udfm"
    path.write_text(sequence_udfm_text(flop, made_up_matrix(flop), "bidex_typ", 1.2))
    faults = read_udfm(path)[flop.name]
    assert list(faults) == ["open MP1 at 1k", "short Q-net10 at 1k", "open MP11 at 1k"]

    [dependent] = faults["open MP1 at 1k"]
    assert dependent.conditions == {"CLK": "0010010", "D": "1111000", "RESET_B": "0111111"}
    assert dependent.load is None and dependent.cycles == {"load": "4", "test": "3"}
    assert dependent.outputs == {"Q": "1", "Q_N": "0"} and dependent.read == {"time": "0.9 ns after CLK falls"}

    first, second = faults["short Q-net10 at 1k"]
    assert first.load == {"CLK": "0010", "D": "0000", "RESET_B": "0111"}
    assert first.conditions == {"CLK": "010", "D": "111", "RESET_B": "111"} and first.cycles is None
    assert second.load == {"CLK": "0010", "D": "1111", "RESET_B": "0111"}

    [held] = faults["open MP11 at 1k"]
    assert held.load == {"CLK": "0010", "D": "1111", "RESET_B": "0111"} and held.conditions is None
    assert held.hold == {"CLK": "0", "D": "1", "RESET_B": "1", "time": "10 us"}
    assert held.outputs == {"Q": "0", "Q_N": "1"}
    levels, hold_time = udfm_frames(flop, "open MP11 at 1k", held)
    assert frame_strings(flop, levels) == {"CLK": "00100", "D": "11111", "RESET_B": "01111"}
    assert hold_time == pytest.approx(1e-5)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('"time" : "10 us"; }', '}', 1), "hold time '' is not a positive time"),
    (lambda text: text.replace('"CLK" : 0; "D" : 1;', '"CLK" : 0;', 1), "not a level of every input"),
    (lambda text: text.replace('"load" : 4;', '"load" : 5;', 1), "gives cycles"),
])
def test_a_garbled_sequential_udfm_test_fails(kit, flop, tmp_path, change, message):
    path = tmp_path / "garbled.udfm"
    path.write_text(change(sequence_udfm_text(flop, made_up_matrix(flop), "bidex_typ", 1.2)))
    faults = read_udfm(path)[flop.name]
    defects = defect_list(flop, r_short=(1e3,))
    with pytest.raises(BidexError, match=message):
        resimulate_sequences(kit, flop, kit.corner("typ"), faults, defects, (1e3,), None)


def test_a_test_with_neither_conditions_nor_hold_fails(flop, tmp_path):
    path = tmp_path / "bare.udfm"
    text = sequence_udfm_text(flop, made_up_matrix(flop), "bidex_typ", 1.2)
    start = text.index("          Conditions {")
    path.write_text(text[:start] + text[text.index("\n", start) + 1:])
    with pytest.raises(BidexError, match="where Conditions or Hold was expected"):
        read_udfm(path)


# SECOND SIMULATION OF A HOLD

def test_latch_hold_against_a_plain_deck(kit, latch, tmp_path):
    defects = [d for d in defect_list(latch, r_short=(1e3,)) if d.name == "short GATE_B-net9"]
    pool = Pool(kit, tmp_path / "build", jobs=1, quiet=True)
    matrix = sequence_matrix(kit, latch, "typ", defects, (1e3,), pool)
    reads = matrix.retention["short GATE_B-net9"][1e3]["0/GATE=0"]
    at, volts = reads[-1]
    load = latch.grid.loads[0]
    text = kit.spice.read_text()
    start = text.index(".subckt sg13g2_dlhq_1 ")
    body = text[start:text.index(".ends", start) + len(".ends")].replace(".subckt sg13g2_dlhq_1 ", ".subckt hand_cell ")
    body = body.replace(".ends", "rshort GATE_B net9 1k\n.ends")
    # Load 0 with the 1.1 ns pulse, then hold GATE low for 10 us from 3 ns, with a step ten times finer
    deck = "\n".join([body, "vdd VDD 0 1.2", "vss VSS 0 0", "vd D 0 0",
                      "vg GATE 0 pwl(0 0 1.1n 0 1.131n 1.2 2.1n 1.2 2.131n 0)",
                      "x1 Q D GATE VDD VSS hand_cell", f"cq Q 0 {load}p", ".tran 10p 10.0032u 0 1n"])
    hand = hand_deck(kit, tmp_path, deck, ".meas tran q find v(q) at=10.003u")
    assert at == pytest.approx(1e-5)
    assert volts["Q"] == pytest.approx(hand["q"], abs=0.02)
    assert [row.cls for row in matrix.rows[1e3]] == ["retention"]


# HOLDS THAT NGSPICE STOPS

def test_a_stopped_hold_is_never_taken_as_kept():
    stopped = frozenset({("0/CLK=1", "doAnalyses: TRAN:  Timestep too small")})
    lost = frozenset({("1/CLK=0", "Q", RETENTION)})
    assert classify(frozenset(), frozenset(), [], [], frozenset(), stopped) == ("hold stopped", [])
    assert classify(frozenset(), frozenset(), [], [], lost, stopped) == ("retention", [])
    assert classify(frozenset({("1/11", "Q")}), frozenset(), [], [], frozenset(), stopped) == ("uncovered", [])


class StoppingPool:
    """Answers every deck but those named, which fail as ngspice's stop does, one failure a call."""

    def __init__(self, failing):
        self.failing = failing
        self.calls = []

    def run(self, decks):
        self.calls.append([deck.name for deck in decks])
        for deck in decks:
            if deck.name in self.failing:
                raise DeckError(f"deck {deck.name} failed (exit status 1, error in the log): /runs/w0/{deck.name}.sp, "
                                f"log /runs/w0/{deck.name}.log\n    doAnalyses: TRAN:  Timestep too small; time = 1e-07",
                                deck=f"/runs/w0/{deck.name}.sp")
        return [f"result of {deck.name}" for deck in decks]


@pytest.mark.parametrize("failing", [{"b"}, {"a", "c"}, set()])
def test_each_deck_gives_its_result_or_its_stop_in_any_order(failing):
    from bidex.base.pool import Deck

    decks = [Deck(name, "") for name in ("a", "b", "c")]
    outcomes = run_each(StoppingPool(failing), decks)
    for deck, outcome in zip(decks, outcomes):
        if deck.name in failing:
            assert isinstance(outcome, DeckError)
            assert stopped_reason(outcome) == "doAnalyses: TRAN:  Timestep too small; time = 1e-07"
        else:
            assert outcome == f"result of {deck.name}"


def test_a_failure_that_names_no_deck_of_the_batch_stops():
    from bidex.base.pool import Deck

    class OtherPool:
        def run(self, decks):
            raise DeckError("deck name 'x y' is not safe as a file name", deck="x y")

    with pytest.raises(DeckError, match="not safe"):
        run_each(OtherPool(), [Deck("a", "")])


def test_a_lost_hold_is_exported_at_the_latest_read_where_every_lost_output_is_wrong(flop):
    hold = Hold(1, 0)
    reads = [(1e-7, {"Q": 0.2, "Q_N": 0.1}), (1e-6, {"Q": 0.3, "Q_N": 0.9}), (1e-5, {"Q": 0.8, "Q_N": 1.0})]
    assert export_time(flop, reads, hold, ["Q"], 1.2) == 1e-6
    assert export_time(flop, reads, hold, ["Q", "Q_N"], 1.2) == 1e-6
    assert export_time(flop, reads[:1], hold, ["Q"], 1.2) == 1e-7
    with pytest.raises(BidexError, match="no read at which Q, Q_N all read wrong"):
        export_time(flop, reads[2:], hold, ["Q", "Q_N"], 1.2)
