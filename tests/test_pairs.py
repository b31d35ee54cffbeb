import tomllib
from pathlib import Path

import pytest

from bidex.base.errors import BidexError, MeasureError
from bidex.base.pool import Pool
from bidex.cellaware.defects import defect_list
from bidex.cellaware.matrix import matrix_for, read_matrix, write_matrix
from bidex.cellaware.pairs import (CAPTURE, SWITCH_AT, TransitionFault, candidates, capture_time, pair_class,
                                   pair_deck, pair_names, read_pairs, transition_faults)
from bidex.cellaware.resolve import Entry
from bidex.cellaware.udfm import UdfmTest, read_udfm, resimulate
from tests.test_second_simulation import hand_deck

CASES = Path(__file__).parent / "cases"


def case():
    return tomllib.loads((CASES / "nand2_open_pair.toml").read_text())


@pytest.fixture(scope="module")
def nand2(kit):
    return kit.cell("sg13g2_nand2_1")


@pytest.fixture(scope="module")
def nand2_matrix(kit, nand2, tmp_path_factory):
    pool = Pool(kit, tmp_path_factory.mktemp("pairs") / "build", jobs=4, quiet=True)
    return matrix_for(kit, nand2, tuple(case()["resistances"]), "spice", pool)


# TRANSITION FAULTS

def test_nand2_transition_pair_sets(nand2):
    sets = {fault.name: fault.pairs for fault in transition_faults(nand2)}
    data = case()
    assert sets[data["fault"]] == {tuple(pair) for pair in data["fault_pairs"]}
    assert sets["A/slow-to-rise"] == {("00", "11"), ("01", "11")}
    assert sets["B/slow-to-fall"] == {("01", "10"), ("11", "10")}


def test_pair_subset_in_both_orders():
    small = TransitionFault("A", "fall", frozenset({("11", "01")}))
    large = TransitionFault("A", "fall", frozenset({("10", "01"), ("11", "01")}))
    assert pair_class(frozenset({("10", "01"), ("11", "01")}), [small]) == ("pair covered", ["A/slow-to-fall"])
    assert pair_class(frozenset({("11", "01")}), [large]) == ("pair target", [])
    assert pair_class(frozenset(), [small]) == ("never wrong", [])
    assert pair_class(frozenset({("11", "01")}), [TransitionFault("B", "rise", frozenset())]) == ("pair target", [])


# CANDIDATES AND CAPTURE

def test_candidates_need_a_driven_complement():
    good = {"00": 1, "01": 1, "10": 1, "11": 0}
    entries = {"00": Entry("good", 1), "01": Entry("Z"), "10": Entry("good", 1), "11": Entry("good", 0)}
    assert candidates(entries, good) == [("11", "01")]
    # A state-dependent 11 becomes a p2 itself, and nothing is left to drive Y to 0 before 01
    entries["11"] = Entry("C", 0, 0.5, state_dependent=True)
    assert candidates(entries, good) == [("00", "11"), ("10", "11")]


@pytest.mark.parametrize("text", ["0", "-10n", "ten", "", "10 ms", "2us", "nan"])
def test_a_capture_that_is_not_a_positive_time_fails(text):
    with pytest.raises(BidexError, match="capture time"):
        capture_time(text)


def test_capture_reads_units():
    assert capture_time("10ns") == capture_time("10n") == pytest.approx(1e-8)
    assert capture_time("1e-8") == pytest.approx(1e-8)


@pytest.mark.parametrize("pairs", [[("", "01")], [("01",)], [("11", "01"), ("111", "01")], [("01", "01")], []])
def test_a_candidate_list_without_p1_fails(kit, nand2, pairs):
    defect = next(d for d in defect_list(nand2) if d.name == "open MP0")
    with pytest.raises(BidexError, match="candidate|at least one"):
        pair_deck(kit, nand2, kit.corner("typ"), defect, 1e3, pairs, CAPTURE, 0.001)


def result_text(nand2, count, header=None):
    names = pair_names(nand2, count)
    return f"pairs {count if header is None else header}\n" + "".join(f"{name} = 0.0\n" for name in names)


def test_a_deck_whose_copies_disagree_with_its_candidates_fails(nand2):
    pairs = [("11", "01"), ("11", "10")]
    labels = {"01": "Z", "10": "Z"}
    assert len(read_pairs(result_text(nand2, 2), nand2, pairs, 1.2, labels, "deck")) == 2
    with pytest.raises(MeasureError, match="holds 3 copies"):
        read_pairs(result_text(nand2, 3, header=2), nand2, pairs, 1.2, labels, "deck")
    with pytest.raises(MeasureError, match="says 1"):
        read_pairs(result_text(nand2, 1), nand2, pairs, 1.2, labels, "deck")
    with pytest.raises(MeasureError, match="0 result blocks"):
        read_pairs("", nand2, pairs, 1.2, labels, "deck")


# THE NAND2 CASE

