import os
import re
import shutil
from argparse import Namespace
from pathlib import Path

import pytest

from bidex.base.decks import check_blocks, ramp_end
from bidex.base.errors import BidexError, KitError, NetlistError
from bidex.base.kit import read_cell_list
from bidex.base.pool import Deck, Pool
from bidex.flow.paths import (BOUND_PCT, LIGHT_BOUND_PCT, LOAD_PF, PathResult, SLEW_NS, chain_deck, check_chain,
                              check_register_chain, path_bound, paths_command, read_chain, read_register_sta, read_sta,
                              register_deck, run_sta, spice_arrivals)
from bidex.timing.arcs import NEGATIVE
from bidex.timing.library import write_cell_library
from bidex.timing.model import EDGES, FRACTIONS, ArcTable, CellModel, Run
from bidex.timing.sequential import is_sequential

ROOT = Path(__file__).resolve().parent.parent
SLEWS = (0.0186, 0.0966, 0.174)
LOADS = (0.001, 0.0234, 0.039)

# Delays in ns per (slew, load) of the synthetic inverter, cell_rise for a falling input and cell_fall for a
# rising one. Neither table follows a formula in slew and load, so at an off-grid point only interpolation
# between the four entries around it gives OpenSTA's arrival.
CELL_RISE = ((0.0244, 0.0801, 0.1236), (0.0367, 0.0952, 0.1401), (0.0472, 0.1093, 0.1568))
CELL_FALL = ((0.0201, 0.0655, 0.1012), (0.0312, 0.0779, 0.1150), (0.0405, 0.0901, 0.1283))

ONE_STAGE = """module one_stage (in, out);
  input in;
  output out;

  sg13g2_inv_1 u1 (.A(in), .Y(out));
endmodule
"""

TWO_STAGES = """module two_stages (in, out);
  input in;
  output out;
  wire n1;

  sg13g2_inv_1 u1 (.A(in), .Y(n1));
  sg13g2_nand2_1 u2 (.A(n1), .B(1'b1), .Y(out));
endmodule
"""


def inverter_model(scale=1.0):
    table = ArcTable("A", NEGATIVE, "", "", SLEWS, LOADS)
    for edge, delays in (("rise", CELL_RISE), ("fall", CELL_FALL)):
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                width = 0.02 + 4 * load
                times = tuple(scale * delays[i][j] + (fraction - 0.5) * width for fraction in FRACTIONS)
                table.runs[(i, j, edge)] = Run(edge, slew, load, times, 0.001, 0.0036, 0.0032, 1.2)
    return CellModel("sg13g2_inv_1", "typ", 1.2, 25.0, 5.4432, "Y", ["A"], "!A", SLEWS, LOADS, [table],
                     {"0": 40.1, "1": 52.3}, {"A": (0.0026, 0.0025)}, {"A": (0.0025, 0.0024)}, {"A": (0.0031, 0.0030)},
                     {"A": (0.0028, 0.0027)}, [],
                     "a synthetic model", {"pass": True, "arcs": []})


@pytest.fixture
def inverter_library(kit, tmp_path):
    return write_cell_library(kit, inverter_model(), tmp_path / "synthetic")


def chain_file(tmp_path, text, name="chain.v"):
    path = tmp_path / name
    path.write_text(text)
    return path


# COMPARISON

