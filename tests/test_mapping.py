import os
import re
from argparse import Namespace
from pathlib import Path

import pytest

from bidex.base.errors import BidexError
from bidex.flow import mapping
from bidex.flow.mapping import (check_cell_names, map_command, map_design, netlist_cells, prove, read_induction,
                                read_proof, read_statistics)

# The Liberty of these tests is the project's own, written for the mapping tests only; its tables are made up.
CELLS = Path(__file__).resolve().parent / "cases" / "mapping_cells.lib"
NAMES = {"sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1", "sg13g2_xnor2_1", "sg13g2_dfrbp_1"}


def copied_library(folder, without=()):
    text = CELLS.read_text()
    for name in without:
        start = text.index(f"  cell ({name}) {{")
        end = text.find("\n  cell (", start + 1)
        text = text[:start] + (text[end + 1:] if end >= 0 else "}\n")
    path = Path(folder) / "cells.lib"
    path.write_text(text)
    return path


def fake_yosys(folder, monkeypatch, body):
    binary = Path(folder) / "bin" / "yosys"
    binary.parent.mkdir(parents=True, exist_ok=True)
    binary.write_text("#!/bin/sh\n" + body + "\n")
    binary.chmod(0o755)
    monkeypatch.setenv("PATH", f"{binary.parent}:{os.environ['PATH']}")


def last_statistics(text, change):
    head, heading, block = text.rpartition("Printing statistics.")
    return head + heading + change(block)


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mapped")
    library = copied_library(folder)
    result = map_design(library, folder / "synth")
    return library, folder / "synth", result


def test_the_test_liberty_says_it_is_written_for_the_mapping_tests_only():
    assert "for its mapping tests only" in CELLS.read_text().splitlines()[0]


# MAPPING AND PROOF

def test_the_comparator_maps_onto_cells_of_the_library_and_is_proved(tmp_path):
    library = copied_library(tmp_path)
    map_command(None, Namespace(library=library, build=tmp_path / "build", corner="typ"))

    folder = tmp_path / "build" / "synth" / "typ" / "comparator"
    counts = netlist_cells(folder / "comparator_mapped.v")
    assert set(counts) <= NAMES
    assert counts.get("sg13g2_xnor2_1", 0) >= 1
    assert "$" not in (folder / "comparator_mapped.v").read_text()

    text = (folder.parent / "report.md").read_text()
    report = text.split("## synth/counter.v")[0].splitlines()
    assert report[0].startswith(f"Written by `bidex map {library} --corner typ` ")
    rows = dict(re.findall(r"^\| (sg13g2_\w+) \| (\d+) \|", "\n".join(report), flags=re.MULTILINE))
    assert {name: int(count) for name, count in rows.items()} == counts
    assert f"| total | {sum(counts.values())} |" in "\n".join(report)
    assert "    SAT proof finished - no model found: SUCCESS!" in report


def test_the_mapping_repeats_whatever_tmpdir_and_term_the_caller_has(tmp_path, monkeypatch):
    library = copied_library(tmp_path)
    long_folder = tmp_path / ("t" * 60)
    long_folder.mkdir()
    monkeypatch.setenv("TMPDIR", str(long_folder))
    monkeypatch.delenv("TERM", raising=False)

    netlists = []
    for run in ("first", "second"):
        map_design(library, tmp_path / run)
        netlists.append((tmp_path / run / "comparator_mapped.v").read_text())
    assert netlists[0] == netlists[1]


def test_a_swapped_gate_fails_the_proof(mapped, tmp_path):
    library, folder, _ = mapped
    text = (folder / "comparator_mapped.v").read_text()
    assert prove(library, folder / "comparator_mapped.v", tmp_path / "good.log")[0].endswith("SUCCESS!")

    patched = tmp_path / "comparator_mapped.v"
    patched.write_text(text.replace("  sg13g2_xnor2_1 ", "  sg13g2_nand2_1 ", 1))
    with pytest.raises(BidexError, match=r"the proof fails: the mapped netlist differs from the RTL, "
                                         r"for example at .*in_a="):
        prove(library, patched, tmp_path / "patched.log")


