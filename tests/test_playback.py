import dataclasses
import re

import pytest

from bidex.base.errors import BidexError, LibertyError
from bidex.base.kit import refine_loads
from bidex.timing.library import write_cell_library
from bidex.timing.model import EDGES, FRACTIONS
from bidex.timing.playback import (POINTS, PlaybackPoint, Record, Result, _side, playback_deck, playback_points,
                                   pwl_points, read_records, report)
from tests.test_liberty import synthetic_model

TIMES = tuple(0.1 + 0.2 * fraction for fraction in FRACTIONS)


# WAVEFORM

def test_rising_record_becomes_a_pwl_from_rail_to_rail():
    points = pwl_points(TIMES, "rise", 1e-9, 1.2)
    assert points[0] == (0.0, 0.0)
    assert points[1][1] == 0.0 and points[-1][1] == pytest.approx(1.2)
    assert points[1][0] == pytest.approx(1e-9 + 0.1e-9)
    assert points[-1][0] == pytest.approx(1e-9 + 0.3e-9)
    middle = points[2 + FRACTIONS.index(0.5)]
    assert middle == pytest.approx((1e-9 + 0.2e-9, 0.6))
    assert all(b[0] > a[0] for a, b in zip(points, points[1:]))


def test_falling_record_runs_from_vdd_down():
    points = pwl_points(TIMES, "fall", 1e-9, 1.2)
    assert points[0] == (0.0, pytest.approx(1.2))
    assert points[-1][1] == pytest.approx(0.0)
    assert points[2][1] == pytest.approx(1.2 * 0.98)


def test_a_record_that_starts_before_the_run_fails():
    with pytest.raises(Exception, match="before the simulation"):
        pwl_points(tuple(t - 2.0 for t in TIMES), "rise", 1e-9, 1.2)


def test_side_state_from_when():
    assert _side("A2&!B1&B2", ["A1", "A2", "B1", "B2"], "A1") == (("A2", 1), ("B1", 0), ("B2", 1))
    with pytest.raises(LibertyError, match="side inputs"):
        _side("A2&!B1", ["A1", "A2", "B1", "B2"], "A1")


# RECORDS IN THE LIBERTY

def test_records_read_back_from_the_written_liberty(kit, tmp_path):
    model = synthetic_model()
    path = write_cell_library(kit, model, tmp_path)
    records = read_records(path, "sg13g2_nand2_1")
    assert [(record.pin, record.when) for record in records] == [("A", "B")]
    assert records[0].side == (("B", 1),)
    assert records[0].waveforms[(5, "rise")] == pytest.approx(model.arcs[0].runs[(1, 2, "rise")].times, rel=1e-5)


def test_a_missing_ecsm_group_fails(kit, tmp_path):
    path = write_cell_library(kit, synthetic_model(), tmp_path)
    text = path.read_text()
    start = text.index("ecsm_waveform (3)")
    end = text.index("}", start) + 1
    path.write_text(text[:start] + text[end:])
    with pytest.raises(LibertyError, match=r"no ecsm_waveform \(3\)"):
        read_records(path, "sg13g2_nand2_1")


def test_a_garbled_ecsm_group_fails(kit, tmp_path):
    path = write_cell_library(kit, synthetic_model(), tmp_path)
    text = path.read_text()
    start = text.index("ecsm_waveform (2)")
    values = text.index("values", start)
    path.write_text(text[:values] + "values (\"0.1, oops\");" + text[text.index(");", values) + 2:])
    with pytest.raises(LibertyError, match=r"ecsm_waveform \(2\)"):
        read_records(path, "sg13g2_nand2_1")


def test_times_out_of_order_fail(kit, tmp_path):
    model = synthetic_model()
    run = model.arcs[0].runs[(0, 0, "fall")]
    model.arcs[0].runs[(0, 0, "fall")] = dataclasses.replace(run, times=tuple(reversed(run.times)))
    path = write_cell_library(kit, model, tmp_path)
    with pytest.raises(LibertyError, match="increasing times"):
        read_records(path, "sg13g2_nand2_1")


def test_a_cell_missing_from_the_liberty_fails(kit, tmp_path):
    path = write_cell_library(kit, synthetic_model(), tmp_path)
    with pytest.raises(LibertyError, match="no cell sg13g2_inv_1"):
        read_records(path, "sg13g2_inv_1")


# CHAIN AND PLAYED POINTS

