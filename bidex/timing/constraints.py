from dataclasses import dataclass, replace

from bidex.base.decks import exact_number, parse_blocks, whole_deck
from bidex.base.errors import BidexError, DeckError, MeasureError
from bidex.base.pool import Deck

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
EVENT_START = 0.1e-9
# A loaded start stores its value by a clock pulse and makes its last data or reset change 2 ns before the event,
# at the times of the arc decks' loading.
LOAD_PULSE = (0.2e-9, 0.6e-9)
LAST_CHANGE = 0.8e-9
LOADED_END = LAST_CHANGE + 2e-9
STARTS = ("settled", "loaded")
PAIR_MARGIN = 10e-12
SUB_MARGIN = 10e-12
SUB_DEEPEST = 6
RESOLUTION = 0.1e-12
ROOT_STEPS = 24
# A root step that lands closer than this to an end is moved this far inside it, so that an estimate close to
# the end closes the bracket at the next step.
END_STEP = RESOLUTION / 2
# A root step whose reading lies within this share of the reading at the end it replaced shows a reading that is
# flat there, as at a jump, where regula falsi crawls toward the other end, so the next step bisects.
FLAT_SHARE = 0.01
# A root step bisects while the bracket is wider than this. It lies a quarter above the pair's own width of 20 ps,
# because ngspice and Python can round a pair's width apart by one bit, and the two would then part at the bound.
BISECT_WIDTH = 25e-12
STEP_HALVINGS = 3
# A deck that ngspice stops with a timestep too small runs once more with its step 1.5 % shorter. The stop came
# at a run's end after many runs of one deck (a held-out removal point of sg13g2_dfrbpq_2 at typ), and the same
# offset run alone passed.
TOO_SMALL = "Timestep too small"
RETRY_SHARE = 0.985
# Offsets printed with 15 digits come back within a few zeptoseconds of the deck's own.
OFFSET_MATCH = 1e-18
READING_MATCH = 1e-9
MEASURE_ROUNDING = 1e-14
RECORD = ("offset", "t_related", "t_out", "delay", "reference", "t_pause", "v_start", "v_pause", "v_end", "v_far",
          "reading", "passed", "settle", "t_settled", "t_edge", "stopped")
ANCHOR, TOP, BOTTOM, SUB_END, WHOLE_END, ROOT, FINISHED = range(7)
PHASES = {ANCHOR: "anchor", TOP: "pair top", BOTTOM: "pair bottom", SUB_END: "sub-bracket end",
          WHOLE_END: "whole-bracket end", ROOT: "root step"}


def ramp_time(slew):
    """Full 0 to 100 % time of a straight edge whose 20 % to 80 % time is the slew."""
    return slew / 0.6


# KINDS

@dataclass(frozen=True)
class Kind:
    table: str
    timing_type: str
    rule: str
    timing_edge: str
    pulse: bool = False

    @property
    def later(self):
        """Whether a larger offset moves the constrained edge after the related one."""
        return self.timing_type.startswith(("hold", "removal"))


