from types import SimpleNamespace

import pytest

from bidex import qa
from bidex.base.errors import BidexError, KitError
from bidex.base.kit import Kit
from bidex.base.pool import Pool
from bidex.cellaware.matrix import Row, matrix_for
from bidex.cli import main
from bidex.pending import pending_problems, read_pending
from bidex.qa import class_moves, corner_names
from bidex.timing.library import KIT_MEDIAN_BOUND_PCT, constraint_held_out_lines, select
from tests.test_second_simulation import hand_deck

CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1"]


# CORNER NAMES

def test_the_kit_has_three_corners(kit):
    corners = {name: kit.corner(name) for name in ("typ", "fast", "slow")}
    assert {(c.section, c.vdd, c.temp) for c in corners.values()} == {
        ("mos_tt", 1.2, 25.0), ("mos_ff", 1.32, -40.0), ("mos_ss", 1.08, 125.0)}
    assert all(kit.liberty_path(name).is_file() for name in corners)


def test_nocorner_fails_with_the_kits_corners(kit):
    with pytest.raises(KitError, match="unknown corner 'nocorner'; bidex knows typ, fast, slow"):
        kit.corner("nocorner")


@pytest.mark.parametrize("command", [["library", "cells_ci.txt"], ["matrix", "sg13g2_inv_1"], ["qa", "cells_ci.txt"],
                                     ["pending"], ["ecsm", "sg13g2_inv_1"]])
def test_every_command_refuses_nocorner(tmp_path, capsys, command):
    assert main(["--build", str(tmp_path / "build")] + command + ["--corner", "nocorner"]) == 1
    assert "bidex knows typ, fast, slow" in capsys.readouterr().err
    assert not (tmp_path / "build" / "runs").exists()


def test_a_list_of_corners(kit):
    assert corner_names(kit, "typ,fast,slow") == ["typ", "fast", "slow"]
    with pytest.raises(BidexError, match="name a corner twice"):
        corner_names(kit, "fast,fast")
    with pytest.raises(KitError, match="nocorner"):
        corner_names(kit, "fast,nocorner")


# HEADER AND GRID PER CORNER

def test_an_index_that_differs_between_corners_is_read_per_corner(copied_kit):
    lib = copied_kit / "libs.ref" / "sg13g2_stdcell" / "lib"
    for name in ("sg13g2_stdcell_fast_1p32V_m40C.lib", "sg13g2_stdcell_slow_1p08V_125C.lib"):
        (lib / name).write_bytes((Kit().liberty_dir / name).read_bytes())
    fast = lib / "sg13g2_stdcell_fast_1p32V_m40C.lib"
    text = fast.read_text()
    start = text.index("cell (\"sg13g2_inv_1\")") if "cell (\"sg13g2_inv_1\")" in text else text.index("cell (sg13g2_inv_1)")
    inside = text.index('index_2 ("0.001, 0.0234', start)
    text = text[:inside] + text[inside:].replace('index_2 ("0.001, 0.0234', 'index_2 ("0.002, 0.0234', 1)
    template = text.index("lu_table_template (TIMING_DELAY_7x7ds1)")
    text = text[:template] + text[template:].replace('index_1 ("0.0186, ', 'index_1 ("0.0190, ', 1)
    fast.write_text(text)

    kit = Kit(root=copied_kit)
    assert kit.cell("sg13g2_inv_1", "fast").grid.loads[0] == 0.002
    assert kit.cell("sg13g2_inv_1", "typ").grid.loads[0] == 0.001
    assert kit.cell("sg13g2_inv_1", "slow").grid.loads[0] == 0.001
    assert kit.header("fast").templates["TIMING_DELAY_7x7ds1"]["index_1"][0] == 0.019
    assert kit.header("typ").templates["TIMING_DELAY_7x7ds1"]["index_1"][0] == 0.0186


# N4: A CELL OR A WHOLE CORNER LEFT OUT

