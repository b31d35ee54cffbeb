import os
import re
import subprocess
import time

import pytest

from bidex.base.pool import Deck, Pool
from bidex.timing.constraints import ConstraintPoint, Search, constraint_deck, read_steps, search_result, whole_bracket
from bidex.timing.sequential import sequential_cell

CELL = "sg13g2_dfrbp_1"
VDD = 1.2
EVENT = 0.5e-9
LOADING_EDGE = 0.031e-9
SETTLE = 1e-9
TIME_STEP = 3e-12
HALVINGS = 12
BRACKET = (-2e-9, 2e-9)
PULSE_SPAN = 2e-9
PUSHOUT = 1.1
SHARE = 0.1

# Both searches halve a 4 ns bracket 12 times and return the passing end of their last interval, so both land on
# one grid of 0.98 ps and differ by one grid step when their boundaries fall either side of a grid point. The plain
# deck's 3 ps step lies between the check's 4.925 ps and half of it, whose values the project's convergence check
# holds within 0.5 ps. We allow one grid step and that half picosecond, so two grid steps fail.
TOLERANCE = 1.5e-12

# Held-out points lie at the midpoints of the kit's constraint axis, 0.0186, 0.51636, 1.263 and 2.5074 ns. The
# pulse point is a midpoint of the refined axis instead, 0.0186 to 0.08082 ns, because at the kit's midpoints the
# narrowest pulse already passes and both searches would return the ramp time.
POINTS = [
    ConstraintPoint("setup", "rise", 0.26748, 1.8852),
    ConstraintPoint("hold", "rise", 1.8852, 0.26748),
    ConstraintPoint("recovery", "rise", 0.88968, 0.88968),
    ConstraintPoint("removal", "rise", 1.8852, 0.88968),
    ConstraintPoint("pulse_high", "rise", 0.04971, 0.04971),
]


def ramp(slew):
    """The 0 to 100 % time of a straight edge whose 20 % to 80 % time is the slew in ns."""
    return slew * 1e-9 / 0.6


def pwl(start, edges):
    """A straight-ramp PWL source from a start level through edges of (50 % time, full ramp time, new level)."""
    corners = [(0.0, start)]
    for middle, width, level in edges:
        corners += [(middle - width / 2, corners[-1][1]), (middle + width / 2, level)]
    return "pwl(" + " ".join(f"{moment:.12g} {level * VDD:g}" for moment, level in corners) + ")"


# CHECK SIDE

def check_value(kit, tmp_path, cell, point):
    text, target = constraint_deck(kit, cell, kit.corner("typ"), point, cell.loads[0])
    pool = Pool(kit, tmp_path / "build", jobs=1, quiet=True)
    result = pool.run([Deck(point.kind, text)])[0]
    steps = read_steps(result, point.kind)
    value = search_result(steps, point.kind, target, VDD, Search(*whole_bracket(point)), point.kind)
    return value, pool.ngspice_seconds


# PLAIN SIDE

def plain_stimulus(point, offset):
    """Sources for one offset, the start and end level of Q, and the stop time.

    A positive setup or recovery moves D or RESET_B that long before the CLK edge, and a positive hold or removal
    that long after it. The pulse width runs between the 50 % points of its two edges."""
    assert point.edge == "rise", f"{point.label()}: the plain decks are written for the rising tables"
    constrained, related = ramp(point.constrained_slew), ramp(point.related_slew)
    fast = LOADING_EDGE

    # Pulse of CLK high
    if point.kind == "pulse_high":
        rise = EVENT + constrained / 2
        sources = {"CLK": (0, [(rise, constrained, 1), (rise + offset, constrained, 0)]),
                   "D": (1, []),
                   "RESET_B": (0, [(0.1e-9, fast, 1)])}
        return sources, 0, 1, rise + offset + constrained / 2 + SETTLE

    # Edge placement
    moved = offset if point.kind in ("hold", "removal") else -offset
    shift = EVENT - min(-related / 2, moved - constrained / 2)
    clock, moved = shift, moved + shift
    stop = max(clock + related / 2, moved + constrained / 2) + SETTLE
    clock_edge = (clock, related, 1)

    # Loading and the event
    if point.kind == "setup":
        sources = {"CLK": (0, [clock_edge]), "D": (0, [(moved, constrained, 1)]), "RESET_B": (0, [(0.1e-9, fast, 1)])}
        return sources, 0, 1, stop
    if point.kind == "hold":
        # Store 1 with a clock pulse, then present the old data 0 that the CLK edge must still capture.
        sources = {"CLK": (0, [(0.1e-9, fast, 1), (0.25e-9, fast, 0), clock_edge]),
                   "D": (1, [(0.35e-9, fast, 0), (moved, constrained, 1)]),
                   "RESET_B": (1, [])}
        return sources, 1, 0, stop
    sources = {"CLK": (0, [clock_edge]), "D": (1, []), "RESET_B": (0, [(moved, constrained, 1)])}
    return sources, 0, 1 if point.kind == "recovery" else 0, stop


