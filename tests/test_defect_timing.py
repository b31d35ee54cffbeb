import os
import re
import subprocess
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from bidex.base.errors import BidexError, MeasureError
from bidex.base.pool import Pool
from bidex.cellaware import defect_timing
from bidex.cellaware.defect_timing import DEFECT_CROSSINGS, Shift, Target, Timing, dc_entry, past_margin, read_timing, \
    shifts, targets, time_targets
from bidex.cellaware.defects import defect_list
from bidex.cellaware.matrix import matrix_for
from bidex.qa import delay_section

STUCK_ARC = "A2_when_A1.nB1.nB2"
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def aoi22(kit):
    return kit.cell("sg13g2_a22oi_1")


@pytest.fixture(scope="module")
def aoi22_targets(kit, aoi22, tmp_path_factory):
    pool = Pool(kit, tmp_path_factory.mktemp("matrix") / "build", jobs=os.cpu_count() or 1, quiet=True)
    return targets(aoi22, matrix_for(kit, aoi22, (1e3, 1e4), "spice", pool))


def target_named(found, name, resistance=None):
    return next(target for target in found if name in target.names and target.resistance == resistance)


# TARGETS

def test_the_net1_net2_short_is_timed_at_10k_and_not_at_1k(aoi22_targets):
    chosen = [target.resistance for target in aoi22_targets if target.names == ("short net1-net2",)]
    assert chosen == [1e4]


def test_a_stuck_on_pmos_is_a_target_once(aoi22_targets):
    assert [target.resistance for target in aoi22_targets if target.names == ("on MP0",)] == [None]


def test_finger_opens_are_timed_once_per_device_for_buf8(kit):
    cell = kit.cell("sg13g2_buf_8")
    matrix = matrix_for(kit, cell, (1e3, 1e4), "linear")
    fingers = [target for target in targets(cell, matrix) if target.defect.kind == "finger_open"]
    assert [(target.defect.device, len(target.names)) for target in fingers] == [("MN1", 8), ("MP1", 8)]


# RUNS

@pytest.fixture(scope="module")
def stuck_on_timing(kit, aoi22, aoi22_targets, tmp_path_factory):
    chosen = [target_named(aoi22_targets, "on MP0"), target_named(aoi22_targets, "short net1-net2", 1e4)]
    pool = Pool(kit, tmp_path_factory.mktemp("timing") / "build", jobs=os.cpu_count() or 1, quiet=True)
    return time_targets(kit, aoi22, kit.corner("typ"), chosen, pool, labels=[STUCK_ARC])


def test_the_stuck_on_a1_pmos_is_timed_with_its_settled_level(stuck_on_timing):
    good, timed = stuck_on_timing
    target, timings = timed[0]
    falling = [timing for timing in timings if timing.edge == "fall"]
    assert len(falling) == 3
    for timing in falling:
        assert timing.level == pytest.approx(0.474, abs=0.01)
    assert all(timing.transition is None for timing in timings)


