import json
import re
from pathlib import Path

import pytest

from bidex.base.errors import BidexError
from bidex.cellaware.sequences import SequenceCheck
from bidex.pending import (hold_problems, library_arcs, pending_problems, read_left_out, read_pending,
                           resimulation_problems)

ROOT = Path(__file__).resolve().parent.parent
# A pin capacitance row of the arcs check may stand only as a 'tool:' row, because the sign-off takes charge over
# swing where the library writes the capacitance matched through a driver.
ACCURACY = re.compile(r"reference|median|held_out|heldout|playback|:arcs\b(?!:\S+/capacitance/\w+$)")
CAPACITANCE = re.compile(r":arcs:\S+/capacitance/\w+$")


def rows(path):
    found = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, _, reason = text.partition(" ")
        found.append((number, key, reason.strip()))
    return found


def accuracy_rows(path):
    return [(number, key) for number, key, _ in rows(path) if ACCURACY.search(key)]


def test_every_pending_row_has_a_key_and_a_reason():
    for number, key, reason in rows(ROOT / "signoff" / "pending"):
        assert ":" in key, f"signoff/pending:{number}: {key!r} is not a key"
        assert reason, f"signoff/pending:{number}: {key} has no reason"


def test_no_accuracy_gate_stands_on_the_pending_list():
    assert accuracy_rows(ROOT / "signoff" / "pending") == []


def test_a_pin_capacitance_row_stands_only_as_a_tool_row():
    for number, key, reason in rows(ROOT / "signoff" / "pending"):
        if CAPACITANCE.search(key):
            assert reason.startswith("tool:"), f"signoff/pending:{number}: {key} is not a 'tool:' row"


def test_a_capacitance_row_is_not_taken_for_a_delay_row(tmp_path):
    path = tmp_path / "pending"
    path.write_text("bidex*:arcs:sg13g2_inv_1/typ/capacitance/A   tool: charge over swing\n"
                    "bidex*:arcs:sg13g2_inv_1/typ/capacitance/A/rise   5.2 %\n")
    assert accuracy_rows(path) == [(2, "bidex*:arcs:sg13g2_inv_1/typ/capacitance/A/rise")]


@pytest.mark.parametrize("row", ["bidex:reference:typ/plain   median above the bound",
                                 "plan:playback   not built", "plan:held_out_points  later",
                                 "bidex:arcs:sg13g2_inv_1/typ/delay/A-Y/rise  5.2 %"])
def test_an_accuracy_row_is_found(tmp_path, row):
    path = tmp_path / "pending"
    path.write_text("# rows\n" + row + "\n")
    assert len(accuracy_rows(path)) == 1


def test_a_cell_left_out_of_the_library_is_not_an_accuracy_row(tmp_path):
    path = tmp_path / "pending"
    path.write_text("bidex:liberty:sg13g2_xnor2_1/typ/present   held-out miss of 6.1 %\n")
    assert accuracy_rows(path) == []


# LEFT-OUT ITEMS AGAINST THE PENDING LIST

ARC_ROW = ("arc:sg13g2_nand2_1/typ/A-Y/unconditional   left out: held-out fall slew -12.2 % (-13.2 ps, "
           "bound 5.4 ps)")
ARC_ITEM = {"kind": "arc", "key": "arc:sg13g2_nand2_1/typ/A-Y/unconditional", "cell": "sg13g2_nand2_1",
            "error": "-12.2 %", "reason": "held-out -12.2 %"}
CELL_ITEM = {"kind": "cell", "key": "bidex*:liberty:sg13g2_xnor2_1/typ/present", "cell": "sg13g2_xnor2_1",
             "error": "+6.1 %", "reason": "playback A_when_B rise +6.1 %"}
HELD = {"sg13g2_nand2_1": {("B", "Y", "negative_unate", "combinational")},
        "sg13g2_inv_1": {("A", "Y", "negative_unate", "combinational")}}
CELLS = ["sg13g2_nand2_1", "sg13g2_inv_1", "sg13g2_xnor2_1"]
WRITTEN = CELLS[:2]


def pending_rows(tmp_path, *lines):
    path = tmp_path / "pending"
    path.write_text("# rows\n" + "\n".join(lines) + "\n")
    return read_pending(path)


def test_left_out_items_with_their_rows_agree(tmp_path):
    rows = pending_rows(tmp_path, ARC_ROW, "bidex*:liberty:sg13g2_xnor2_1/typ/present   playback miss +6.1 %")
    assert pending_problems("typ", CELLS, [ARC_ITEM, CELL_ITEM], rows, HELD) == []