def written_record(cell):
    """A record over the cell's refined index, as bidex writes it, with the same waveform at every point."""
    slews, loads = cell.grid.slews, refine_loads(cell.grid.loads)
    waveforms = {(k, edge): TIMES for k in range(len(slews) * len(loads)) for edge in EDGES}
    return Record("A", "", (), slews, loads, waveforms)


def test_the_chain_capacitor_is_the_grid_load_less_the_receiver_input_of_its_edge(kit):
    cell = kit.cell("sg13g2_inv_1")
    record = written_record(cell)
    receiver = {"rise": 0.0041, "fall": 0.0033}
    points = playback_points(cell, record, receiver)

    assert POINTS == ((1, 1), (3, 3), (5, 5))
    kit_points = [(cell.grid.slews[i], cell.grid.loads[j]) for i, j in POINTS]
    assert [(point.slew, point.load) for point in points] == [pair for pair in kit_points for _ in EDGES]
    assert [point.edge for point in points] == list(EDGES) * len(POINTS)
    for point in points:
        assert point.external == pytest.approx(point.load - receiver[point.edge], abs=1e-15)
        assert point.key == record.slews.index(point.slew) * len(record.loads) + record.loads.index(point.load)

    deck = playback_deck(kit, cell, kit.corner("typ"), record, points)
    assert re.findall(r"alter cext = (\S+)p", deck) == [f"{point.external:.9g}" for point in points]
    assert "cext chain_out 0 1f" in deck and "xreceiver_chain chain_rx chain_out VDD VSS sg13g2_inv_1" in deck


@pytest.mark.parametrize("edge", EDGES)
def test_a_receiver_input_equal_to_the_lightest_played_load_fails(kit, edge):
    cell = kit.cell("sg13g2_inv_1")
    record = written_record(cell)
    load = cell.grid.loads[POINTS[0][1]]
    assert load == 0.0234
    with pytest.raises(BidexError, match=re.escape(f"sg13g2_inv_1: load {load:g} pF is at or below the receiver's input")):
        playback_points(cell, record, {**{"rise": 0.0037, "fall": 0.0037}, edge: load})
    inside = playback_points(cell, record, {**{"rise": 0.0037, "fall": 0.0037}, edge: load * (1 - 1e-6)})
    assert min(point.external for point in inside) == pytest.approx(load * 1e-6)


# NOTE ON THE COLUMNS NOT PLAYED

INDEX = (0.001, 0.003, 0.006, 0.012, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)


def played(cell, loads):
    middle = len(loads) // 2
    point = PlaybackPoint(0.0966, loads[middle], "rise", loads[middle] - 0.0037, middle)
    return Result(cell, "A", point, 0.05, 0.0501, loads)


def note(text):
    return text.split("charge over swing), and the chain's external capacitor is the grid load less that.")[1]


def test_one_column_below_the_receiver_is_named_with_its_index():
    text = note(report([played("sg13g2_inv_1", INDEX)], {"rise": 0.0025, "fall": 0.0021}))
    assert "at or below the larger of the receiver's two figures, 2.500 fF, and are not played back" in text
    assert "the receiver's input alone equals or exceeds each of them" in text
    assert "| sg13g2_inv_1 | 0.001 pF (load index 0) |" in text


def test_two_columns_below_the_receiver_are_named_per_cell():
    buf = (0.001, 0.024, 0.048, 0.096, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4)
    results = [played("sg13g2_inv_1", INDEX), played("sg13g2_buf_8", buf)]
    text = report(results, {"rise": 0.0036, "fall": 0.0041})
    assert "two figures, 4.100 fF" in text
    assert "| sg13g2_inv_1 | 0.001 pF (load index 0), 0.003 pF (load index 1) |" in text
    assert "| sg13g2_buf_8 | 0.001 pF (load index 0) |" in text
    assert "0.006 pF" not in text and "0.024 pF" not in text


def test_a_column_equal_to_the_receiver_input_is_not_played():
    equal = note(report([played("sg13g2_inv_1", INDEX)], {"rise": 0.0029, "fall": 0.003}))
    assert "| sg13g2_inv_1 | 0.001 pF (load index 0), 0.003 pF (load index 1) |" in equal
    below = note(report([played("sg13g2_inv_1", INDEX)], {"rise": 0.0029, "fall": 0.003 * (1 - 1e-6)}))
    assert "| sg13g2_inv_1 | 0.001 pF (load index 0) |" in below


def test_no_column_below_the_receiver_is_said_so():
    text = note(report([played("sg13g2_inv_1", INDEX)], {"rise": 0.0009, "fall": 0.0008}))
    assert text.strip() == ("No load column of the written index is at or below the larger of the receiver's two "
                            "figures, 0.900 fF.")
