import argparse
import json
import os
import re
from pathlib import Path

import pytest

from bidex.base.decks import exact_number
from bidex.base.errors import BidexError
from bidex.base.kit import Kit, read_cell_list
from bidex.base.netlist import spice_number
from bidex.base.pool import Pool
from bidex.cellaware.matrix import CLASSES, matrix_for, read_matrix, write_matrix
from bidex.cellaware.pairs import PAIR_CLASSES
from bidex.cellaware.switch import claim_misses
from bidex.cellaware.udfm import UdfmTest, read_udfm, resimulate, resistance_name, udfm_faults, udfm_text
from bidex.cli import main, resistance_list
from bidex.qa import check_models
from bidex.timing.sequential import is_sequential
from tests.conftest import ONE_ARC_CELLS

ROOT = Path(__file__).resolve().parent.parent
# The matrix over sequences is not built, so the sequential cells of cells.txt are left out here.
CELLS = [name for name in read_cell_list(ROOT / "cells.txt") if not is_sequential(Kit(), name)]
SECTIONS = ("## Cell-aware targets", "## Two-cycle targets", "## Delay defects", "## Weak drive", "## Arcs against the shipped tables",
            "## Switch-level claim", "## Classes across corners")


@pytest.fixture(scope="session")
def qa_build(kit, one_arc_build):
    """Matrices and UDFM files of every cell, and the whole of bidex qa on the two one-arc cells."""
    build = one_arc_build
    pool = Pool(kit, build, jobs=os.cpu_count() or 1, quiet=True)
    for name in CELLS:
        cell = kit.cell(name)
        write_matrix(cell, matrix_for(kit, cell, (1e3, 1e4), "spice", pool), build)
    assert main(["--build", str(build), "--jobs", str(os.cpu_count() or 1), "qa", str(build / "qa_cells.txt")]) == 0
    return build


def second_count(data):
    """Classes per resistance counted again from the JSON entries and pin-fault rows of a matrix file."""
    good = data["good"]
    faults = [set(fault["row"]) for fault in data["faults"]]
    transitions = [{">".join(pair) for pair in fault["pairs"]} for fault in data["transitions"]]
    counts = {}
    for resistance in data["resistances"]:
        rows = {}
        for name, by_resistance in data["entries"].items():
            entries = by_resistance[str(float(resistance))]
            wrong = frozenset(p for p, e in entries.items()
                              if e["label"] != "Z" and not e["state_dependent"] and e["value"] is not None
                              and e["value"] != good[p])
            pairs = frozenset(p for p, e in entries.items() if e["label"] == "Z" or e["state_dependent"])
            found = data["pair_entries"].get(name, {}).get(str(float(resistance)), {})
            pair_row = frozenset(key for key, e in found.items() if e["value"] != good[key.split(">")[1]])
            rows.setdefault((wrong, pairs, pair_row), []).append(name)
        tally = dict.fromkeys(CLASSES, 0)
        pair_tally = dict.fromkeys(PAIR_CLASSES, 0)
        for (wrong, pairs, pair_row), names in rows.items():
            if wrong:
                kind = "covered" if any(fault and fault <= wrong for fault in faults) else "uncovered"
            else:
                kind = "needs a pair" if pairs else "never wrong"
            tally[kind] += len(names)
            if kind == "needs a pair":
                if not pair_row:
                    pair_tally["never wrong"] += len(names)
                elif any(fault and fault <= pair_row for fault in transitions):
                    pair_tally["pair covered"] += len(names)
                else:
                    pair_tally["pair target"] += len(names)
        counts[float(resistance)] = (len(rows), tally, pair_tally)
    return counts


# EVERY CELL

@pytest.mark.parametrize("name", CELLS)
def test_merged_rows_and_classes_agree_with_a_second_count(qa_build, name):
    path = qa_build / "matrix" / "typ" / f"{name}.json"
    matrix = read_matrix(path)
    again = second_count(json.loads(path.read_text()))
    for resistance in matrix.resistances:
        assert again[resistance] == (len(matrix.rows[resistance]), matrix.counts(resistance),
                                     matrix.pair_counts(resistance)), name


@pytest.mark.parametrize("name", ONE_ARC_CELLS)
def test_every_findings_file_has_every_section_and_its_udfm_file(qa_build, name):
    text = (qa_build / "qa" / "typ" / f"{name}.md").read_text()
    positions = [text.index(section) for section in SECTIONS]
    assert positions == sorted(positions)
    pending = (ROOT / "signoff" / "pending").read_text()
    for row in re.findall(r"The pending row `([^`]+)` stands for it", text):
        assert re.search(rf"^{re.escape(row)}\s", pending, re.MULTILINE), f"{name}: no pending row {row}"
    assert (qa_build / "matrix" / "typ" / f"{name}.udfm").is_file()
    assert f"`build/matrix/typ/{name}.udfm`" in text


