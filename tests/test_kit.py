import re
import shutil

import pytest

from bidex.base.errors import KitError, LibertyError, NetlistError
from bidex.base.kit import Kit, read_cell_list, refine_loads
from bidex.base.netlist import spice_number

FIRST_RELEASE = (
    "sg13g2_a22oi_1", "sg13g2_a221oi_1", "sg13g2_mux2_1", "sg13g2_xnor2_1",
    "sg13g2_nor3_2", "sg13g2_buf_8", "sg13g2_inv_1", "sg13g2_nand2_1",
)

CELL = "sg13g2_a22oi_1"
CDL_START = ".SUBCKT sg13g2_a22oi_1 Y A1 A2 B1 B2 VDD VSS"
CDL_DEVICE = "MN1 net1 B1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1"
CDL_PININFO = "*.PININFO A1:I A2:I B1:I B2:I Y:O VDD:B VSS:B"
SPICE_START = ".subckt sg13g2_a22oi_1 Y A1 A2 B1 B2 VDD VSS"
SPICE_DEVICE = ("XN1 net1 B1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 "
                "ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1")

SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)


def edit_line(path, start, stop, old, new=None):
    """Replace, or drop when new is None, the line old between the lines start and stop; return its number."""
    lines = path.read_text().splitlines()
    first = lines.index(start)
    last = lines.index(stop, first)
    index = lines.index(old, first, last)
    if new is None:
        del lines[index]
    else:
        lines[index] = new
    path.write_text("\n".join(lines) + "\n")
    return index + 1