@pytest.mark.parametrize("error", ["-12.3 %", "-12.1 %"])
def test_a_row_whose_error_is_one_step_off_fails(tmp_path, error):
    rows = pending_rows(tmp_path, ARC_ROW)
    problems = pending_problems("typ", WRITTEN, [{**ARC_ITEM, "error": error}], rows, HELD)
    assert len(problems) == 1 and error in problems[0]


@pytest.mark.parametrize("error, row", [("2.2 %", "-12.2 %"), ("-12.2 %", "2.2 %"), ("5 %", "15 %"),
                                        ("15 %", "5 %"), ("+12.2 %", "-12.2 %")])
def test_an_error_found_only_inside_a_longer_figure_fails(tmp_path, error, row):
    rows = pending_rows(tmp_path, f"arc:sg13g2_nand2_1/typ/A-Y/unconditional   left out: held-out slew {row} (3 ps)")
    problems = pending_problems("typ", WRITTEN, [{**ARC_ITEM, "error": error}], rows, HELD)
    assert len(problems) == 1 and "(line 2)" in problems[0] and error in problems[0]


def test_the_same_figure_with_or_without_its_plus_sign_agrees(tmp_path):
    rows = pending_rows(tmp_path, "arc:sg13g2_nand2_1/typ/A-Y/unconditional   left out: slew 12.2 %")
    assert pending_problems("typ", WRITTEN, [{**ARC_ITEM, "error": "+12.2 %"}], rows, HELD) == []


@pytest.mark.parametrize("error", ["", "12.2", "12.2 % and 3 ps", "large"])
def test_a_left_out_error_that_is_not_one_figure_fails(tmp_path, error):
    rows = pending_rows(tmp_path, ARC_ROW)
    with pytest.raises(BidexError, match="is not one figure"):
        pending_problems("typ", WRITTEN, [{**ARC_ITEM, "error": error}], rows, HELD)


@pytest.mark.parametrize("name", ["bidex*", "bidex"])
def test_a_left_out_cell_agrees_with_its_row_under_either_sign_off_name(tmp_path, name):
    rows = pending_rows(tmp_path, ARC_ROW, f"{name}:liberty:sg13g2_xnor2_1/typ/present   playback miss +6.1 %")
    assert pending_problems("typ", CELLS, [ARC_ITEM, CELL_ITEM], rows, HELD) == []
    other = pending_rows(tmp_path, ARC_ROW, "bidex_ci:liberty:sg13g2_xnor2_1/typ/present   playback miss +6.1 %")
    assert len(pending_problems("typ", CELLS, [ARC_ITEM, CELL_ITEM], other, HELD)) == 1


def test_a_left_out_cell_without_a_row_fails(tmp_path):
    rows = pending_rows(tmp_path, ARC_ROW)
    problems = pending_problems("typ", CELLS, [ARC_ITEM, CELL_ITEM], rows, HELD)
    assert problems == ["bidex*:liberty:sg13g2_xnor2_1/typ/present is left out (+6.1 %) and has no pending row"]


def test_a_row_for_an_arc_the_library_holds_fails(tmp_path):
    rows = pending_rows(tmp_path, "arc:sg13g2_nand2_1/typ/B-Y/unconditional   left out: -7.0 %")
    problems = pending_problems("typ", WRITTEN, [], rows, HELD)
    assert len(problems) == 1 and "names what the library holds" in problems[0]


def test_a_row_for_an_arc_of_the_other_sense_stands(tmp_path):
    rows = pending_rows(tmp_path, "arc:sg13g2_nand2_1/typ/B-Y/unconditional_positive_unate   left out: -7.0 %")
    assert pending_problems("typ", WRITTEN, [], rows, HELD) == []


def test_a_row_for_a_cell_the_library_holds_fails(tmp_path):
    rows = pending_rows(tmp_path, "bidex*:liberty:sg13g2_inv_1/typ/present   left out: +5.3 %")
    assert len(pending_problems("typ", WRITTEN, [], rows, HELD)) == 1


def test_a_cell_of_the_run_neither_written_nor_left_out_fails(tmp_path):
    rows = pending_rows(tmp_path, ARC_ROW)
    assert pending_problems("typ", CELLS, [ARC_ITEM], rows, HELD) == [
        "sg13g2_xnor2_1 is in the run's cell list but neither in the typ library nor left out"]


def test_rows_of_cells_this_run_did_not_build_stand(tmp_path):
    rows = pending_rows(tmp_path, "arc:sg13g2_mux2_1/typ/A0-X/unconditional   left out: -12.2 %",
                        "bidex*:liberty:sg13g2_inv_1/slow/present   left out: +5.3 %")
    assert pending_problems("typ", WRITTEN, [], rows, HELD) == []


def test_a_missing_or_garbled_left_out_list_fails(tmp_path):
    with pytest.raises(BidexError, match="cannot read the left-out list"):
        read_left_out(tmp_path / "none.json")
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps({"corner": "typ", "cells": CELLS, "left_out": [{"key": "arc:x"}]}))
    with pytest.raises(BidexError, match=str(path)):
        read_left_out(path)