def model(cell, worst_pct=None):
    arcs = [{"arc": "A", "pass": worst_pct is None, "worst_pct": worst_pct or 0.0}]
    return SimpleNamespace(cell=cell, heldout={"arcs": arcs, "omitted": []})


def errors(median):
    found = {"sg13g2_inv_1": [median - 1, median, median + 1], "sg13g2_nand2_1": [-median, median + 2]}
    return lambda model: found[model.cell]


def rows(tmp_path, *lines):
    path = tmp_path / "pending"
    path.write_text("# rows\n" + "\n".join(lines) + "\n")
    return read_pending(path)


def test_a_cell_that_misses_at_one_corner_is_left_out_of_that_library_only(tmp_path):
    models = [model("sg13g2_inv_1"), model("sg13g2_nand2_1", 7.5)]
    played = {name: [] for name in CELLS}
    passed, left_out, whole = select("slow", CELLS, models, played, errors(3.0))
    assert [m.cell for m in passed] == ["sg13g2_inv_1"] and not whole
    assert [(item["key"], item["error"]) for item in left_out] == [
        ("bidex*:liberty:sg13g2_nand2_1/slow/present", "+7.5 %")]
    held = {"sg13g2_inv_1": set()}
    assert pending_problems("slow", CELLS, left_out, rows(tmp_path), held) == [
        "bidex*:liberty:sg13g2_nand2_1/slow/present is left out (+7.5 %) and has no pending row"]
    listed = rows(tmp_path, "bidex*:liberty:sg13g2_nand2_1/slow/present   held-out miss of +7.5 % at slow")
    assert pending_problems("slow", CELLS, left_out, listed, held) == []

    # The same cell passes at fast, so a row for it there names what that library holds.
    passed, left_out, whole = select("fast", CELLS, [model("sg13g2_inv_1"), model("sg13g2_nand2_1")], played,
                                     errors(3.0))
    assert len(passed) == 2 and left_out == [] and not whole
    fast_row = rows(tmp_path, "bidex*:liberty:sg13g2_nand2_1/fast/present   held-out miss")
    assert pending_problems("fast", CELLS, left_out, fast_row, {"sg13g2_inv_1": set(), "sg13g2_nand2_1": set()}) \
        == ["pending line 2: bidex*:liberty:sg13g2_nand2_1/fast/present names what the library holds"]


def test_an_inverter_that_misses_leaves_the_whole_corner_out(tmp_path):
    models = [model("sg13g2_inv_1", -6.2), model("sg13g2_nand2_1")]
    passed, left_out, whole = select("fast", CELLS, models, {name: [] for name in CELLS}, errors(3.0))
    assert whole
    corner = [item for item in left_out if item["kind"] == "corner"]
    assert [(item["key"], item["error"]) for item in corner] == [("bidex*:liberty:fast/present", "-6.2 %")]
    assert "sg13g2_inv_1 is left out at fast" in corner[0]["reason"]
    problems = pending_problems("fast", CELLS, left_out, rows(tmp_path), None)
    assert "bidex*:liberty:fast/present is left out (-6.2 %) and has no pending row" in problems
    listed = rows(tmp_path, "bidex*:liberty:fast/present   left out: sg13g2_inv_1 misses by -6.2 %",
                  "bidex*:liberty:sg13g2_inv_1/fast/present   held-out miss of -6.2 %")
    assert pending_problems("fast", CELLS, left_out, listed, None) == []


def test_a_row_for_a_whole_corner_that_was_written_fails(tmp_path):
    listed = rows(tmp_path, "bidex*:liberty:slow/present   left out")
    held = {cell: set() for cell in CELLS}
    assert pending_problems("slow", CELLS, [], listed, held) == [
        "pending line 2: bidex*:liberty:slow/present names the slow library, which this run wrote"]
    assert pending_problems("fast", CELLS, [], listed, held) == []