def test_the_stuck_on_delay_against_a_deck_written_in_the_test(kit, aoi22, stuck_on_timing, tmp_path):
    good, timed = stuck_on_timing
    timing = [t for t in timed[0][1] if t.edge == "fall"][0]
    assert (timing.slew, timing.load) == (0.0966, 0.0234)

    # The kit's lines of the cell, copied with the gate of MP0's SPICE twin XP0 tied to VSS
    lines = []
    text = kit.spice.read_text()
    body = text[text.index(".subckt sg13g2_a22oi_1"):]
    for line in body[:body.index(".ends")].splitlines()[1:]:
        words = line.split()
        if words and words[0] == "XP0":
            words[2] = "VSS"
        if words and not line.startswith("*"):
            lines.append(" ".join(word for word in words if word != "m=1"))
    ramp = 0.0966 / 0.6
    deck = "\n".join([
        "* stuck-on A1 PMOS, written out in the test", f'.lib "{kit.models}" mos_tt', f'.include "{kit.spice}"', ".temp 25",
        ".subckt stuck Y A1 A2 B1 B2 VDD VSS", *lines, ".ends",
        "vdd VDD 0 1.2", "vss VSS 0 0", "va1 A1 0 1.2", "vb1 B1 0 0", "vb2 B2 0 0",
        f"va2 A2 0 pulse(0 1.2 0.5n {ramp}n {ramp}n 5n 20n)", "x1 Y A1 A2 B1 B2 VDD VSS stuck", "cy Y 0 0.0234p",
        ".tran 0.5p 3n 0 0.5p", ".meas tran tin when v(a2)=0.6 rise=1", ".meas tran tout when v(y)=0.6 fall=1",
        ".meas tran delay param='tout-tin'", ".meas tran level find v(y) at=3n", ".end"])
    (tmp_path / ".spiceinit").write_text(kit.spiceinit.read_text() + "\nset num_threads=1\n")
    (tmp_path / "hand.sp").write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, PDK_ROOT=str(kit.pdk_root), PDK="ihp-sg13g2"))
    values = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.MULTILINE)}
    assert timing.delay == pytest.approx(values["delay"] * 1e9, rel=0.01)
    assert timing.level == pytest.approx(values["level"], abs=0.005)

    good_fall = [t for t in good if t.edge == "fall"][0]
    shift = 100 * (timing.delay - good_fall.delay) / good_fall.delay
    assert shift > 50


def test_the_net1_net2_short_at_10k_moves_little(stuck_on_timing):
    good, timed = stuck_on_timing
    target, timings = timed[1]
    assert target.resistance == 1e4
    assert all(abs(t.delay - g.delay) / g.delay < 0.5 for t, g in zip(timings, good))


def test_a_failed_ngspice_run_stops_naming_the_deck(kit, aoi22, tmp_path, monkeypatch):
    short = next(defect for defect in defect_list(aoi22) if defect.name == "short Y-VSS")
    broken = defect_timing.defective_lines

    def unknown_model(cell, defect):
        extra = [] if defect is None else ["XP9 Y A1 VDD VDD nokit_pmos w=1u l=130n"]
        return broken(cell, defect) + extra

    monkeypatch.setattr(defect_timing, "defective_lines", unknown_model)
    pool = Pool(kit, tmp_path / "build", jobs=2, quiet=True)
    with pytest.raises(BidexError, match=r"failed ngspice run.*timing\.short_Y-VSS\.1k"):
        time_targets(kit, aoi22, kit.corner("typ"), [Target(("short Y-VSS",), short, 1e3)], pool, labels=[STUCK_ARC])


def test_an_unknown_arc_fails(kit, aoi22, tmp_path):
    with pytest.raises(BidexError, match="no conditional arc A9"):
        time_targets(kit, aoi22, kit.corner("typ"), [], Pool(kit, tmp_path / "build", jobs=1, quiet=True), labels=["A9"])


# FINGER OPENS

@pytest.fixture(scope="module")
def finger_shifts(kit, tmp_path_factory):
    cell = kit.cell("sg13g2_buf_8")
    matrix = matrix_for(kit, cell, (1e3, 1e4), "linear")
    fingers = [target for target in targets(cell, matrix) if target.defect.device == "MN1"]
    pool = Pool(kit, tmp_path_factory.mktemp("fingers") / "build", jobs=2, quiet=True)
    good, timed = time_targets(kit, cell, kit.corner("typ"), fingers, pool)
    return shifts(good, timed, ("delay", "transition"))


def test_one_open_xn1_finger_moves_the_fall_slew_past_the_margin(finger_shifts):
    slews = [shift for shift in finger_shifts if shift.quantity == "transition" and shift.good.edge == "fall"]
    worst = max(slews, key=lambda shift: abs(shift.shift_pct))
    assert 10 < worst.shift_pct < 16
    assert past_margin(finger_shifts, 10) != []


