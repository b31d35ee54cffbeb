import os
import re
import subprocess

import pytest

from bidex.defect_timing import Shift, Target, Timing, past_margin, shifts, targets, time_targets
from bidex.defects import defect_list
from bidex.errors import BidexError
from bidex.matrix import matrix_for
from bidex.pool import Pool

STUCK_ARC = "A2_when_A1.nB1.nB2"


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


def test_a_run_that_never_crosses_half_stops_naming_the_defect(kit, aoi22, tmp_path):
    short = next(defect for defect in defect_list(aoi22) if defect.name == "short Y-VSS")
    pool = Pool(kit, tmp_path / "build", jobs=2, quiet=True)
    with pytest.raises(BidexError, match=r"never crosses 50 %.*timing\.short_Y-VSS\.1k"):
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
