import csv
import dataclasses
from pathlib import Path

import pytest

from bidex import cli
from bidex.base.errors import BidexError
from bidex.base.kit import Kit
from bidex.base.switches import good_values, network, settle
from bidex.cellaware.defects import defect_list
from bidex.cellaware.switch import claim_misses, format_table, label, merge_rows, switch_table

CASE = Path(__file__).parent / "cases" / "nand2_switch_table.csv"
CLAIM = ("good", "Z", "C")


def read_case(path):
    with path.open() as stream:
        lines = [line for line in stream if not line.startswith("#")]
    return [(row["defects"].split(" + "), {key: value for key, value in row.items() if key != "defects"})
            for row in csv.DictReader(lines)]


@pytest.fixture(scope="module")
def kit():
    return Kit()


def shown(table, good):
    return {name: {pattern: str(good[pattern]) if entry == "good" else entry for pattern, entry in row.items()}
            for name, row in table.items()}


def miss_text(cell, misses):
    return "; ".join(f"{cell.name} {name} at {pattern}: {entry}" for name, pattern, entry in misses)


# NAND2 TABLE

@pytest.fixture(scope="module")
def nand2(kit):
    cell = kit.cell("sg13g2_nand2_1")
    return cell, switch_table(cell, defect_list(cell))


def test_nand2_good(nand2):
    cell, _ = nand2
    assert good_values(cell) == {"00": 1, "01": 1, "10": 1, "11": 0}


@pytest.mark.parametrize("names, row", read_case(CASE), ids=lambda value: " + ".join(value) if isinstance(value, list) else "")
def test_nand2_row(nand2, names, row):
    cell, table = nand2
    good = good_values(cell)
    for name in names:
        assert shown(table, good)[name] == row, name
    groups = [set(group) for group, _ in merge_rows(table)]
    assert set(names) in groups


def test_nand2_merge_groups(nand2):
    cell, table = nand2
    good = good_values(cell)
    page = {frozenset(names): row for names, row in read_case(CASE)}
    merged = {frozenset(names): shown({"row": row}, good)["row"] for names, row in merge_rows(table)}
    assert merged == page


def test_nand2_format(nand2):
    cell, table = nand2
    lines = format_table(cell, table).splitlines()
    assert lines[0].startswith("sg13g2_nand2_1")
    assert lines[2].split() == ["1", "1", "1", "0", "good", "cell"]
    assert "1 1 1 Z open MN1 + open MN0".split() in [line.split() for line in lines]
    assert "1 C 1 C short net1-VDD".split() in [line.split() for line in lines]
    assert len(lines) == 3 + len(merge_rows(table))


# SWITCH CLAIM

@pytest.mark.parametrize("name", ["sg13g2_nand2_1", "sg13g2_a22oi_1"])
def test_switch_claim(kit, name):
    cell = kit.cell(name)
    misses = claim_misses(cell, switch_table(cell, defect_list(cell)))
    assert not misses, miss_text(cell, misses)


def test_inverter_exercise(kit):
    cell = kit.cell("sg13g2_inv_1")
    defects = defect_list(cell)
    kinds = [defect.kind for defect in defects]
    assert (kinds.count("open"), kinds.count("stuck_on"), kinds.count("short")) == (2, 2, 2)
    table = switch_table(cell, defects)
    assert all(entry in CLAIM for row in table.values() for entry in row.values())
    assert shown(table, good_values(cell)) == {
        "open MN0": {"0": "1", "1": "Z"},
        "open MP0": {"0": "Z", "1": "0"},
        "on MN0": {"0": "C", "1": "0"},
        "on MP0": {"0": "1", "1": "C"},
        "short Y-VDD": {"0": "1", "1": "C"},
        "short Y-VSS": {"0": "C", "1": "0"},
    }


def test_miss_is_reported(kit):
    cell = kit.cell("sg13g2_mux2_1")
    table = switch_table(cell, defect_list(cell))
    misses = claim_misses(cell, table)
    assert ("short X-Sb", "100", "X") in misses
    assert all(entry not in CLAIM for _, _, entry in misses)
    assert "X" in format_table(cell, table).split()


# RAIL PATH RULE

def unequal(cell, name, pattern):
    defect = {defect.name: defect for defect in defect_list(cell)}[name]
    return settle(cell, network(cell, defect), pattern)


def test_rail_path_in_output_stage(kit):
    # The output alone says good here, and only the path through net1 makes the entry C.
    cell = kit.cell("sg13g2_nand2_1")
    settled = unequal(cell, "short net1-VDD", "01")
    assert settled.status["Y"] == 1
    assert settled.rail_path
    assert label(settled, "Y", 1) == "C"
    assert label(unequal(cell, "short net1-VDD", "00"), "Y", 1) == "good"


def test_rail_path_in_first_stage(kit):
    cell = kit.cell("sg13g2_xnor2_1")
    settled = unequal(cell, "short net1-VSS", "00")
    assert settled.status["Y"] == 1
    assert settled.status["net1"] == "C"
    assert label(settled, "Y", 1) == "C"


# STAGES IN SERIES

def test_internal_stage_labels(kit):
    cell = kit.cell("sg13g2_buf_8")
    table = switch_table(cell, defect_list(cell))
    assert table["open MN0"] == {"0": "good", "1": "Z"}
    assert table["short net1-VSS"] == {"0": "C", "1": "good"}
    assert table["short X-net1"] == {"0": "X", "1": "X"}


def test_finger_open_is_good(kit):
    cell = kit.cell("sg13g2_buf_8")
    table = switch_table(cell, defect_list(cell, opens=False, shorts=False, fingers=True))
    assert len(table) == 16
    assert all(entry == "good" for row in table.values() for entry in row.values())


@pytest.mark.parametrize("name", ["sg13g2_a221oi_1", "sg13g2_mux2_1", "sg13g2_xnor2_1", "sg13g2_nor3_2", "sg13g2_buf_8"])
def test_good_network_matches_liberty(kit, name):
    cell = kit.cell(name)
    assert len(good_values(cell)) == 2 ** len(cell.inputs)


# GOOD FUNCTION

def test_good_function_mismatch(kit):
    cell = dataclasses.replace(kit.cell("sg13g2_nand2_1"), function="(A*B)")
    with pytest.raises(BidexError, match="sg13g2_nand2_1"):
        good_values(cell)
    with pytest.raises(BidexError, match="sg13g2_nand2_1"):
        switch_table(cell, defect_list(cell))


def test_function_with_stray_pin(kit):
    cell = dataclasses.replace(kit.cell("sg13g2_nand2_1"), function="!(A*C)")
    with pytest.raises(BidexError, match="sg13g2_nand2_1"):
        good_values(cell)


# COMMAND

def test_cli_writes_table(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "switch", "sg13g2_nand2_1"]) == 0
    out = capsys.readouterr().out
    assert (tmp_path / "switch" / "sg13g2_nand2_1.txt").read_text() == out
    assert "1 C 1 C short net1-VDD".split() in [line.split() for line in out.splitlines()]
