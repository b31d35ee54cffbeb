import dataclasses

import pytest

from bidex.library import write_cell_library
from bidex.model import FRACTIONS
from bidex.errors import LibertyError
from bidex.playback import _side, pwl_points, read_records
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
