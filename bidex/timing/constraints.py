import math
from dataclasses import dataclass

from bidex.base.decks import exact_number, parse_blocks, whole_deck
from bidex.base.errors import BidexError, MeasureError
from bidex.base.pool import Deck

STEPS = 12
BRACKET = (-2e-9, 2e-9)
PULSE_SPAN = 2e-9
PUSHOUT = 1.10
HOLD_SHARE = 0.10
# The step is five times 0.985 ps, 1.5 % short of a whole picosecond multiple for the reason offset_step gives.
# It stands only with the convergence check at half the step.
TIME_STEP = 4.925e-12
CONVERGENCE_SHARE = 0.5
CONVERGENCE_LIMIT = 0.5e-12
LOAD_EDGE = 0.0186e-9
SETTLE = 1.5e-9
SETTLE_FACTOR = 2.0
SETTLE_FLOOR = 0.1e-9
EVENT_START = 1.0e-9
SUB_MARGIN = 10e-12
STEP_HALVINGS = 3
SUB_DEEPEST = 6
RECORD = ("offset", "t_related", "t_out", "delay", "reference", "v_end", "v_far", "passed", "settle", "t_settled",
          "t_edge", "stopped")
PHASES = {0: "anchor", 1: "sub-bracket top", 2: "sub-bracket bottom", 3: "other end", 4: "bisection"}


def ramp_time(slew):
    """Full 0 to 100 % time of a straight edge whose 20 % to 80 % time is the slew."""
    return slew / 0.6


# KINDS

@dataclass(frozen=True)
class Kind:
    table: str
    timing_type: str
    rule: str
    pulse: bool = False

    @property
    def later(self):
        """Whether a larger offset moves the constrained edge after the related one."""
        return self.timing_type.startswith(("hold", "removal"))


KINDS = {
    "setup": Kind("setup", "setup_rising", "reach"),
    "hold": Kind("hold", "hold_rising", "reach"),
    "recovery": Kind("recovery", "recovery_rising", "reach"),
    "removal": Kind("removal", "removal_rising", "hold"),
    "latch_setup": Kind("latch_setup", "setup_falling", "reach"),
    "latch_hold": Kind("latch_hold", "hold_falling", "hold"),
    "pulse_high": Kind("pulse_high", "min_pulse_width", "reach", pulse=True),
    "pulse_low": Kind("pulse_low", "min_pulse_width", "reach", pulse=True),
    "clear_pulse": Kind("clear_pulse", "min_pulse_width", "reach", pulse=True),
    "clear_pulse_clock": Kind("clear_pulse_clock", "min_pulse_width", "reach", pulse=True),
}


@dataclass(frozen=True)
class ConstraintPoint:
    kind: str
    edge: str
    constrained_slew: float
    related_slew: float

    def label(self):
        return f"{self.kind} {self.edge} at {self.constrained_slew:g} ns, {self.related_slew:g} ns"


# PASS RULES

@dataclass(frozen=True)
class Step:
    index: int
    phase: int
    offset: float
    t_related: float
    t_out: float
    delay: float
    reference: float
    v_end: float
    v_far: float
    passed: bool
    settle: float = SETTLE
    t_settled: float = 0.0
    t_edge: float = 0.0
    stopped: bool = False


def reaches(step, target, vdd):
    """An edge that must reach the output: it crosses, settles within 10 % of the rail and is at most 10 % later
    than with the data settled at the far end of the bracket."""
    return abs(step.v_end - target * vdd) <= HOLD_SHARE * vdd and step.delay <= PUSHOUT * step.reference


def holds(step, target, vdd):
    """An output that must hold: it settles at its value and never moves more than 10 % of the swing toward the
    other rail."""
    excursion = step.v_far if target == 0 else vdd - step.v_far
    return abs(step.v_end - target * vdd) <= HOLD_SHARE * vdd and excursion <= HOLD_SHARE * vdd


RULES = {"reach": reaches, "hold": holds}


# BRACKETS

@dataclass(frozen=True)
class Search:
    """The bracket of one point, and the aligned sub-bracket that its searched neighbours predict."""
    low: float
    high: float
    sub: tuple = None
    time_step: float = TIME_STEP

    @property
    def levels(self):
        return STEPS - self.sub[2] if self.sub else STEPS