@pytest.mark.parametrize("median, out", [(KIT_MEDIAN_BOUND_PCT, False), (KIT_MEDIAN_BOUND_PCT + 0.1, True)])
def test_a_kit_median_just_past_the_bound_leaves_the_corner_out(median, out):
    models = [model("sg13g2_inv_1"), model("sg13g2_nand2_1")]
    found = {"sg13g2_inv_1": [median - 1, median, -median], "sg13g2_nand2_1": [median + 1, -median - 2]}
    _, left_out, whole = select("slow", CELLS, models, {name: [] for name in CELLS}, lambda m: found[m.cell])
    assert whole == out
    if out:
        assert left_out[-1]["error"] == f"{median:.1f} %"


def test_a_corner_with_no_compared_arc_fails():
    with pytest.raises(BidexError, match="no arc of the written cells"):
        select("slow", CELLS, [model("sg13g2_inv_1")], {"sg13g2_inv_1": []}, lambda m: [])


def constraint_entry(passed, pct, ps):
    return {"kind": "hold", "edge": "rise", "timing_type": "hold_rising", "points": 48, "worst_pct": pct,
            "worst_ps": ps, "allowed_ps": 2.0, "constrained": 0.04971, "related": 0.08082, "pass": passed,
            "rounds": 8, "added": {"constrained": [0.26748, 0.08082], "related": []}}


def test_a_flop_whose_constraint_table_misses_is_left_out_with_its_error():
    flop = model("sg13g2_dfrbp_1")
    flop.heldout["constraints"] = [constraint_entry(True, -3.75, -1.46), constraint_entry(False, 16.43, -5.62)]
    passed, left_out, whole = select("typ", ["sg13g2_dfrbp_1"], [flop], {"sg13g2_dfrbp_1": []}, lambda m: None)
    assert passed == [] and not whole
    assert [(item["key"], item["error"]) for item in left_out] == [("bidex*:liberty:sg13g2_dfrbp_1/typ/present",
                                                                    "+16.4 %")]
    assert left_out[0]["reason"] == ("held-out hold_rising (hold) rise +16.4 % (-5.6 ps, bound 2.0 ps) at "
                                     "constrained slew 0.04971 ns, related slew 0.08082 ns after 8 checks")
    lines = constraint_held_out_lines([flop])
    assert lines[-1] == ("| sg13g2_dfrbp_1 | hold_rising (hold) | rise | 48 | +16.43 % (-5.62 ps) | constrained "
                         "slew 0.04971 ns, related slew 0.08082 ns | 2.00 ps | miss | 8 | 0.26748, 0.08082 | none |")


@pytest.mark.parametrize("order", [1, -1])
def test_a_hold_of_zero_has_its_error_in_ps_and_ranks_after_any_relative_miss(order):
    flop = model("sg13g2_dfrbp_1")
    zero = constraint_entry(False, float("inf"), -5.62)
    flop.heldout["constraints"] = [zero]
    _, alone, _ = select("slow", ["sg13g2_dfrbp_1"], [flop], {"sg13g2_dfrbp_1": []}, lambda m: None)
    assert alone[0]["error"] == "-5.6 ps"
    flop.heldout["constraints"] = [zero, constraint_entry(False, -350.0, -6.84)][::order]
    _, both, _ = select("slow", ["sg13g2_dfrbp_1"], [flop], {"sg13g2_dfrbp_1": []}, lambda m: None)
    assert both[0]["error"] == "-350.0 %"


def test_a_library_of_sequential_cells_alone_has_no_kit_median():
    flop = model("sg13g2_dfrbp_1")
    passed, left_out, whole = select("slow", ["sg13g2_dfrbp_1"], [flop], {"sg13g2_dfrbp_1": []}, lambda m: None)
    assert passed == [flop] and left_out == [] and not whole


# CLASSES ACROSS CORNERS

def matrix(corner, classes):
    found = [Row([name], frozenset(), frozenset(), cls=cls, pair_cls=pair) for name, (cls, pair) in classes.items()]
    return SimpleNamespace(cell="sg13g2_nand2_1", corner=corner, resistances=(1e3,), rows={1e3: found},
                           model="spice")


