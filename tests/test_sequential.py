import pytest
from liberty.parser import parse_liberty

from bidex.errors import KitError, LibertyError
from bidex.sequential import Literal, is_sequential, sequential_cell, state_group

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