def sub_bracket(low, high, predicted, margin=SUB_MARGIN, deepest=SUB_DEEPEST):
    """The deepest interval of the whole search's bisection, at most `deepest` halvings in, that holds the
    prediction with its margin on both sides. Its ends are points the whole search would run, so its midpoints are
    the whole search's midpoints."""
    path = [(low, high)]
    for _ in range(deepest):
        bottom, top = path[-1]
        middle = (bottom + top) / 2
        path.append((bottom, middle) if predicted <= middle else (middle, top))
    for level in range(deepest, 0, -1):
        bottom, top = path[level]
        if bottom < predicted - margin and predicted + margin <= top:
            return bottom, top, level
    return None


def settle_from(anchor):
    """The settling time after the later edge for every step after the anchor: twice the anchor's time from its
    last input edge to 10 % of the rail its output moved to, at least 0.1 ns and never more than the anchor's
    own."""
    return max(SETTLE_FLOOR, min(SETTLE, SETTLE_FACTOR * (anchor.t_settled - anchor.t_edge)))


def search_result(steps, kind, target, vdd, search, where):
    """The constraint from the steps a deck printed. Each verdict is judged again by the rule, and the deck's path
    is replayed: the anchor end, the sub-bracket's ends or the other end of the whole bracket, and the bisection.
    The passing end of the final bracket is returned. A pulse whose narrowest width passes is written at that
    width, because a narrower pulse never reaches the rail."""
    rule = RULES[KINDS[kind].rule]
    reach = KINDS[kind].rule == "reach"
    for step in steps:
        if rule(step, target, vdd) != step.passed:
            raise MeasureError(f"{where}: step {step.index} at {step.offset * 1e9:.4f} ns: the deck's verdict "
                               f"{int(step.passed)} differs from the {KINDS[kind].rule} rule")
        if step.stopped and step.passed:
            raise MeasureError(f"{where}: step {step.index} stopped early and passed")
    if [step.index for step in steps] != list(range(len(steps))):
        raise MeasureError(f"{where}: steps numbered {[step.index for step in steps]}")
    queue = list(steps)

    def take(phase, offset):
        if not queue:
            raise MeasureError(f"{where}: the deck ended before its {PHASES[phase]} at {offset:g} s")
        step = queue.pop(0)
        if step.phase != phase or abs(step.offset - offset) > 1e-15:
            raise MeasureError(f"{where}: step {step.index} ran as {PHASES.get(step.phase, step.phase)} at "
                               f"{step.offset:g} s, where the {PHASES[phase]} at {offset:g} s was due")
        return step

    def bisect(low, high, count):
        for _ in range(count):
            step = take(4, (low + high) / 2)
            low, high = (low, step.offset) if step.passed else (step.offset, high)
        return high

    low, high = search.low, search.high
    anchor = take(0, high if reach else low)
    settle = settle_from(anchor)
    for step in [anchor] + queue:
        if abs(step.settle - settle) > 1e-15:
            raise MeasureError(f"{where}: step {step.index} ran with a settling time of {step.settle:g} s, where "
                               f"the anchor gives {settle:g} s")

    if search.sub and anchor.passed == reach:
        bottom, top, _ = search.sub
        at_top, at_bottom = take(1, top).passed, take(2, bottom).passed
        if at_top and not at_bottom:
            return finished(queue, bisect(bottom, top, search.levels), where)
    other = take(3, low if reach else high)
    at_high, at_low = (anchor.passed, other.passed) if reach else (other.passed, anchor.passed)
    if KINDS[kind].pulse and at_high and at_low:
        return finished(queue, low, where)
    if at_high == at_low:
        outcome = "pass" if at_high else "fail"
        raise BidexError(f"{where}: both ends of the bracket {low * 1e9:g} ns and {high * 1e9:g} ns {outcome}")
    if not at_high:
        raise BidexError(f"{where}: the bracket fails at its safe end {high * 1e9:g} ns and passes at {low * 1e9:g} ns")
    return finished(queue, bisect(low, high, STEPS), where)


def finished(queue, value, where):
    if queue:
        raise MeasureError(f"{where}: {len(queue)} steps after the search had ended")
    return value


def read_steps(text, where):
    steps = []
    for block in parse_blocks(text, "step", list(RECORD)):
        try:
            index, phase = (int(float(word)) for word in block["header"])
        except ValueError:
            raise MeasureError(f"{where}: garbled step line {' '.join(block['header'])!r}") from None
        values = block["values"]
        steps.append(Step(index, phase, *(values[name] for name in RECORD[:7]), bool(values["passed"]),
                          values["settle"], values["t_settled"], values["t_edge"], bool(values["stopped"])))
    return steps