def test_classes_that_move_between_corners_are_listed_in_both_orders():
    typ = matrix("typ", {"short Y-VSS": ("covered", ""), "open MP0": ("needs a pair", "pair target")})
    slow = matrix("slow", {"short Y-VSS": ("never wrong", ""), "open MP0": ("needs a pair", "pair target")})
    for order in ({"typ": typ, "slow": slow}, {"slow": slow, "typ": typ}):
        moves = class_moves(order)
        assert [(defect, found["typ"], found["slow"]) for defect, _, found in moves] == [
            ("short Y-VSS", "covered", "never wrong")]


def test_a_defect_missing_at_one_corner_fails():
    typ = matrix("typ", {"short Y-VSS": ("covered", ""), "open MP0": ("needs a pair", "pair target")})
    slow = matrix("slow", {"short Y-VSS": ("covered", "")})
    with pytest.raises(BidexError, match="open MP0 is missing from the matrix at slow"):
        class_moves({"typ": typ, "slow": slow})


def test_each_corners_findings_are_written_as_soon_as_it_finishes(tmp_path, monkeypatch):
    finished = []

    def one_corner(kit, args, corner, listed, pool, run):
        if corner.name == "fast":
            raise BidexError("cell sg13g2_nand2_1: defect timing stopped on a failed ngspice run")
        finished.append(corner.name)
        return [], [], {"sg13g2_nand2_1": (matrix(corner.name, {}), "# Findings for sg13g2_nand2_1\n")}

    monkeypatch.setattr(qa, "qa_corner", one_corner)
    monkeypatch.setattr(qa, "check_models", lambda *args: None)
    monkeypatch.setattr(qa, "Pool", lambda kit, build, jobs: SimpleNamespace(summary=lambda: ""))
    monkeypatch.setattr(qa, "step_rule", lambda kit, name, pool: kit.corner(name))
    cells = tmp_path / "cells.txt"
    cells.write_text("sg13g2_nand2_1\n")
    build = tmp_path / "build"
    assert main(["--build", str(build), "qa", str(cells), "--corner", "typ,fast,slow"]) == 1
    assert finished == ["typ"]
    text = (build / "qa" / "typ" / "sg13g2_nand2_1.md").read_text()
    assert "compared once every corner has finished" in text and "typ, fast, slow" in text
    assert (build / "qa" / "typ" / "summary.md").is_file()
    assert not (build / "qa" / "fast").exists() and not (build / "qa" / "slow").exists()


# SECOND SIMULATION AT SLOW

def test_a_slow_matrix_entry_against_a_deck_that_sets_the_corner_itself(kit, tmp_path):
    cell = kit.cell("sg13g2_nand2_1", "slow")
    pool = Pool(kit, tmp_path / "build", jobs=2, quiet=True)
    entry = matrix_for(kit, cell, (1e4,), "spice", pool, "slow").entries["short Y-VDD"][1e4]["11"]
    assert entry.label == "C"
    # Y is pulled up through 10 kOhm against the NMOS stack, an entry that moves with each of the three settings
    body = "vdd VDD 0 {vdd}\nvss VSS 0 0\nx1 Y VDD VDD VDD VSS sg13g2_nand2_1\nrs Y VDD 10k\n.tran 1p 10p"
    measures = ".meas tran y find v(y) at=5p"
    slow = hand_deck(kit, tmp_path, body.format(vdd=1.08), measures, section="mos_ss", temp=125)
    assert entry.voltage == pytest.approx(slow["y"], abs=1e-3)
    for section, temp, vdd in (("mos_ss", 125, 1.2), ("mos_tt", 125, 1.08), ("mos_ss", 25, 1.08), ("mos_ff", -40, 1.08)):
        other = hand_deck(kit, tmp_path, body.format(vdd=vdd), measures, section=section, temp=temp)
        assert abs(other["y"] - slow["y"]) > 0.02, (section, temp, vdd)
