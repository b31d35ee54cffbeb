import json

import pytest

from bidex.base.errors import BidexError
from bidex.timing.compare import compare_text, model_differences, read_model
from bidex.timing.model import FRACTIONS, ArcTable, Run


def model(delay=0.2, energy=0.03, setup=0.1, when="", timing_type="rising_edge", cell="sg13g2_dfrbp_1"):
    table = ArcTable("CLK", "non_unate", when, "", (0.0186, 0.5), (0.001, 0.1))
    for i in range(2):
        for j in range(2):
            # Corners of the table differ, so a worst picked at the wrong point shows.
            scale = 1 + i + 2 * j
            table.runs[(i, j, "rise")] = Run("rise", table.slews[i], table.loads[j],
                                             tuple(delay * scale * (0.5 + fraction) for fraction in FRACTIONS),
                                             energy * scale, 0.001, 0.0005, 1.2)
    return {"cell": cell, "corner": "typ", "arcs": [{"output": "Q", "timing_type": timing_type, "edges": ["rise"],
                                                     "table": table.to_json()}],
            "constraints": [{"kind": "setup", "pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
                             "edge": "rise", "index_1": [0.0186, 0.5], "index_2": [0.0186, 0.5],
                             "values": [[setup, setup + 0.01], [setup + 0.02, setup + 0.03]]}]}


def rows_by(rows):
    return {(row.group, row.quantity): row for row in rows}


def test_a_two_percent_energy_rise_and_a_one_picosecond_setup_shift_by_hand():
    rows = rows_by(model_differences(model(), model(energy=0.0306, setup=0.101)))
    assert rows[("rising_edge Q", "energy")].worst == pytest.approx(2.0)
    assert rows[("rising_edge Q", "delay")].worst == pytest.approx(0.0)
    assert rows[("setup_rising D rise", "value")].worst == pytest.approx(1.0)
    assert rows[("setup_rising D rise", "value")].points == 4


def test_the_worst_point_is_found_whichever_model_is_larger():
    old = model()
    new = model()
    runs = new["arcs"][0]["table"]["runs"]
    for item in runs:
        if item[:2] == [1, 1]:
            item[3]["energy"] *= 1.05
        if item[:2] == [0, 1]:
            item[3]["energy"] *= 0.97
    forward = rows_by(model_differences(old, new))[("rising_edge Q", "energy")]
    backward = rows_by(model_differences(new, old))[("rising_edge Q", "energy")]
    assert forward.worst == pytest.approx(5.0) and forward.where == "rise at 0.5 ns, 0.1 pF"
    assert backward.worst == pytest.approx(100 * (1 - 1 / 1.05)) and backward.where == "rise at 0.5 ns, 0.1 pF"
    constraints = model()
    constraints["constraints"][0]["values"][0][1] += 0.002
    constraints["constraints"][0]["values"][1][0] -= 0.003
    row = rows_by(model_differences(old, constraints))[("setup_rising D rise", "value")]
    assert row.worst == pytest.approx(3.0) and row.where == "0.5 ns, 0.0186 ns"


def test_a_merged_clear_record_is_kept_apart_from_its_states():
    groups = {row.group for row in model_differences(model(timing_type="clear"), model(timing_type="clear"))}
    assert "clear Q slowest record" in groups


def test_a_missing_or_garbled_model_or_one_of_another_cell_fails(tmp_path):
    with pytest.raises(BidexError, match="no cell model"):
        read_model(tmp_path / "none.json")
    (tmp_path / "garbled.json").write_text("{\"cell\": ")
    with pytest.raises(BidexError, match="not a cell model"):
        read_model(tmp_path / "garbled.json")
    (tmp_path / "short.json").write_text(json.dumps({"cell": "x", "corner": "typ"}))
    with pytest.raises(BidexError, match="without arcs, constraints"):
        read_model(tmp_path / "short.json")
    with pytest.raises(BidexError, match="compared with sg13g2_dfrbp_2"):
        model_differences(model(), model(cell="sg13g2_dfrbp_2"))


def test_an_arc_without_a_shared_point_or_a_zero_old_value_fails():
    with pytest.raises(BidexError, match="has no point in both models"):
        model_differences(model(when="D"), model())
    with pytest.raises(BidexError, match="old value is zero"):
        model_differences(model(energy=0.0), model())


def test_the_table_names_its_command():
    text = compare_text(model_differences(model(), model()), "bidex compare a b --cells x --corner typ")
    assert text.startswith("Written by `bidex compare a b") and "| sg13g2_dfrbp_1 | typ | rising_edge Q | delay |" in text