# STIMULUS

class Waveforms:
    """Piecewise-linear sources whose corner times are control-language expressions of the offset."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.corners = {}
        self.lets = []

    def start(self, pin, level):
        self.corners[pin] = [("0", level)]

    def edge(self, pin, middle, ramp, level):
        """An edge to a level whose 50 % crossing is at the expression middle, over a full ramp time."""
        name = f"w_{pin.lower()}_{len(self.corners[pin])}"
        self.lets.append(f"let {name} = {middle} - {ramp / 2!r}")
        self.lets.append(f"let {name}_end = {middle} + {ramp / 2!r}")
        previous = self.corners[pin][-1][1]
        self.corners[pin] += [(f"$&{name}", previous), (f"$&{name}_end", level)]

    def lines(self):
        lines = [f"  {line}" for line in self.lets]
        for pin, corners in self.corners.items():
            values = " ".join(f"{time} {exact_number(level * self.vdd)}" for time, level in corners)
            lines.append(f"  alter @v{pin.lower()}[pwl] = [ {values} ]")
        return lines


def load_state(waves, cell, clock_high_after=False):
    """Load the data pin's level with a fast clock pulse before the event."""
    clock = cell.state.clock
    waves.edge(clock.pin, repr(0.2e-9), ramp_time(LOAD_EDGE), clock.level(True))
    if not clock_high_after:
        waves.edge(clock.pin, repr(0.6e-9), ramp_time(LOAD_EDGE), clock.level(False))


def placed(kind, t0, half_constrained, half_related):
    """The clock edge as early as both ramps allow, and the constrained edge the offset before or after it."""
    toward, away = ("-", "+") if kind.later else ("+", "-")
    return [f"let t_clock = {t0 + half_related!r}",
            f"if {t0 + half_constrained!r} {toward} offset gt t_clock",
            f"  let t_clock = {t0 + half_constrained!r} {toward} offset",
            "end",
            f"let t_data = t_clock {away} offset"]