@pytest.mark.parametrize("bound", [BOUND_PCT, LIGHT_BOUND_PCT])
@pytest.mark.parametrize("offset, passed", [(-1e-4, True), (1e-4, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_the_bound_just_inside_and_just_outside_on_both_sides(bound, offset, passed, sign):
    spice_ns = 0.3649
    factor = 1 + sign * (bound / 100 + offset)
    result = PathResult("chain_sample", "rise", "rise", spice_ns * factor, spice_ns, bound)
    assert result.error_pct == pytest.approx(100 * (factor - 1))
    assert result.passed is passed


def test_the_light_class_bound_is_twice_the_path_bound_and_no_more():
    assert LIGHT_BOUND_PCT == 2 * BOUND_PCT
    assert PathResult("chain_sample", "rise", "rise", 1.15, 1.0).passed is False


def test_the_error_is_taken_over_ngspice():
    result = PathResult("chain_release", "fall", "rise", 0.4388, 0.4414)
    assert result.error_pct == pytest.approx(-0.589035, abs=1e-5)


# CHAINS

def combinational(kit, path):
    """The listed cells that a combinational chain can hold; the register path of sequential cells is not built."""
    return {name for name in read_cell_list(path) if not is_sequential(kit, name)}


def test_the_two_chains_cover_every_first_release_cell(kit):
    sample = check_chain(kit, read_chain(ROOT / "sta" / "chain_sample.v"))
    release = check_chain(kit, read_chain(ROOT / "sta" / "chain_release.v"))
    assert {stage.cell for stage in sample.stages} == combinational(kit, ROOT / "cells_ci.txt")
    covered = {stage.cell for stage in sample.stages + release.stages}
    assert combinational(kit, ROOT / "cells.txt") <= covered

    # non-unate stages, heavy drive and fanout
    assert ("sg13g2_xnor2_1", "A", (("B", 0),)) in [(stage.cell, stage.pin, stage.side) for stage in sample.stages]
    assert ("sg13g2_mux2_1", "S") in [(stage.cell, stage.pin) for stage in release.stages]
    assert sample.stages[-1].cell == "sg13g2_buf_8"
    fanout = [instance for instance in release.chain.instances if instance.pins.get("A") == "n3"]
    assert len(fanout) == 4

    assert [sample.output_edge(edge) for edge in EDGES] == ["rise", "fall"]
    assert [release.output_edge(edge) for edge in EDGES] == ["fall", "rise"]


def test_a_cell_not_in_the_kit_fails(kit, tmp_path):
    path = chain_file(tmp_path, ONE_STAGE.replace("sg13g2_inv_1", "sg13g2_inv_99"))
    with pytest.raises(KitError, match="sg13g2_inv_99"):
        check_chain(kit, read_chain(path))


def test_a_net_with_no_driver_fails(kit, tmp_path):
    text = TWO_STAGES.replace("sg13g2_inv_1 u1 (.A(in), .Y(n1));", "sg13g2_inv_1 u1 (.A(in), .Y(n2));")
    path = chain_file(tmp_path, text.replace("wire n1;", "wire n1, n2;"))
    with pytest.raises(NetlistError, match=r"chain\.v:7: instance u2 \(sg13g2_nand2_1\): net n1 on pin A has no "):
        check_chain(kit, read_chain(path))


def test_a_side_value_that_blocks_the_edge_fails(kit, tmp_path):
    path = chain_file(tmp_path, TWO_STAGES.replace(".B(1'b1)", ".B(1'b0)"))
    with pytest.raises(NetlistError, match=r"chain\.v:7: instance u2 \(sg13g2_nand2_1\): holds its output at 1 "):
        check_chain(kit, read_chain(path))


def test_garbled_verilog_names_its_line(tmp_path):
    path = chain_file(tmp_path, TWO_STAGES.replace(".B(1'b1)", ".B(1'bx)"))
    with pytest.raises(NetlistError, match=r"chain\.v:7: '1' is neither a net"):
        read_chain(path)


def test_the_deck_ties_side_pins_to_the_rails_and_ramps_over_the_slew(kit, tmp_path):
    timed = check_chain(kit, read_chain(chain_file(tmp_path, TWO_STAGES)))
    text = chain_deck(kit, timed, kit.corner("typ"))
    assert "xu2 out n1 VDD VDD VSS sg13g2_nand2_1" in text
    assert "cload out 0 0.0234p" in text
    assert " m=" not in text
    ramp = re.search(r"alter @vin\[pwl\] = \[ 0 0 (\S+) 0 (\S+) 1.2 \]", text)
    assert (float(ramp.group(2)) - float(ramp.group(1))) * 0.6 == pytest.approx(SLEW_NS * 1e-9)
    assert float(ramp.group(2)) == pytest.approx(ramp_end(SLEW_NS * 1e-9))
    assert "meas tran t_out when v(out)=0.6 fall=1" in text


def test_the_sample_chain_runs_in_ngspice(kit, tmp_path):
    timed = check_chain(kit, read_chain(ROOT / "sta" / "chain_sample.v"))
    pool = Pool(kit, tmp_path / "build", jobs=1, quiet=True)
    text = chain_deck(kit, timed, kit.corner("typ"))
    deck = Deck("chain_sample.typ.chain", text, check_blocks("run", ["t_in", "t_out"], 2))
    arrivals = spice_arrivals(pool.run([deck])[0])
    assert set(arrivals) == set(EDGES)
    assert all(0.1 < arrival < 1.0 for arrival in arrivals.values())


# CHAINS AGAINST NGSPICE

def timed_against_ngspice(kit, timed, library, folder, slew, load):
    """A chain's arrival for a rising and a falling input, in OpenSTA on the library and in ngspice at typ, printed
    with the bound of the chain's class."""
    sta = run_sta(timed, library, folder, slew, load)
    pool = Pool(kit, folder / "build", jobs=1, quiet=True)
    deck = Deck(f"{timed.name}.typ.s{slew:g}.chain", chain_deck(kit, timed, kit.corner("typ"), slew, load),
                check_blocks("run", ["t_in", "t_out"], 2))
    spice = spice_arrivals(pool.run([deck])[0])
    bound = path_bound(timed, load)
    results = [PathResult(timed.name, edge, timed.output_edge(edge), sta[edge], spice[edge], bound) for edge in EDGES]
    for result in results:
        print(f"{result.chain} {slew:g} ns {result.input_edge}: OpenSTA {result.sta_ns:.4f} ns, ngspice "
              f"{result.spice_ns:.4f} ns, {result.error_pct:+.2f} % against {bound:g} %")
    return results


def case_chain(kit, name):
    return check_chain(kit, read_chain(ROOT / "tests" / "cases" / f"{name}.v"))


PATH_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor3_2")


@pytest.fixture(scope="module")
def path_build(kit, one_arc_build, tmp_path_factory):
    """The typical library of the cells of the light and fanout chains, with the runs of the shared build taken from
    its cache."""
    from bidex.cli import main

    build = tmp_path_factory.mktemp("paths") / "build"
    shutil.copytree(one_arc_build / "cache", build / "cache")
    listed = build / "path_cells.txt"
    listed.write_text("\n".join(PATH_CELLS) + "\n")
    assert main(["--build", str(build), "--jobs", str(os.cpu_count() or 1), "library", str(listed)]) == 0
    return build / "lib" / "typ" / "bidex_typ.lib"


# LIGHT STAGES

# Each stage drives one receiving pin alone and the port has no load, so the receiver's written pin capacitance is
# the last stage's whole load. These chains are held to the light class bound (doc/timing_model.md).
LIGHT_SLEWS = (0.0186, 0.1)
LIGHT_CHAINS = {"inverter_into_inverter": ["driver"], "two_inverters_into_inverter": ["first", "second"],
                "nand2_into_inverter": ["driver"], "inverter_into_nand2": ["driver"]}


@pytest.mark.parametrize("name", LIGHT_CHAINS)
@pytest.mark.parametrize("slew", LIGHT_SLEWS)
def test_light_stages_time_within_the_light_class_bound(kit, path_build, tmp_path, name, slew):
    timed = case_chain(kit, name)
    assert [stage.instance for stage in timed.stages] == LIGHT_CHAINS[name]
    assert path_bound(timed, 0.0) == LIGHT_BOUND_PCT
    results = timed_against_ngspice(kit, timed, path_build, tmp_path, slew, 0.0)
    assert all(result.passed for result in results), [f"{result.error_pct:+.2f} %" for result in results]


# FANOUT OF FOUR

# One driver into four sg13g2_inv_1, of which only the last drives the port, so the driver's net holds four pins
# whose outputs switch at different speeds.
FANOUT_SLEWS = (0.0186, 0.0966)
FANOUT_CHAINS = {"nand2_into_four_inverters": ["driver", "last"], "inverter_into_four_inverters": ["driver", "last"],
                 "nor3_into_four_inverters": ["driver", "last"],
                 "inverter_nor3_into_four_inverters": ["first", "driver", "last"]}


@pytest.mark.parametrize("name", FANOUT_CHAINS)
@pytest.mark.parametrize("slew", FANOUT_SLEWS)
def test_a_driver_into_four_inverters_times_within_the_path_bound(kit, path_build, tmp_path, name, slew):
    timed = case_chain(kit, name)
    assert [stage.instance for stage in timed.stages] == FANOUT_CHAINS[name]
    assert path_bound(timed, LOAD_PF) == BOUND_PCT
    results = timed_against_ngspice(kit, timed, path_build, tmp_path, slew, LOAD_PF)
    assert all(result.passed for result in results), [f"{result.error_pct:+.2f} %" for result in results]


# PATH CLASSES

def test_the_light_class_needs_an_unloaded_port_and_one_lone_pin_on_every_stage(kit, tmp_path):
    assert path_bound(case_chain(kit, "two_inverters_into_inverter"), 0.0) == LIGHT_BOUND_PCT
    assert path_bound(case_chain(kit, "two_inverters_into_inverter"), 0.001) == BOUND_PCT
    assert path_bound(case_chain(kit, "nand2_into_four_inverters"), 0.0) == BOUND_PCT

    # a second pin on the middle net, a receiver whose output is read and a receiver on the port
    text = (ROOT / "tests" / "cases" / "two_inverters_into_inverter.v").read_text()
    second = text.replace("wire middle, open;", "wire middle, open, extra;").replace(
        "endmodule", "  sg13g2_inv_1 extra (.A(middle), .Y(extra));\nendmodule")
    read = text.replace("wire middle, open;", "wire middle, open, extra;").replace(
        "endmodule", "  sg13g2_inv_1 extra (.A(open), .Y(extra));\nendmodule")
    for variant, body in (("second_pin", second), ("read_receiver", read)):
        path = chain_file(tmp_path, body.replace("module two_inverters_into_inverter", f"module {variant}"),
                          f"{variant}.v")
        assert path_bound(check_chain(kit, read_chain(path)), 0.0) == BOUND_PCT
    assert path_bound(check_chain(kit, read_chain(chain_file(tmp_path, ONE_STAGE))), 0.0) == BOUND_PCT


# THE KIT'S LIBRARY ON THE SAME PATHS

def test_the_kit_library_misses_the_path_bound_on_light_stages_and_meets_it_through_four_inverters(kit, tmp_path):
    library = kit.liberty_path("typ")
    light = [result for name in LIGHT_CHAINS for slew in LIGHT_SLEWS
             for result in timed_against_ngspice(kit, case_chain(kit, name), library, tmp_path, slew, 0.0)]
    fanout = [result for name in FANOUT_CHAINS for slew in FANOUT_SLEWS
              for result in timed_against_ngspice(kit, case_chain(kit, name), library, tmp_path, slew, LOAD_PF)]
    assert max(abs(result.error_pct) for result in light) > BOUND_PCT
    assert all(abs(result.error_pct) <= BOUND_PCT for result in fanout)


# OPENSTA OUTPUT

GOOD = """Startpoint: in (input port)
bidex_arrival in rise out fall 0.0312
bidex_arrival in fall out rise 0.0367
bidex_done
"""


def one_stage(kit, tmp_path):
    return check_chain(kit, read_chain(chain_file(tmp_path, ONE_STAGE)))


def test_a_good_report_reads(kit, tmp_path):
    assert read_sta(GOOD, one_stage(kit, tmp_path), "lib") == {"rise": 0.0312, "fall": 0.0367}


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("out fall 0.0312", "out fall 0.03.12"), "cannot read line 2"),
    (GOOD.replace("bidex_arrival in fall", "bidex_arival in fall"), "cannot read line 3"),
    (GOOD.replace("out rise 0.0367", "out rise"), "cannot read line 3"),
    (GOOD.replace("bidex_arrival in fall out rise 0.0367\n", ""), "no arrival for a fall"),
    (GOOD.replace("bidex_done\n", ""), "ends before bidex_done"),
    (GOOD.replace("out fall 0.0312", "out rise 0.0312"), "gives a rise at out for a rise at in"),
    (GOOD + "bidex_arrival in rise out fall 0.0313\n", "more than one path end"),
    ("Warning 1140: lib line 2, library bidex_typ already exists.\n" + GOOD, "1 warning or error lines"),
])
def test_a_garbled_or_warning_report_fails(kit, tmp_path, text, message):
    with pytest.raises(BidexError, match=message):
        read_sta(text, one_stage(kit, tmp_path), "lib")


