import pytest

from bidex.base.errors import BidexError
from bidex.base.function import input_patterns
from bidex.base.switches import good_values
from bidex.cellaware import linear
from bidex.cellaware.defects import defect_list
from bidex.cellaware.linear import LinearEntry, linear_entry, linear_resolve, nand2_short_output, node_voltages
from bidex.cellaware.matrix import matrix_for
from bidex.cellaware.pinfaults import pin_faults
from bidex.cellaware.switch import switch_table

R_N = 1.0
R_P = 2.0
THRESHOLD = 0.5

PAGE_COUNTS = {"covered": 14, "uncovered": 4, "needs a pair": 8, "never wrong": 4}
CLASSES = tuple(PAGE_COUNTS)


def named(cell, name):
    return {defect.name: defect for defect in defect_list(cell)}[name]


def resolved(cell, r_short):
    defects = defect_list(cell)
    return linear_resolve(cell, defects, switch_table(cell, defects), r_short, r_n=R_N, r_p=R_P, threshold=THRESHOLD)


def static_row(cell, entries):
    good = good_values(cell)
    return {pattern for pattern, (label, value, _) in entries.items() if label != "Z" and value is not None and value != good[pattern]}


# NAND2 SHORT Y-VSS

@pytest.fixture(scope="module")
def nand2(kit):
    return kit.cell("sg13g2_nand2_1")


@pytest.mark.parametrize("r_short", [0.5, 1.0, 3.0])
def test_nand2_short_follows_the_page(nand2, r_short):
    defect = named(nand2, "short Y-VSS")
    both = linear_entry(nand2, defect, "00", r_short, r_n=R_N, r_p=R_P)
    assert both.voltage == pytest.approx(r_short / (r_short + R_P / 2), abs=1e-12)
    for pattern in ("01", "10"):
        one = linear_entry(nand2, defect, pattern, r_short, r_n=R_N, r_p=R_P)
        assert one.voltage == pytest.approx(r_short / (r_short + R_P), abs=1e-12)
    for pattern in ("00", "01", "10", "11"):
        solved = linear_entry(nand2, defect, pattern, r_short, r_n=R_N, r_p=R_P).voltage
        assert solved == pytest.approx(nand2_short_output(pattern, r_short, r_p=R_P), abs=1e-12)
    assert linear_entry(nand2, defect, "00", r_short).gates == {}


# Both PMOS on at 00 give R_s / (R_s + R_p/2) < 1/2 for R_s < R_p/2, and one PMOS at 01 and 10
# gives R_s / (R_s + R_p) < 1/2 for R_s < R_p, so the bounds are R_p/2 and R_p.
@pytest.mark.parametrize("r_short, row", [
    (R_P / 4, {"00", "01", "10"}),
    (3 * R_P / 4, {"01", "10"}),
    (3 * R_P / 2, set()),
])
def test_nand2_short_three_behaviours(nand2, r_short, row):
    entries = resolved(nand2, r_short)["short Y-VSS"]
    assert static_row(nand2, entries) == row
    assert {pattern: nand2_short_output(pattern, r_short, r_p=R_P) < THRESHOLD for pattern in ("00", "01", "10")} \
        == {pattern: pattern in row for pattern in ("00", "01", "10")}


def test_nand2_solved_entries_only(nand2):
    entries = resolved(nand2, 0.5)
    assert entries["short Y-VSS"]["11"] == ("good", 0, None)
    assert entries["short net1-VDD"]["01"][:2] == ("C", 1)
    assert entries["short net1-VDD"]["00"] == ("good", 1, None)
    assert entries["open MP0"]["01"] == ("Z", None, None)


# AOI22 SHORT NET1-NET2

# At 0101 (A1=0, A2=1, B1=0, B2=1) the pull-up is MP0 (A1) in series with MP1 (B1), and the
# pull-down runs Y, MN0 (B2), net1, the short, net2, MN3 (A2), VSS. At 1010 it is MP2 with MP3
# against MN2, the short and MN1. Either way Y = (2 R_n + R_s) / (2 R_n + R_s + 2 R_p), which reads
# 0 for R_s < 2 (R_p - R_n), here 2.
def aoi22_bridge_output(r_short, r_n=R_N, r_p=R_P):
    return (2 * r_n + r_short) / (2 * r_n + r_short + 2 * r_p)


@pytest.fixture(scope="module")
def aoi22(kit):
    return kit.cell("sg13g2_a22oi_1")


def test_aoi22_pins(aoi22):
    assert aoi22.inputs == ["A1", "A2", "B1", "B2"]