def test_qa_without_the_cell_models_fails_before_any_run(tmp_path, capsys):
    listed = tmp_path / "cells.txt"
    listed.write_text("sg13g2_inv_1\n")
    assert main(["--build", str(tmp_path / "build"), "qa", str(listed)]) == 1
    assert "sg13g2_inv_1.json is missing" in capsys.readouterr().err
    assert not (tmp_path / "build" / "matrix").exists()


def test_the_summary_names_every_cell_at_both_resistances(qa_build):
    text = (qa_build / "qa" / "typ" / "summary.md").read_text()
    for name in ONE_ARC_CELLS:
        assert len(re.findall(rf"^\| {name} \| (1|10) kOhm \|", text, re.MULTILINE)) == 2
    assert "Delay margin: 10 %." in text and text.startswith("# Findings summary at typ\n\nWritten by `bidex qa ")


def test_claim_misses_are_listed(kit, qa_build, record_property):
    found = {}
    for name in CELLS:
        matrix = read_matrix(qa_build / "matrix" / "typ" / f"{name}.json")
        found[name] = len(claim_misses(kit.cell(name), matrix.switch))
    print("\nswitch-level entries outside good, Z and C: " + ", ".join(f"{n} {c}" for n, c in found.items()))
    record_property("claim misses", json.dumps(found))
    assert found["sg13g2_nand2_1"] == 0 and found["sg13g2_a22oi_1"] == 0
    text = (qa_build / "qa" / "typ" / "sg13g2_buf_8.md").read_text()
    claim = text[text.index("## Switch-level claim"):]
    assert len(re.findall(r"^\| short X-net1 \| [01] \| X \|$", claim, re.MULTILINE)) == found["sg13g2_buf_8"] == 2


def test_the_weak_drive_section_of_buf8_flags_the_slew_of_both_output_devices(qa_build):
    text = (qa_build / "qa" / "typ" / "sg13g2_buf_8.md").read_text()
    weak = text[text.index("## Weak drive"):text.index("## Arcs against")]
    assert len(re.findall(r"^\| M[NP]1, 8 fingers \| slew .* \| weak drive \|$", weak, re.MULTILINE)) == 2


# STATE-DEPENDENT AND MARGINAL ENTRIES

def test_the_bistable_mux2_entry_needs_a_pair_and_is_no_detection(qa_build):
    matrix = read_matrix(qa_build / "matrix" / "typ" / "sg13g2_mux2_1.json")
    entry = matrix.entries["short X-Sb"][1e3]["100"]
    assert entry.state_dependent
    row = matrix.defect_class("short X-Sb", 1e3)
    assert "100" in row.pairs and "100" not in row.row


def test_the_buf8_entry_is_marginal_by_net1_in_the_matrix(qa_build):
    matrix = read_matrix(qa_build / "matrix" / "typ" / "sg13g2_buf_8.json")
    assert "net1" in matrix.entries["short net1-VSS"][1e3]["0"].marginal


# UDFM

def test_every_exported_fault_reads_its_stated_output_again(kit, qa_build):
    from bidex.cellaware.defects import defect_list

    agreeing = {}
    for name in ("sg13g2_a22oi_1", "sg13g2_a221oi_1", "sg13g2_mux2_1", "sg13g2_xnor2_1"):
        cell = kit.cell(name)
        faults = read_udfm(qa_build / "matrix" / "typ" / f"{name}.udfm")[name]
        # The two-cycle faults run one deck a test, about 1,500 here, so this test takes the static faults and
        # one two-cycle fault; bidex qa runs every test of every fault in CI.
        static = {fault: tests for fault, tests in faults.items() if len(tests[0].conditions[cell.inputs[0]]) == 1}
        pair = next(fault for fault, tests in faults.items() if fault not in static)
        chosen = {**static, pair: faults[pair][:2]}
        checks = resimulate(kit, cell, kit.corner("typ"), chosen, defect_list(cell), (1e3, 1e4),
                            Pool(kit, qa_build, jobs=os.cpu_count() or 1, quiet=True))
        groups = ([check for check in checks if not check.pair], [check for check in checks if check.pair])
        agreeing[name] = tuple((sum(check.agrees for check in group), len(group)) for group in groups)
    print(f"\nUDFM tests reading their stated output again, static then pairs: {agreeing}")
    assert agreeing["sg13g2_a22oi_1"][0] == (6, 6)
    assert all(static[1] > 0 and pairs[0] == pairs[1] > 0 for static, pairs in agreeing.values())
    faults = read_udfm(qa_build / "matrix" / "typ" / "sg13g2_a22oi_1.udfm")["sg13g2_a22oi_1"]
    assert [name for name in faults if "net1-net2" in name] == ["short net1-net2 at 1k"]
    assert faults["short net1-net2 at 1k"] == [UdfmTest({"A1": "0", "A2": "1", "B1": "0", "B2": "1"}, {"Y": "0"}),
                                              UdfmTest({"A1": "1", "A2": "0", "B1": "1", "B2": "0"}, {"Y": "0"})]


