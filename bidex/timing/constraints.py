from dataclasses import dataclass

from bidex.base.decks import exact_number, parse_blocks, whole_deck
from bidex.base.errors import BidexError, MeasureError
from bidex.base.pool import Deck

STEPS = 12
BRACKET = (-2e-9, 2e-9)
PULSE_SPAN = 2e-9
PUSHOUT = 1.10
HOLD_SHARE = 0.10
# The step is held under 1 ps, 1.5 % short of it, for the reason offset_step gives.
TIME_STEP = 0.985e-12
LOAD_EDGE = 0.0186e-9
SETTLE = 1.5e-9
EVENT_START = 1.0e-9
RECORD = ("offset", "t_related", "t_out", "delay", "reference", "v_end", "v_far", "passed")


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
    offset: float
    t_related: float
    t_out: float
    delay: float
    reference: float
    v_end: float
    v_far: float
    passed: bool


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


def search_result(steps, kind, target, vdd, bracket, where):
    """The constraint from the steps a deck printed: each verdict is judged again by the rule, the bisection is
    replayed, and the passing end of the final bracket is returned. A pulse whose narrowest width passes is written
    at that width, because a narrower pulse never reaches the rail."""
    rule = RULES[KINDS[kind].rule]
    for step in steps:
        if rule(step, target, vdd) != step.passed:
            raise MeasureError(f"{where}: step {step.index} at {step.offset * 1e9:.4f} ns: the deck's verdict "
                               f"{int(step.passed)} differs from the {KINDS[kind].rule} rule")
    low, high = bracket
    if len(steps) < 2 or [step.index for step in steps[:2]] != [-2, -1]:
        raise MeasureError(f"{where}: the deck did not run both ends of the bracket first")
    if abs(steps[0].offset - high) > 1e-15 or abs(steps[1].offset - low) > 1e-15:
        raise MeasureError(f"{where}: the bracket ends ran at {steps[0].offset:g} and {steps[1].offset:g} s, "
                           f"not {high:g} and {low:g} s")
    at_high, at_low = steps[0].passed, steps[1].passed
    if KINDS[kind].pulse and at_high and at_low:
        if len(steps) != 2:
            raise MeasureError(f"{where}: the deck went on after both ends passed")
        return low
    if at_high == at_low:
        outcome = "pass" if at_high else "fail"
        raise BidexError(f"{where}: both ends of the bracket {low * 1e9:g} ns and {high * 1e9:g} ns {outcome}")
    if not at_high:
        raise BidexError(f"{where}: the bracket fails at its safe end {high * 1e9:g} ns and passes at {low * 1e9:g} ns")
    searched = steps[2:]
    if [step.index for step in searched] != list(range(STEPS)):
        raise MeasureError(f"{where}: {len(searched)} bisection steps where {STEPS} were written")
    for step in searched:
        middle = (low + high) / 2
        if abs(step.offset - middle) > 1e-15:
            raise MeasureError(f"{where}: step {step.index} ran at {step.offset:g} s, not the midpoint {middle:g} s")
        if step.passed:
            high = middle
        else:
            low = middle
    return high


def read_steps(text, where):
    steps = []
    for block in parse_blocks(text, "step", list(RECORD)):
        try:
            index = int(float(block["header"][0]))
        except (IndexError, ValueError):
            raise MeasureError(f"{where}: garbled step line {' '.join(block['header'])!r}") from None
        values = block["values"]
        steps.append(Step(index, values["offset"], values["t_related"], values["t_out"], values["delay"],
                          values["reference"], values["v_end"], values["v_far"], bool(values["passed"])))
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

    elif point.kind == "clear_pulse":
        if clear is None:
            raise BidexError(f"cell {cell.name}: a clear pulse needs a clear pin")
        waves.start(data.pin, data.level(1))
        load_state(waves, cell)
        lets += [f"let t_first = {t0 + half_c!r}", "let t_second = t_first + offset"]
        waves.edge(clear.pin, "t_first", r_constrained, clear.level(True))
        waves.edge(clear.pin, "t_second", r_constrained, clear.level(False))
        target, related, ends = 0, "t_first", ["t_second"]
    else:
        raise BidexError(f"unknown constraint kind {point.kind!r}")

    half_last = max(half_c, half_r)
    lets.append(f"let t_stop = {ends[0]} + {half_last + SETTLE!r}")
    for end in ends[1:]:
        lets += [f"if {end} + {half_last + SETTLE!r} gt t_stop", f"  let t_stop = {end} + {half_last + SETTLE!r}", "end"]
    # Watch the output from the later of the first ramp's start and the event's start, because the state is
    # loaded before the event and the output may move then.
    lets += [f"let t_related = {related}", f"let t_from = {related} - {half_last!r}",
             f"if t_from lt {t0!r}", f"  let t_from = {t0!r}", "end"]
    return waves, ["  " + line for line in lets], target


