import json

import pytest
from liberty.parser import parse_liberty

from bidex.base.errors import LibertyError
from bidex.cli import main
from bidex.timing.arcs import NEGATIVE
from bidex.timing.library import write_cell_library
from bidex.timing.model import EDGES, FRACTIONS, ArcTable, CellModel, Run, read_model

SLEWS = (0.0186, 0.0966)
LOADS = (0.001, 0.0234, 0.3)


def synthetic_model():
    tables = []
    for when, sdf, scale in (("B", "B == 1'b1", 1.0), ("", "", 1.0)):
        table = ArcTable("A", NEGATIVE, when, sdf, SLEWS, LOADS)
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                for k, edge in enumerate(EDGES):
                    delay = scale * (0.01 + slew * 0.5 + load * 3 + 0.001 * k) + 1.23456789e-7
                    times = tuple(delay + (fraction - 0.5) * (0.02 + load * 4) for fraction in FRACTIONS)
                    if edge == "fall":
                        times = tuple(times)
                    table.runs[(i, j, edge)] = Run(edge, slew, load, times, 0.001 * (i + j + 1), 0.0036, 0.0032, 1.2, when)
        tables.append(table)
    return CellModel("sg13g2_nand2_1", "typ", 1.2, 25.0, 7.2576, "Y", ["A", "B"], "!(A*B)", SLEWS, LOADS, tables,
                     {"00": 47.18, "01": 64.94, "10": 38.31, "11": 159.06}, {"A": (0.0026, 0.0025), "B": (0.0027, 0.0026)},
                     {"A": (0.0025, 0.0024), "B": (0.0026, 0.0025)}, {"A": (0.00375, 0.00374), "B": (0.0037, 0.0036)}, {"A": (0.0031, 0.0030), "B": (0.0029, 0.0028)}, [], "a synthetic model", {"pass": True, "arcs": []})


def written_library(kit, tmp_path):
    model = synthetic_model()
    path = write_cell_library(kit, model, tmp_path)
    return model, path, parse_liberty(path.read_text())


def test_the_written_cell_reads_back_with_its_tables_and_waveforms(kit, tmp_path):
    model, path, library = written_library(kit, tmp_path)
    text = path.read_text()
    assert text.startswith("/* bidex ")
    assert "a synthetic model" in text.splitlines()[0]
    assert str(library.args[0]) == "bidex_typ"
    cell = library.get_groups("cell")[0]
    assert float(cell["area"]) == pytest.approx(7.2576)
    output = [pin for pin in cell.get_groups("pin") if str(pin.args[0]) == "Y"][0]
    timings = output.get_groups("timing")
    assert [str(t.get("when")).strip('"') if t.get("when") else "" for t in timings] == ["B", ""]
    assert str(timings[0].get("sdf_cond")).strip('"') == "B == 1'b1"
    assert timings[1].get("sdf_cond") is None

    rise = timings[0].get_groups("cell_rise")[0]
    values = rise.get_array("values")
    assert values.shape == (2, 3)
    assert values[1][2] == pytest.approx(model.arcs[0].runs[(1, 2, "rise")].delay, rel=1e-5)

    transition = timings[0].get_groups("fall_transition")[0]
    waveforms = transition.get_groups("ecsm_waveform")
    assert [str(group.args[0]) for group in waveforms] == [str(k) for k in range(6)]
    assert tuple(waveforms[5].get_array("index_1")[0]) == pytest.approx(FRACTIONS)
    assert tuple(waveforms[5].get_array("values")[0]) == pytest.approx(model.arcs[0].runs[(1, 2, "fall")].times, rel=1e-5)


def test_six_significant_digits(kit, tmp_path):
    _, path, _ = written_library(kit, tmp_path)
    assert "0.0186, 0.0966" in path.read_text()
    assert "1.23457e-07" not in path.read_text()
    assert "159.06" in path.read_text()


def test_power_leakage_and_capacitance(kit, tmp_path):
    model, _, library = written_library(kit, tmp_path)
    cell = library.get_groups("cell")[0]
    leaks = {str(group.get("when")).strip('"'): float(group["value"]) for group in cell.get_groups("leakage_power")}
    assert leaks == {"!A&!B": 47.18, "!A&B": 64.94, "A&!B": 38.31, "A&B": 159.06}
    assert float(cell["cell_leakage_power"]) == pytest.approx(sum(leaks.values()) / 4, rel=1e-5)
    pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}
    assert float(pins["A"]["rise_capacitance"]) == pytest.approx(0.0026)
    assert float(pins["A"]["fall_capacitance"]) == pytest.approx(0.0025)
    power = pins["Y"].get_groups("internal_power")[0]
    assert power.get_groups("rise_power")[0].get_array("values")[1][2] == pytest.approx(0.004)


def test_cell_model_json_round_trip(kit, tmp_path):
    model, _, _ = written_library(kit, tmp_path)
    again = read_model(tmp_path / "ecsm" / "typ" / "sg13g2_nand2_1.json")
    assert again.arcs[0].runs[(1, 2, "rise")] == model.arcs[0].runs[(1, 2, "rise")]
    assert again.capacitance == model.capacitance


