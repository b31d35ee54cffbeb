import pytest
from liberty.parser import parse_liberty

from bidex.base.errors import KitError, LibertyError
from bidex.base.kit import Kit
from bidex.cli import main
from bidex.timing.sequential import Literal, is_sequential, sequential_cell, state_group

CELL = """library (test) {
  cell (flop) {
    %s
  }
}
"""


def group(body):
    return parse_liberty(CELL % body).get_groups("cell")[0]


def test_the_flop_reads_its_ff_group_pins_and_constraint_index(kit):
    cell = sequential_cell(kit, "sg13g2_dfrbp_1")
    assert cell.state.kind == "ff" and cell.state.variables == ("IQ", "IQN")
    assert (cell.clock, cell.data, cell.state.clear) == ("CLK", "D", Literal("RESET_B", 0))
    assert cell.outputs == {"Q": "IQ", "Q_N": "IQN"}
    assert cell.constraint_slews == (0.0186, 0.51636, 1.263, 2.5074)
    assert cell.output_value("Q_N", 1) == 0 and cell.output_value("Q", 1) == 1


def test_the_latch_reads_its_latch_group(kit):
    cell = sequential_cell(kit, "sg13g2_dlhq_1")
    assert (cell.state.kind, cell.clock, cell.data, cell.state.clear) == ("latch", "GATE", "D", None)


def test_a_combinational_cell_is_not_sequential_and_a_flop_is_not_combinational(kit):
    assert not is_sequential(kit, "sg13g2_nand2_1") and is_sequential(kit, "sg13g2_dfrbp_1")
    with pytest.raises(LibertyError, match="no ff or latch group"):
        sequential_cell(kit, "sg13g2_nand2_1")
    with pytest.raises(KitError, match="read as a sequential cell"):
        kit.cell("sg13g2_dfrbp_1")


def test_a_cell_without_an_ff_or_latch_group_gives_none():
    assert state_group(group('pin (A) { direction : input; }'), "flop") is None


@pytest.mark.parametrize("body, message", [
    ('ff (IQ) { clocked_on : "CLK"; next_state : "D"; }', "not two state variables"),
    ('ff (IQ, IQN) { next_state : "D"; }', "has no clocked_on"),
    ('ff (IQ, IQN) { clocked_on : "CLK"; }', "has no next_state"),
    ('ff (IQ, IQN) { clocked_on : "CLK & EN"; next_state : "D"; }', "not a single pin"),
    ('ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; clear : "!!R"; }', "not a single pin"),
    ('latch (IQ, IQN) { enable : "G"; }', "has no data_in"),
    ('ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; } latch (IQ, IQN) { enable : "G"; data_in : "D"; }',
     "2 ff or latch groups"),
])
def test_a_garbled_state_group_fails_naming_the_cell(body, message):
    with pytest.raises(LibertyError, match=rf"flop: .*{message}"):
        state_group(group(body), "flop")


def test_an_inverted_clear_reads_as_active_low():
    state = state_group(group('ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; clear : "RESET_B\'"; }'), "flop")
    assert state.clear == Literal("RESET_B", 0) and state.clear.level(True) == 0


# STATE THAT BIDEX DOES NOT MODEL YET

@pytest.mark.parametrize("name, constructs", [
    ("sg13g2_dllr_1", ["an active-low enable (!GATE_N)", "a latch clear"]),
    ("sg13g2_dlhr_1", ["a latch clear"]),
    ("sg13g2_sdfrbp_1", ["a next_state of several pins ((SCE*SCD)+(!SCE*D))"]),
    ("sg13g2_sdfbbp_1", ["a next_state of several pins ((SCE*SCD)+(!SCE*D))", "clear_preset_var1",
                         "clear_preset_var2"]),
    ("sg13g2_lgcp_1", ["a statetable"]),
    ("sg13g2_slgcp_1", ["a statetable"]),
])
def test_a_kit_cell_with_unmodelled_state_is_refused_naming_it(kit, name, constructs):
    for call in (is_sequential, sequential_cell):
        with pytest.raises(LibertyError) as caught:
            call(kit, name)
        message = str(caught.value)
        assert f"cell {name} in {kit.liberty_path('typ')}:" in message
        assert all(construct in message for construct in constructs)
        assert "which bidex does not model yet" in message


@pytest.mark.parametrize("name", ["sg13g2_lgcp_1", "sg13g2_slgcp_1"])
def test_a_clock_gate_is_not_read_as_combinational(kit, name):
    with pytest.raises(LibertyError, match=rf"cell {name} in .*: the cell holds a statetable"):
        kit.cell(name)


@pytest.mark.parametrize("command", [["library", "CELLS"], ["matrix", "sg13g2_lgcp_1"], ["defects", "sg13g2_lgcp_1"]])
def test_the_commands_refuse_a_clock_gate_naming_its_statetable(tmp_path, capsys, command):
    cells = tmp_path / "cells.txt"
    cells.write_text("sg13g2_inv_1\nsg13g2_lgcp_1\n")
    argv = [str(cells) if word == "CELLS" else word for word in command]
    assert main(["--build", str(tmp_path / "build")] + argv) == 1
    error = capsys.readouterr().err
    assert "sg13g2_lgcp_1" in error and "statetable" in error
    assert "no function on pin" not in error


def test_an_active_low_flop_clock_is_refused(copied_kit):
    kit = Kit(root=copied_kit)
    path = kit.liberty_path("typ")
    text = path.read_text()
    start = text.index("cell (sg13g2_dfrbp_1)")
    at = text.index('clocked_on : "CLK";', start)
    path.write_text(text[:at] + 'clocked_on : "!CLK";' + text[at + len('clocked_on : "CLK";'):])
    for call in (is_sequential, sequential_cell):
        with pytest.raises(LibertyError, match=r"cell sg13g2_dfrbp_1 in .*: the cell holds an active-low clocked_on "
                                               r"\(!CLK\), which bidex does not model yet"):
            call(kit, "sg13g2_dfrbp_1")


@pytest.mark.parametrize("body, construct", [
    ('latch (IQ, IQN) { enable : "GATE"; data_in : "(SCE*SCD)+(!SCE*D)"; }', "a data_in of several pins"),
    ('latch (IQ, IQN) { enable : "GATE\'"; data_in : "D"; }', "an active-low enable (GATE')"),
    ('ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; clear : "!RESET_B"; clear_preset_var1 : L; }',
     "clear_preset_var1"),
    ('ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; } '
     'statetable ("CLK GATE", "int_GATE") { table : "L L : - : L"; }', "a statetable"),
])
def test_a_state_group_with_an_unmodelled_construct_is_refused(body, construct):
    with pytest.raises(LibertyError) as caught:
        state_group(group(body), "flop")
    assert str(caught.value).startswith("flop: the cell holds ")
    assert construct in str(caught.value)


def test_an_inverted_data_pin_and_an_active_low_clear_are_still_read():
    state = state_group(group('ff (IQ, IQN) { clocked_on : "CLK"; next_state : "!D"; clear : "!RESET_B"; }'), "flop")
    assert (state.clock, state.data, state.clear) == (Literal("CLK", 1), Literal("D", 0), Literal("RESET_B", 0))