def test_a_garbled_pending_row_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("arc:sg13g2_nand2_1/typ/A-Y/unconditional\n")
    with pytest.raises(BidexError, match="not a key and a reason"):
        read_pending(path)


def test_the_written_library_gives_its_unconditional_arcs(kit, tmp_path):
    from bidex.timing.library import write_cell_library
    from tests.test_liberty import synthetic_model

    path = write_cell_library(kit, synthetic_model(), tmp_path)
    assert library_arcs(path) == {"sg13g2_nand2_1": {("A", "Y", "negative_unate", "combinational")}}
    path.write_text(path.read_text()[:200])
    with pytest.raises(BidexError, match="cannot read the Liberty"):
        library_arcs(path)


def test_a_row_for_a_clocked_arc_the_library_holds_fails_and_one_it_lacks_stands(tmp_path):
    held = {"sg13g2_dfrbp_1": {("CLK", "Q", "non_unate", "rising_edge")}}
    cells = ["sg13g2_dfrbp_1"]
    rows = pending_rows(tmp_path, "arc:sg13g2_dfrbp_1/typ/CLK-Q/rising_edge   left out: +6.0 %",
                        "arc:sg13g2_dfrbp_1/typ/RESET_B-Q/clear   left out: +7.0 %")
    problems = pending_problems("typ", cells, [], rows, held)
    assert len(problems) == 1 and "CLK-Q/rising_edge names what the library holds" in problems[0]


# HOLDS THAT NGSPICE STOPPED

STOPPED = {"hold:sg13g2_dfrbp_1/typ/short_Q-net6/10k"}
BUILT = {("sg13g2_dfrbp_1", "typ", "1k"), ("sg13g2_dfrbp_1", "typ", "10k")}


def test_a_stopped_hold_with_its_row_agrees(tmp_path):
    rows = pending_rows(tmp_path, "hold:sg13g2_dfrbp_1/typ/short_Q-net6/10k   ngspice stopped the CLK=1 holds")
    assert hold_problems(STOPPED, BUILT, rows) == []


def test_a_stopped_hold_without_a_row_fails(tmp_path):
    rows = pending_rows(tmp_path, "hold:sg13g2_dfrbp_1/typ/short_Q-net6/1k   another resistance")
    assert hold_problems(STOPPED, BUILT, rows) == [
        "hold:sg13g2_dfrbp_1/typ/short_Q-net6/10k: ngspice stopped a hold of this defect, and the pending list has no "
        "row for it", "pending line 2: hold:sg13g2_dfrbp_1/typ/short_Q-net6/1k names a hold that this run judged"]


def test_a_row_for_a_hold_this_run_did_not_build_stands(tmp_path):
    rows = pending_rows(tmp_path, "hold:sg13g2_dfrbp_1/fast/short_Q-net6/10k   stopped at fast",
                        "hold:sg13g2_dlhq_1/typ/short_Q-Db/1k   another cell")
    assert hold_problems(set(), BUILT, rows) == []


# RE-SIMULATIONS THAT NGSPICE STOPPED

def test_a_stopped_resimulation_needs_its_own_row_and_a_hold_row_does_not_stand_for_it(tmp_path):
    stopped = {"udfm:sg13g2_dfrbp_2/fast/short_Q-net2/1k"}
    built = {("sg13g2_dfrbp_2", "fast", "1k")}
    rows = pending_rows(tmp_path, "hold:sg13g2_dfrbp_2/fast/short_Q-net2/1k   a hold row",
                        "udfm:sg13g2_dfrbp_2/fast/short_Q-net7/1k   a test this run re-simulated")
    assert resimulation_problems(stopped, built, rows) == [
        "udfm:sg13g2_dfrbp_2/fast/short_Q-net2/1k: ngspice stopped or read otherwise the re-simulation of a UDFM test "
        "of this defect, and the pending list has no row for it",
        "pending line 3: udfm:sg13g2_dfrbp_2/fast/short_Q-net7/1k names a UDFM test whose re-simulation agreed in this "
        "run"]
    rows = pending_rows(tmp_path, "udfm:sg13g2_dfrbp_2/fast/short_Q-net2/1k   ngspice stops the single copy")
    assert resimulation_problems(stopped, built, rows) == []


def test_a_stopped_resimulation_neither_agrees_nor_disagrees():
    check = SequenceCheck("f", "short Q-net2", "frames", "Q", 1, float("nan"), -1, 1e3, "Timestep too small")
    assert not check.agrees and check.stopped
    assert SequenceCheck("f", "short Q-net2", "frames", "Q", 1, 1.2, 1, 1e3).agrees