def test_a_netlist_naming_a_cell_outside_the_library_fails(mapped, tmp_path):
    library, folder, _ = mapped
    patched = tmp_path / "comparator_mapped.v"
    patched.write_text((folder / "comparator_mapped.v").read_text().replace("  sg13g2_nand2_1 ", "  sg13g2_nand2_2 ", 1))

    with pytest.raises(BidexError, match="does not hold: sg13g2_nand2_2"):
        check_cell_names(netlist_cells(patched), NAMES, library, str(patched))
    with pytest.raises(BidexError, match=r"sg13g2_nand2_2.* is not part of the design"):
        prove(library, patched, tmp_path / "patched.log")


@pytest.mark.parametrize("line, message", [
    ("  \\$_AND_ _99_ (\n    .A(a[0]),\n    .B(b[0]),\n    .Y(equal)\n  );", r"unmapped by abc: \$_AND_"),
    ("  assign equal = a[0] & b[0];", "an expression is left unmapped"),
    ("  assign equal = 1'h0;", "drives a constant"),
])
def test_a_netlist_with_an_internal_cell_an_expression_or_a_constant_fails(mapped, tmp_path, line, message):
    library, folder, _ = mapped
    patched = tmp_path / "comparator_mapped.v"
    patched.write_text((folder / "comparator_mapped.v").read_text().replace("endmodule", line + "\nendmodule"))
    with pytest.raises(BidexError, match=message):
        check_cell_names(netlist_cells(patched), NAMES, library, str(patched))


def test_statistics_with_an_internal_cell_fail(mapped):
    _, folder, _ = mapped
    text = last_statistics((folder / "map.log").read_text(),
                           lambda block: re.sub(r"sg13g2_buf_1|sg13g2_xnor2_1", "$_XNOR_", block, count=1))
    with pytest.raises(BidexError, match=r"unmapped by abc: \$_XNOR_"):
        read_statistics(text)


# LIBRARY

@pytest.mark.parametrize("cell, message", [("sg13g2_inv_1", "holds no inverter"), ("sg13g2_buf_1", "holds no buffer")])
def test_a_library_without_an_inverter_or_a_buffer_fails_before_yosys_runs(tmp_path, cell, message):
    library = copied_library(tmp_path, without=[cell])
    with pytest.raises(BidexError, match=message):
        map_command(None, Namespace(library=library, build=tmp_path / "build", corner="typ"))
    assert not (tmp_path / "build" / "synth" / "typ" / "comparator" / "map.log").exists()


@pytest.mark.parametrize("area", [None, '"large"', "nan"])
def test_a_cell_without_an_area_fails_naming_it_before_yosys_runs(tmp_path, area):
    text = CELLS.read_text()
    start = text.index("  cell (sg13g2_nand2_1) {")
    line = text.index("area :", start)
    end = text.index("\n", line)
    replaced = "" if area is None else f"area : {area};"
    library = tmp_path / "cells.lib"
    library.write_text(text[:line] + replaced + text[end:])
    with pytest.raises(BidexError, match=r"no area for sg13g2_nand2_1,"):
        map_command(None, Namespace(library=library, build=tmp_path / "build", corner="typ"))
    assert not (tmp_path / "build" / "synth" / "typ" / "comparator" / "map.log").exists()


def test_statistics_without_the_area_of_a_cell_fail_naming_it(mapped):
    _, folder, _ = mapped
    text = last_statistics((folder / "map.log").read_text(),
                           lambda block: re.sub(r"(?m)^(\s*\d+\s+)[\d.]+(\s+sg13g2_inv_1)$", r"\1-\2", block))
    with pytest.raises(BidexError, match="no area for sg13g2_inv_1"):
        read_statistics(text)


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(BidexError, match="Liberty not found"):
        map_command(None, Namespace(library=tmp_path / "absent.lib", build=tmp_path / "build", corner="typ"))