def test_a_margin_just_above_and_just_below_the_shift_flips_the_finding(finger_shifts):
    largest = max(abs(shift.shift_pct) for shift in finger_shifts)
    assert past_margin(finger_shifts, largest * 0.999) != []
    assert past_margin(finger_shifts, largest * 1.001) == []


# LARGEST SHIFT

def made_up(delays):
    target = Target(("short Y-net1",), None, 1e4)
    good = Timing("A", 0.0966, 0.0234, "rise", 0.1, 1.2)
    return [Shift(target, "delay", good, Timing("A", 0.0966, 0.0234, "rise", delay, 1.2)) for delay in delays]


@pytest.mark.parametrize("delays", [(0.112, 0.085), (0.085, 0.112)])
def test_the_largest_shift_is_kept_in_either_order(delays):
    assert past_margin(made_up(delays), 10)[0].shift_pct == pytest.approx(-15.0)


def test_a_shift_just_inside_the_margin_is_no_finding():
    assert past_margin(made_up((0.10999,)), 10) == []
    assert len(past_margin(made_up((0.11001,)), 10)) == 1


def not_crossed(window=6.5):
    return Timing("A", 0.0966, 0.0234, "rise", None, 0.61, window=window)


@pytest.mark.parametrize("order", [1, -1])
def test_a_run_that_has_not_crossed_outranks_any_shift_in_either_order(order):
    target = Target(("short Y-net1",), None, 1e4)
    good = Timing("A", 0.0966, 0.0234, "rise", 0.1, 1.2)
    found = [Shift(target, "delay", good, Timing("A", 0.0966, 0.0234, "rise", 0.9, 1.2)),
             Shift(target, "delay", good, not_crossed())][::order]
    worst = past_margin(found, 10)
    assert len(worst) == 1 and not worst[0].crossed
    assert worst[0].shift_pct is None and worst[0].defective_value is None


def test_a_run_that_has_not_crossed_is_past_any_margin():
    shift = Shift(Target(("short Y-net1",), None, 1e4), "delay", Timing("A", 0.0966, 0.0234, "rise", 0.1, 1.2),
                  not_crossed())
    assert past_margin([shift], 1e6) == [shift]


# RESULT FILES

POINT = SimpleNamespace(arc=SimpleNamespace(label=lambda: "A"), slew=0.0966, load=0.0234, edge="rise", stop=7.2e-9)


def result(**values):
    return "run 0 rise\n" + "".join(f"{name} = {value:.12e}\n" for name, value in values.items())


def test_a_defective_run_short_of_half_is_kept_as_not_crossed_with_its_window():
    text = result(t_in=0.2e-9, v_reach=0.61, v_output_end=0.609)
    timing = read_timing(text, [POINT], DEFECT_CROSSINGS, 1.32, "test", open_runs=True)[0]
    assert not timing.crossed and timing.delay is None
    assert timing.window == pytest.approx(7.0) and timing.level == pytest.approx(0.609)


def test_a_good_run_short_of_half_fails():
    text = result(t_in=0.2e-9, v_reach=0.61, v_output_end=0.609)
    with pytest.raises(MeasureError, match="has not crossed 50 %"):
        read_timing(text, [POINT], DEFECT_CROSSINGS, 1.32, "test")


@pytest.mark.parametrize("reach", [0.6601, 0.6599])
def test_a_reach_just_either_side_of_half_decides_the_crossing(reach):
    values = dict(t_in=0.2e-9, v_reach=reach, v_output_end=reach)
    if reach > 0.66:
        values["t_50"] = 5e-9
    timing = read_timing(result(**values), [POINT], DEFECT_CROSSINGS, 1.32, "test", open_runs=True)[0]
    assert timing.crossed == (reach > 0.66)


