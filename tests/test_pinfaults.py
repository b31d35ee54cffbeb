import itertools

import pytest

from bidex.base.errors import BidexError
from bidex.base.function import input_patterns
from bidex.cellaware.pinfaults import PinFault, cell_pin_faults, collapse, good_row, pin_faults

# Collapsed and uncollapsed counts of "Gate strength aware ATPG modeling", Table II
TABLE_II = (
    ("sg13g2_and2_1", 4, 6),
    ("sg13g2_or2_1", 4, 6),
    ("sg13g2_buf_1", 2, 4),
    ("sg13g2_inv_1", 2, 4),
    ("sg13g2_mux2_1", 8, 8),
    ("sg13g2_nor2_1", 4, 6),
    ("sg13g2_nand2_1", 4, 6),
    ("sg13g2_xnor2_1", 6, 6),
    ("sg13g2_xor2_1", 6, 6),
)

AOI22 = "sg13g2_a22oi_1"

AOI22_ROWS = {
    "A1/0": {"1100", "1101", "1110"},
    "A1/1": {"0100", "0101", "0110"},
    "A2/0": {"1100", "1101", "1110"},
    "A2/1": {"1000", "1001", "1010"},
    "B1/0": {"0011", "0111", "1011"},
    "B1/1": {"0001", "0101", "1001"},
    "B2/0": {"0011", "0111", "1011"},
    "B2/1": {"0010", "0110", "1010"},
    "Y/0": {"0000", "0001", "0010", "0100", "0101", "0110", "1000", "1001", "1010"},
    "Y/1": {"0011", "0111", "1011", "1100", "1101", "1110", "1111"},
}

# Keep these sets in the kit's A1 A2 B1 B2 order, not the page's: in the kit the short from net1
# to net2 is wrong at 0101 and 1010, so the stuck-at set that never applies it is the one below.
STUCK_AT_SET = {"0110", "1001", "1100", "0011"}
SHORT_ROW = {"0101", "1010"}


@pytest.fixture(scope="module")
def aoi22(kit):
    return {fault.name: fault for fault in cell_pin_faults(kit, AOI22)}


# PATTERNS

def test_patterns_count_with_the_first_input_leftmost():
    assert input_patterns(["A", "B"]) == ("00", "01", "10", "11")
    assert input_patterns(["A1", "A2", "B1", "B2"])[:3] == ("0000", "0001", "0010")
    assert len(input_patterns(["A0", "A1", "S"])) == 8


def test_good_row_follows_the_function():
    assert good_row("!((A1*A2)+(B1*B2))", ["A1", "A2", "B1", "B2"]) == tuple(
        0 if (a1 and a2) or (b1 and b2) else 1 for a1, a2, b1, b2 in itertools.product((0, 1), repeat=4))
    assert good_row("(!S*A0)+(S*A1)", ["A0", "A1", "S"]) == (0, 0, 0, 1, 1, 0, 1, 1)


# TABLE II

@pytest.mark.parametrize("name, collapsed, uncollapsed", TABLE_II, ids=[row[0] for row in TABLE_II])
def test_table_ii_counts(kit, name, collapsed, uncollapsed):
    faults = cell_pin_faults(kit, name)
    assert len(faults) == uncollapsed
    assert len(collapse(faults)) == collapsed


def test_and2_input_stuck_at_0_joins_the_output_stuck_at_0(kit):
    classes = collapse(cell_pin_faults(kit, "sg13g2_and2_1"))
    assert [[fault.name for fault in members] for members in classes] == [["A/0", "B/0", "X/0"], ["A/1"], ["B/1"], ["X/1"]]


def test_faults_come_inputs_first_then_the_output(kit):
    names = [fault.name for fault in cell_pin_faults(kit, "sg13g2_mux2_1")]
    assert names == ["A0/0", "A0/1", "A1/0", "A1/1", "S/0", "S/1", "X/0", "X/1"]