# YOSYS OUTPUT

def test_the_statistics_of_the_mapping_read_back(mapped):
    _, folder, result = mapped
    statistics = read_statistics((folder / "map.log").read_text())
    assert statistics.counts == result.counts
    assert set(statistics.counts) <= NAMES
    assert statistics.chip_area == pytest.approx(sum(statistics.areas.values()), abs=0.01)


@pytest.mark.parametrize("change, message", [
    (lambda block: re.sub(r"(?m)^.* cells$\n", "", block), "0 lines give the cell count"),
    (lambda block: re.sub(r"(?m)^(\s*\d+\s+[\d.]+)\s+sg13g2_inv_1$", r"\1", block), "cannot parse the yosys statistics line"),
    (lambda block: re.sub(r"(?m)^(\s*)\d+(\s+[\d.]+\s+sg13g2_inv_1)$", r"\g<1>1x\2", block), "statistics line"),
    (lambda block: re.sub(r"(?m)^(\s*)(\d+)(\s+[\d.]+ cells)$", lambda m: f"{m[1]}{int(m[2]) + 1}{m[3]}", block),
     "the cell counts add to"),
    (lambda block: block.split("Chip area")[0], "no chip area"),
    (lambda block: block.replace("=== comparator ===", "=== compar"), "no section for module comparator"),
    (lambda block: "", "no section for module comparator"),
])
def test_garbled_statistics_fail(mapped, change, message):
    _, folder, _ = mapped
    text = last_statistics((folder / "map.log").read_text(), change)
    with pytest.raises(BidexError, match=message):
        read_statistics(text)


def test_output_without_statistics_fails():
    with pytest.raises(BidexError, match="holds no statistics"):
        read_statistics("Yosys ran\n\x1b[0m\x00 half a line")


@pytest.mark.parametrize("change", [
    lambda text: text.replace("SAT proof finished - no model found: SUCCESS!\n", ""),
    lambda text: text.replace("no model found: SUCCESS!", "no model fou"),
    lambda text: text.replace("SAT proof finished - no model found: SUCCESS!\n",
                              "SAT proof finished - no model found: SUCCESS!\n" * 2),
])
def test_a_garbled_or_missing_proof_line_is_undecided_and_fails(mapped, change):
    _, folder, _ = mapped
    text = (folder / "prove.log").read_text()
    assert read_proof(text).endswith("SUCCESS!")
    with pytest.raises(BidexError, match="the proof is undecided"):
        read_proof(change(text))