def test_a_cell_missing_from_the_library_fails_at_link(kit, tmp_path, inverter_library):
    args = Namespace(library=inverter_library, chains=[chain_file(tmp_path, TWO_STAGES)], build=tmp_path / "build",
                     jobs=1, corner="typ")
    with pytest.raises(BidexError, match="OpenSTA cannot link sg13g2_nand2_1: not in the library"):
        paths_command(kit, args)
    log = (tmp_path / "build" / "paths" / "typ" / "two_stages.sta.log").read_text()
    assert "link_design two_stages failed" in log
    assert not (tmp_path / "build" / "paths" / "typ" / "report.md").exists()


def test_a_liberty_warning_fails(kit, tmp_path, inverter_library):
    text = inverter_library.read_text()
    inverter_library.write_text(text.replace("negative_unate;", "sideways;", 1))
    with pytest.raises(BidexError, match="1 warning or error lines from OpenSTA\n    Warning .*timing_sense sideways"):
        run_sta(one_stage(kit, tmp_path), inverter_library, tmp_path)


# HAND CALCULATION

def test_a_one_stage_arrival_is_the_table_interpolated_by_hand(kit, tmp_path, inverter_library):
    slew, load = 0.05, 0.01
    arrivals = run_sta(one_stage(kit, tmp_path), inverter_library, tmp_path, slew, load)

    # bilinear between slews 0.0186 and 0.0966 ns and loads 0.001 and 0.0234 pF
    u = (0.05 - 0.0186) / (0.0966 - 0.0186)
    v = (0.01 - 0.001) / (0.0234 - 0.001)
    fall = (1 - u) * (1 - v) * 0.0201 + u * (1 - v) * 0.0312 + (1 - u) * v * 0.0655 + u * v * 0.0779
    rise = (1 - u) * (1 - v) * 0.0244 + u * (1 - v) * 0.0367 + (1 - u) * v * 0.0801 + u * v * 0.0952
    assert arrivals["rise"] == pytest.approx(fall, rel=1e-6)
    assert arrivals["fall"] == pytest.approx(rise, rel=1e-6)

    # at a grid point the entry itself
    on_grid = run_sta(one_stage(kit, tmp_path), inverter_library, tmp_path, SLEW_NS, LOAD_PF)
    assert on_grid == pytest.approx({"rise": 0.0779, "fall": 0.0952}, rel=1e-6)

    # error against an ngspice arrival given by hand
    result = PathResult("one_stage", "rise", "fall", arrivals["rise"], 0.0420)
    assert result.error_pct == pytest.approx((fall - 0.0420) / 0.0420 * 100, abs=1e-4)