# AOI22 ROWS

def test_aoi22_has_ten_pin_faults(aoi22):
    assert list(aoi22) == list(AOI22_ROWS)


def test_aoi22_rows(aoi22):
    for name, row in AOI22_ROWS.items():
        assert aoi22[name].row == frozenset(row), name


def test_aoi22_output_rows_are_the_on_and_off_sets(aoi22):
    inputs = ["A1", "A2", "B1", "B2"]
    on = {pattern for pattern, value in zip(input_patterns(inputs), good_row("!((A1*A2)+(B1*B2))", inputs)) if value}
    assert aoi22["Y/0"].row == on
    assert aoi22["Y/1"].row == set(input_patterns(inputs)) - on
    assert aoi22["Y/0"].values == (0,) * 16
    assert aoi22["Y/1"].values == (1,) * 16


def test_aoi22_a1_stuck_at_0_values(aoi22):
    assert aoi22["A1/0"].values == (1, 1, 1, 0) * 4


# AOI22 STUCK-AT SET

def test_four_patterns_meet_every_aoi22_row(aoi22):
    for name, fault in aoi22.items():
        assert fault.row & STUCK_AT_SET, name


def test_no_aoi22_row_fits_inside_the_short_row(aoi22):
    assert {len(fault.row) for fault in aoi22.values()} == {3, 7, 9}
    for name, fault in aoi22.items():
        assert not fault.row <= SHORT_ROW, name


def test_stuck_at_set_never_applies_the_short_row():
    assert not STUCK_AT_SET & SHORT_ROW


# ERRORS

def test_unreadable_function_fails():
    with pytest.raises(BidexError, match=r"A1 \+\* \("):
        pin_faults("A1 +* (", ["A1", "A2"], "Y")


def test_function_with_an_unknown_pin_fails():
    with pytest.raises(BidexError, match=r"'!\(A\*C\)' names C"):
        pin_faults("!(A*C)", ["A", "B"], "Y")


def test_output_among_the_inputs_fails():
    with pytest.raises(BidexError, match="not distinct"):
        pin_faults("!A", ["A", "Y"], "Y")


# COLLAPSE

def test_collapse_groups_by_faulty_function():
    first = PinFault("A", 0, frozenset({"11"}), (0, 0, 0, 0))
    second = PinFault("B", 1, frozenset({"10"}), (0, 0, 1, 1))
    third = PinFault("Y", 1, frozenset({"11"}), (0, 0, 0, 0))
    assert collapse([first, second, third]) == ((first, third), (second,))


def test_collapse_keeps_apart_faults_whose_functions_differ():
    # Plant two faults with the same pin, stuck value and row but different values, so that a
    # collapse keyed on anything but the faulty function merges them.
    planted = [PinFault("A", 0, frozenset(), (0, 1)), PinFault("A", 0, frozenset(), (1, 0))]
    assert len(collapse(planted)) == 2


@pytest.mark.parametrize("name", [row[0] for row in TABLE_II] + [AOI22])
def test_rows_and_values_agree(kit, name):
    pininfo = kit.cdl_cells[name].pininfo
    inputs = [pin for pin, direction in pininfo.items() if direction == "I"]
    output = next(pin for pin, direction in pininfo.items() if direction == "O")
    pins = {str(pin.args[0]): pin for pin in kit.shipped_cell(name).get_groups("pin")}
    good = good_row(str(pins[output].get("function")), inputs)
    order = input_patterns(inputs)
    faults = cell_pin_faults(kit, name)

    # Row from values
    for fault in faults:
        flipped = {pattern for pattern, faulty, expected in zip(order, fault.values, good) if faulty != expected}
        assert fault.row == flipped, fault.name

    # Collapse by row
    by_row = {}
    for fault in faults:
        by_row.setdefault(fault.row, []).append(fault)
    assert [tuple(members) for members in by_row.values()] == list(collapse(faults))