def test_nand2_case_pair_row_and_class(nand2_matrix):
    data = case()
    for resistance in data["resistances"]:
        row = nand2_matrix.defect_class(data["defect"], resistance)
        assert row.cls == "needs a pair"
        assert row.pair_row == {tuple(pair) for pair in data["pair_row"]}, f"nand2 case: pair row of {data['defect']}"
        assert row.pair_cls == data["pair_class"], f"nand2 case: pair class of {data['defect']}"


def test_matrix_first_line_gives_the_capture(nand2, nand2_matrix, tmp_path):
    text = write_matrix(nand2, nand2_matrix, tmp_path)
    assert text.splitlines()[0].endswith("R_short = 1 kOhm, 10 kOhm, capture 10 ns, model spice, corner typ")
    again = read_matrix(tmp_path / "matrix" / "typ" / "sg13g2_nand2_1.json")
    assert again.defect_class("open MP0", 1e3).pair_row == {("11", "01")}
    assert again.capture == CAPTURE


def test_pair_targets_export_and_resimulate(kit, nand2, nand2_matrix, tmp_path):
    write_matrix(nand2, nand2_matrix, tmp_path)
    faults = read_udfm(tmp_path / "matrix" / "typ" / "sg13g2_nand2_1.udfm")["sg13g2_nand2_1"]
    test = faults["open MP0 at 1k"][0]
    assert test.conditions == {"A": "10", "B": "11"} and test.outputs == {"Y": "0"}
    pool = Pool(kit, tmp_path / "build", jobs=2, quiet=True)
    checks = resimulate(kit, nand2, kit.corner("typ"), {"open MP0 at 1k": faults["open MP0 at 1k"]},
                        defect_list(nand2), nand2_matrix.resistances, pool)
    assert [(check.pattern, check.read, check.pair) for check in checks] == [("(11, 01)", 0, True)]


def test_mixed_cycles_in_one_fault_fail(kit, nand2, tmp_path):
    tests = [UdfmTest({"A": "10", "B": "11"}, {"Y": "0"}), UdfmTest({"A": "1", "B": "1"}, {"Y": "0"})]
    with pytest.raises(BidexError, match="mixes tests"):
        resimulate(kit, nand2, kit.corner("typ"), {"open MP0 at 1k": tests}, defect_list(nand2), (1e3,),
                   Pool(kit, tmp_path / "build", jobs=1, quiet=True))


# SECOND SIMULATION

def test_pair_entry_against_a_deck_with_one_copy(kit, nand2, nand2_matrix, tmp_path):
    entry = nand2_matrix.pair_entries["open MP0"][1e3][("11", "01")]
    ramp = nand2.grid.slews[1] / 0.6
    load = nand2.grid.loads[0]
    read_at = (SWITCH_AT + CAPTURE) * 1e9
    # MP0 is written out with its drain behind 1 GOhm, and A falls with a PULSE that never returns
    body = "\n".join([".subckt hand_nand Y A B VDD VSS",
                      "XP0 cut A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06",
                      "rcut Y cut 1g",
                      "XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06",
                      "XN0 Y A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06",
                      "XN1 net1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06",
                      ".ends", "vdd VDD 0 1.2", "vss VSS 0 0", "vb B 0 1.2",
                      f"va A 0 pulse(1.2 0 1n {ramp}n {ramp}n 100n 200n)",
                      "x1 Y A B VDD VSS hand_nand", f"cy Y 0 {load}p", f".tran 10p {read_at + 2}n"])
    measures = "\n".join(f".meas tran y{k} find v(y) at={read_at + shift}n" for k, shift in enumerate((-1, 0, 1)))
    hand = hand_deck(kit, tmp_path, body, measures)
    assert entry.value == 0 and hand["y1"] < 0.6
    assert entry.voltage == pytest.approx(hand["y1"], abs=0.01)
    assert abs(hand["y2"] - hand["y0"]) < 0.005


# TOY AOI22 OPENS

def pair_split(matrix, resistance):
    rows = [row for row in matrix.rows[resistance] if row.cls == "needs a pair"]
    opens = sorted(name for row in rows for name in row.defects)
    return opens, matrix.pair_counts(resistance)


def test_aoi22_opens_in_the_linear_run(kit):
    cell = kit.cell("sg13g2_a22oi_1")
    matrix = matrix_for(None, cell, (0.5,), "linear")
    opens, counts = pair_split(matrix, 0.5)
    assert opens == sorted(f"open {d.name}" for d in cell.devices)
    assert counts == {"pair covered": 0, "pair target": 8, "never wrong": 0}


def test_aoi22_opens_in_ngspice(kit, tmp_path):
    cell = kit.cell("sg13g2_a22oi_1")
    matrix = matrix_for(kit, cell, (1e3, 1e4), "spice", Pool(kit, tmp_path / "build", jobs=4, quiet=True))
    linear = matrix_for(None, cell, (0.5,), "linear")
    for resistance in (1e3, 1e4):
        opens, counts = pair_split(matrix, resistance)
        assert len(opens) == 8 and all(name.startswith("open ") for name in opens)
        assert counts == {"pair covered": 0, "pair target": 8, "never wrong": 0}
        for name in opens:
            assert matrix.defect_class(name, resistance).pair_row == linear.defect_class(name, 0.5).pair_row