def test_a_path_that_misses_fails_the_command_and_stands_in_the_report(kit, tmp_path):
    slow = write_cell_library(kit, inverter_model(scale=3.0), tmp_path / "slow")
    args = Namespace(library=slow, chains=[chain_file(tmp_path, ONE_STAGE)], build=tmp_path / "build", jobs=1,
                     corner="typ")
    with pytest.raises(BidexError, match="2 of 2 timed paths miss their bound"):
        paths_command(kit, args)
    lines = (tmp_path / "build" / "paths" / "typ" / "report.md").read_text().splitlines()
    assert lines[0].startswith(f"Written by `bidex paths {slow} --chains {args.chains[0]} --corner typ`")
    assert lines[2] == "| chain | input edge | output edge | OpenSTA (ns) | ngspice (ns) | error | bound | result |"
    row = r"\| one_stage \| {} \| {} \| {} \| 0\.\d{{4}} \| \+\d+\.\d\d % \| 10 % \| miss \|"
    assert re.fullmatch(row.format("rise", "fall", r"0\.2337"), lines[4])
    assert re.fullmatch(row.format("fall", "rise", r"0\.2856"), lines[5])


# REGISTER PATHS

REGISTER = ROOT / "sta" / "register_path.v"
STA_REGISTER = """bidex_register rise 0.276229262 9.88416371 9.607934
bidex_register fall 0.265134331 9.88783189 9.62269731
bidex_done
"""


