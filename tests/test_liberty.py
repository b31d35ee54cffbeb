import json

import pytest
from liberty.parser import parse_liberty

from bidex.arcs import NEGATIVE
from bidex.cli import main
from bidex.ecsm import EDGES, FRACTIONS, ArcTable, CellModel, Run
from bidex.errors import LibertyError
from bidex.liberty import read_model, write_cell_library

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
                    table.runs[(i, j, edge)] = Run(edge, slew, load, times, 0.001 * (i + j + 1), 0.0036, 1.2, when)
        tables.append(table)
    return CellModel("sg13g2_nand2_1", "typ", 1.2, 25.0, 7.2576, "Y", ["A", "B"], "!(A*B)", SLEWS, LOADS, tables,
                     {"00": 47.18, "01": 64.94, "10": 38.31, "11": 159.06}, {"A": (0.00375, 0.00374), "B": (0.0037, 0.0036)},
                     "a synthetic model", {"pass": True, "arcs": []})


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
    assert float(pins["A"]["rise_capacitance"]) == pytest.approx(0.00375)
    assert float(pins["A"]["fall_capacitance"]) == pytest.approx(0.00374)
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