def stimulus(cell, point, vdd):
    """Sources, the output to watch, its expected level and the control lines that place every edge for the
    offset of one step. The event starts 1 ns in, after the state is loaded."""
    kind = KINDS[point.kind]
    state = cell.state
    clock, data, clear = state.clock, state.data, state.clear
    rising = point.edge == "rise"
    waves = Waveforms(vdd)
    r_constrained = ramp_time(point.constrained_slew * 1e-9)
    r_related = ramp_time(point.related_slew * 1e-9)
    half_c, half_r = r_constrained / 2, r_related / 2
    t0 = EVENT_START
    lets = []

    for pin in cell.inputs:
        waves.start(pin, 0)
    if clear is not None:
        waves.start(clear.pin, clear.level(False))
    waves.start(clock.pin, clock.level(False))

    if point.kind in ("setup", "hold"):
        new = 1 if rising else 0
        captured = new if point.kind == "setup" else 1 - new
        stored = 1 - captured
        waves.start(data.pin, data.level(stored))
        load_state(waves, cell)
        waves.edge(data.pin, repr(0.8e-9), ramp_time(LOAD_EDGE), data.level(1 - new))
        lets += placed(kind, t0, half_c, half_r)
        waves.edge(clock.pin, "t_clock", r_related, clock.level(True))
        waves.edge(data.pin, "t_data", r_constrained, data.level(new))
        target = captured
        related, ends = "t_clock", ["t_clock", "t_data"]

    elif point.kind in ("latch_setup", "latch_hold"):
        # The latch is open from 0.2 ns and closes at the related edge. New data before the close must reach Q
        # within the pushout, and data moved after it must leave Q alone.
        new = 1 if rising else 0
        old = 1 - new
        waves.start(data.pin, data.level(old))
        load_state(waves, cell, clock_high_after=True)
        lets += placed(kind, t0, half_c, half_r)
        waves.edge(clock.pin, "t_clock", r_related, clock.level(False))
        waves.edge(data.pin, "t_data", r_constrained, data.level(new))
        if point.kind == "latch_setup":
            target, related, ends = new, "t_data", ["t_clock", "t_data"]
        else:
            target, related, ends = old, "t_clock", ["t_clock", "t_data"]

    elif point.kind in ("recovery", "removal"):
        if clear is None:
            raise BidexError(f"cell {cell.name}: {point.kind} needs a clear pin")
        waves.start(clear.pin, clear.level(True))
        waves.start(data.pin, data.level(1))
        lets += placed(kind, t0, half_c, half_r)
        waves.edge(clock.pin, "t_clock", r_related, clock.level(True))
        waves.edge(clear.pin, "t_data", r_constrained, clear.level(False))
        target = 1 if point.kind == "recovery" else 0
        related, ends = "t_clock", ["t_clock", "t_data"]

    elif point.kind == "pulse_high":
        waves.start(data.pin, data.level(0))
        load_state(waves, cell)
        waves.edge(data.pin, repr(0.8e-9), ramp_time(LOAD_EDGE), data.level(1))
        lets += [f"let t_first = {t0 + half_c!r}", "let t_second = t_first + offset"]
        waves.edge(clock.pin, "t_first", r_constrained, clock.level(True))
        waves.edge(clock.pin, "t_second", r_constrained, clock.level(False))
        target, related, ends = 1, "t_first", ["t_second"]

    elif point.kind == "pulse_low":
        waves.start(data.pin, data.level(0))
        load_state(waves, cell, clock_high_after=True)
        waves.edge(data.pin, repr(0.8e-9), ramp_time(LOAD_EDGE), data.level(1))
        lets += [f"let t_first = {t0 + half_c!r}", "let t_second = t_first + offset"]
        waves.edge(clock.pin, "t_first", r_constrained, clock.level(False))
        waves.edge(clock.pin, "t_second", r_constrained, clock.level(True))
        target, related, ends = 1, "t_second", ["t_second"]

    elif point.kind in ("clear_pulse", "clear_pulse_clock"):
        # With the clock at its active level the pulse must also clear the closed master, so it is searched in
        # both clock states.
        if clear is None:
            raise BidexError(f"cell {cell.name}: a clear pulse needs a clear pin")
        waves.start(data.pin, data.level(1))
        load_state(waves, cell, clock_high_after=point.kind == "clear_pulse_clock")
        lets += [f"let t_first = {t0 + half_c!r}", "let t_second = t_first + offset"]
        waves.edge(clear.pin, "t_first", r_constrained, clear.level(True))
        waves.edge(clear.pin, "t_second", r_constrained, clear.level(False))
        target, related, ends = 0, "t_first", ["t_second"]
    else:
        raise BidexError(f"unknown constraint kind {point.kind!r}")

    half_last = max(half_c, half_r)
    lets.append(f"let t_stop = {ends[0]} + {half_last!r} + settle")
    for end in ends[1:]:
        lets += [f"if {end} + {half_last!r} + settle gt t_stop", f"  let t_stop = {end} + {half_last!r} + settle", "end"]
    # Watch the output from the later of the first ramp's start and the event's start, because the state is
    # loaded before the event and the output may move then.
    lets += [f"let t_related = {related}", f"let t_from = {related} - {half_last!r}",
             f"if t_from lt {t0!r}", f"  let t_from = {t0!r}", "end"]
    return waves, ["  " + line for line in lets], target


def crossing_lines(kind, output, target, vdd, time_step):
    """The output's 50 % crossing toward its target. An output that never crosses is forced across at the end of
    the run, so that the measurement cannot fail and the pushout rule fails instead. A run stopped before the time
    by which the output must have crossed is timed at its stop. An output that must hold is not timed."""
    if KINDS[kind].rule == "hold":
        return ["  let t_out = t_end"]
    force = exact_number((2 if target == 1 else -2) * vdd)
    return ["  let t_out = t_end",
            "  if stopped eq 0",
            f"    let t_late = t_end - {time_step!r}",
            f"    let forced = v({output}) + {force} * (time gt t_late)",
            f"    meas tran t_out when forced={exact_number(vdd / 2)} {'rise' if target == 1 else 'fall'}=1 from=$&t_from",
            "  end"]