def crossing_lines(kind, output, target, vdd):
    """The output's 50 % crossing toward its target. An output that never crosses is forced across at the end of
    the run, so that the measurement cannot fail and the pushout rule fails instead. An output that must hold is
    not timed."""
    if KINDS[kind].rule == "hold":
        return ["  let t_out = t_stop"]
    force = exact_number((2 if target == 1 else -2) * vdd)
    return [f"  let t_late = t_stop - {TIME_STEP!r}",
            f"  let forced = v({output}) + {force} * (time gt t_late)",
            f"  meas tran t_out when forced={exact_number(vdd / 2)} {'rise' if target == 1 else 'fall'}=1 from=$&t_from"]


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


def bracket(point):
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


def constraint_deck(kit, cell, corner, point, load):
    head = whole_deck("constraint.sp")
    vdd = corner.vdd
    waves, timing, target = stimulus(cell, point, vdd)
    output = watched_output(cell)
    low, high = bracket(point)
    constrained = {"setup": cell.data, "hold": cell.data, "latch_setup": cell.data, "latch_hold": cell.data,
                   "pulse_high": cell.clock, "pulse_low": cell.clock}.get(
        point.kind, cell.state.clear.pin if cell.state.clear else "")
    sources = "\n".join(f"v{pin.lower()} {pin} 0 pwl(0 0 1 0)" for pin in cell.inputs)
    loads = "\n".join(f"cload_{name.lower()} {name} 0 {exact_number(load)}p" for name in cell.outputs)
    text = head.substitute(
        cell=cell.name, table=point.kind, edge=point.edge, constrained=constrained,
        constrained_slew=f"{point.constrained_slew:g}", related=cell.clock, related_slew=f"{point.related_slew:g}",
        corner=corner.name, models=kit.models, section=corner.section, netlist=kit.spice, temp=f"{corner.temp:g}",
        vdd=exact_number(vdd), sources=sources, ports=" ".join(cell.ports), loads=loads, low=repr(low),
        high=repr(high), steps=STEPS, timing="\n".join(timing + waves.lines()),
        time_step=repr(TIME_STEP), output=output,
        far="max" if target == 0 else "min", crossing="\n".join(crossing_lines(point.kind, output, target, vdd)),
        rule="\n".join(rule_lines(point.kind, target, vdd)))
    return text, target


def constraint_label(cell, corner, point):
    return (f"{cell.name}.{corner.name}.{point.kind}.{point.edge}.{point.constrained_slew:g}."
            f"{point.related_slew:g}")


def constraint_decks(kit, cell, corner, points, load):
    decks, targets = [], []
    for point in points:
        text, target = constraint_deck(kit, cell, corner, point, load)
        decks.append(Deck(constraint_label(cell, corner, point), text))
        targets.append(target)
    return decks, targets


def constraint_values(kit, cell, corner, points, load, pool):
    """The constraint at each point, in ns, searched in one deck per point."""
    decks, targets = constraint_decks(kit, cell, corner, points, load)
    values = {}
    for point, target, text in zip(points, targets, pool.run(decks)):
        where = f"cell {cell.name}, {KINDS[point.kind].timing_type} ({point.kind}) {point.edge} at constrained slew " \
                f"{point.constrained_slew:g} ns, related slew {point.related_slew:g} ns"
        value = search_result(read_steps(text, where), point.kind, target, corner.vdd, bracket(point), where)
        values[point] = value * 1e9
    return values
