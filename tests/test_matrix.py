import json
import os
import re
import subprocess

import pytest

from bidex.base.errors import BidexError
from bidex.base.pool import Pool
from bidex.cellaware.matrix import CLASSES, build_matrix, classify, covers, matrix_for, merge, read_matrix, static_row
from bidex.cellaware.pinfaults import PinFault, pin_faults
from bidex.cellaware.resolve import Entry

AOI22_SHORT = "short net1-net2"
PAGE_ROW = frozenset({"0101", "1010"})
STUCK_AT_PATTERNS = ("0110", "1001", "1100", "0011")


@pytest.fixture(scope="module")
def aoi22_matrix(kit, tmp_path_factory):
    build = tmp_path_factory.mktemp("aoi22")
    cell = kit.cell("sg13g2_a22oi_1")
    return matrix_for(kit, cell, (500.0, 1e3, 1e4), "spice", Pool(kit, build, jobs=4, quiet=True))


# AOI22 CASE

@pytest.mark.parametrize("resistance", [1e3, 500.0])
def test_aoi22_short_net1_net2_is_uncovered(aoi22_matrix, resistance):
    row = aoi22_matrix.defect_class(AOI22_SHORT, resistance)
    assert row.row == PAGE_ROW, f"AOI22 case: row of {AOI22_SHORT} at {resistance:g} Ohm is {sorted(row.row)}"
    assert row.cls == "uncovered", f"AOI22 case: class of {AOI22_SHORT} at {resistance:g} Ohm is {row.cls}"


def test_aoi22_short_net1_net2_is_marginal_at_1k_only(aoi22_matrix):
    at_1k = aoi22_matrix.entries[AOI22_SHORT][1e3]["0101"]
    assert at_1k.voltage == pytest.approx(0.484, abs=0.005)
    assert at_1k.marginal == ("Y",)
    assert aoi22_matrix.entries[AOI22_SHORT][500.0]["0101"].marginal == ()


def test_aoi22_short_net1_net2_is_never_wrong_at_10k(aoi22_matrix):
    row = aoi22_matrix.defect_class(AOI22_SHORT, 1e4)
    assert row.row == frozenset() and row.cls == "never wrong"
    assert aoi22_matrix.entries[AOI22_SHORT][1e4]["1010"].voltage == pytest.approx(1.053, abs=0.005)


def test_four_stuck_at_patterns_detect_every_pin_fault_and_never_the_short(aoi22_matrix):
    faults = aoi22_matrix.faults
    assert len(faults) == 10
    for fault in faults:
        assert fault.row & set(STUCK_AT_PATTERNS), f"{fault.name} is not detected by the four patterns"
    for resistance in aoi22_matrix.resistances:
        row = aoi22_matrix.defect_class(AOI22_SHORT, resistance).row
        assert not row & set(STUCK_AT_PATTERNS)


# SECOND SIMULATION