def replace_once(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


def stops(error_type, call):
    with pytest.raises(error_type) as caught:
        call()
    return str(caught.value)


# KIT

def test_made_up_kit_name_stops():
    message = stops(KitError, lambda: Kit("nokit"))
    assert "nokit" in message
    assert "ihp-sg13g2" in message


def test_pdk_root_unset_stops(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    message = stops(KitError, Kit)
    assert "PDK_ROOT is not set" in message


def test_unknown_cell_stops(kit):
    message = stops(KitError, lambda: kit.cell("sg13g2_nope_1"))
    assert "sg13g2_nope_1" in message
    assert str(kit.cdl) in message


# CDL

@pytest.mark.parametrize("old, new, words", [
    (CDL_DEVICE, "MN1 net1 B1 VSS VSS", "garbled device line"),
    (CDL_DEVICE, "MN1 net1 B1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1", "garbled device line"),
    (CDL_DEVICE, "MN1 net1 B1 VSS VSS sg13_lv_nmos m=1 w740.00n l=130.00n ng=1", "garbled parameter"),
    (CDL_DEVICE, "MN1 net1 B1 VSS VSS sg13_lv_nmos m=1 w=740.00x l=130.00n ng=1", "garbled value"),
    (CDL_PININFO, "*.PININFO A1:I A2:I B1-I B2:I Y:O VDD:B VSS:B", "garbled PININFO"),
    (CDL_PININFO, "*.PININFO A1:I A2:I :I B2:I Y:O VDD:B VSS:B", "garbled PININFO"),
], ids=["too-few-words", "dropped-terminal", "parameter-without-equals", "value-not-a-number",
        "pininfo-without-colon", "pininfo-without-pin"])
def test_garbled_cdl_stops(copied_kit, old, new, words):
    kit = Kit(root=copied_kit)
    number = edit_line(kit.cdl, CDL_START, ".ENDS", old, new)
    message = stops(NetlistError, lambda: kit.cell(CELL))
    assert words in message
    assert CELL in message
    assert f"{kit.cdl}:{number}:" in message


# CDL AGAINST SPICE

@pytest.mark.parametrize("old, new, words", [
    (SPICE_DEVICE, SPICE_DEVICE.replace("w=740.00n", "w=750.00n"), "w=7.4e-07 against XN1 w=7.5e-07"),
    (SPICE_DEVICE, SPICE_DEVICE.replace("l=130.00n", "l=150.00n"), "l=1.3e-07 against XN1 l=1.5e-07"),
    (SPICE_DEVICE, SPICE_DEVICE.replace("ng=1", "ng=2"), "ng=1 against XN1 ng=2"),
    (SPICE_DEVICE, SPICE_DEVICE.replace("XN1 net1 B1", "XN1 net1 B2"), "MN1 terminals"),
    (SPICE_DEVICE, None, "8 CDL devices against 7 SPICE devices"),
    (SPICE_DEVICE, SPICE_DEVICE.replace("XN1", "XN9"), "MN1 has no SPICE device XN1"),
    (SPICE_START, SPICE_START.replace("B1 B2", "B2 B1"), "ports differ"),
], ids=["w", "l", "ng", "terminal", "missing-device", "renamed-device", "ports"])
def test_cdl_spice_mismatch_stops(copied_kit, old, new, words):
    kit = Kit(root=copied_kit)
    edit_line(kit.spice, SPICE_START, ".ends", old, new)
    message = stops(NetlistError, lambda: kit.cell(CELL))
    assert words in message
    assert CELL in message
    assert str(kit.cdl) in message
    assert str(kit.spice) in message


@pytest.mark.parametrize("name", FIRST_RELEASE)
def test_first_release_cdl_matches_spice(kit, name):
    cell = kit.cell(name)
    twins = {device.name: device for device in cell.spice_devices}
    assert cell.devices
    assert len(twins) == len(cell.devices)
    for device in cell.devices:
        twin = twins["X" + device.name[1:]]
        assert twin.terminals == device.terminals
        assert twin.model == device.model
        assert twin.w == pytest.approx(device.w)
        assert twin.l == pytest.approx(device.l)
        assert twin.ng == device.ng


# LEF

def test_cell_missing_from_lef_stops(copied_kit):
    kit = Kit(root=copied_kit)
    text = kit.lef.read_text()
    kit.lef.write_text(re.sub(r"\bsg13g2_inv_1\b", "sg13g2_inv_1_gone", text))
    message = stops(KitError, lambda: kit.cell("sg13g2_inv_1"))
    assert "no MACRO" in message
    assert "sg13g2_inv_1" in message
    assert str(kit.lef) in message


@pytest.mark.parametrize("new", ["  SIZE 1.44 BY ;", "  SIZE 1.44 3.78 ;", "  SIZE 1.44 AT 3.78 ;", "  SIZE 1.4.4 BY 3.78 ;"],
                         ids=["no-height", "no-by", "wrong-keyword", "not-a-number"])
def test_garbled_lef_size_stops(copied_kit, new):
    kit = Kit(root=copied_kit)
    number = edit_line(kit.lef, "MACRO sg13g2_inv_1", "END sg13g2_inv_1", "  SIZE 1.44 BY 3.78 ;", new)
    message = stops(KitError, lambda: kit.lef_sizes)
    assert "garbled SIZE line" in message
    assert "macro sg13g2_inv_1" in message
    assert f"{kit.lef}:{number}:" in message


def test_garbled_lef_size_stops_the_cell(copied_kit):
    kit = Kit(root=copied_kit)
    edit_line(kit.lef, "MACRO sg13g2_inv_1", "END sg13g2_inv_1", "  SIZE 1.44 BY 3.78 ;", "  SIZE 1.44 BY ;")
    message = stops(KitError, lambda: kit.cell("sg13g2_inv_1"))
    assert "sg13g2_inv_1" in message
    assert str(kit.lef) in message


@pytest.mark.parametrize("name, area", [("sg13g2_inv_1", 5.4432), ("sg13g2_a22oi_1", 10.8864)])
def test_lef_area(kit, name, area):
    assert kit.cell(name).area == pytest.approx(area)


# SHIPPED LIBERTY

def test_cell_missing_from_shipped_liberty_stops(copied_kit):
    kit = Kit(root=copied_kit)
    path = kit.liberty_path("typ")
    replace_once(path, "cell (sg13g2_inv_1) {", "cell (sg13g2_inv_1_gone) {")
    message = stops(KitError, lambda: kit.cell("sg13g2_inv_1"))
    assert "sg13g2_inv_1" in message
    assert str(path) in message


def test_garbled_shipped_liberty_stops(copied_kit):
    kit = Kit(root=copied_kit)
    path = kit.liberty_path("typ")
    replace_once(path, "cell (sg13g2_inv_1) {", "cell (sg13g2_inv_1 {")
    message = stops(LibertyError, lambda: kit.cell("sg13g2_inv_1"))
    assert "sg13g2_inv_1" in message
    assert str(path) in message
    assert "cannot read the shipped Liberty" in message


def test_shipped_typical_header(kit):
    header = kit.header("typ")
    assert header.units["time_unit"] == "1ns"
    assert header.units["capacitive_load_unit"] == (1, "pf")
    assert header.units["voltage_unit"] == "1V"
    assert header.units["current_unit"] == "1uA"
    assert header.units["leakage_power_unit"] == "1pW"
    for edge in ("rise", "fall"):
        assert header.thresholds[f"input_threshold_pct_{edge}"] == 50
        assert header.thresholds[f"output_threshold_pct_{edge}"] == 50
        assert header.thresholds[f"slew_lower_threshold_pct_{edge}"] == 20
        assert header.thresholds[f"slew_upper_threshold_pct_{edge}"] == 80
    assert header.thresholds["slew_derate_from_library"] == 1
    template = header.templates["TIMING_DELAY_7x7ds1"]
    assert template["index_1"] == SLEWS
    assert template["index_2"] == LOADS


# LIBERTY HEADER

UNIT_KEYS = ("capacitive_load_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit", "time_unit",
             "voltage_unit")
CONDITION_KEYS = ("process", "temperature", "voltage")


def header_line(lines, key, group):
    """The index of the line that sets key in the first group that opens with group."""
    start = next(k for k, line in enumerate(lines) if line.lstrip().startswith(f"{group} ("))
    pattern = re.compile(rf"\s*{key}\s*[:(]")
    return next(k for k in range(start, len(lines)) if pattern.match(lines[k]))


def header_value(path, key, group):
    lines = path.read_text().splitlines()
    return lines[header_line(lines, key, group)].split(":", 1)[1].strip().rstrip(";").strip()


def edit_header(path, key, group, value=None):
    """Set key in the header group to value, or drop its line when value is None."""
    lines = path.read_text().splitlines()
    index = header_line(lines, key, group)
    if value is None:
        del lines[index]
    else:
        lines[index] = f"{lines[index].split(':', 1)[0]}: {value};"
    path.write_text("\n".join(lines) + "\n")


def test_the_keys_checked_are_those_of_the_kit_header(kit):
    lines = kit.liberty_path("typ").read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith("library ("))
    stop = next(k for k, line in enumerate(lines) if line.lstrip().startswith("wire_load ("))
    units = {line.split()[0] for line in lines[start:stop] if re.match(r"\s+\w+_unit\s*[:(]", line)}
    assert units == set(UNIT_KEYS)
    opening = next(k for k, line in enumerate(lines) if line.lstrip().startswith("operating_conditions ("))
    closing = lines.index("  }", opening)
    assert {line.split()[0] for line in lines[opening + 1:closing]} == set(CONDITION_KEYS)


@pytest.mark.parametrize("key, group", [(key, "library") for key in UNIT_KEYS]
                         + [(key, "operating_conditions") for key in CONDITION_KEYS])
def test_a_header_without_a_unit_or_condition_stops(copied_kit, key, group):
    kit = Kit(root=copied_kit)
    path = kit.liberty_path("typ")
    edit_header(path, key, group)
    message = stops(LibertyError, lambda: kit.header("typ"))
    assert str(path) in message
    assert f"has no {key}" in message


def test_two_missing_units_are_named_in_one_stop(copied_kit):
    kit = Kit(root=copied_kit)
    path = kit.liberty_path("typ")
    edit_header(path, "time_unit", "library")
    edit_header(path, "voltage_unit", "library")
    message = stops(LibertyError, lambda: kit.header("typ"))
    assert f"{path}: the library header has no time_unit and no voltage_unit" in message


def test_a_condition_that_is_not_a_number_stops(copied_kit):
    kit = Kit(root=copied_kit)
    path = kit.liberty_path("typ")
    garbled = header_value(path, "voltage", "operating_conditions") + "V"
    edit_header(path, "voltage", "operating_conditions", garbled)
    message = stops(LibertyError, lambda: kit.header("typ"))
    assert str(path) in message
    assert f"gives voltage as '{garbled}', which is not a number" in message


# CORNER AGAINST THE SHIPPED HEADER

def corner_kit(copied_kit, corner):
    """A copied kit that holds the shipped Liberty of corner beside the typical one."""
    source = Kit().liberty_path(corner)
    target = copied_kit / "libs.ref" / "sg13g2_stdcell" / "lib" / source.name
    if not target.is_file():
        shutil.copy2(source, target)
    return Kit(root=copied_kit), target


def test_the_shipped_headers_agree_with_their_corners(kit):
    for corner in ("typ", "fast", "slow"):
        path = kit.liberty_path(corner)
        conditions = kit.header(corner).operating_conditions
        for key in ("voltage", "temperature"):
            assert conditions[key] == float(header_value(path, key, "operating_conditions"))


# Each edited value is the same key of another corner's shipped file.
@pytest.mark.parametrize("corner, key, group, donor", [
    ("typ", "nom_voltage", "library", "slow"),
    ("typ", "temperature", "operating_conditions", "slow"),
    ("fast", "nom_temperature", "library", "typ"),
    ("fast", "voltage", "operating_conditions", "typ"),
    ("slow", "nom_voltage", "library", "fast"),
    ("slow", "temperature", "operating_conditions", "fast"),
])
def test_a_header_that_disagrees_with_its_corner_stops(kit, copied_kit, corner, key, group, donor):
    shipped = float(header_value(kit.liberty_path(corner), key, group))
    edited = float(header_value(kit.liberty_path(donor), key, group))
    copy, path = corner_kit(copied_kit, corner)
    edit_header(path, key, group, f"{edited:g}")

    message = stops(LibertyError, lambda: copy.header(corner))
    assert str(path) in message
    assert f"gives {key} {edited:g}, where corner {corner} runs at {shipped:g}" in message
    message = stops(LibertyError, lambda: copy.cell("sg13g2_inv_1", corner))
    assert f"gives {key} {edited:g}, where corner {corner} runs at {shipped:g}" in message


@pytest.mark.parametrize("name, last_load", [("sg13g2_buf_8", 2.4), ("sg13g2_nor3_2", 0.6), ("sg13g2_inv_1", 0.3)])
def test_cell_load_index(kit, name, last_load):
    cell = kit.cell(name)
    assert cell.grid.slews == SLEWS
    assert len(cell.grid.loads) == 7
    assert cell.grid.loads[0] == pytest.approx(0.001)
    assert cell.grid.loads[-1] == pytest.approx(last_load)
    assert cell.max_capacitance == pytest.approx(last_load)


@pytest.mark.parametrize("name, function", [("sg13g2_a22oi_1", "!((A1*A2)+(B1*B2))"), ("sg13g2_mux2_1", "(!S*A0)+(S*A1)")])
def test_function_string(kit, name, function):
    assert kit.cell(name).function == function


# REFINED LOADS

def test_refine_loads_adds_three_points():
    loads = refine_loads(LOADS)
    assert loads == pytest.approx((0.001, 0.003, 0.006, 0.012) + LOADS[1:])


def test_refine_loads_scales_with_last_load(kit):
    shipped = kit.cell("sg13g2_buf_8").grid.loads
    loads = refine_loads(shipped)
    assert len(loads) == len(shipped) + 3
    assert set(shipped) <= set(loads)
    assert loads[1:4] == pytest.approx((0.024, 0.048, 0.096))


@pytest.mark.parametrize("loads", [(0.001, 0.012, 0.3), (0.001, 0.011, 0.3), (0.001, 0.024, 0.6), (0.003, 0.0234, 0.3)],
                         ids=["second-point-on-0.012", "second-point-below", "scaled-second-point-on-0.024", "first-point-on-0.003"])
def test_refine_loads_needs_room_in_first_interval(loads):
    message = stops(KitError, lambda: refine_loads(loads))
    assert "outside the first interval" in message


@pytest.mark.parametrize("loads, extra", [((0.001, 0.0121, 0.3), (0.003, 0.006, 0.012)),
                                          ((0.001, 0.0241, 0.6), (0.006, 0.012, 0.024))])
def test_refine_loads_just_inside_first_interval(loads, extra):
    assert refine_loads(loads) == pytest.approx((loads[0],) + extra + loads[1:])


# CELL LIST

def test_cell_list_skips_comments(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text("# first release\nsg13g2_inv_1\n\n  sg13g2_nand2_1  # two inputs\n#sg13g2_buf_8\n")
    assert read_cell_list(path) == ["sg13g2_inv_1", "sg13g2_nand2_1"]


def test_cell_list_garbled_name_stops(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text("sg13g2_inv_1\nsg13g2-nand2 1\n")
    message = stops(KitError, lambda: read_cell_list(path))
    assert f"{path}:2:" in message
    assert "sg13g2-nand2 1" in message


def test_cell_list_naming_a_cell_twice_stops(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text("sg13g2_inv_1\nsg13g2_dfrbp_1\n# the flop again\n  sg13g2_dfrbp_1  # a second copy\n")
    message = stops(KitError, lambda: read_cell_list(path))
    assert f"{path}:4: cell sg13g2_dfrbp_1 is listed again, after line 2" in message


def test_cell_list_with_each_cell_once_is_read(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text("sg13g2_dfrbp_1\nsg13g2_dfrbp_2\n#sg13g2_dfrbp_1\n")
    assert read_cell_list(path) == ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2"]


def test_cell_list_empty_stops(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text("")
    message = stops(KitError, lambda: read_cell_list(path))
    assert str(path) in message
    assert "no cells listed" in message


def test_cell_list_missing_stops(tmp_path):
    path = tmp_path / "cells.txt"
    message = stops(KitError, lambda: read_cell_list(path))
    assert str(path) in message
    assert "not found" in message


# SPICE NUMBERS

@pytest.mark.parametrize("text, value", [
    ("740.00n", 740e-9), ("1.12u", 1.12e-6), ("1k", 1e3), ("1meg", 1e6), ("1MEG", 1e6), ("1m", 1e-3),
    ("2.516e-13", 2.516e-13),
])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "n", "1.12x", "1.2.3", "w=1u"])
def test_spice_number_rejects(text):
    with pytest.raises(ValueError):
        spice_number(text)