@pytest.mark.parametrize("r_short", [0.5, 1.0, 1.5, 2.0, 3.0])
def test_aoi22_bridge(aoi22, r_short):
    defect = named(aoi22, "short net1-net2")
    for pattern in ("0101", "1010"):
        solved = linear_entry(aoi22, defect, pattern, r_short, r_n=R_N, r_p=R_P)
        assert solved.voltage == pytest.approx(aoi22_bridge_output(r_short), abs=1e-12)
    expected = {"0101", "1010"} if r_short < 2 * (R_P - R_N) else set()
    entries = resolved(aoi22, r_short)["short net1-net2"]
    assert static_row(aoi22, entries) == expected
    assert {pattern for pattern, (label, _, _) in entries.items() if label != "good"} == {"0101", "1010"}


# TOY COUNTS

def toy(cell, r_short):
    matrix = matrix_for(None, cell, (r_short,), "linear")
    found = {name: row.cls for row in matrix.rows[r_short] for name in row.defects}
    return matrix, found


def counts(found):
    return {kind: sum(1 for value in found.values() if value == kind) for kind in CLASSES}


def differences(found):
    tally = counts(found)
    return [f"{kind}: {tally[kind]} against {PAGE_COUNTS[kind]} on the page" for kind in CLASSES
            if tally[kind] != PAGE_COUNTS[kind]]


def test_pin_rows_of_aoi22(aoi22):
    sizes = sorted(len(fault.row) for fault in pin_faults(aoi22.function, aoi22.inputs, aoi22.output))
    assert sizes == [3] * 8 + [7, 9]


# The two shorts across a PMOS pair are mirror cases: with the A pair bypassed (net3-VDD) the
# output reads 1 only at 1100, and with the B pair bypassed (Y-net3) only at 0011. No pin row
# has fewer than 3 patterns, so neither is covered.
UNCOVERED = {
    "short net3-VDD": {"1100"},
    "short Y-net3": {"0011"},
    "short net1-net2": {"0101", "1010"},
    "short net1-net3": {"0110", "1010"},
}


def test_toy_counts(aoi22, record_property):
    matrix, found = toy(aoi22, 0.5)
    uncovered = sorted(name for name, kind in found.items() if kind == "uncovered")
    print(f"\n{aoi22.name} at R_s = 0.5: {counts(found)}; uncovered: {', '.join(uncovered)}")
    record_property("uncovered at R_s = 0.5", ", ".join(uncovered))
    assert len(found) == 30
    assert counts(found) == PAGE_COUNTS, f"toy counts at R_s = 0.5: {counts(found)}"
    assert "short net3-VDD" in uncovered
    assert {name: set(matrix.defect_class(name, 0.5).row) for name in uncovered} == UNCOVERED
    assert all(found[f"open {device.name}"] == "needs a pair" for device in aoi22.devices)
    assert {name for name, kind in found.items() if kind == "never wrong"} == \
        {f"on {device.name}" for device in aoi22.devices if device.kind == "pmos"}


@pytest.mark.parametrize("r_short", [1.0, 2.0])
def test_toy_counts_against_the_page(aoi22, r_short, record_property):
    matrix, found = toy(aoi22, r_short)
    _, page = toy(aoi22, 0.5)
    listed = differences(found)
    moves = [f"{name} {page[name]} -> {found[name]}" for name in found if found[name] != page[name]]
    level = [f"{name} at {pattern}" for name, by_r in matrix.entries.items()
             for pattern, entry in by_r[r_short].items()
             if entry.voltage is not None and abs(entry.voltage - THRESHOLD) < 1e-9]
    print(f"\n{aoi22.name} at R_s = {r_short:g}: {counts(found)}")
    print("differences from the page: " + ("; ".join(listed) if listed else "none"))
    print("moves from the R_s = 0.5 classes: " + ("; ".join(moves) if moves else "none"))
    print(f"entries at the threshold, read 1: {len(level)}: " + "; ".join(level))
    record_property(f"counts at R_s = {r_short:g}", str(counts(found)))
    record_property(f"differences at R_s = {r_short:g}", "; ".join(listed))
    record_property(f"moves at R_s = {r_short:g}", "; ".join(moves))
    assert len(found) == 30


# FLOATING OUTPUT

def test_floating_entries_are_not_solved(nand2, aoi22, monkeypatch):
    calls = []
    solve = linear.linear_entry

    def counted(cell, defect, pattern, *args, **kwargs):
        calls.append((cell.name, defect.name, pattern))
        return solve(cell, defect, pattern, *args, **kwargs)

    monkeypatch.setattr(linear, "linear_entry", counted)
    for cell in (nand2, aoi22):
        defects = defect_list(cell)
        table = switch_table(cell, defects)
        entries = linear.linear_resolve(cell, defects, table, 0.5)
        for name, row in table.items():
            for pattern, label in row.items():
                sent = (cell.name, name, pattern) in calls
                assert sent == (label in ("C", "X")), (cell.name, name, pattern, label)
                if label == "Z":
                    assert entries[name][pattern] == ("Z", None, None)