def test_a_missing_or_garbled_cell_model_fails(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        read_model(tmp_path / "none.json")
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps({"cell": "sg13g2_inv_1"})[:-3])
    with pytest.raises(LibertyError, match=str(path)):
        read_model(path)
    path.write_text(json.dumps({"cell": "sg13g2_inv_1"}))
    with pytest.raises(LibertyError, match="cannot read"):
        read_model(path)


def test_ecsm_command_writes_the_cell_files(tmp_path):
    assert main(["--build", str(tmp_path), "--jobs", "4", "ecsm", "sg13g2_inv_1", "--corner", "typ"]) == 0
    library = parse_liberty((tmp_path / "ecsm" / "typ" / "sg13g2_inv_1.lib").read_text())
    cell = library.get_groups("cell")[0]
    output = [pin for pin in cell.get_groups("pin") if str(pin.args[0]) == "Y"][0]
    timing = output.get_groups("timing")
    assert len(timing) == 1 and timing[0].get("when") is None
    model = read_model(tmp_path / "ecsm" / "typ" / "sg13g2_inv_1.json")
    assert model.heldout["pass"]
    assert set(model.loads) >= {0.001, 0.003, 0.006, 0.012, 0.0234, 0.3}


def test_an_unknown_corner_fails(tmp_path, capsys):
    assert main(["--build", str(tmp_path), "ecsm", "sg13g2_inv_1", "--corner", "ff"]) == 1
    assert "unknown corner 'ff'" in capsys.readouterr().err


# INTERNAL POWER GROUPS

def non_unate_model():
    tables = []
    for when, sense, energy in (("B", "positive_unate", 0.004), ("!B", "negative_unate", 0.001),
                                ("", "positive_unate", 0.009), ("", "negative_unate", 0.007)):
        table = ArcTable("A", sense, when, "", SLEWS, LOADS)
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                for k, edge in enumerate(EDGES):
                    times = tuple(0.05 + fraction * 0.1 for fraction in FRACTIONS)
                    table.runs[(i, j, edge)] = Run(edge, slew, load, times, energy * (1 + k), 0.0036, 0.0032, 1.2, when)
        tables.append(table)
    toggle = {"pin": "B", "when": "A", "nets": ["net1"], "slews": list(SLEWS), "rise": [0.0031, 0.0042],
              "fall": [0.0033, 0.0047], "excursion": 0.004}
    return CellModel("sg13g2_xnor2_1", "typ", 1.2, 25.0, 10.89, "Y", ["A", "B"], "!(A^B)", SLEWS, LOADS, tables,
                     {"00": 1.0, "01": 2.0, "10": 3.0, "11": 4.0}, {"A": (0.0052, 0.0051), "B": (0.0046, 0.0046)},
                     {"A": (0.0048, 0.0047), "B": (0.0043, 0.0043)}, {"A": (0.0058, 0.0057), "B": (0.005, 0.005)}, {"A": (0.005, 0.005), "B": (0.0045, 0.0045)}, [toggle], "a synthetic model", {"pass": True})


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (1, 0, 3, 2)])
def test_one_internal_power_group_per_related_pin_and_when(kit, tmp_path, order):
    model = non_unate_model()
    model.arcs = [model.arcs[k] for k in order]
    path = write_cell_library(kit, model, tmp_path)
    output = [pin for pin in parse_liberty(path.read_text()).get_groups("cell")[0].get_groups("pin")
              if str(pin.args[0]) == "Y"][0]
    groups = output.get_groups("internal_power")
    keys = [(str(group.get("related_pin")).strip('"'), str(group.get("when") or "").strip('"')) for group in groups]
    assert sorted(keys) == [("A", ""), ("A", "!B"), ("A", "B")]

    # The default group is the mean of the side states B (0.004, 0.008) and !B (0.001, 0.002), not a copy
    # of either unconditional record
    default = groups[keys.index(("A", ""))]
    assert default.get_groups("rise_power")[0].get_array("values")[1][2] == pytest.approx(0.0025)
    assert default.get_groups("fall_power")[0].get_array("values")[0][0] == pytest.approx(0.005)


def test_hidden_power_sits_on_the_input_pin(kit, tmp_path):
    path = write_cell_library(kit, non_unate_model(), tmp_path)
    library = parse_liberty(path.read_text())
    templates = {str(group.args[0]): group for group in library.get_groups("power_lut_template")}
    assert str(templates["bidex_passive_2"].get("variable_1")) == "input_transition_time"
    pins = {str(pin.args[0]): pin for pin in library.get_groups("cell")[0].get_groups("pin")}
    assert pins["A"].get_groups("internal_power") == []
    groups = pins["B"].get_groups("internal_power")
    assert len(groups) == 1 and str(groups[0].get("when")).strip('"') == "A"
    assert groups[0].get("related_pin") is None
    assert tuple(groups[0].get_groups("rise_power")[0].get_array("values")[0]) == pytest.approx((0.0031, 0.0042))
    assert tuple(groups[0].get_groups("fall_power")[0].get_array("values")[0]) == pytest.approx((0.0033, 0.0047))