def plain_deck(kit, cell, point, offset):
    sources, start, end, stop = plain_stimulus(point, offset)
    direction = "rise" if end > start else "fall"
    extreme = "max" if start == 0 else "min"
    # Run one step past the window, because a find at the very end of a run falls outside ngspice's last point.
    lines = [f"* plain {point.kind} at {offset!r}",
             f".lib \"{kit.models}\" mos_tt",
             f".include \"{kit.spice}\"",
             ".temp 25",
             f"vdd VDD 0 {VDD:g}",
             "vss VSS 0 0"]
    lines += [f"v{pin.lower()} {pin} 0 {pwl(level, edges)}" for pin, (level, edges) in sources.items()]
    lines += [f"x1 Q Q_N CLK D RESET_B VDD VSS {cell.name}",
              f"cq Q 0 {cell.loads[0]:g}p",
              f"cqn Q_N 0 {cell.loads[0]:g}p",
              f".tran {TIME_STEP!r} {stop + TIME_STEP:.12g} 0 {TIME_STEP!r}",
              f".meas tran t_clock when v(clk)={VDD / 2:g} rise=1 from={EVENT!r}",
              f".meas tran t_q when v(q)={VDD / 2:g} {direction}=1 from={EVENT!r}",
              f".meas tran q_end find v(q) at={stop:.12g}",
              f".meas tran q_far {extreme} v(q) from={EVENT!r} to={stop:.12g}",
              ".end"]
    return "\n".join(lines) + "\n", start, end


def run_plain(kit, folder, text):
    (folder / "plain.sp").write_text(text)
    environment = dict(os.environ, PDK_ROOT=str(kit.pdk_root), PDK="ihp-sg13g2")
    began = time.perf_counter()
    done = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    seconds = time.perf_counter() - began
    assert done.returncode == 0 and "too small" not in done.stdout, done.stdout[-2000:]
    values = {name.lower(): float(value)
              for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.MULTILINE)}
    return values, seconds


class PlainSearch:
    """A bisection over the whole bracket, one small deck per offset, judged by the rules of doc/sequential.md."""

    def __init__(self, kit, tmp_path, cell, point):
        self.kit = kit
        self.cell = cell
        self.point = point
        self.folder = tmp_path / "plain"
        self.folder.mkdir(exist_ok=True)
        (self.folder / ".spiceinit").write_text(kit.spiceinit.read_text() + "\nset num_threads=1\n")
        self.reference = None
        self.seconds = 0.0
        self.runs = 0

    def passes(self, offset):
        text, start, end = plain_deck(self.kit, self.cell, self.point, offset)
        values, seconds = run_plain(self.kit, self.folder, text)
        self.seconds += seconds
        self.runs += 1
        settled = abs(values["q_end"] - end * VDD) <= SHARE * VDD

        # Hold rule for removal
        if start == end:
            return settled and abs(values["q_far"] - start * VDD) <= SHARE * VDD

        # Reach rule against the safe end
        if "t_q" not in values or not settled:
            return False
        delay = values["t_q"] - values["t_clock"]
        if self.reference is None:
            self.reference = delay
        return delay <= PUSHOUT * self.reference

    def value(self):
        low, high = BRACKET
        if self.point.kind == "pulse_high":
            low = ramp(self.point.constrained_slew)
            high = low + PULSE_SPAN
        assert self.passes(high), f"{self.point.label()}: the safe end {high!r} fails"
        if self.passes(low):
            assert self.point.kind == "pulse_high", f"{self.point.label()}: both ends pass"
            return low
        for _ in range(HALVINGS):
            middle = (low + high) / 2
            if self.passes(middle):
                high = middle
            else:
                low = middle
        return high


# COMPARISON

@pytest.mark.parametrize("point", POINTS, ids=[point.kind for point in POINTS])
def test_a_held_out_dfrbp_1_constraint_against_a_plain_bisection(kit, tmp_path, point):
    cell = sequential_cell(kit, CELL)
    check, check_seconds = check_value(kit, tmp_path, cell, point)
    plain = PlainSearch(kit, tmp_path, cell, point)
    value = plain.value()
    print(f"\n{point.label()}: check {check * 1e12:.3f} ps, plain {value * 1e12:.3f} ps, difference "
          f"{(value - check) * 1e12:+.3f} ps; ngspice {check_seconds:.1f} s check, {plain.seconds:.1f} s plain "
          f"in {plain.runs} runs")

    assert value == pytest.approx(check, abs=TOLERANCE)
    assert value != pytest.approx(2 * check, abs=TOLERANCE)
    # Skip the negative for a pulse, because its bracket holds no negative widths.
    if point.kind != "pulse_high":
        assert value != pytest.approx(-check, abs=TOLERANCE)