# The timing edge is the edge from which the reach rule takes its delay and its pause time.
KINDS = {
    "setup": Kind("setup", "setup_rising", "reach", "related"),
    "hold": Kind("hold", "hold_rising", "reach", "related"),
    "recovery": Kind("recovery", "recovery_rising", "reach", "related"),
    "removal": Kind("removal", "removal_rising", "hold", "related"),
    "latch_setup": Kind("latch_setup", "setup_falling", "reach", "constrained"),
    "latch_hold": Kind("latch_hold", "hold_falling", "hold", "related"),
    "pulse_high": Kind("pulse_high", "min_pulse_width", "reach", "first", pulse=True),
    "pulse_low": Kind("pulse_low", "min_pulse_width", "reach", "second", pulse=True),
    "clear_pulse": Kind("clear_pulse", "min_pulse_width", "reach", "first", pulse=True),
    "clear_pulse_clock": Kind("clear_pulse_clock", "min_pulse_width", "reach", "first", pulse=True),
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
    t_pause: float
    v_start: float
    v_pause: float
    v_end: float
    v_far: float
    reading: float
    passed: bool
    settle: float = SETTLE
    t_settled: float = 0.0
    t_edge: float = 0.0
    stopped: bool = False


def tolerance(vdd):
    # Round the product, because 0.1 * 1.08 V carries 17 significant digits in a double.
    return round(HOLD_SHARE * vdd, 9)


def reaches(step, target, vdd):
    """An edge that must reach the output: it crosses, settles within 10 % of the rail and is at most 10 % later
    than with the data settled at the safe end of the bracket."""
    return abs(step.v_end - target * vdd) <= tolerance(vdd) and step.delay <= PUSHOUT * step.reference


def holds(step, target, vdd):
    """An output that must hold: it settles at its value and never moves more than 10 % of the swing toward the
    other rail."""
    excursion = step.v_far if target == 0 else vdd - step.v_far
    return abs(step.v_end - target * vdd) <= tolerance(vdd) and excursion <= tolerance(vdd)


def reading(step, kind, target, vdd):
    """The continuous margin of a step, not negative where it passes. Under the reach rule it is the smaller of the
    output's distance past 50 % toward its target at the pause time and 10 % of the swing less its distance from the
    target at the end; a step stopped at the pause has only the first. Under the hold rule it is 10 % of the swing
    less the largest excursion toward the other rail."""
    if KINDS[kind].rule == "hold":
        excursion = step.v_far if target == 0 else vdd - step.v_far
        return tolerance(vdd) - excursion
    middle = vdd / 2
    pause = step.v_pause - middle if target == 1 else middle - step.v_pause
    if step.stopped:
        return pause
    return min(pause, tolerance(vdd) - abs(step.v_end - target * vdd))


def starting_rail(kind, target):
    return target if KINDS[kind].rule == "hold" else 1 - target


# BRACKETS

@dataclass(frozen=True)
class Search:
    """The bracket of one point, the value its searched neighbours predict, and the aligned sub-bracket that holds
    that prediction."""
    low: float
    high: float
    predicted: float = None
    sub: tuple = None
    time_step: float = TIME_STEP

    def pair(self):
        """The prediction less and plus 10 ps, moved inside the bracket so that an end may be one of its own."""
        if self.predicted - PAIR_MARGIN <= self.low:
            return self.low, self.low + 2 * PAIR_MARGIN
        if self.predicted + PAIR_MARGIN >= self.high:
            return self.high - 2 * PAIR_MARGIN, self.high
        return self.predicted - PAIR_MARGIN, self.predicted + PAIR_MARGIN


def predicted_search(low, high, value, time_step=TIME_STEP):
    return Search(low, high, value, sub_bracket(low, high, value), time_step)


def sub_bracket(low, high, predicted, margin=SUB_MARGIN, deepest=SUB_DEEPEST):
    """The deepest interval of a bisection of the whole bracket, at most `deepest` halvings in, that holds the
    prediction with its margin on both sides."""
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


# PATH

class SearchPath:
    """The offsets of one search in the order the deck runs them, each from the readings before it. The anchor end
    comes first, then the pair around the prediction, widened to the sub-bracket's end and the whole bracket's end
    where the pair holds no sign change, then the root by the Illinois form of regula falsi. A root step bisects
    while the bracket is wider than the pair, where the reading is flat far from the boundary, after a step whose
    reading was flat, and where the bracket has not halved in two steps. A step that lands within half the stop
    width of an end moves that far inside it."""

    def __init__(self, search, reach, pulse):
        self.search = search
        self.reach = reach
        self.pulse = pulse
        self.phase = ANCHOR
        self.down = False
        self.low = self.high = None
        self.f_low = self.f_high = None
        self.scaled_low = self.scaled_high = None
        self.retained = None
        self.flat = False
        self.widths = []
        self.value = None
        self.failure = None
        self.due = None

    @property
    def bracketed(self):
        return self.low is not None and self.high is not None

    @property
    def root_steps(self):
        return max(0, len(self.widths) - 1)

    def next_offset(self):
        """The offset of the next step, or None once the search has ended."""
        search = self.search
        if self.phase == FINISHED:
            return None
        if self.phase == ANCHOR:
            self.due = search.high if self.reach else search.low
        elif self.phase == TOP:
            self.due = search.pair()[1]
        elif self.phase == BOTTOM:
            self.due = search.pair()[0]
        elif self.phase == SUB_END:
            self.due = search.sub[0] if self.down else search.sub[1]
        elif self.phase == WHOLE_END:
            self.due = search.low if self.down else search.high
        else:
            self.due = self.root_offset()
        return self.due

    def root_offset(self):
        low, high = self.low, self.high
        width = high - low
        if width > BISECT_WIDTH or self.flat or len(self.widths) >= 3 and width > self.widths[-3] / 2:
            return (low + high) / 2
        offset = (low * self.scaled_high - high * self.scaled_low) / (self.scaled_high - self.scaled_low)
        return min(max(offset, low + END_STEP), high - END_STEP)

    def feed(self, value):
        """Take the reading at the offset due, and move to the next phase."""
        offset, passed = self.due, value >= 0
        if self.phase == ROOT:
            self.root_update(offset, value, passed)
        else:
            if passed and (self.high is None or offset < self.high):
                self.high, self.f_high = offset, value
            if not passed and (self.low is None or offset > self.low):
                self.low, self.f_low = offset, value
        self.phase = self.following(offset, passed)
        if self.phase == ROOT and len(self.widths) == 0:
            self.scaled_low, self.scaled_high = self.f_low, self.f_high
            self.retained = None
        if self.phase == ROOT:
            self.widths.append(self.high - self.low)
            if self.high - self.low <= RESOLUTION:
                self.finish(self.high)
            elif self.root_steps >= ROOT_STEPS:
                self.fail(f"the root is not within {RESOLUTION * 1e12:g} ps after {ROOT_STEPS} steps, bracket "
                          f"{self.low * 1e9:.6f} ns to {self.high * 1e9:.6f} ns")

    def root_update(self, offset, value, passed):
        replaced = self.f_high if passed else self.f_low
        self.flat = abs(value - replaced) <= FLAT_SHARE * abs(replaced)
        if passed:
            self.high, self.f_high, self.scaled_high = offset, value, value
            if self.retained == "low":
                self.scaled_low /= 2
            self.retained = "low"
        else:
            self.low, self.f_low, self.scaled_low = offset, value, value
            if self.retained == "high":
                self.scaled_high /= 2
            self.retained = "high"

    def following(self, offset, passed):
        search = self.search
        if self.pulse and passed and offset == search.low and self.phase != ROOT:
            self.value = search.low
            return FINISHED
        if self.phase == ANCHOR:
            if passed != self.reach:
                end = "passes at its failing end" if passed else "fails at its safe end"
                return self.fail(f"the bracket {end} {offset * 1e9:g} ns")
            if search.predicted is not None:
                return TOP
            self.down = self.reach
            return WHOLE_END
        if self.phase == TOP:
            if passed:
                return BOTTOM
            self.down = False
            return self.widen(True)
        if self.phase == BOTTOM:
            if not passed:
                return ROOT
            self.down = True
            return self.widen(True)
        if self.phase == SUB_END:
            return self.widen(False)
        if self.phase == WHOLE_END:
            if self.bracketed:
                return ROOT
            outcome = "pass" if passed else "fail"
            return self.fail(f"both ends of the bracket {search.low * 1e9:g} ns and {search.high * 1e9:g} ns "
                             f"{outcome}")
        return ROOT

    def widen(self, sub):
        """The sub-bracket's end beyond the known side, then the whole bracket's end, until a sign change is held."""
        search = self.search
        if sub and search.sub:
            end = search.sub[0] if self.down else search.sub[1]
            inside = (end < self.high and (self.low is None or end > self.low)) if self.down else \
                (end > self.low and (self.high is None or end < self.high))
            if inside:
                return SUB_END
        if self.bracketed:
            return ROOT
        if (search.low < self.high) if self.down else (search.high > self.low):
            return WHOLE_END
        return self.fail(f"both ends of the bracket {search.low * 1e9:g} ns and {search.high * 1e9:g} ns "
                         f"{'pass' if self.down else 'fail'}")

    def finish(self, value):
        self.value = value
        self.phase = FINISHED

    def fail(self, message):
        self.failure = message
        self.phase = FINISHED
        return FINISHED


# REPLAY

def search_result(steps, kind, target, vdd, search, where):
    """The constraint from the steps a deck printed. Each reading is worked out again from the voltages, each
    verdict from its reading, and the deck's path is replayed from the readings. The written value is the passing
    end of the last bracket, which must have run to its end and met the whole rule."""
    rail = starting_rail(kind, target)
    for step in steps:
        if abs(step.v_start - rail * vdd) > tolerance(vdd):
            raise MeasureError(f"{where}: step {step.index} starts with the output at {step.v_start:.4g} V, so the "
                               f"operating point did not hold the start state that the .nodeset gave")
        if abs(reading(step, kind, target, vdd) - step.reading) > READING_MATCH:
            raise MeasureError(f"{where}: step {step.index} at {step.offset * 1e9:.6f} ns reads {step.reading:.9g} V "
                               f"where its voltages give {reading(step, kind, target, vdd):.9g} V")
        if step.passed != (step.reading >= 0):
            raise MeasureError(f"{where}: step {step.index} at {step.offset * 1e9:.6f} ns: the deck's verdict "
                               f"{int(step.passed)} differs from its reading {step.reading:.6g} V")
        if step.stopped and step.passed:
            raise MeasureError(f"{where}: step {step.index} stopped early and passed")
    if [step.index for step in steps] != list(range(len(steps))):
        raise MeasureError(f"{where}: steps numbered {[step.index for step in steps]}")
    if not steps:
        raise MeasureError(f"{where}: the deck ended before its anchor")

    settle = settle_from(steps[0])
    for step in steps:
        if abs(step.settle - settle) > 1e-15:
            raise MeasureError(f"{where}: step {step.index} ran with a settling time of {step.settle:g} s, where "
                               f"the anchor gives {settle:g} s")

    path = SearchPath(search, KINDS[kind].rule == "reach", KINDS[kind].pulse)
    passing = {}
    for step in steps:
        offset = path.next_offset()
        if offset is None:
            raise MeasureError(f"{where}: {len(steps) - step.index} steps after the search had ended")
        if step.phase != path.phase or abs(step.offset - offset) > OFFSET_MATCH:
            raise MeasureError(f"{where}: step {step.index} ran as {PHASES.get(step.phase, step.phase)} at "
                               f"{step.offset:.15g} s, where the {PHASES[path.phase]} at {offset:.15g} s was due")
        if step.passed:
            passing[offset] = step
        path.feed(step.reading)
    if path.phase != FINISHED:
        raise MeasureError(f"{where}: the deck ended before its {PHASES[path.phase]} at {path.next_offset():.15g} s")
    if path.failure:
        raise BidexError(f"{where}: {path.failure}")

    written = passing[path.value]
    if written.stopped or not confirmed(written, kind, target, vdd):
        raise MeasureError(f"{where}: the written end {path.value * 1e9:.6f} ns does not meet the whole "
                           f"{KINDS[kind].rule} rule")
    return path.value


def confirmed(step, kind, target, vdd):
    """The whole rule at the written end. The delay is allowed the rounding of ngspice's measured times, which it
    keeps to seven digits."""
    if KINDS[kind].rule == "hold":
        return holds(step, target, vdd)
    return abs(step.v_end - target * vdd) <= tolerance(vdd) and \
        step.delay <= PUSHOUT * step.reference + MEASURE_ROUNDING


def read_steps(text, where):
    steps = []
    for block in parse_blocks(text, "step", list(RECORD)):
        try:
            index, phase = (int(float(word)) for word in block["header"])
        except ValueError:
            raise MeasureError(f"{where}: garbled step line {' '.join(block['header'])!r}") from None
        values = block["values"]
        steps.append(Step(index, phase, *(values[name] for name in RECORD[:11]), bool(values["passed"]),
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


def start_state(cell, point):
    """The input levels and stored value from which a point's deck starts, the old data already in place: the
    state that the deck's .nodeset holds at the operating point, before any input moves."""
    state = cell.state
    clock, data, clear = state.clock, state.data, state.clear
    new = 1 if point.edge == "rise" else 0
    levels = {pin: 0 for pin in cell.inputs}
    levels[clock.pin] = clock.level(False)
    if clear is not None:
        levels[clear.pin] = clear.level(False)

    if point.kind in ("setup", "hold"):
        captured = new if point.kind == "setup" else 1 - new
        levels[data.pin] = data.level(1 - new)
        return levels, 1 - captured
    if point.kind in ("latch_setup", "latch_hold"):
        levels[clock.pin] = clock.level(True)
        levels[data.pin] = data.level(1 - new)
        return levels, 1 - new
    if point.kind in ("recovery", "removal", "clear_pulse", "clear_pulse_clock") and clear is None:
        raise BidexError(f"cell {cell.name}: {point.kind} needs a clear pin")
    levels[data.pin] = data.level(1)
    if point.kind in ("recovery", "removal"):
        levels[clear.pin] = clear.level(True)
        return levels, 0
    if point.kind == "pulse_high":
        return levels, 0
    if point.kind == "pulse_low":
        levels[clock.pin] = clock.level(True)
        return levels, 0
    if point.kind in ("clear_pulse", "clear_pulse_clock"):
        levels[clock.pin] = clock.level(point.kind == "clear_pulse_clock")
        return levels, 1
    raise BidexError(f"unknown constraint kind {point.kind!r}")


def loading_state(cell, levels, stored):
    """The input levels and stored value from which a start state is loaded: the clock inactive, a clear released,
    and at D the value that the load pulse stores. That value is the start's stored value, or its data where the
    start is cleared, or the opposite of a latch's start data, so that D or the clear moves to its start level at
    the last change wherever the state allows."""
    state = cell.state
    loading = dict(levels)
    loading[state.clock.pin] = state.clock.level(False)
    cleared = state.clear is not None and levels[state.clear.pin] == state.clear.level(True)
    if state.clear is not None:
        loading[state.clear.pin] = state.clear.level(False)
    data = int(levels[state.data.pin] == state.data.level(1))
    if state.kind == "latch":
        value = 1 - data
    elif cleared:
        value = data
    else:
        value = stored
    loading[state.data.pin] = state.data.level(value)
    return loading, value


def loading_waves(cell, levels, stored, vdd):
    """From the loading state, the clock pulse that stores its value, left high where the start holds the clock
    active, and every other input moved to its start level at the last change."""
    clock = cell.state.clock
    loading, _ = loading_state(cell, levels, stored)
    waves = Waveforms(vdd)
    for pin in cell.inputs:
        waves.start(pin, loading[pin])
    waves.edge(clock.pin, repr(LOAD_PULSE[0]), ramp_time(LOAD_EDGE), clock.level(True))
    if levels[clock.pin] == clock.level(False):
        waves.edge(clock.pin, repr(LOAD_PULSE[1]), ramp_time(LOAD_EDGE), clock.level(False))
    for pin in cell.inputs:
        if pin != clock.pin and loading[pin] != levels[pin]:
            waves.edge(pin, repr(LAST_CHANGE), ramp_time(LOAD_EDGE), levels[pin])
    return waves


def start_key(levels, stored):
    return tuple(sorted(levels.items())), stored


def loaded_deck(kit, cell, corner, levels, stored, load, voltages):
    """The transient that loads a start state through the pins from the loading state's .nodeset, and prints every
    net 2 ns after the last change. A loaded search starts from these voltages by .ic."""
    head = whole_deck("constraint_start.sp")
    waves = loading_waves(cell, levels, stored, corner.vdd)
    nets = [net for net in voltages if net not in cell.inputs]
    loading = loading_state(cell, levels, stored)
    return head.substitute(
        cell=cell.name, corner=corner.name, models=kit.models, section=corner.section, netlist=kit.spice,
        temp=f"{corner.temp:g}", vdd=exact_number(corner.vdd), ports=" ".join(cell.ports),
        **circuit_lines(cell, load, voltages, ".nodeset"),
        waves="\n".join(line.strip() for line in waves.lines()), step=repr(TIME_STEP), stop=repr(LOADED_END),
        lets="\n".join(f"let n_{net.lower()} = v({node_name(cell, net)})[length(v({node_name(cell, net)})) - 1]"
                        for net in nets),
        names=" ".join(f"n_{net.lower()}" for net in nets),
        label=f"{start_label(cell, levels, stored)} from {start_label(cell, *loading)}"), nets


def circuit_lines(cell, load, voltages, directive):
    """The input sources that the control language alters, the output loads and the start voltages."""
    return {"sources": "\n".join(f"v{pin.lower()} {pin} 0 pwl(0 0 1 0)" for pin in cell.inputs),
            "loads": "\n".join(f"cload_{name.lower()} {name} 0 {exact_number(load)}p" for name in cell.outputs),
            "nodesets": f"{directive} " + " ".join(f"v({node_name(cell, net)})={value:.6g}"
                                                   for net, value in voltages.items())}


def start_label(cell, levels, stored):
    return " ".join(f"{pin}={levels[pin]}" for pin in cell.inputs) + f" {cell.state.variables[0]}={stored}"


def check_outputs(cell, values, stored, vdd, when):
    for output in cell.outputs:
        level = values[output]
        if abs(level - vdd * cell.output_value(output, stored)) > 0.1 * vdd:
            raise MeasureError(f"cell {cell.name}: {output} reads {level:.3f} V in the state {when}, "
                               f"so the state was not reached")


def read_loaded(text, cell, nets, levels, stored, vdd, where):
    """A loaded start's net voltages, after checking that the outputs show the stored value."""
    blocks = parse_blocks(text, "start", [f"n_{net.lower()}" for net in nets])
    if len(blocks) != 1:
        raise MeasureError(f"{where}: {len(blocks)} start blocks where one was written")
    values = {net: blocks[0]["values"][f"n_{net.lower()}"] for net in nets}
    check_outputs(cell, values, stored, vdd, f"{start_label(cell, levels, stored)} loaded through the pins")
    return values


def placed(kind, t0, half_constrained, half_related):
    """The clock edge as early as both ramps allow, and the constrained edge the offset before or after it."""
    toward, away = ("-", "+") if kind.later else ("+", "-")
    return [f"let t_clock = {t0 + half_related!r}",
            f"if {t0 + half_constrained!r} {toward} offset gt t_clock",
            f"  let t_clock = {t0 + half_constrained!r} {toward} offset",
            "end",
            f"let t_data = t_clock {away} offset"]


def stimulus(cell, point, vdd):
    """Sources, the expected level of the watched output and the control lines that place every edge for the
    offset of one step. Every input holds its start level from time zero, and the event's edges are the only ones
    that move."""
    kind = KINDS[point.kind]
    state = cell.state
    clock, data, clear = state.clock, state.data, state.clear
    new = 1 if point.edge == "rise" else 0
    levels, stored = start_state(cell, point)
    waves = Waveforms(vdd)
    for pin in cell.inputs:
        waves.start(pin, levels[pin])
    r_constrained = ramp_time(point.constrained_slew * 1e-9)
    r_related = ramp_time(point.related_slew * 1e-9)
    half_c, half_r = r_constrained / 2, r_related / 2
    t0 = EVENT_START
    lets = []

    if point.kind in ("setup", "hold"):
        lets += placed(kind, t0, half_c, half_r)
        waves.edge(clock.pin, "t_clock", r_related, clock.level(True))
        waves.edge(data.pin, "t_data", r_constrained, data.level(new))
        target, ends = 1 - stored, ["t_clock", "t_data"]

    elif point.kind in ("latch_setup", "latch_hold"):
        # The latch is open from the start and closes at the related edge. New data before the close must reach
        # Q within the pushout, and data moved after it must leave Q alone.
        lets += placed(kind, t0, half_c, half_r)
        waves.edge(clock.pin, "t_clock", r_related, clock.level(False))
        waves.edge(data.pin, "t_data", r_constrained, data.level(new))
        target = new if point.kind == "latch_setup" else 1 - new
        ends = ["t_clock", "t_data"]

    elif point.kind in ("recovery", "removal"):
        lets += placed(kind, t0, half_c, half_r)
        waves.edge(clock.pin, "t_clock", r_related, clock.level(True))
        waves.edge(clear.pin, "t_data", r_constrained, clear.level(False))
        target = 1 if point.kind == "recovery" else 0
        ends = ["t_clock", "t_data"]

    else:
        # A pulse: the pin leaves its start level at the first edge and comes back at the second.
        pin = clear.pin if point.kind.startswith("clear_pulse") else clock.pin
        lets += [f"let t_first = {t0 + half_c!r}", "let t_second = t_first + offset"]
        waves.edge(pin, "t_first", r_constrained, 1 - levels[pin])
        waves.edge(pin, "t_second", r_constrained, levels[pin])
        target = 0 if point.kind.startswith("clear_pulse") else 1
        ends = ["t_second"]

    timing = {"related": "t_clock", "constrained": "t_data", "first": "t_first", "second": "t_second"}
    related = timing[kind.timing_edge]
    half_last = max(half_c, half_r)
    lets.append(f"let t_stop = {ends[0]} + {half_last!r} + settle")
    for end in ends[1:]:
        lets += [f"if {end} + {half_last!r} + settle gt t_stop", f"  let t_stop = {end} + {half_last!r} + settle", "end"]
    lets += [f"let t_related = {related}", f"let t_from = {t0!r}"]
    return waves, ["  " + line for line in lets], target


# DECK LINES

def crossing_lines(kind, output, target, vdd, time_step):
    """The output's 50 % crossing toward its target. An output that never crosses is forced across at the end of
    the run, and one that starts past 50 % is forced back before the window, so that the measurement cannot fail
    and the pushout rule or the start check fails instead. A run stopped at its pause is
    timed at its stop. An output that must hold is not timed."""
    if KINDS[kind].rule == "hold":
        return ["  let t_out = t_end"]
    force = exact_number((2 if target == 1 else -2) * vdd)
    return ["  let t_out = t_end",
            "  if stopped eq 0",
            f"    let t_late = t_end - {time_step!r}",
            f"    let forced = v({output}) + {force} * (time gt t_late) - {force} * (time lt t_from)",
            f"    meas tran t_out when forced={exact_number(vdd / 2)} {'rise' if target == 1 else 'fall'}=1",
            "  end"]


def anchor_lines(kind, output, target, vdd, time_step):
    """At the anchor end the reach rule takes its reference delay and its pause time. The settling time of every
    later step is twice the time from the last input edge before the output came within 10 % of the rail it moved
    to, counted from the event's start, and at most the anchor's own."""
    moved = target if KINDS[kind].rule == "reach" else 1 - target
    force = exact_number((2 if moved == 1 else -2) * vdd)
    level = exact_number(round((0.9 if moved == 1 else 0.1) * vdd, 9))
    edges = ("t_first", "t_second") if KINDS[kind].pulse else ("t_clock", "t_data")
    lines = ["let reference = delay", f"let t_pause = t_related + {PUSHOUT!r} * reference",
             "if t_pause lt t_from", "  let t_pause = t_from", "end"] if KINDS[kind].rule == "reach" else []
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
    """The breakpoint at which a step of the reach rule may already be decided, one step past the pause time. A
    step of the hold rule runs to its end. With a breakpoint on the output's crossing of 50 %, ngspice paused the
    step after a stopped one at its first time point (removal of sg13g2_dfrbp_1 at typ), so the hold rule has no
    early stop. ngspice drops the time term of a breakpoint with two conditions when a former run has passed that
    time, so the breakpoint holds one condition."""
    if KINDS[kind].rule == "hold":
        return ["    let t_pause = 0"]
    lines = [f"let t_pause = t_related + {PUSHOUT!r} * reference",
             "if t_pause lt t_from",
             "  let t_pause = t_from",
             "end",
             f"let t_limit = t_pause + {time_step!r}",
             "if t_limit lt t_stop",
             "  stop when time gt $&t_limit",
             "end"]
    return ["    " + line for line in lines]


def decide_lines(kind, output, target, vdd):
    """A step of the reach rule paused past its pause time is decided when the output is not past 50 % then, and
    resumes to its end otherwise."""
    if KINDS[kind].rule == "hold":
        return ["    let stopped = 0"]
    middle = exact_number(vdd / 2)
    below = "v_pause lt" if target == 1 else "v_pause gt"
    lines = [f"meas tran v_pause find v({output}) at=$&t_pause",
             f"if {below} {middle}",
             "  let stopped = 1",
             "else",
             "  delete all",
             "  resume",
             "  let t_end = time[length(time) - 1]",
             "end"]
    return ["    " + line for line in lines]


def reading_lines(kind, output, target, vdd, time_step):
    """The step's continuous margin, as `reading` works it out, and its verdict."""
    margin = exact_number(tolerance(vdd))
    level = exact_number(target * vdd)
    middle = exact_number(vdd / 2)
    if KINDS[kind].rule == "hold":
        excursion = "v_far" if target == 0 else f"{exact_number(vdd)} - v_far"
        lines = [f"let reading = {margin} - ({excursion})"]
    else:
        pause = f"v_pause - {middle}" if target == 1 else f"{middle} - v_pause"
        lines = ["if stopped eq 0",
                 f"  if t_pause lt t_end - {time_step!r}",
                 f"    meas tran v_pause find v({output}) at=$&t_pause",
                 "  else",
                 "    let v_pause = v_end",
                 "  end",
                 "end",
                 f"let reading = {pause}",
                 "if stopped eq 0",
                 f"  let late = {margin} - abs(v_end - {level})",
                 "  if late lt reading",
                 "    let reading = late",
                 "  end",
                 "end"]
    lines += ["let passed = 0", "if reading ge 0", "  let passed = 1", "end"]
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


def node_name(cell, net, copy="xcell"):
    return net if copy == "xcell" and net in cell.outputs else f"{copy}.{net}"


def constrained_pin(cell, point):
    if point.kind in ("setup", "hold", "latch_setup", "latch_hold"):
        return cell.data
    if point.kind in ("pulse_high", "pulse_low"):
        return cell.clock
    return cell.state.clear.pin if cell.state.clear else ""


def constraint_deck(kit, cell, corner, point, load, voltages, search=None, loaded=False):
    """One point's deck: every step of its search in the control language's loop, from the start state that the
    .nodeset of the voltages holds, or from a loaded start whose voltages the .ic holds at the operating point."""
    head = whole_deck("constraint.sp")
    vdd = corner.vdd
    search = search or Search(*whole_bracket(point))
    waves, timing, target = stimulus(cell, point, vdd)
    output = watched_output(cell)
    kind = KINDS[point.kind]
    pair = search.pair() if search.predicted is not None else (search.low, search.high)
    sub = search.sub or (search.low, search.high, 0)
    step = search.time_step
    text = head.substitute(
        cell=cell.name, table=point.kind, edge=point.edge, start=STARTS[int(loaded)],
        constrained=constrained_pin(cell, point),
        constrained_slew=f"{point.constrained_slew:g}", related=cell.clock, related_slew=f"{point.related_slew:g}",
        corner=corner.name, models=kit.models, section=corner.section, netlist=kit.spice, temp=f"{corner.temp:g}",
        vdd=exact_number(vdd), ports=" ".join(cell.ports), **circuit_lines(cell, load, voltages,
                                                                           ".ic" if loaded else ".nodeset"),
        full_low=repr(search.low), full_high=repr(search.high), pair=int(search.predicted is not None),
        pair_low=repr(pair[0]), pair_high=repr(pair[1]), sub=int(search.sub is not None), sub_low=repr(sub[0]),
        sub_high=repr(sub[1]), reach=int(kind.rule == "reach"), pulse=int(kind.pulse), settle=repr(SETTLE),
        resolution=repr(RESOLUTION), root_steps=ROOT_STEPS, end_step=repr(END_STEP), flat_share=repr(FLAT_SHARE), bisect_width=repr(BISECT_WIDTH),
        anchor="full_high" if kind.rule == "reach" else "full_low", timing="\n".join(timing + waves.lines()),
        stops="\n".join(stop_lines(point.kind, output, target, vdd, step)),
        decide="\n".join(decide_lines(point.kind, output, target, vdd)), half_step=repr(step / 2),
        time_step=repr(step), output=output, far="max" if target == 0 else "min", beyond="gt" if target == 0 else "lt",
        crossing="\n".join(crossing_lines(point.kind, output, target, vdd, step)),
        anchor_lines="\n".join(anchor_lines(point.kind, output, target, vdd, step)),
        reading="\n".join(reading_lines(point.kind, output, target, vdd, step)))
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
    """The points of a cell's constraint tables, each searched from its settled start and from its loaded start in a
    deck of its own, the written value being the more constraining of the two. The first point of each table and
    start runs the whole bracket, and then at half the step from the pair around its value for the convergence
    check, before any other point of its table and start. A table whose check misses starts again at the half step,
    at most STEP_HALVINGS times. Every other point waits for the points behind it and starts from the pair around
    their prediction. Held-out and refined points come by request with their own prediction, at their table's step.
    The settled voltages come from the cell's loading transients and the loaded ones from a loading deck of each
    start state, so no search deck is written before `voltages` is given."""

    def __init__(self, kit, cell, corner, points, axis, load):
        self.kit = kit
        self.cell = cell
        self.corner = corner
        self.axis = tuple(axis)
        self.load = load
        self.points = list(points)
        self.index = set(self.points)
        self.values = {}
        self.found = {}
        self.first = {}
        self.extra = {}
        self.retries = []
        self.stopped = []
        self.steps = {(point.kind, point.edge, start): TIME_STEP for point in self.points for start in STARTS}
        self.halved = []
        self.running = []
        self.starting = []
        self.loaded = {}
        self.voltages = None
        self.transients = {"index": 0, "check": 0}
        self.searched = {"index": 0, "check": 0}

    @property
    def done(self):
        return all(point in self.values for point in self.points) and not self.running and not self.extra and \
            not self.retries and not self.starting

    def table_values(self, point, start):
        own = {}
        for (other, which), value in self.found.items():
            if which == start and other in self.index and (other.kind, other.edge) == (point.kind, point.edge):
                own[table_position(other, self.axis)] = value * 1e-9
        return own

    def start_voltages(self, point, start):
        levels, stored = start_state(self.cell, point)
        if start == "settled":
            return self.voltages(levels, stored)
        return self.loaded.get(start_key(levels, stored))

    def decks(self):
        if self.voltages is None:
            raise BidexError(f"cell {self.cell.name}: no start voltages for the constraint decks")
        self.running = []
        self.starting = []
        decks = []
        for point in self.points + list(self.extra):
            levels, stored = start_state(self.cell, point)
            key = start_key(levels, stored)
            if key in self.loaded or key in {entry[0] for entry in self.starting}:
                continue
            text, nets = loaded_deck(self.kit, self.cell, self.corner, levels, stored, self.load,
                                     self.voltages(*loading_state(self.cell, levels, stored)))
            label = f"{self.cell.name}.{self.corner.name}.start.{'.'.join(f'{pin}{level}' for pin, level in key[0])}" \
                    f".{stored}"
            self.starting.append((key, nets, levels, stored))
            decks.append(Deck(label, text))

        decks += [self.deck(point, start, replace(search, time_step=search.time_step * RETRY_SHARE), half, retry=True)
                  for point, start, search, half in self.retries]
        again = {(point, start) for point, start, _, _ in self.retries}
        self.retries = []
        for point in self.points:
            for start in STARTS:
                if (point, start) in self.found or (point, start) in again or \
                        self.start_voltages(point, start) is None:
                    continue
                row, column = table_position(point, self.axis)
                known = self.table_values(point, start)
                if not all(position in known for position in predecessors(row, column)):
                    continue
                low, high = whole_bracket(point)
                step = self.steps[(point.kind, point.edge, start)]
                if (row, column) != (0, 0):
                    search = predicted_search(low, high, predicted(known, row, column), step)
                    decks.append(self.deck(point, start, search, False))
                elif (point, start) in self.first:
                    half = predicted_search(low, high, self.first[(point, start)] * 1e-9, step * CONVERGENCE_SHARE)
                    decks.append(self.deck(point, start, half, True))
                else:
                    decks.append(self.deck(point, start, Search(low, high, time_step=step), False))
        for point, value in self.extra.items():
            for start in STARTS:
                if (point, start) in self.found or (point, start) in again or \
                        self.start_voltages(point, start) is None:
                    continue
                low, high = whole_bracket(point)
                step = self.steps[(point.kind, point.edge, start)]
                decks.append(self.deck(point, start, predicted_search(low, high, value, step), False))
        return decks

    def deck(self, point, start, search, half, retry=False):
        loaded = start == "loaded"
        text, _ = constraint_deck(self.kit, self.cell, self.corner, point, self.load,
                                  self.start_voltages(point, start), search, loaded)
        label = constraint_label(self.cell, self.corner, point, half)
        step = self.steps[(point.kind, point.edge, start)]
        if step != TIME_STEP:
            label += f".step{step * 1e12:g}ps"
        if loaded:
            label += ".loaded"
        if retry:
            label += ".again"
        self.running.append((point, start, search, half))
        return Deck(label, text)

    def request(self, predictions):
        """Points off the kit grid, held-out or refined, each with its predicted value in seconds."""
        for point, value in predictions.items():
            if point in self.values or point in self.index:
                raise BidexError(f"{where(self.cell, point)}: asked for again")
            self.extra[point] = value

    def read(self, texts):
        texts = list(texts)
        if len(texts) != len(self.starting) + len(self.running):
            raise MeasureError(f"cell {self.cell.name}: {len(texts)} constraint results where "
                               f"{len(self.starting) + len(self.running)} decks ran")
        for (key, nets, levels, stored), text in zip(self.starting, texts):
            at = f"cell {self.cell.name}, loaded start {start_label(self.cell, levels, stored)}"
            if isinstance(text, DeckError):
                raise MeasureError(f"{at}: {text}") from text
            self.loaded[key] = read_loaded(text, self.cell, nets, levels, stored, self.corner.vdd, at)
        texts = texts[len(self.starting):]
        self.starting = []

        halves = {}
        for (point, start, search, half), text in zip(self.running, texts):
            at = f"{where(self.cell, point)}, {start} start"
            step = self.steps[(point.kind, point.edge, start)]
            if isinstance(text, DeckError):
                if TOO_SMALL not in str(text) or search.time_step != step * (CONVERGENCE_SHARE if half else 1):
                    raise MeasureError(f"{at}: {text}") from text
                self.retries.append((point, start, search, half))
                self.stopped.append((point, start, search.time_step, str(text).splitlines()[1].strip()
                                     if len(str(text).splitlines()) > 1 else str(text)))
                continue
            _, _, target = stimulus(self.cell, point, self.corner.vdd)
            steps = read_steps(text, at)
            value = search_result(steps, point.kind, target, self.corner.vdd, search, at) * 1e9
            share = "index" if point in self.index else "check"
            self.transients[share] += len(steps)
            self.searched[share] += 1
            if half:
                halves[(point, start)] = value
            elif point in self.index and table_position(point, self.axis) == (0, 0):
                self.first[(point, start)] = value
            else:
                self.found[(point, start)] = value
        for (point, start), half_value in halves.items():
            table = (point.kind, point.edge, start)
            step = self.steps[table]
            value = self.first.pop((point, start))
            if converged_search(value, half_value):
                self.found[(point, start)] = value
                continue
            if step < TIME_STEP / 2 ** (STEP_HALVINGS - 1):
                check_convergence(self.cell, point, value, half_value, step)
            # The half-step value stands as the first value at the new step, and is checked at half of that.
            self.halved.append((point, start, step, value, half_value))
            self.first[(point, start)] = half_value
            self.steps[table] = step * CONVERGENCE_SHARE
        for point in {point for point, _ in self.found} - set(self.values):
            if all((point, start) in self.found for start in STARTS):
                self.values[point] = max(self.found[(point, start)] for start in STARTS)
                self.extra.pop(point, None)
        self.running = []

    def governed(self):
        """The points whose written value comes from the loaded start, with how far it lies above the settled
        one, in ns."""
        return {point: self.found[(point, "loaded")] - self.found[(point, "settled")] for point in self.values
                if self.found[(point, "loaded")] > self.found[(point, "settled")]}


def converged_search(value, half_value):
    return abs(value - half_value) * 1e-9 <= CONVERGENCE_LIMIT


def check_convergence(cell, point, value, half_value, step=TIME_STEP):
    """A table's first point searched again at half the step must land within 0.5 ps."""
    if not converged_search(value, half_value):
        raise MeasureError(f"{where(cell, point)}: {value * 1e3:.3f} ps at the step {step * 1e12:g} ps and "
                           f"{half_value * 1e3:.3f} ps at half of it, past the convergence limit of "
                           f"{CONVERGENCE_LIMIT * 1e12:g} ps")