def test_floating_output_has_no_voltage(nand2, aoi22):
    # Y touches no conducting element at all here.
    alone = linear_entry(nand2, named(nand2, "open MP0"), "01", 0.5)
    assert alone == LinearEntry(None, None, {})

    # Y, net3 and net1 conduct to each other but reach no rail.
    island = linear_entry(aoi22, named(aoi22, "open MP0"), "0101", 0.5)
    assert island.voltage is None and island.value is None
    assert switch_table(aoi22, [named(aoi22, "open MP0")])["open MP0"]["0101"] == "Z"


def test_node_voltages_leave_islands_unknown():
    voltages = node_voltages({"VDD": 1.0, "VSS": 0.0}, [("VDD", "a", 1.0), ("a", "VSS", 3.0), ("b", "c", 1.0)])
    assert voltages["a"] == pytest.approx(0.75, abs=1e-12)
    assert voltages["b"] is None and voltages["c"] is None


# TWO STAGES

def test_buffer_stages_follow_the_first(kit):
    cell = kit.cell("sg13g2_buf_8")
    solved = linear_entry(cell, named(cell, "short net1-VSS"), "0", 0.5)
    assert solved.gates["net1"] == pytest.approx(0.5 / (0.5 + R_P), abs=1e-12)
    assert (solved.voltage, solved.value) == (pytest.approx(1.0), 1)
    solved = linear_entry(cell, named(cell, "short net1-VSS"), "0", 3.0)
    assert solved.gates["net1"] == pytest.approx(3.0 / (3.0 + R_P), abs=1e-12)
    assert (solved.voltage, solved.value) == (pytest.approx(0.0), 0)


def test_feedback_through_a_short_that_never_settles(kit):
    cell = kit.cell("sg13g2_buf_8")
    with pytest.raises(BidexError, match=r"sg13g2_buf_8.*short X-net1.*pattern 0"):
        linear_entry(cell, named(cell, "short X-net1"), "0", 0.5)


def test_two_stage_cell_resolves(kit):
    cell = kit.cell("sg13g2_xnor2_1")
    solved = linear_entry(cell, named(cell, "short net1-VSS"), "00", 0.5)
    assert solved.gates["net1"] == pytest.approx(0.5 / (0.5 + R_P / 2), abs=1e-12)
    assert (solved.voltage, solved.value) == (pytest.approx(1.0), 1)

    entries = resolved(cell, 0.5)
    assert set(entries) == {defect.name for defect in defect_list(cell)}
    assert entries["short net1-VSS"]["00"] == ("C", 1, pytest.approx(1.0))
    for row in entries.values():
        for pattern in input_patterns(cell.inputs):
            label, value, voltage = row[pattern]
            if label in ("C", "X") and voltage is not None:
                assert value == (1 if voltage >= THRESHOLD else 0)


def test_floating_first_stage_leaves_the_entry_open(kit):
    # With MN0 stuck on, Sb reads 0 at S=0 and cuts net6 off from both rails.
    cell = kit.cell("sg13g2_mux2_1")
    solved = linear_entry(cell, named(cell, "on MN0"), "110", 0.5)
    assert solved.gates["Sb"] == pytest.approx(R_N / (R_N + R_P), abs=1e-12)
    assert solved.gates["net6"] is None
    assert (solved.voltage, solved.value) == (None, None)


# CHECKS

def test_bad_pattern_and_resistance(nand2):
    defect = named(nand2, "short Y-VSS")
    with pytest.raises(BidexError, match="sg13g2_nand2_1"):
        linear_entry(nand2, defect, "0", 0.5)
    with pytest.raises(BidexError, match="sg13g2_nand2_1.*short Y-VSS"):
        linear_entry(nand2, defect, "00", 0.0)


# PRINTED MATRIX

def test_the_printed_matrix_names_its_resistances_and_counts(aoi22, tmp_path):
    from bidex.cli import main

    assert main(["--build", str(tmp_path), "matrix", "sg13g2_a22oi_1", "--model", "linear", "--r-short", "0.5"]) == 0
    text = (tmp_path / "matrix" / "typ" / "sg13g2_a22oi_1.txt").read_text()
    assert text.splitlines()[0].startswith("sg13g2_a22oi_1: defect detection matrix at R_s = 0.5")
    assert "counts: 14 covered, 4 uncovered, 8 needs a pair, 4 never wrong" in text
    assert (tmp_path / "matrix" / "typ" / "sg13g2_a22oi_1.json").is_file()