def test_a_stated_output_turned_round_is_caught(kit, qa_build, tmp_path):
    from bidex.cellaware.defects import defect_list

    cell = kit.cell("sg13g2_a22oi_1")
    faults = read_udfm(qa_build / "matrix" / "typ" / "sg13g2_a22oi_1.udfm")["sg13g2_a22oi_1"]
    static = {fault: tests for fault, tests in faults.items() if len(tests[0].conditions["A1"]) == 1}
    pair = next(fault for fault in faults if fault not in static)

    # Turn round the first output of one static fault and of one two-cycle fault
    def turned(tests):
        first, rest = tests[0], tests[1:]
        return [UdfmTest(first.conditions, {"Y": str(1 - int(first.outputs["Y"]))})] + list(rest)

    first = next(iter(static))
    chosen = {**static, first: turned(static[first]), pair: turned(faults[pair][:2])}
    checks = resimulate(kit, cell, kit.corner("typ"), chosen, defect_list(cell), (1e3, 1e4),
                        Pool(kit, qa_build, jobs=2, quiet=True))
    merged = len(pair.rpartition(" at ")[0].split(" + "))
    assert sorted(check.pair for check in checks if not check.agrees) == [False] + [True] * merged


def test_the_export_round_trips_through_the_reader(kit, tmp_path):
    cell = kit.cell("sg13g2_a22oi_1")
    matrix = matrix_for(kit, cell, (0.5,), "linear")
    path = tmp_path / "toy.udfm"
    path.write_text(udfm_text(matrix, cell.output, "bidex_typ"))
    read = read_udfm(path)[cell.name]
    exported = udfm_faults(matrix)
    assert len(read) == len(exported) == 10
    assert sum(isinstance(fault.tests[0][0], str) for fault in exported) == 4
    for fault in exported:
        frames = [tuple("".join(test.conditions[pin][k] for pin in cell.inputs)
                        for k in range(len(test.conditions[cell.inputs[0]]))) for test in read[fault.name]]
        stated = [int(test.outputs["Y"]) for test in read[fault.name]]
        expected = [(test if isinstance(test, tuple) else (test,), value) for test, value in fault.tests]
        assert list(zip(frames, stated)) == expected


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('"Y" : 0;', '"Y" : 0', 1), r":\d+: '}' where ; was expected"),
    (lambda text: text.replace("Version : 1;", "Version : 2;"), "version 2"),
    (lambda text: text.replace("StaticFault", "StaticFlt", 1), "where StaticFault was expected"),
    (lambda text: text[:text.index("\n", len(text) // 2) + 1], "the file ends where"),
    (lambda text: text + "}\n", "where the end of the file was expected"),
    (lambda text: text.replace('"A1" : 0;', '"A1" : @;', 1), "cannot read '@"),
])
def test_a_garbled_udfm_file_fails_with_its_line(kit, tmp_path, change, message):
    cell = kit.cell("sg13g2_a22oi_1")
    text = udfm_text(matrix_for(kit, cell, (0.5,), "linear"), cell.output, "bidex_typ")
    path = tmp_path / "garbled.udfm"
    path.write_text(change(text))
    with pytest.raises(BidexError, match=message):
        read_udfm(path)


def test_a_missing_udfm_file_fails(tmp_path):
    with pytest.raises(BidexError, match="cannot read the UDFM file"):
        read_udfm(tmp_path / "none.udfm")


def test_a_fault_naming_an_unknown_defect_fails(kit, tmp_path):
    cell = kit.cell("sg13g2_a22oi_1")
    faults = {"short net1-net9 at 1k": [UdfmTest({"A1": "0", "A2": "1", "B1": "0", "B2": "1"}, {"Y": "0"})]}
    with pytest.raises(BidexError, match="not a defect of the cell"):
        resimulate(kit, cell, kit.corner("typ"), faults, [], (1e3, 1e4), None)


# RESISTANCE NAMES

@pytest.mark.parametrize("value, name", [(1e3, "1k"), (1e4, "10k"), (12345.67, "12345.67"), (1234567.0, "1234567"),
                                         (1e9, "1000000k"), (0.5, "0.5"), (999.5, "999.5")])
def test_a_resistance_is_named_exactly(value, name):
    assert resistance_name(value) == name
    assert spice_number(name) == value


@pytest.mark.parametrize("value", [0.1 + 0.2, 1e4 / 3, float("inf"), 0.0, -1e3])
def test_a_resistance_that_cannot_be_written_exactly_fails(value):
    with pytest.raises(BidexError, match="cannot be"):
        resistance_name(value)


@pytest.mark.parametrize("text", ["12345.67", "1234567", "1e9"])
def test_a_stated_resistance_reaches_the_deck_unrounded(text):
    value = resistance_list(text)[0]
    assert float(exact_number(value)) == value
    with pytest.raises(argparse.ArgumentTypeError, match="cannot be written exactly"):
        resistance_list("3333.3333333333335")


class DeckRecorder:
    def __init__(self):
        self.decks = []

    def run(self, decks):
        self.decks += decks
        return ["" for _ in decks]


@pytest.mark.parametrize("value", [12345.67, 1234567.0, 1e9])
def test_the_resimulation_runs_at_the_matrix_resistance_itself(kit, value):
    from bidex.cellaware.defects import defect_list

    cell = kit.cell("sg13g2_a22oi_1")
    faults = {f"short net1-net2 at {resistance_name(value)}": [UdfmTest({"A1": "0", "A2": "1", "B1": "0", "B2": "1"},
                                                                        {"Y": "0"})]}
    recorder = DeckRecorder()
    resimulate(kit, cell, kit.corner("typ"), faults, defect_list(cell, r_short=(value,)), (1e3, value), recorder)
    lines = [line for line in recorder.decks[0].text.splitlines() if line.lower().startswith("rshort")]
    assert len(lines) == 1 and spice_number(lines[0].split()[-1]) == value


def test_a_fault_at_a_resistance_the_matrix_does_not_hold_fails(kit):
    from bidex.cellaware.defects import defect_list

    cell = kit.cell("sg13g2_a22oi_1")
    faults = {"short net1-net2 at 12.3457k": [UdfmTest({"A1": "0", "A2": "1", "B1": "0", "B2": "1"}, {"Y": "0"})]}
    with pytest.raises(BidexError, match="names none of the matrix's resistances 1k, 12345.67"):
        resimulate(kit, cell, kit.corner("typ"), faults, defect_list(cell), (1e3, 12345.67), DeckRecorder())


# CELL MODELS OF ANOTHER RUN

def written_models(kit, folder, cells, command):
    from bidex.timing.library import write_cell_library
    from tests.test_liberty import synthetic_model

    write_cell_library(kit, synthetic_model(), folder, cells, command)
    return {"sg13g2_nand2_1": folder / "ecsm" / "typ" / "sg13g2_nand2_1.json"}


def test_models_of_the_same_kit_corner_and_cell_list_are_taken(kit, tmp_path):
    models = written_models(kit, tmp_path, ["sg13g2_nand2_1", "sg13g2_inv_1"], "bidex library two.txt --corner typ")
    check_models(kit, "typ", ["sg13g2_inv_1", "sg13g2_nand2_1"], models, "bidex library two.txt --corner typ")


@pytest.mark.parametrize("change, message", [
    (lambda data: data["written_by"].update(kit="nokit"), "its kit is nokit, not ihp-sg13g2"),
    (lambda data: data["written_by"].update(kit_root="/elsewhere/ihp-sg13g2"), "its kit folder is /elsewhere"),
    (lambda data: data["written_by"].update(corner="slow"), "its corner is slow, not typ"),
    (lambda data: data.update(corner="slow"), "its corner is slow, not typ"),
    (lambda data: data["written_by"].update(cells=["sg13g2_nand2_1"]), r"its cell list is \['sg13g2_nand2_1'\]"),
    (lambda data: data.pop("written_by"), "does not say which run wrote it"),
])
def test_models_of_another_run_are_refused_naming_the_library_command(kit, tmp_path, change, message):
    models = written_models(kit, tmp_path, ["sg13g2_nand2_1", "sg13g2_inv_1"], "bidex library two.txt --corner typ")
    path = models["sg13g2_nand2_1"]
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(BidexError, match=message) as raised:
        check_models(kit, "typ", ["sg13g2_inv_1", "sg13g2_nand2_1"], models, "bidex --build b library two.txt --corner typ")
    assert str(raised.value).endswith("Run `bidex --build b library two.txt --corner typ` first")


def test_qa_on_a_longer_cell_list_refuses_models_of_a_shorter_one_before_any_deck(kit, tmp_path):
    written_models(kit, tmp_path / "build", ["sg13g2_nand2_1"], "bidex ecsm sg13g2_nand2_1 --corner typ")
    listed = tmp_path / "two.txt"
    listed.write_text("sg13g2_nand2_1\nsg13g2_inv_1\n")
    assert main(["--build", str(tmp_path / "build"), "qa", str(listed)]) != 0
    assert not (tmp_path / "build" / "runs").exists() and not (tmp_path / "build" / "qa").exists()
