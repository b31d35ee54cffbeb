import math
import statistics
from types import SimpleNamespace

import pytest

from bidex.base.errors import BidexError, KitError, LibertyError
from bidex.base.kit import Kit, liberty_numbers
from bidex.timing.arcs import NEGATIVE, POSITIVE
from bidex.timing.model import EDGES, FRACTIONS, ArcTable, CellModel, Run
from bidex.timing.shipped import (BOUND_PCT, TITLE, Bin, PointError, arc_errors, histogram, histogram_text,
                                  outside_bound, section, unmatched_arcs, write_histogram_png)

KIT_SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
KIT_LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
SLEWS = (0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.002, 0.003, 0.0045, 0.006, 0.009, 0.012, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
TABLE_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
# Each table is off the kit by its own factor, so a swapped table or edge shows
SCALES = {"cell_rise": 1.10, "rise_transition": 1.20, "cell_fall": 0.95, "fall_transition": 0.70}
# Points of bidex's index that the kit lacks carry a value far from any table, so comparing one shows
REFINED_VALUE = 50.0


def shipped_tables(kit, cell, pin, sense, when):
    """The four shipped tables of one timing group, found by its strings as the kit writes them."""
    output = kit.shipped_cell(cell).get_groups("pin", kit.cell(cell).output)[0]
    for timing in output.get_groups("timing"):
        shipped_when = str(timing.get("when")).strip('"') if timing.get("when") is not None else None
        if (str(timing.get("related_pin")).strip('"') == pin and str(timing.get("timing_sense")) == sense
                and shipped_when == when):
            tables = {}
            for name in TABLE_NAMES:
                rows = timing.get_groups(name)[0].get_attributes("values")[0]
                tables[name] = [liberty_numbers(row, name) for row in rows]
            return tables
    raise AssertionError(f"no timing group {pin} {sense} {when} in {cell}")


def record(delay, transition):
    return tuple(delay + (fraction - 0.5) * transition / 0.6 for fraction in FRACTIONS)


def arc_table(pin, sense, when, tables=None, slews=SLEWS, loads=LOADS):
    """An arc over bidex's index: shipped values times SCALES at the kit's points when tables are given."""
    table = ArcTable(pin, sense, when, "", slews, loads)
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            for edge in EDGES:
                delay = transition = REFINED_VALUE
                if tables and slew in KIT_SLEWS and load in KIT_LOADS:
                    k, m = KIT_SLEWS.index(slew), KIT_LOADS.index(load)
                    delay = tables[f"cell_{edge}"][k][m] * SCALES[f"cell_{edge}"]
                    transition = tables[f"{edge}_transition"][k][m] * SCALES[f"{edge}_transition"]
                table.runs[(i, j, edge)] = Run(edge, slew, load, record(delay, transition), 0.001, 0.003, 0.003, 1.2)
    return table


def cell_model(kit, name, arcs, slews=SLEWS, loads=LOADS):
    cell = kit.cell(name)
    return CellModel(name, "typ", 1.2, 25.0, cell.area, cell.output, list(cell.inputs), cell.function, slews, loads,
                     arcs, {}, {}, {}, {}, {}, [])


def inverter(kit, slews=SLEWS, loads=LOADS):
    tables = shipped_tables(kit, "sg13g2_inv_1", "A", NEGATIVE, None)
    return cell_model(kit, "sg13g2_inv_1", [arc_table("A", NEGATIVE, "", tables, slews, loads)], slews, loads)


def entry(error, arc="A (unconditional)", table="cell_rise", slew=0.0186, load=0.001):
    """An entry whose error is the given percent, exactly so for the values used on bin edges."""
    return PointError(arc, table, slew, load, 100.0 + error, 100.0)


def edit_after(path, anchor, old, new):
    """Replace the first old after anchor in the file."""
    text = path.read_text()
    start = text.index(anchor)
    at = text.index(old, start)
    path.write_text(text[:at] + new + text[at + len(old):])


def stops(error_type, call):
    with pytest.raises(error_type) as caught:
        call()
    return str(caught.value)


# ERRORS AT THE KIT'S POINTS

def test_every_kit_point_of_each_table_is_compared_and_refined_points_are_not(kit):
    errors = arc_errors(kit, inverter(kit))
    assert len(errors) == 4 * len(KIT_SLEWS) * len(KIT_LOADS)
    assert {(entry.slew, entry.load) for entry in errors} == {(s, c) for s in KIT_SLEWS for c in KIT_LOADS}
    assert {entry.arc for entry in errors} == {"A (unconditional)"}
    shipped = shipped_tables(kit, "sg13g2_inv_1", "A", NEGATIVE, None)
    for name in TABLE_NAMES:
        entries = [entry for entry in errors if entry.table == name]
        assert len(entries) == len(KIT_SLEWS) * len(KIT_LOADS)
        for entry in entries:
            kit_value = shipped[name][KIT_SLEWS.index(entry.slew)][KIT_LOADS.index(entry.load)]
            assert entry.kit == kit_value
            assert entry.bidex == pytest.approx(kit_value * SCALES[name], rel=1e-9)
            assert entry.error == pytest.approx(100.0 * (SCALES[name] - 1.0), abs=1e-6)


def test_error_is_taken_against_the_kit_value():
    assert entry(10.0).error == 10.0
    assert PointError("A", "cell_rise", 0.0186, 0.001, 0.2, 0.1).error == pytest.approx(100.0)
    assert PointError("A", "cell_rise", 0.0186, 0.001, 0.1, 0.2).error == pytest.approx(-50.0)


def test_conditions_are_matched_by_side_states_and_one_sided_arcs_are_reported(kit):
    cell = "sg13g2_a22oi_1"
    conditional = shipped_tables(kit, cell, "A1", NEGATIVE, "(A2 * B1)")
    unconditional = shipped_tables(kit, cell, "A1", NEGATIVE, None)
    model = cell_model(kit, cell, [
        arc_table("A1", NEGATIVE, "B1&A2&!B2", conditional),
        arc_table("A1", NEGATIVE, "A2&!B1&!B2"),
        arc_table("A1", NEGATIVE, "", unconditional),
    ])
    errors = arc_errors(kit, model)
    assert [entry.arc for entry in errors[::49]] == ["A1_when_A2.B1.nB2"] * 4 + ["A1 (unconditional)"] * 4
    for entry in errors:
        assert entry.error == pytest.approx(100.0 * (SCALES[entry.table] - 1.0), abs=1e-6)
    assert unmatched_arcs(kit, model) == [
        ("bidex", "A1_when_A2.nB1.nB2"),
        ("kit", "A2_when_A1.B1.nB2"), ("kit", "A2 (unconditional)"),
        ("kit", "B1_when_A1.nA2.B2"), ("kit", "B1_when_nA1.A2.B2"), ("kit", "B1 (unconditional)"),
        ("kit", "B2_when_A1.nA2.B1"), ("kit", "B2_when_nA1.A2.B1"), ("kit", "B2 (unconditional)"),
    ]


def test_a_sense_of_its_own_on_either_side_is_not_paired(kit):
    cell = "sg13g2_mux2_1"
    tables = shipped_tables(kit, cell, "S", POSITIVE, "(!A0 * A1)")
    model = cell_model(kit, cell, [
        arc_table("S", POSITIVE, "!A0&A1", tables),
        arc_table("S", POSITIVE, "A0&!A1"),
        arc_table("S", POSITIVE, ""),
        arc_table("S", NEGATIVE, ""),
    ])
    assert {entry.arc for entry in arc_errors(kit, model)} == {"S_when_nA0.A1"}
    assert unmatched_arcs(kit, model) == [
        ("bidex", "S_when_A0.nA1"),
        ("bidex", "S (unconditional, positive_unate)"), ("bidex", "S (unconditional, negative_unate)"),
        ("kit", "A0 (unconditional)"), ("kit", "A1 (unconditional)"),
        ("kit", "S (unconditional, non_unate)"), ("kit", "S_when_A0.nA1"),
    ]


def test_a_model_with_no_counterpart_at_all_stops(kit):
    model = cell_model(kit, "sg13g2_nand2_1", [arc_table("A", NEGATIVE, "B")])
    message = stops(BidexError, lambda: arc_errors(kit, model))
    assert "sg13g2_nand2_1" in message
    assert str(kit.liberty_path("typ")) in message


@pytest.mark.parametrize("slews, loads, missing", [
    (SLEWS, tuple(load for load in LOADS if load != 0.0234), "load 0.0234"),
    (tuple(slew for slew in SLEWS if slew != 2.5074), LOADS, "slew 2.5074"),
])
def test_a_kit_point_missing_from_the_index_stops(kit, slews, loads, missing):
    message = stops(BidexError, lambda: arc_errors(kit, inverter(kit, slews, loads)))
    assert missing in message
    assert "sg13g2_inv_1" in message


def test_a_model_of_another_corner_stops(kit):
    model = inverter(kit)
    model.corner = "fast"
    assert "fast" in stops(BidexError, lambda: arc_errors(kit, model))


# SHIPPED LIBERTY THAT CANNOT BE READ

def test_a_cell_missing_from_the_shipped_liberty_stops(kit):
    model = inverter(kit)
    model.cell = "sg13g2_nope_1"
    message = stops(KitError, lambda: arc_errors(kit, model))
    assert "sg13g2_nope_1" in message
    assert str(kit.liberty_path("typ")) in message


def test_a_garbled_shipped_liberty_stops(kit, copied_kit):
    copy = Kit(root=copied_kit)
    path = copy.liberty_path("typ")
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    message = stops(LibertyError, lambda: arc_errors(copy, inverter(kit)))
    assert str(path) in message


@pytest.mark.parametrize("old, new, words", [
    ('"0.0205647, 0.0848969,', '"0.0205647, 0.08x8969,', "not a list of numbers"),
    ('"0.0205647, 0.0848969,', '"0, 0.0848969,', "cannot be compared"),
    (', 1.56201, 2.05537"', ', 1.56201"', "7 rows"),
    ("cell_rise (TIMING_DELAY_7x7ds1)", "cell_rise_x (TIMING_DELAY_7x7ds1)", "0 tables"),
    ('index_2 ("0.001, 0.0234,', 'index_2 ("0.001, 0.0234 0.039,', "not a list of numbers"),
])
def test_an_arc_whose_table_cannot_be_read_stops(kit, copied_kit, old, new, words):
    copy = Kit(root=copied_kit)
    path = copy.liberty_path("typ")
    edit_after(path, "cell (sg13g2_inv_1)", old, new)
    message = stops(LibertyError, lambda: arc_errors(copy, inverter(kit)))
    assert str(path) in message
    assert "sg13g2_inv_1" in message
    assert "cell_rise" in message
    assert words in message


# BOUND

@pytest.mark.parametrize("error", [24.99, 25.0, -24.99, -25.0])
def test_an_error_just_inside_the_bound_is_not_reported(error):
    assert outside_bound([entry(1.0), entry(error)], BOUND_PCT) == []


@pytest.mark.parametrize("error", [25.01, -25.01])
def test_an_error_just_past_the_bound_is_reported(error):
    worst = entry(error, table="fall_transition", slew=0.0966, load=0.039)
    assert outside_bound([entry(1.0), worst, entry(-3.0)], BOUND_PCT) == [worst]


def test_the_bound_defaults_to_the_plain_netlist_bound():
    assert BOUND_PCT == 25.0
    assert outside_bound([entry(25.01)]) == [entry(25.01)]
    assert outside_bound([entry(25.0)]) == []


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_entry_of_each_arc_is_found_in_either_order(order):
    a_small = entry(30.0, arc="A1 (unconditional)", table="cell_rise", slew=0.0186)
    a_large = entry(-40.0, arc="A1 (unconditional)", table="fall_transition", slew=2.5074)
    b_large = entry(26.0, arc="B1_when_A1.nA2.B2", table="rise_transition", load=0.3)
    b_small = entry(10.0, arc="B1_when_A1.nA2.B2", table="cell_fall", load=0.001)
    c_inside = entry(-24.0, arc="A2 (unconditional)")
    errors = [a_small, a_large, c_inside, b_large, b_small][::order]
    assert outside_bound(errors, BOUND_PCT) == [a_large, b_large][::order]


def test_no_errors_cannot_be_judged():
    assert "did not run" in stops(BidexError, lambda: outside_bound([], BOUND_PCT))


# HISTOGRAM

EDGE_VALUES = (-7.5, -2.5, 0.0, 2.5, 5.0, 250.0)
VALUES = (-7.5, -2.5, -2.4, -0.1, 0.0, 1.0, 2.5, 2.5, 4.9, 5.0, 250.0)


def test_values_on_bin_edges_are_exact():
    for value in EDGE_VALUES:
        assert entry(value).error == value


def test_histogram_counts_agree_with_a_second_count():
    errors = [entry(value) for value in VALUES]
    bins = histogram(errors, 2.5)
    # Each bin holds its low edge, -2.5 and 2.5 included, and the outlier sits alone
    assert [(item.low, item.high, item.count) for item in bins] == [
        (-7.5, -5.0, 1), (-2.5, 0.0, 3), (0.0, 2.5, 2), (2.5, 5.0, 3), (5.0, 7.5, 1), (250.0, 252.5, 1)]
    for item in bins:
        assert item.count == sum(1 for value in VALUES if item.low <= value < item.high)
    assert sum(item.count for item in bins) == len(VALUES)


def test_histogram_width_changes_the_bins():
    bins = histogram([entry(value) for value in VALUES], 5.0)
    assert bins == [Bin(-10.0, -5.0, 1), Bin(-5.0, 0.0, 3), Bin(0.0, 5.0, 5), Bin(5.0, 10.0, 1), Bin(250.0, 255.0, 1)]


def test_a_value_on_a_decimal_edge_starts_its_bin():
    # 0.3 / 0.1 floors to 2, and 3 * 0.1 is 0.30000000000000004
    errors = [PointError("A", "cell_rise", 0.0186, 0.001, 1003.0, 1000.0),
              PointError("A", "cell_rise", 0.0186, 0.001, 1007.0, 1000.0)]
    assert [entry.error for entry in errors] == [0.3, 0.7]
    assert histogram(errors, 0.1) == [Bin(0.3, 0.4, 1), Bin(0.7, 0.8, 1)]


def test_a_value_just_below_an_edge_stays_below_it():
    # -3.5000000000000004 / 0.1 floors to -35, the bin that starts at -3.5
    below = math.nextafter(-3.5, -math.inf)
    errors = [SimpleNamespace(arc="A", table="cell_rise", slew=0.0186, load=0.001, error=value)
              for value in (below, -3.5)]
    assert histogram(errors, 0.1) == [Bin(-3.6, -3.5, 1), Bin(-3.5, -3.4, 1)]


def test_histogram_text_lists_edges_counts_and_total():
    lines = histogram_text([entry(value) for value in VALUES], 2.5)
    assert lines == [
        "| error from | error to | entries |", "|---|---|---|",
        "| -7.5 % | -5 % | 1 |", "| -2.5 % | 0 % | 3 |", "| 0 % | 2.5 % | 2 |", "| 2.5 % | 5 % | 3 |",
        "| 5 % | 7.5 % | 1 |", "| 250 % | 252.5 % | 1 |", "| total | | 11 |",
    ]


def test_an_empty_histogram_stops_and_draws_nothing(tmp_path):
    path = tmp_path / "histogram.png"
    for call in (lambda: histogram([]), lambda: histogram_text([]), lambda: write_histogram_png([], path)):
        assert "did not run" in stops(BidexError, call)
    assert list(tmp_path.iterdir()) == []


def test_a_width_that_is_not_positive_stops():
    assert "not positive" in stops(BidexError, lambda: histogram([entry(1.0)], 0.0))


def test_the_histogram_is_drawn_as_png(tmp_path):
    path = tmp_path / "qa" / "sg13g2_inv_1.shipped.png"
    assert write_histogram_png([entry(value) for value in VALUES], path) == path
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert [item.name for item in path.parent.iterdir()] == [path.name]


# SECTION

def test_section_with_arcs_outside_the_bound():
    errors = [entry(1.0), entry(-3.0), entry(40.0, table="rise_transition", slew=2.5074, load=0.3),
              entry(2.0, arc="B (unconditional)"), entry(-26.0, arc="B (unconditional)", table="cell_fall")]
    unmatched = [("bidex", "A_when_B"), ("kit", "S (unconditional, non_unate)")]
    lines = section(errors, BOUND_PCT, "sg13g2_nand2_1.shipped.png", unmatched)
    assert lines[0] == f"## {TITLE}"
    assert lines[0] == "## Arcs against the shipped tables"
    median = statistics.median(abs(value) for value in (1.0, -3.0, 40.0, 2.0, -26.0))
    assert "5 entries of 2 arcs" in lines[2]
    assert f"median absolute error is {median:.2f} %" in lines[2]
    assert "2 arcs lie outside the 25 % bound" in lines[4]
    assert "| A (unconditional) | rise_transition | 2.5074 | 0.3 | 140 | 100 | +40.00 % |" in lines
    assert "| B (unconditional) | cell_fall | 0.0186 | 0.001 | 74 | 100 | -26.00 % |" in lines
    assert "- A_when_B, bidex only" in lines
    assert "- S (unconditional, non_unate), shipped Liberty only" in lines
    assert lines[lines.index("| error from | error to | entries |") - 2].startswith("Errors per 2.5 % bin")
    assert "| total | | 5 |" in lines
    assert lines[-1] == "![Errors against the shipped tables](sg13g2_nand2_1.shipped.png)"


def test_section_with_every_arc_inside_the_bound():
    lines = section([entry(1.0), entry(-2.0), entry(24.0)], BOUND_PCT, "sg13g2_inv_1.shipped.png", [])
    assert "3 entries of 1 arc " in lines[2]
    assert "median absolute error is 2.00 %" in lines[2]
    assert "No arc lies outside the 25 % bound for plain netlists." in lines
    assert "Every arc has its counterpart on the other side." in lines
    assert not any(line.startswith("| arc |") for line in lines)


def test_section_of_no_errors_stops():
    assert "did not run" in stops(BidexError, lambda: section([], BOUND_PCT, "x.png", []))