def test_nand2_short_y_vss_at_00_against_a_deck_written_in_the_test(kit, tmp_path):
    cell = kit.cell("sg13g2_nand2_1")
    matrix = matrix_for(kit, cell, (1e3,), "spice", Pool(kit, tmp_path / "build", jobs=2, quiet=True))
    entry = matrix.entries["short Y-VSS"][1e3]["00"]

    folder = tmp_path / "hand"
    folder.mkdir()
    (folder / ".spiceinit").write_text(kit.spiceinit.read_text() + "\nset num_threads=1\n")
    (folder / "hand.sp").write_text(
        f"* nand2 with Y shorted to ground\n.lib \"{kit.models}\" mos_tt\n.include \"{kit.spice}\"\n.temp 25\n"
        "vdd VDD 0 1.2\nvss VSS 0 0\nx1 Y VSS VSS VDD VSS sg13g2_nand2_1\nrs Y VSS 1k\n"
        ".control\nop\nlet vy = v(y)\nprint vy\n.endc\n.end\n")
    environment = dict(os.environ, PDK_ROOT=str(kit.pdk_root), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    hand = float(re.search(r"vy\s*=\s*(\S+)", done.stdout).group(1))
    assert entry.voltage == pytest.approx(hand, rel=1e-6)
    assert entry.value == (1 if hand >= 0.6 else 0)


# COVERAGE

def fault(row, name="Y/0"):
    pin, stuck = name.split("/")
    return PinFault(pin, int(stuck), frozenset(row), ())


def test_coverage_just_inside_and_just_past_the_subset_limit():
    defect = frozenset({"0101", "1010", "1100"})
    assert covers(frozenset(defect), defect)
    assert covers(frozenset({"0101", "1010"}), defect)
    assert not covers(defect | {"0011"}, defect)
    assert not covers(frozenset({"0101", "0011"}), defect)


def test_an_empty_pin_fault_row_covers_nothing():
    assert not covers(frozenset(), frozenset({"01"}))
    assert classify(frozenset({"01"}), frozenset(), [fault([])]) == ("uncovered", [])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_classes_in_both_orders_of_the_faults(order):
    faults = [fault({"01"}, "A/1"), fault({"01", "10", "11"}, "Y/0")]
    faults = [faults[k] for k in order]
    assert classify(frozenset({"01", "10"}), frozenset(), faults) == ("covered", ["A/1"])
    assert classify(frozenset({"10"}), frozenset(), faults) == ("uncovered", [])
    assert classify(frozenset(), frozenset({"00"}), faults) == ("needs a pair", [])
    assert classify(frozenset(), frozenset(), faults) == ("never wrong", [])


def test_state_dependent_entries_need_a_pair_and_never_detect():
    good = {"0": 1, "1": 0}
    entries = {"0": Entry("X", 0, 0.2, state_dependent=True), "1": Entry("C", 1, 0.9)}
    assert static_row(entries, good) == (frozenset({"1"}), frozenset({"0"}))


def test_equal_rows_merge_and_unequal_rows_do_not():
    rows = {"a": (frozenset({"01"}), frozenset()), "b": (frozenset({"01"}), frozenset()),
            "c": (frozenset({"01"}), frozenset({"10"}))}
    merged = merge(rows)
    assert [row.defects for row in merged] == [["a", "b"], ["c"]]


# MATRIX FILES

def test_matrix_json_round_trip(aoi22_matrix, tmp_path):
    path = tmp_path / "m.json"
    path.write_text(json.dumps(aoi22_matrix.to_json()))
    again = read_matrix(path)
    assert again.defect_class(AOI22_SHORT, 1e3).cls == "uncovered"
    assert again.counts(1e3) == aoi22_matrix.counts(1e3)
    assert set(again.counts(1e3)) == set(CLASSES)


def test_a_garbled_or_missing_matrix_fails(aoi22_matrix, tmp_path):
    with pytest.raises(BidexError, match="cannot read the matrix"):
        read_matrix(tmp_path / "none.json")
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(aoi22_matrix.to_json())[:-40])
    with pytest.raises(BidexError, match=str(path)):
        read_matrix(path)
    data = aoi22_matrix.to_json()
    data["rows"]["1000.0"][0]["class"] = "detected"
    path.write_text(json.dumps(data))
    with pytest.raises(BidexError, match="unknown class"):
        read_matrix(path)


def test_a_c_entry_that_was_not_resolved_stops(kit):
    cell = kit.cell("sg13g2_nand2_1")
    from bidex.cellaware.defects import defect_list
    from bidex.cellaware.switch import switch_table

    defects = [d for d in defect_list(cell) if d.name == "short Y-VSS"]
    table = switch_table(cell, defects)
    with pytest.raises(BidexError, match="not resolved"):
        build_matrix(cell, defects, table, {}, pin_faults(cell.function, cell.inputs, cell.output), (1e3,), "spice")
