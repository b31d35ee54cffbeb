import tomllib
from pathlib import Path

import pytest

from bidex.base.errors import BidexError, MeasureError
from bidex.base.pool import Pool
from bidex.cellaware.defects import defect_list
from bidex.cellaware.sequences import (FRAME, SequenceEntry, behave, check_good_sequences, classify, covers,
                                       frame_strings, frames, frames_from_strings, good_outputs, parse_sequence,
                                       read_sequence_matrix, read_sequences, sequence_faults, sequence_matrix,
                                       sequence_names, sequence_row, sequence_udfm_text, sequences, target_rows)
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


def test_case_udfm_round_trip(flop, case_matrix, tmp_path):
    path = tmp_path / "case.udfm"
    path.write_text(sequence_udfm_text(flop, case_matrix, "bidex_typ"))
    faults = read_udfm(path)[flop.name]
    assert list(faults) == ["open MP1 at 1k", "open MP1 at 10k"]
    conditions, outputs = faults["open MP1 at 1k"][0]
    assert conditions == {"CLK": "0010010", "D": "1111000", "RESET_B": "0111111"}
    assert outputs == {"Q": "1", "Q_N": "0"}
    assert len(target_rows(case_matrix, 1e3)) == 1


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
    assert matrix.rows[1e3][0].row == {("1/0", "Q")} and matrix.rows[1e3][0].cls == "uncovered"


def test_the_sequence_resistances_default_to_the_others():
    from bidex.cli import _parser

    assert _parser().parse_args(["qa", "cells.txt"]).sequence_r_short is None
    assert _parser().parse_args(["qa", "cells.txt", "--sequence-r-short", "1k"]).sequence_r_short == (1000.0,)