def test_garbled_yosys_output_fails_the_command(mapped, tmp_path, monkeypatch):
    library, folder, _ = mapped
    garbled = tmp_path / "garbled.log"
    garbled.write_text(last_statistics((folder / "map.log").read_text(), lambda block: block[:len(block) // 2]))
    fake_yosys(tmp_path, monkeypatch, f"cat '{garbled}'")
    with pytest.raises(BidexError, match="cannot parse the yosys statistics"):
        map_command(None, Namespace(library=library, build=tmp_path / "build", corner="typ"))


def test_a_failing_yosys_fails_with_its_error(mapped, tmp_path, monkeypatch):
    library, _, _ = mapped
    fake_yosys(tmp_path, monkeypatch, "echo 'ERROR: ABC failed with status B'\nexit 1")
    with pytest.raises(BidexError, match=r"map.tcl failed with status 1 \(ERROR: ABC failed with status B\)"):
        map_command(None, Namespace(library=library, build=tmp_path / "build", corner="typ"))


def test_a_machine_without_yosys_fails(mapped, tmp_path, monkeypatch):
    library, _, _ = mapped
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BidexError, match="yosys is not on PATH"):
        map_command(None, Namespace(library=library, build=tmp_path / "build", corner="typ"))


# SEQUENTIAL DESIGN

@pytest.fixture(scope="module")
def counter(tmp_path_factory):
    folder = tmp_path_factory.mktemp("counter")
    library = copied_library(folder)
    result = map_design(library, folder / "counter", "counter")
    return library, folder / "counter", result


def test_the_counter_maps_onto_the_flip_flop_and_is_proved_at_a_stated_depth(tmp_path):
    library = copied_library(tmp_path)
    map_command(None, Namespace(library=library, build=tmp_path / "build", corner="typ"))
    folder = tmp_path / "build" / "synth" / "typ" / "counter"
    counts = netlist_cells(folder / "counter_mapped.v", "counter")
    assert counts["sg13g2_dfrbp_1"] == 4 and set(counts) <= NAMES
    report = (tmp_path / "build" / "synth" / "typ" / "report.md").read_text().split("## synth/counter.v")[1]
    depth = int(re.search(r"Induction closed at depth (\d+) of at most 12", report).group(1))
    assert 1 <= depth <= 12 and "    Induction step proven: SUCCESS!" in report


def test_a_library_without_a_flip_flop_fails_the_counter(tmp_path):
    library = copied_library(tmp_path, without=["sg13g2_dfrbp_1"])
    with pytest.raises(BidexError, match=r"holds no flip-flop \(no cell with an ff group\)"):
        map_design(library, tmp_path / "counter", "counter")
    assert not (tmp_path / "counter" / "map.log").exists()


def test_statistics_left_with_a_generic_flip_flop_fail(counter):
    _, folder, _ = counter
    text = last_statistics((folder / "map.log").read_text(),
                           lambda block: re.sub(r"(?m)^(\s*\d+\s+[\d.]+\s+)sg13g2_dfrbp_1$", r"\1$_DFF_PN0_", block))
    with pytest.raises(BidexError, match=r"holds no flip-flop or latch that dfflibmap maps \$_DFF_PN0_ onto"):
        read_statistics(text, "counter")


def test_a_flip_flop_fed_by_the_wrong_net_fails_the_sequential_proof(counter, tmp_path):
    library, folder, result = counter
    assert result.depth >= 1
    text = (folder / "counter_mapped.v").read_text()
    flops = [match.start() for match in re.finditer(r"sg13g2_dfrbp_1 ", text)]
    start = flops[0]
    end = text.index(");", start)
    block = text[start:end]
    data = re.search(r"\.D\(([^)]*)\)", block).group(1)
    clock = re.search(r"\.CLK\(([^)]*)\)", block).group(1)
    patched = tmp_path / "counter_mapped.v"
    patched.write_text(text[:start] + block.replace(f".D({data})", f".D({clock})") + text[end:])
    with pytest.raises(BidexError, match="the proof fails"):
        prove(library, patched, tmp_path / "patched.log", "counter")


def test_a_proof_that_needs_more_steps_than_allowed_is_undecided(counter, tmp_path, monkeypatch):
    library, folder, result = counter
    monkeypatch.setattr(mapping, "DEPTH", result.depth - 1)
    with pytest.raises(BidexError, match=f"undecided: induction did not close within {result.depth - 1} steps"):
        prove(library, folder / "counter_mapped.v", tmp_path / "short.log", "counter")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Induction step proven: SUCCESS!\n", ""), "undecided"),
    (lambda text: text.replace("Induction step proven: SUCCESS!\n", "Induction step proven: SUCCESS!\n" * 2),
     "undecided"),
    (lambda text: re.sub(r"(?m)^\[induction step \d+\].*$", "", text), "no induction step is printed"),
])
def test_a_garbled_induction_log_fails(counter, change, message):
    _, folder, result = counter
    text = (folder / "prove.log").read_text()
    assert read_induction(text) == ("Induction step proven: SUCCESS!", result.depth)
    with pytest.raises(BidexError, match=message):
        read_induction(change(text))