def test_a_run_past_half_without_its_crossing_fails():
    text = result(t_in=0.2e-9, v_reach=0.9, v_output_end=0.9)
    with pytest.raises(MeasureError, match="no value for t_50"):
        read_timing(text, [POINT], DEFECT_CROSSINGS, 1.32, "test", open_runs=True)


def test_a_crossing_from_a_run_that_stays_short_of_half_fails():
    text = result(t_in=0.2e-9, t_50=1e-9, v_reach=0.5, v_output_end=0.5)
    with pytest.raises(MeasureError, match="stays at 0.5000 V"):
        read_timing(text, [POINT], DEFECT_CROSSINGS, 1.32, "test", open_runs=True)


def test_a_run_without_its_reach_fails():
    with pytest.raises(MeasureError, match="no value for v_reach"):
        read_timing(result(t_in=0.2e-9, v_output_end=0.5), [POINT], DEFECT_CROSSINGS, 1.32, "test", open_runs=True)


# THE RELEASE RUN'S STOP AT FAST

@pytest.fixture(scope="module")
def fast_case():
    return tomllib.loads((CASES / "a22oi_short_net1_net3_fast.toml").read_text())


@pytest.fixture(scope="module")
def fast_short(kit, fast_case, tmp_path_factory):
    cell = kit.cell(fast_case["cell"], fast_case["corner"])
    corner = kit.corner(fast_case["corner"])
    pool = Pool(kit, tmp_path_factory.mktemp("fast") / "build", jobs=os.cpu_count() or 1, quiet=True)
    matrix = matrix_for(kit, cell, (fast_case["resistance"],), "spice", pool, corner.name)
    chosen = [target_named(targets(cell, matrix), fast_case["defect"], fast_case["resistance"])]
    good, timed = time_targets(kit, cell, corner, chosen, pool)
    return cell, matrix, good, timed


def test_the_fast_short_has_a_marginal_correct_row(fast_case, fast_short):
    cell, matrix, _, _ = fast_short
    assert matrix.defect_class(fast_case["defect"], fast_case["resistance"]).cls == fast_case["static_class"]
    entry = matrix.entries[fast_case["defect"]][fast_case["resistance"]][fast_case["pattern"]]
    assert entry.value == 1 and cell.output in entry.marginal
    assert entry.voltage == pytest.approx(fast_case["dc_voltage"], abs=fast_case["dc_tolerance"])


def test_the_fast_short_is_a_delay_defect_given_as_not_crossed(fast_case, fast_short):
    cell, matrix, good, timed = fast_short
    found = shifts(good, timed)
    worst = past_margin(found, 10)
    assert len(worst) == 1 and not worst[0].crossed
    assert worst[0].defective.level < fast_case["threshold"]
    entry = dc_entry(cell, matrix, worst[0])
    assert entry.voltage == pytest.approx(fast_case["dc_voltage"], abs=fast_case["dc_tolerance"])
    text = "\n".join(delay_section(cell, matrix, timed, found, 10))
    assert f"not crossed by {worst[0].defective.window * 1e3:.0f} | past the window" in text
    assert f"{entry.voltage:.3f} V, marginal on {cell.output}" in text


@pytest.mark.xfail(strict=True, reason="listed miss case:a22oi_short_net1_net3_fast/open_runs in signoff/pending")
def test_the_fast_short_leaves_open_the_runs_the_case_names(fast_case, fast_short):
    cell, matrix, good, timed = fast_short
    open_runs = [shift for shift in shifts(good, timed) if not shift.crossed]
    assert {shift.good.arc for shift in open_runs} <= set(fast_case["open_arcs"])
    assert {shift.good.edge for shift in open_runs} == {fast_case["open_edge"]}
    slew, load = fast_case["open_point"]
    heavy = {shift.good.arc for shift in open_runs if (shift.good.slew, shift.good.load) == (slew, load)}
    assert heavy == set(fast_case["open_arcs"])
    low, high = fast_case["open_level"]
    assert all(low < shift.defective.level < high for shift in open_runs)