def anchor_lines(kind, output, target, vdd, time_step):
    """At the anchor end the reach rule takes its reference delay. The settling time of every later step is
    twice the time from the last input edge before the output came within 10 % of the rail it moved to, counted
    from the event's start after the state is loaded, and at most the anchor's own."""
    moved = target if KINDS[kind].rule == "reach" else 1 - target
    force = exact_number((2 if moved == 1 else -2) * vdd)
    level = exact_number(round((0.9 if moved == 1 else 0.1) * vdd, 9))
    edges = ("t_first", "t_second") if KINDS[kind].pulse else ("t_clock", "t_data")
    lines = ["let reference = delay"] if KINDS[kind].rule == "reach" else []
    lines += [f"let t_late = t_end - {time_step!r}",
              f"let forced_settled = v({output}) + {force} * (time gt t_late) - {force} * (time lt {EVENT_START!r})",
              f"meas tran t_settled when forced_settled={level} {'rise' if moved == 1 else 'fall'}=1",
              f"let t_edge = {EVENT_START!r}"]
    for edge in edges:
        lines += [f"if {edge} lt t_settled", f"  if {edge} gt t_edge", f"    let t_edge = {edge}", "  end", "end"]
    lines += [f"let settle = {SETTLE_FACTOR!r} * (t_settled - t_edge)",
              f"if settle gt {SETTLE!r}",
              f"  let settle = {SETTLE!r}",
              "end",
              f"if settle lt {SETTLE_FLOOR!r}",
              f"  let settle = {SETTLE_FLOOR!r}",
              "end"]
    return ["    " + line for line in lines]


def stop_lines(kind, output, target, vdd, time_step):
    """Breakpoints at which a step's verdict may already be decided: for the reach rule the time by which the
    output must have crossed, one step past the pushout limit, and for the hold rule the window's start, from
    which the output is watched. ngspice drops the time term of a breakpoint with two conditions when a former
    run has passed that time, so each breakpoint holds one condition."""
    if KINDS[kind].rule == "reach":
        lines = [f"let t_limit = t_related + {PUSHOUT!r} * reference + {time_step!r}",
                 "if t_limit lt t_stop",
                 "  stop when time gt $&t_limit",
                 "end"]
    else:
        lines = ["stop when time gt $&t_from"]
    return ["    " + line for line in lines]


def decide_lines(kind, output, target, vdd):
    """A step of the reach rule paused at its limit is decided when the output has not crossed 50 %, and resumes
    to its end otherwise. A step of the hold rule paused at the window's start resumes with a breakpoint on the
    first excursion past 10 % of the swing, and is decided when that breakpoint stops it."""
    resume = ["delete all", "resume", "let t_end = time[length(time) - 1]"]
    if KINDS[kind].rule == "hold":
        tolerance = HOLD_SHARE * vdd
        condition = (f"v({output}) gt {exact_number(round(tolerance, 9))}" if target == 0 else
                     f"v({output}) lt {exact_number(round(vdd - tolerance, 9))}")
        lines = ["delete all", f"stop when {condition}", "resume", "let t_end = time[length(time) - 1]",
                 "if t_end lt t_stop - $half_step", "  let stopped = 1", "end"]
    else:
        extreme, beyond = ("max", "lt") if target == 1 else ("min", "gt")
        lines = [f"meas tran v_peak {extreme} v({output}) from=$&t_from to=$&t_end",
                 f"if v_peak {beyond} {exact_number(vdd / 2)}",
                 "  let stopped = 1",
                 "else"] + ["  " + line for line in resume] + ["end"]
    return ["    " + line for line in lines]


def rule_lines(kind, target, vdd):
    # Round the product, because 0.1 * 1.08 V carries 17 significant digits in a double.
    tolerance = exact_number(round(HOLD_SHARE * vdd, 9))
    level = exact_number(target * vdd)
    lines = ["let passed = 0"]
    if KINDS[kind].rule == "reach":
        lines += [f"if abs(v_end - {level}) le {tolerance}", f"  if delay le {PUSHOUT!r} * reference",
                  "    let passed = 1", "  end", "end"]
    else:
        excursion = "v_far" if target == 0 else f"{exact_number(vdd)} - v_far"
        lines += [f"let excursion = {excursion}", f"if abs(v_end - {level}) le {tolerance}",
                  f"  if excursion le {tolerance}", "    let passed = 1", "  end", "end"]
    return ["  " + line for line in lines]


def whole_bracket(point):
    if KINDS[point.kind].pulse:
        low = ramp_time(point.constrained_slew * 1e-9)
        return low, low + PULSE_SPAN
    return BRACKET


def watched_output(cell):
    """The output that shows the stored value itself."""
    for output, function in cell.outputs.items():
        if function == cell.state.variables[0]:
            return output
    raise BidexError(f"cell {cell.name}: no output shows {cell.state.variables[0]}")