def test_the_register_path_starts_and_ends_at_a_flip_flop(kit):
    register = check_register_chain(kit, read_chain(REGISTER))
    assert (register.launch.name, register.capture.name, register.clock, register.data) == ("launch", "capture",
                                                                                           "clk", "din")
    assert [stage.instance for stage in register.middle.stages] == ["u1", "u2"]
    assert register.capture_edge("rise") == "rise"
    deck = register_deck(kit, register, kit.corner("typ"))
    assert re.search(r"^xlaunch q_launch qn_launch clk din VDD VDD VSS sg13g2_dfrbp_1$", deck, re.MULTILINE)
    assert deck.count("meas tran t_out when v(n2)=0.6") == 2


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".RESET_B(1'b1), .Q(dout)", ".RESET_B(din), .Q(dout)"), "RESET_B must be tied to 1'b1"),
    (lambda text: text.replace("  sg13g2_dfrbp_1 capture (.CLK(clk), .D(n2), .RESET_B(1'b1), .Q(dout), .Q_N(qn_capture));\n",
                               "  sg13g2_inv_1 capture (.A(n2), .Y(dout));\n"), "1 flip-flops"),
    (lambda text: text.replace(".CLK(clk), .D(n2)", ".CLK(din), .D(n2)"), "clocked by"),
])
def test_a_register_path_off_its_shape_fails(kit, tmp_path, change, message):
    path = tmp_path / "register_path.v"
    path.write_text(change(REGISTER.read_text()))
    with pytest.raises(NetlistError, match=message):
        check_register_chain(kit, read_chain(path))


def test_opensta_checks_of_the_register_path_are_read_per_launching_edge(kit):
    register = check_register_chain(kit, read_chain(REGISTER))
    checks = read_register_sta(STA_REGISTER, register, "lib")
    assert checks["rise"] == (0.276229262, 9.88416371, 9.607934)
    assert checks["fall"][2] == pytest.approx(9.62269731)


@pytest.mark.parametrize("text, message", [
    (STA_REGISTER.replace("bidex_done\n", ""), "ends before bidex_done"),
    (STA_REGISTER.replace("bidex_register fall", "bidex_register fell"), "cannot read line 2"),
    (STA_REGISTER.replace("9.607934", "9.6e"), "cannot read line 1"),
    ("\n".join(STA_REGISTER.splitlines()[::2]) + "\n", "no path to a fall"),
    ("Warning: capture has no clock\n" + STA_REGISTER, "1 warning or error lines"),
])
def test_garbled_opensta_register_output_fails(kit, text, message):
    register = check_register_chain(kit, read_chain(REGISTER))
    with pytest.raises(BidexError, match=message):
        read_register_sta(text, register, "lib")
