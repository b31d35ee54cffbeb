import re

import pytest

from bidex.base.errors import BidexError, MeasureError
from bidex.base.function import cell_truth_table, input_patterns
from bidex.base.pool import Pool
from bidex.cellaware.defects import defect_list
from bidex.cellaware.resolve import check_good_cell, defective_lines, good_cell_deck, resolve_deck, resolve_spice, \
    watched_nets
from bidex.cellaware.switch import switch_table


def resolved(kit, tmp_path, cell_name, defect_name, resistances):
    cell = kit.cell(cell_name)
    defects = [defect for defect in defect_list(cell) if defect.name == defect_name]
    table = switch_table(cell, defects)
    pool = Pool(kit, tmp_path / "build", jobs=2, quiet=True)
    return resolve_spice(kit, cell, "typ", defects, table, resistances, pool)[defect_name]


def test_mux2_short_x_sb_is_state_dependent_not_a_detection(kit, tmp_path):
    # A0=1, A1=0, S=0: the cell holds X at 1.2 V or at 0.21 V, and one operating point would land on 0.43 V
    entry = resolved(kit, tmp_path, "sg13g2_mux2_1", "short X-Sb", (1e3,))[1e3]["100"]
    assert entry.label == "X"
    assert entry.state_dependent
    assert entry.nets["X@0"] == pytest.approx(1.2, abs=0.01)
    assert entry.nets["X@1"] == pytest.approx(0.21, abs=0.02)


def test_buf8_short_net1_vss_is_marked_marginal_by_net1(kit, tmp_path):
    entries = resolved(kit, tmp_path, "sg13g2_buf_8", "short net1-VSS", (1e3, 1.1e3))
    at_1k = entries[1e3]["0"]
    assert at_1k.voltage == pytest.approx(0.928, abs=0.005)
    assert at_1k.nets["net1@0"] == pytest.approx(0.586, abs=0.005)
    assert at_1k.marginal == ("net1",)
    assert at_1k.value == 1
    assert entries[1.1e3]["0"].value == 0


def test_gate_nets_of_two_stage_cells(kit):
    assert kit.cell("sg13g2_mux2_1").gate_nets() == ["net6", "Sb"]
    assert kit.cell("sg13g2_buf_8").gate_nets() == ["net1"]
    assert kit.cell("sg13g2_a22oi_1").gate_nets() == []
    assert watched_nets(kit.cell("sg13g2_mux2_1")) == ["X", "net6", "Sb"]


def test_defect_models_in_the_netlist(kit):
    cell = kit.cell("sg13g2_nand2_1")
    defects = {defect.name: defect for defect in defect_list(cell)}
    opened = defective_lines(cell, defects["open MN0"])
    assert "XN0 bidex_open A net1 VSS sg13_lv_nmos" in " ".join(opened)
    assert "Ropen Y bidex_open 1e+09" in opened
    stuck = defective_lines(cell, defects["on MP1"])
    assert any(line.startswith("XP1 Y VSS VDD VDD sg13_lv_pmos") for line in stuck)
    shorted = defective_lines(cell, defects["short Y-net1"])
    assert shorted[-1] == "Rshort Y net1 {rshort}"
    assert not any(" m=" in line for line in opened + stuck + shorted)


def test_a_finger_open_has_no_static_row(kit):
    cell = kit.cell("sg13g2_buf_8")
    finger = [defect for defect in defect_list(cell, fingers=True) if defect.kind == "finger_open"][0]
    with pytest.raises(BidexError, match="no static SPICE row"):
        resolve_deck(kit, cell, kit.corner("typ"), finger, ["0"], (1e3,))


def test_a_finger_open_keeps_one_line_with_a_finger_fewer(kit):
    cell = kit.cell("sg13g2_buf_8")
    finger = [defect for defect in defect_list(cell, fingers=True) if defect.name == "finger MN1/3"][0]
    lines = defective_lines(cell, finger)
    good = defective_lines(cell, None)
    changed = [line for line in lines if line not in good]
    assert len(lines) == len(good) and len(changed) == 1
    words = dict(word.split("=") for word in changed[0].split()[6:])
    assert changed[0].split()[:6] == ["XN1", "X", "net1", "VSS", "VSS", "sg13_lv_nmos"]
    assert float(words["ng"]) == 7
    assert float(words["w"]) == pytest.approx(5.92e-6 * 7 / 8)
    assert float(words["l"]) == pytest.approx(0.13e-6)
    assert float(words["ad"]) == pytest.approx(1.125e-12 * 7 / 8)
    assert float(words["ps"]) == pytest.approx(1.104e-05 * 7 / 8)


# GOOD CELL

# A share of VDD/2: the output reads 1 at VDD/2 and 0 just below it
@pytest.mark.parametrize("pattern, start, share, fails", [
    ("11", 1, 1.0, True),
    ("11", 1, 0.999, False),
    ("00", 0, 0.999, True),
    ("00", 0, 1.0, False),
])
def test_a_good_cell_that_reads_the_wrong_value_at_half_vdd_fails(kit, pattern, start, share, fails):
    cell = kit.cell("sg13g2_nand2_1")
    corner = kit.corner("typ")
    names, _ = good_cell_deck(kit, cell, corner)
    expected = cell_truth_table(cell)
    patterns = input_patterns(cell.inputs)
    values = {f"v_p{index}s{copy}_Y": expected[each] * corner.vdd
              for index, each in enumerate(patterns) for copy in (0, 1)}
    volt = corner.vdd / 2 * share
    values[f"v_p{patterns.index(pattern)}s{start}_Y"] = volt
    assert sorted(values) == sorted(names)
    text = "resistance 0 1000\n" + "".join(f"{name} = {value:.12e}\n" for name, value in values.items())
    if fails:
        message = (f"cell sg13g2_nand2_1: the good cell gives {volt:.3f} V at {pattern} from start {start}, "
                   f"where '!(A*B)' gives {expected[pattern]}")
        with pytest.raises(MeasureError, match=re.escape(message)):
            check_good_cell(text, cell, names, corner.vdd)
    else:
        check_good_cell(text, cell, names, corner.vdd)