def constraint_deck(kit, cell, corner, point, load, search=None):
    head = whole_deck("constraint.sp")
    vdd = corner.vdd
    search = search or Search(*whole_bracket(point))
    waves, timing, target = stimulus(cell, point, vdd)
    output = watched_output(cell)
    reach = KINDS[point.kind].rule == "reach"
    constrained = {"setup": cell.data, "hold": cell.data, "latch_setup": cell.data, "latch_hold": cell.data,
                   "pulse_high": cell.clock, "pulse_low": cell.clock}.get(
        point.kind, cell.state.clear.pin if cell.state.clear else "")
    sources = "\n".join(f"v{pin.lower()} {pin} 0 pwl(0 0 1 0)" for pin in cell.inputs)
    loads = "\n".join(f"cload_{name.lower()} {name} 0 {exact_number(load)}p" for name in cell.outputs)
    bottom, top, _ = search.sub or (search.low, search.high, 0)
    step = search.time_step
    text = head.substitute(
        cell=cell.name, table=point.kind, edge=point.edge, constrained=constrained,
        constrained_slew=f"{point.constrained_slew:g}", related=cell.clock, related_slew=f"{point.related_slew:g}",
        corner=corner.name, models=kit.models, section=corner.section, netlist=kit.spice, temp=f"{corner.temp:g}",
        vdd=exact_number(vdd), sources=sources, ports=" ".join(cell.ports), loads=loads,
        full_low=repr(search.low), full_high=repr(search.high), low=repr(bottom), high=repr(top),
        sub_low=repr(bottom), sub_high=repr(top), sub=int(search.sub is not None), levels=search.levels,
        reach=int(reach), settle=repr(SETTLE), anchor="full_high" if reach else "full_low",
        other="full_low" if reach else "full_high", steps=STEPS, timing="\n".join(timing + waves.lines()),
        stops="\n".join(stop_lines(point.kind, output, target, vdd, step)),
        decide="\n".join(decide_lines(point.kind, output, target, vdd)).replace("$half_step", repr(step / 2)),
        half_step=repr(step / 2),
        time_step=repr(step), output=output, far="max" if target == 0 else "min",
        crossing="\n".join(crossing_lines(point.kind, output, target, vdd, step)),
        anchor_lines="\n".join(anchor_lines(point.kind, output, target, vdd, step)),
        rule="\n".join(rule_lines(point.kind, target, vdd)))
    return text, target


def constraint_label(cell, corner, point, half_step=False):
    return (f"{cell.name}.{corner.name}.{point.kind}.{point.edge}.{point.constrained_slew:g}."
            f"{point.related_slew:g}{'.half_step' if half_step else ''}")


def where(cell, point):
    return (f"cell {cell.name}, {KINDS[point.kind].timing_type} ({point.kind}) {point.edge} at constrained slew "
            f"{point.constrained_slew:g} ns, related slew {point.related_slew:g} ns")


# SEARCH IN WAVES

def table_position(point, axis):
    """A point's place in its table: row and column of a two-axis table, or the index of a pulse."""
    if KINDS[point.kind].pulse:
        return axis.index(point.constrained_slew), 0
    return axis.index(point.constrained_slew), axis.index(point.related_slew)


def predecessors(row, column):
    """The searched points a prediction needs: the three behind a point inside the table, or the two before it
    along its edge, or the one before it next to the first point."""
    if row and column:
        return [(row, column - 1), (row - 1, column), (row - 1, column - 1)]
    if column > 1:
        return [(row, column - 1), (row, column - 2)]
    if row > 1:
        return [(row - 1, column), (row - 2, column)]
    if row or column:
        return [(0, 0)]
    return []


def predicted(values, row, column):
    """Bilinear extrapolation from the three points behind, linear along an edge."""
    if row and column:
        return values[(row, column - 1)] + values[(row - 1, column)] - values[(row - 1, column - 1)]
    if column > 1:
        return 2 * values[(row, column - 1)] - values[(row, column - 2)]
    if row > 1:
        return 2 * values[(row - 1, column)] - values[(row - 2, column)]
    return values[(0, 0)]


class ConstraintSearch:
    """The points of a cell's constraint tables, each searched in a deck of its own. The first point of each table
    runs the whole bracket, and again at half the step for the convergence check. A table whose check misses
    starts again at the half step, at most STEP_HALVINGS times. Every other point waits for the points behind it
    and runs the aligned sub-bracket their values predict, after its anchor end. Held-out and refined points come
    by request with their own prediction, at their table's step."""

    def __init__(self, kit, cell, corner, points, axis, load):
        self.kit = kit
        self.cell = cell
        self.corner = corner
        self.axis = tuple(axis)
        self.load = load
        self.points = list(points)
        self.index = set(self.points)
        self.values = {}
        self.extra = {}
        self.searches = {}
        self.steps = {(point.kind, point.edge): TIME_STEP for point in self.points}
        self.halved = []
        self.running = []
        self.transients = 0

    @property
    def done(self):
        return all(point in self.values for point in self.points) and not self.running and not self.extra

    def table_values(self, point):
        own = {}
        for other, value in self.values.items():
            if other in self.index and (other.kind, other.edge) == (point.kind, point.edge):
                own[table_position(other, self.axis)] = value * 1e-9
        return own

    def decks(self):
        self.running = []
        decks = []
        for point in self.points:
            if point in self.values:
                continue
            row, column = table_position(point, self.axis)
            known = self.table_values(point)
            if not all(position in known for position in predecessors(row, column)):
                continue
            low, high = whole_bracket(point)
            step = self.steps[(point.kind, point.edge)]
            if (row, column) == (0, 0):
                runs = [(Search(low, high, time_step=step), False),
                        (Search(low, high, time_step=step * CONVERGENCE_SHARE), True)]
            else:
                sub = sub_bracket(low, high, predicted(known, row, column))
                runs = [(Search(low, high, sub, time_step=step), False)]
            decks += [self.deck(point, search, half) for search, half in runs]
        for point, value in self.extra.items():
            low, high = whole_bracket(point)
            search = Search(low, high, sub_bracket(low, high, value), time_step=self.steps[(point.kind, point.edge)])
            decks.append(self.deck(point, search, False))
        return decks

    def deck(self, point, search, half):
        text, _ = constraint_deck(self.kit, self.cell, self.corner, point, self.load, search)
        label = constraint_label(self.cell, self.corner, point, half)
        step = self.steps[(point.kind, point.edge)]
        if step != TIME_STEP:
            label += f".step{step * 1e12:g}ps"
        self.running.append((point, search, half))
        return Deck(label, text)

    def request(self, predictions):
        """Points off the kit grid, held-out or refined, each with its predicted value in seconds."""
        for point, value in predictions.items():
            if point in self.values or point in self.index:
                raise BidexError(f"{where(self.cell, point)}: asked for again")
            self.extra[point] = value

    def read(self, texts):
        texts = list(texts)
        if len(texts) != len(self.running):
            raise MeasureError(f"cell {self.cell.name}: {len(texts)} constraint results where {len(self.running)} "
                               f"decks ran")
        halves = {}
        for (point, search, half), text in zip(self.running, texts):
            _, _, target = stimulus(self.cell, point, self.corner.vdd)
            at = where(self.cell, point)
            steps = read_steps(text, at)
            value = search_result(steps, point.kind, target, self.corner.vdd, search, at) * 1e9
            self.transients += len(steps)
            if half:
                halves[point] = value
            else:
                self.values[point] = value
                self.searches[point] = search
                self.extra.pop(point, None)
        for point, half_value in halves.items():
            table = (point.kind, point.edge)
            step = self.steps[table]
            if converged_search(self.values[point], half_value):
                continue
            if step < TIME_STEP / 2 ** (STEP_HALVINGS - 1):
                check_convergence(self.cell, point, self.values[point], half_value, step)
            self.halved.append((point, step, self.values.pop(point), half_value))
            self.searches.pop(point)
            self.steps[table] = step * CONVERGENCE_SHARE
        self.running = []


def converged_search(value, half_value):
    return abs(value - half_value) * 1e-9 <= CONVERGENCE_LIMIT


def check_convergence(cell, point, value, half_value, step=TIME_STEP):
    """A table's first point searched again at half the step must land within 0.5 ps."""
    if not converged_search(value, half_value):
        raise MeasureError(f"{where(cell, point)}: {value * 1e3:.3f} ps at the step {step * 1e12:g} ps and "
                           f"{half_value * 1e3:.3f} ps at half of it, past the convergence limit of "
                           f"{CONVERGENCE_LIMIT * 1e12:g} ps")
